* ${cell} ${data} ${kind} ${edge} against ${clock}
.include ${models}
.include ${netlist}
.options klu method=gear
.temp ${temp}

* POINT
${point_params}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
vclk ${clock_node} 0 pwl(${clock_pwl})
vdata ${data_node} 0 pwl(${data_pwl})
${side_sources}

* CELL AND LOAD
xdut ${ports} ${cell}
cload ${output_node} 0 {cload}

.save v(${clock_node}) v(${data_node}) v(${output_node})
.tran {tmax} {tstop} 0 {tmax}
.end
