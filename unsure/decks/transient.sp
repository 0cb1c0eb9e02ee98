* ${title}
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
${sources}

* CELL AND LOAD
xdut ${ports} ${cell}
${loads}

.save ${saved}
.tran {tmax} {tstop} 0 {tmax}
.end
