cahrex load step from 50 to 200 uA in 20 ns
.param release=1n
.include $ROOT/benches/pump_bench.inc

* The cell starts at 1.2 V and falls to VBAT before the first cell is armed, as in the steady bench,
* so the 50 uA state has settled well before the step.
vcell cell 0 pwl(0 1.2 60n 1.2 70n {vdd})
rcell cell vbat 10

* 50 uA load, and 150 uA more switched in by an NMOS at 3.5 us
rlight vo 0 24k
rstep vo step_drain 7.9k
xstep step_drain step_gate 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
vstep step_gate 0 pwl(0 0 3.5u 0 3.52u 1.2)

.ic v(vo)=1.2

.control
save v(vo) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
tran 50n 7u

* droop and recovery counted from the step at 3.5 us
meas tran vo_min min v(vo) from=3.5u to=7u
let settle_from = 3.5e-6
let settle_end = 7e-6
.include $ROOT/benches/settle.inc
let recovery_us = settle_us
print vo_min recovery_us

* code per slot, sampled 5 ns before each clock edge, and its span over the 1 us before the step
linearize v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
let code = (v(xdut.c0) gt 0.6) + 2*(v(xdut.c1) gt 0.6) + 4*(v(xdut.c2) gt 0.6) + 8*(v(xdut.c3) gt 0.6) + 16*(v(xdut.c4) gt 0.6)
let before_code = code[50,70]
let code_span_before = vecmax(before_code) - vecmin(before_code)
let code_2u5 = code[50]
let code_3u5 = code[70]
let code_4u5 = code[90]
print code_span_before code_2u5 code_3u5 code_4u5
.endc
.end
