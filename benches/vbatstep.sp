cahrex ripple at VBAT 0.72 and 0.86 V, 200 uA, across a 2 us VBAT ramp
.param release=100n
.include $ROOT/benches/pump_bench.inc

* VBAT is set here, whatever the corner's own
vcell cell 0 pwl(0 0.72 6u 0.72 8u 0.86)
rcell cell vbat 10

rload vo 0 6k

.ic v(vo)=0.72

.control
save v(vo) v(xdut.xs0.xcell.top) v(xdut.xs1.xcell.top) v(xdut.xs2.xcell.top) v(xdut.xs3.xcell.top)
+ v(xdut.xs0.wt) v(xdut.xs1.wt) v(xdut.xs2.wt) v(xdut.xs3.wt)
+ v(xdut.xs0.wo) v(xdut.xs1.wo) v(xdut.xs2.wo) v(xdut.xs3.wo)
tran 50n 11u

* windows: 0.72 V from 4.6 to 6 us after the start from VBAT, ramp from 6 to 8 us, 0.86 V from 9.5 to 11 us
meas tran low_max max v(vo) from=4.6u to=6u
meas tran low_min min v(vo) from=4.6u to=6u
meas tran high_max max v(vo) from=9.5u to=11u
meas tran high_min min v(vo) from=9.5u to=11u
let ripple_low_mv = 1000 * (low_max - low_min)
let ripple_high_mv = 1000 * (high_max - high_min)
let ripple_change_mv = abs(ripple_high_mv - ripple_low_mv)

* top plates and the wells that follow them, over the whole run
let vtop_peak = 0
let vwell_peak = 0
foreach slice 0 1 2 3
  let peak = vecmax(v(xdut.xs{$slice}.xcell.top))
  if peak gt vtop_peak
    let vtop_peak = peak
  end
  let peak = vecmax(v(xdut.xs{$slice}.wt))
  if peak gt vwell_peak
    let vwell_peak = peak
  end
  let peak = vecmax(v(xdut.xs{$slice}.wo))
  if peak gt vwell_peak
    let vwell_peak = peak
  end
end
print ripple_low_mv ripple_high_mv ripple_change_mv vtop_peak vwell_peak
.endc
.end
