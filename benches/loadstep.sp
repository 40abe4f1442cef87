cahrex load step from 50 to 200 uA in 20 ns
.include $ROOT/spice/pumpslice.sp
.include $ROOT/spice/cahrex.sp

vcell cell 0 {vdd}
rcell cell vbat 10

vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclock clock_source clk 1k
cclock clk 0 0.5p
vreset reset_source 0 pwl(0 0 100n 0 101n {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 0.5p
vreference reference_source 0 0.6
rreference reference_source vref 1k
creference vref 0 10p

xdut vbat vo 0 clk rst_n vref cahrex

* 50 uA load, and 150 uA more switched in by an NMOS at 3.5 us
xload vo 0 cap_cmim w=516.4e-6 l=516.4e-6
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
meas tran vo_end find v(vo) at=7u
let last_low = 3.5e-6
let last_high = 3.5e-6
meas tran last_low when v(vo)=1.15 cross=LAST from=3.5u to=7u
meas tran last_high when v(vo)=1.25 cross=LAST from=3.5u to=7u
let recovery = last_low
if last_high gt last_low
  let recovery = last_high
end
if vo_end lt 1.15 or vo_end gt 1.25
  let recovery = 99e-6
end
let recovery_us = 1e6 * (recovery - 3.5e-6)
print vo_min recovery_us
.endc
.end
