cahrex steady operation at one VBAT and load
.param iload=200u
.param release=100n
.include $ROOT/benches/pump_bench.inc

* cell through its source resistance
vcell cell 0 {vdd}
rcell cell vbat 10

* load resistor for the row's current
vsense vo load 0
rload load 0 {1.2/iload}

* VO starts precharged to VBAT
.ic v(vo)={vdd}

.control
save v(vo) v(cell) i(vcell) i(vsense) v(xdut.dec) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
tran 50n 6u

* settled window: 4.4 to 6 us, two search windows after the fast code steps of the start from VBAT
meas tran vo_mean avg v(vo) from=4.4u to=6u
meas tran vo_max max v(vo) from=4.4u to=6u
meas tran vo_min min v(vo) from=4.4u to=6u
let load_power = v(vo) * i(vsense)
let input_power = -v(cell) * i(vcell)
meas tran pload avg load_power from=4.4u to=6u
meas tran pin avg input_power from=4.4u to=6u
let ripple_mv = 1000 * (vo_max - vo_min)
let efficiency_pct = 100 * pload / pin
print vo_mean ripple_mv efficiency_pct

* per-slot samples 5 ns before each clock edge, where dec and the code are held
linearize v(xdut.dec) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
let code = (v(xdut.c0) gt 0.6) + 2*(v(xdut.c1) gt 0.6) + 4*(v(xdut.c2) gt 0.6) + 8*(v(xdut.c3) gt 0.6) + 16*(v(xdut.c4) gt 0.6)
let fired = v(xdut.dec) lt 0.6
let settled_code = code[88,120]
let settled_fired = fired[89,120]
let code_span = vecmax(settled_code) - vecmin(settled_code)
let firing_fraction = mean(settled_fired)
let code_final = code[120]
print code_span firing_fraction code_final
.endc
.end
