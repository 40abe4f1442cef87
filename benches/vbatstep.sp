cahrex ripple at VBAT 0.72 and 0.86 V, 200 uA, across a 2 us VBAT ramp
.include $ROOT/spice/pumpslice.sp
.include $ROOT/spice/cahrex.sp

* VBAT is set here, whatever the corner's own
vcell cell 0 pwl(0 0.72 4.5u 0.72 6.5u 0.86)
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

xload vo 0 cap_cmim w=516.4e-6 l=516.4e-6
rload vo 0 6k

.ic v(vo)=0.72

.control
save v(vo) v(xdut.xs0.xcell.top) v(xdut.xs1.xcell.top) v(xdut.xs2.xcell.top) v(xdut.xs3.xcell.top)
tran 50n 9.5u

* windows: 0.72 V from 3.5 to 4.5 us after the start from VBAT, ramp from 4.5 to 6.5 us, 0.86 V from 8 to 9.5 us
meas tran low_max max v(vo) from=3.5u to=4.5u
meas tran low_min min v(vo) from=3.5u to=4.5u
meas tran high_max max v(vo) from=8u to=9.5u
meas tran high_min min v(vo) from=8u to=9.5u
let ripple_low_mv = 1000 * (low_max - low_min)
let ripple_high_mv = 1000 * (high_max - high_min)
let ripple_change_mv = abs(ripple_high_mv - ripple_low_mv)

* top plates over the whole run
meas tran top0 max v(xdut.xs0.xcell.top) from=0 to=9.5u
meas tran top1 max v(xdut.xs1.xcell.top) from=0 to=9.5u
meas tran top2 max v(xdut.xs2.xcell.top) from=0 to=9.5u
meas tran top3 max v(xdut.xs3.xcell.top) from=0 to=9.5u
let vtop_peak = top0
if top1 gt vtop_peak
  let vtop_peak = top1
end
if top2 gt vtop_peak
  let vtop_peak = top2
end
if top3 gt vtop_peak
  let vtop_peak = top3
end
print ripple_low_mv ripple_high_mv ripple_change_mv vtop_peak
.endc
.end
