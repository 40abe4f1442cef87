cahrex load step from 50 to 200 uA in 20 ns
.param release=100n
.include $ROOT/benches/pump_bench.inc

vcell cell 0 {vdd}
rcell cell vbat 10

* 50 uA load, and 150 uA more switched in by an NMOS at 3.5 us
rlight vo 0 24k
rstep vo step_drain 7.9k
xstep step_drain step_gate 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
vstep step_gate 0 pwl(0 0 3.5u 0 3.52u 1.2)

.ic v(vo)={vdd}

.control
save v(vo)
tran 50n 7u

* droop and recovery counted from the step at 3.5 us
meas tran vo_min min v(vo) from=3.5u to=7u
let settle_from = 3.5e-6
let settle_end = 7e-6
.include $ROOT/benches/settle.inc
let recovery_us = settle_us
print vo_min recovery_us
.endc
.end
