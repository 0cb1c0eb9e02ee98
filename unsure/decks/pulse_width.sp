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
* One PWL, computed for each run as the min (high pulse) or max (low pulse) of two single-edge ramps,
* so that edges which overlap at large transitions still give a pulse exactly as wide as asked. A
* behavioural source that joined two edge sources here multiplied the Newton iterations.
vclk ${clock_node} 0 pwl(${clock_pwl})

* DATA AND SIDE PINS
${sources}

* CELL AND LOAD
xdut ${ports} ${cell}
cload ${output_node} 0 {cload}

.save v(${clock_node}) v(${output_node})
.tran {tmax} {tstop} 0 {tmax}
.end
