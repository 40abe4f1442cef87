cahrex input power with no resistive load
.param release=100n
.include $ROOT/benches/pump_bench.inc

vcell cell 0 {vdd}
rcell cell vbat 10

* no resistive load, only the 400 pF on chip

.ic v(vo)={vdd}

.control
* controller stand-in at the flow's power with the no-load decisions, (1.2 V)^2 over 11.72 uW
alter r.xdut.rcontroller = 122.9k
save v(vo) v(cell) i(vcell) v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
tran 50n 8u

* window: 4 to 8 us, once the code has railed
let input_power = -v(cell) * i(vcell)
meas tran pin avg input_power from=4u to=8u
meas tran vo_mean avg v(vo) from=4u to=8u
let pin_uw = 1e6 * pin
let controller_kohm = @r.xdut.rcontroller[resistance] / 1000
print pin_uw vo_mean controller_kohm

* code per slot in the window, sampled 5 ns before each clock edge
linearize v(xdut.c0) v(xdut.c1) v(xdut.c2) v(xdut.c3) v(xdut.c4)
let code = (v(xdut.c0) gt 0.6) + 2*(v(xdut.c1) gt 0.6) + 4*(v(xdut.c2) gt 0.6) + 8*(v(xdut.c3) gt 0.6) + 16*(v(xdut.c4) gt 0.6)
let window_code = code[80,160]
let code_min = vecmin(window_code)
let code_max = vecmax(window_code)
print code_min code_max
.endc
.end
