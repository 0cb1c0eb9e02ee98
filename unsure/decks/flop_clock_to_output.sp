* ${cell} ${clock} to ${output}, both output edges in one run
.include ${models}
.include ${netlist}
.options klu method=gear
.temp ${temp}

* POINT
.param vdd=${vdd}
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

.save ${saved}
.tran {tmax} {tstop} 0 {tmax}
.end
