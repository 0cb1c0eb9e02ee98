* ${cell} operating point with ${state}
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

* INPUTS
${sources}

* CELL
xdut ${ports} ${cell}

.op
.end
