* ${device} gate sweep at ${temp} C
.include ${models}
.options klu method=gear
.temp ${temp}

* BIAS
vd d 0 ${drain}
vg g 0 0
vs s 0 0
vb b 0 0

* DEVICE
NM1 d g s b ${device} l=${length} nfin=1

.dc vg 0 ${gate_stop} ${gate_step}
.end
