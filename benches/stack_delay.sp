cahrex strobe to the middle of the stack transfer, comparator and one slice
.include $ROOT/spice/pumpslice.sp

vcell cell 0 {vdd}
rcell cell vbat 10

* VO held low enough for every strobe to decide low, with the pump's output capacitance
vout out_source 0 1.15
rout out_source vo 1
xoutput vo 0 cap_cmim w=894.4e-6 l=894.4e-6

vreference reference_source 0 0.6
rreference reference_source vref 1k
creference vref 0 10p
xdivider vo 0 divout divider
xcomparator vo 0 divout vref strobe fire dec comparator

* controller lines through bridge-like edges: armed, reset, charge, share, 200 ns a round
vstrobe strobe_source 0 pulse(0 1.2 5n 0.1n 0.1n 24.9n 50n)
rstrobe strobe_source strobe 1k
varm arm_source 0 pulse(0 1.2 0.3n 0.1n 0.1n 49.9n 200n)
rarm arm_source arm 1k
vrst rst_source 0 pulse(0 1.2 50.3n 0.1n 0.1n 49.9n 200n)
rrst rst_source rst 1k
vshr shr_source 0 pulse(0 1.2 150.3n 0.1n 0.1n 49.9n 200n)
rshr shr_source shr 1k
vcode code_source 0 1.2
rcode code_source code 1k
xslice vbat vo 0 arm shr rst fire code code code code 0 pumpslice

* the first strobe edge of the fifth round, at 805 ns
.control
save v(strobe) v(fire) v(xslice.xcell.top)
tran 0.05n 1u
meas tran strobe_time when v(strobe)=0.6 rise=1 from=800n to=830n
meas tran top_peak max v(xslice.xcell.top) from=805n to=830n
meas tran top_end find v(xslice.xcell.top) at=829n
let top_mid = (top_peak + top_end) / 2
meas tran mid_time when v(xslice.xcell.top)=$&top_mid fall=1 from=810n to=830n
meas tran fire_time when v(fire)=0.6 rise=1 from=800n to=830n
let strobe_to_fire_ns = 1e9 * (fire_time - strobe_time)
let strobe_to_mid_ns = 1e9 * (mid_time - strobe_time)
print strobe_to_fire_ns strobe_to_mid_ns top_peak
.endc
.end
