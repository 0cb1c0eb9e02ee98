* Two ideal sources that disagree across one node: no operating point exists
.param vdd=0.7 tmax=1e-12 tstop=1e-10
v1 a 0 {vdd}
v2 a 0 0
.save v(a)
.tran {tmax} {tstop} 0 {tmax}
.end
