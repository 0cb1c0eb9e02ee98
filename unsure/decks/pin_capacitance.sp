* ${cell} ${pin} capacitance, charge over swing with ${state}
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
${sources}

* CELL
xdut ${ports} ${cell}

.save i(${measured_source}) ${probes}
.tran {tmax} {tstop} 0 {tmax}
.end
