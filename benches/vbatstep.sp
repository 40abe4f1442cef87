cahrex ripple at VBAT 0.72 and 0.86 V, 200 uA, across a 2 us VBAT ramp
.param release=100n
.include $ROOT/benches/pump_bench.inc

* VBAT is set here, whatever the corner's own
vcell cell 0 pwl(0 0.72 6u 0.72 8u 0.86)
rcell cell vbat 10

rload vo 0 6k

.ic v(vo)=0.72

.control
* every vector is kept and written for the device-limit check at the accepted time points
* (benches/soa_accepted.py), with the expanded netlist that names each transistor's nodes
save all
listing e > soa_listing.txt
tran 50n 12u
write soa.raw

* windows: 0.72 V from 4.6 to 6 us after the start from VBAT, ramp from 6 to 8 us, 0.86 V from 10.5 to 12 us
* The search climbs about one code every second slot at 200 uA, so the code can still move until about
* 10.2 us at ss, and the 0.86 V window starts 2.5 us after the ramp.
meas tran low_max max v(vo) from=4.6u to=6u
meas tran low_min min v(vo) from=4.6u to=6u
meas tran high_max max v(vo) from=10.5u to=12u
meas tran high_min min v(vo) from=10.5u to=12u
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

* code per slot, sampled 5 ns before each clock edge, and its span in each window
linearize v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
let code = (v(xdut.c0) gt 0.6) + 2*(v(xdut.c1) gt 0.6) + 4*(v(xdut.c2) gt 0.6) + 8*(v(xdut.c3) gt 0.6) + 16*(v(xdut.c4) gt 0.6)
let low_code = code[92,120]
let high_code = code[210,240]
let code_span_low = vecmax(low_code) - vecmin(low_code)
let code_span_high = vecmax(high_code) - vecmin(high_code)
print code_span_low code_span_high

* code across the ramp, every 0.5 us from 6 to 10.5 us, and at the end of each window
let code_6u0 = code[120]
let code_6u5 = code[130]
let code_7u0 = code[140]
let code_7u5 = code[150]
let code_8u0 = code[160]
let code_8u5 = code[170]
let code_9u0 = code[180]
let code_9u5 = code[190]
let code_10u0 = code[200]
let code_10u5 = code[210]
let code_12u0 = code[240]
print code_6u0 code_6u5 code_7u0 code_7u5 code_8u0 code_8u5 code_9u0 code_9u5 code_10u0 code_10u5 code_12u0
.endc
.end
