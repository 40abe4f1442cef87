cahrex steady operation at one VBAT and load
.param iload=200u
.param release=1n
.include $ROOT/benches/pump_bench.inc

* cell through its source resistance
* The cell starts at 1.2 V, so VO sits at 1.2 V when the precharge switch opens two clock edges after
* release, and falls to VBAT before the first cell is armed. The window then opens once the code has
* stepped down from reset, and not after a rise of VO from VBAT.
vcell cell 0 pwl(0 1.2 60n 1.2 70n {vdd})
rcell cell vbat 10

* load resistor for the row's current
vsense vo load 0
rload load 0 {1.2/iload}

* VO starts at the set point
.ic v(vo)=1.2

.control
save v(vo) v(cell) i(vcell) i(vsense) v(xdut.dec) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
tran 50n 4.6u

* settled window: 3.0 to 4.6 us
* From reset the code steps toward more gain in every slot while every slot fires, and reaches 0 by
* 1.8 us at 0.72 V and 200 uA. At 0.72 V and 50 uA it undershoots to about 9 and climbs back by 2.7 us.
meas tran vo_mean avg v(vo) from=3.0u to=4.6u
meas tran vo_max max v(vo) from=3.0u to=4.6u
meas tran vo_min min v(vo) from=3.0u to=4.6u
let load_power = v(vo) * i(vsense)
let input_power = -v(cell) * i(vcell)
meas tran pload avg load_power from=3.0u to=4.6u
meas tran pin avg input_power from=3.0u to=4.6u
let ripple_mv = 1000 * (vo_max - vo_min)
let efficiency_pct = 100 * pload / pin
print vo_mean ripple_mv efficiency_pct

* per-slot samples 5 ns before each clock edge, where dec and the code are held
linearize v(xdut.dec) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
let code = (v(xdut.c0) gt 0.6) + 2*(v(xdut.c1) gt 0.6) + 4*(v(xdut.c2) gt 0.6) + 8*(v(xdut.c3) gt 0.6) + 16*(v(xdut.c4) gt 0.6)
let fired = v(xdut.dec) lt 0.6
let settled_code = code[60,92]
let settled_fired = fired[61,92]
let code_span = vecmax(settled_code) - vecmin(settled_code)
let firing_fraction = mean(settled_fired)
let code_final = code[92]
print code_span firing_fraction code_final
.endc
.end
