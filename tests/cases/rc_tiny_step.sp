* RC with a forced tiny step
.param vdd=0.7 tmax=1e-16 tstop=1e-9
vin in 0 pwl(0 0 10p {vdd})
r1 in out 1k
c1 out 0 10f
.save v(out)
.tran {tmax} {tstop} 0 {tmax}
.end
