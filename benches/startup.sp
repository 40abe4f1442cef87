cahrex start-up from a VBAT step with a 6 kohm load

* reset is held until VO has settled at VBAT, 1 us after the step
.param release=1.1u
.include $ROOT/benches/pump_bench.inc

* VBAT steps from 0 in 100 ns
vcell cell 0 pwl(0 0 100n {vdd})
rcell cell vbat 10

rload vo 0 6k

.control
* every vector is kept and written for the device-limit check at the accepted time points
* (benches/soa_accepted.py), with the expanded netlist that names each transistor's nodes
save all
listing e > soa_listing.txt
tran 50n 7u
write soa.raw
wrdata startup_vo.txt v(vo) v(vbat)

* settling time counts from the start of the VBAT step, at 0
meas tran vo_release find v(vo) at=1.1u
meas tran vo_peak max v(vo) from=0 to=7u
let settle_from = 0
let settle_end = 7e-6
.include $ROOT/benches/settle.inc
print vo_release vo_peak settle_us
.endc
.end
