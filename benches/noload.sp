cahrex input power with no resistive load
.param release=100n
.include $ROOT/benches/pump_bench.inc

vcell cell 0 {vdd}
rcell cell vbat 10

* no resistive load, only the 400 pF on chip

.ic v(vo)={vdd}

.control
* controller stand-in at the flow's power with the no-load decisions, (1.2 V)^2 over 12.00 uW
alter r.xdut.rcontroller = 120k
save v(vo) v(cell) i(vcell)
tran 50n 8u

* window: 4 to 8 us, once the code has railed
let input_power = -v(cell) * i(vcell)
meas tran pin avg input_power from=4u to=8u
meas tran vo_mean avg v(vo) from=4u to=8u
let pin_uw = 1e6 * pin
print pin_uw vo_mean
.endc
.end
