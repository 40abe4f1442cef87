cahrex start-up from a VBAT step with a 6 kohm load
.include $ROOT/spice/pumpslice.sp
.include $ROOT/spice/cahrex.sp

* VBAT steps from 0 in 100 ns
vcell cell 0 pwl(0 0 100n {vdd})
rcell cell vbat 10

* reset is held until VO has settled at VBAT, 1 us after the step
vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclock clock_source clk 1k
cclock clk 0 0.5p
vreset reset_source 0 pwl(0 0 1.1u 0 1.101u {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 0.5p
vreference reference_source 0 0.6
rreference reference_source vref 1k
creference vref 0 10p

xdut vbat vo 0 clk rst_n vref cahrex

xload vo 0 cap_cmim w=516.4e-6 l=516.4e-6
rload vo 0 6k

.control
save v(vo) v(vbat) v(xdut.pre_n)
tran 50n 7u

* settling time counts from the start of the VBAT step, at 0
meas tran vo_release find v(vo) at=1.1u
meas tran vo_peak max v(vo) from=0 to=7u
meas tran vo_end find v(vo) at=7u
let last_low = 0
let last_high = 0
meas tran last_low when v(vo)=1.15 cross=LAST
meas tran last_high when v(vo)=1.25 cross=LAST
let settle = last_low
if last_high gt last_low
  let settle = last_high
end

* a run that ends outside the window has not settled
if vo_end lt 1.15 or vo_end gt 1.25
  let settle = 99e-6
end
let settle_us = 1e6 * settle
print vo_release vo_peak settle_us
.endc
.end
