cahrex VBAT step-down from 0.86 to 0.72 V in 200 ns at 200 uA
.param release=100n
.include $ROOT/benches/pump_bench.inc

* VBAT is set here, whatever the corner's own: held at 0.86 V until the code has settled
vcell cell 0 pwl(0 0.86 4.5u 0.86 4.7u 0.72)
rcell cell vbat 10

rload vo 0 6k

.ic v(vo)=0.86

.control
save v(vo) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
tran 50n 8.5u

* settled at 0.86 V before the step
meas tran vo_before avg v(vo) from=3.5u to=4.5u

* droop and recovery counted from the start of the step at 4.5 us
meas tran vo_min min v(vo) from=4.5u to=8.5u
let settle_from = 4.5e-6
let settle_end = 8.5e-6
.include $ROOT/benches/settle.inc
let recovery_us = settle_us
print vo_before vo_min recovery_us

* code sampled 5 ns before each clock edge, every 0.5 us from 3.5 us
linearize v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
let code = (v(xdut.c0) gt 0.6) + 2*(v(xdut.c1) gt 0.6) + 4*(v(xdut.c2) gt 0.6) + 8*(v(xdut.c3) gt 0.6) + 16*(v(xdut.c4) gt 0.6)
let code_3u5 = code[70]
let code_4u0 = code[80]
let code_4u5 = code[90]
let code_5u0 = code[100]
let code_5u5 = code[110]
let code_6u0 = code[120]
let code_6u5 = code[130]
let code_7u0 = code[140]
let code_7u5 = code[150]
let code_8u0 = code[160]
let code_8u5 = code[170]
print code_3u5 code_4u0 code_4u5 code_5u0 code_5u5 code_6u0 code_6u5 code_7u0 code_7u5 code_8u0 code_8u5
.endc
.end
