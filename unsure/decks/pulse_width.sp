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

* CLOCK PULSE
* The two pulse edges are separate sources joined by min (high pulse) or max (low pulse), so that
* edges which overlap at large transitions still give a pulse exactly as wide as asked.
vedge_a edge_a 0 pwl(${edge_a})
vedge_b edge_b 0 pwl(${edge_b})
bclk ${clock_node} 0 v = ${join}(v(edge_a), v(edge_b))

* DATA AND SIDE PINS
${sources}

* CELL AND LOAD
xdut ${ports} ${cell}
cload ${output_node} 0 {cload}

.save v(${clock_node}) v(${output_node})
.tran {tmax} {tstop} 0 {tmax}
.end
