* ${device} operating point at ${temp} C
.include ${models}
.options klu method=gear
.temp ${temp}

* POINT
.param gate=0

* BIAS
vd d 0 ${drain}
vg g 0 {gate}
vs s 0 0
vb b 0 0

* DEVICE
NM1 d g s b ${device} l=${length} nfin=1

.op
.end
