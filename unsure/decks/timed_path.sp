* Timed path from the clock port through ICGx2, DFFHQNx1 and a transparent DHLx2 to a DFFHQNx1 D
.include ${models}
.include ${gate_netlist}
.include ${flop_netlist}
.include ${latch_netlist}
.options klu method=gear
.temp ${temp}

* POINT
.param vdd=${vdd}
${point_params}

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0

* STIMULUS
vclk clk 0 pwl(${clock_pwl})
vdata d 0 pwl(${data_pwl})

* PATH
xgate ${gate_ports} ${gate}
xlaunch ${launch_ports} ${flop}
xlatch ${latch_ports} ${latch}
xcapture ${capture_ports} ${flop}

.save v(clk) v(gclk) v(launch_qn) v(latch_q)
.tran {tmax} {tstop} 0 {tmax}
.end
