precharge switch: settling before release and leakage once released
vcell cell 0 pwl(0 0 100n {vdd})
rcell cell vbat 10
vpre pren 0 pwl(0 0 1.5u 0 1.5001u 1.2)
rpre pren pre_n 1k
xdut vbat vo 0 pre_n precharge
xload vo 0 cap_cmim w=894.4e-6 l=894.4e-6
rload vo 0 6k

* bench lift of VO to 1.2 V after release, standing in for the running pump
vhold hold 0 1.2
shold hold vo lift 0 lift_switch
vlift lift 0 pwl(0 0 1.6u 0 1.65u 1)
.model lift_switch sw vt=0.5 vh=0.01 ron=100 roff=1e12

.control
save v(vo) v(vbat) i(vcell) v(xdut.gate)
tran 1n 3u

* windows: settling at 1.1 us, leakage from 2.5 to 3 us with VO lifted
meas tran vo_release find v(vo) at=1.1u
meas tran vbat_release find v(vbat) at=1.1u
meas tran settle_time when v(vo)=0.71 rise=1
meas tran leak avg i(vcell) from=2.5u to=3u
let drop_mv = 1000 * (vbat_release - vo_release)
let ron_ohm = (vbat_release - vo_release) / (vo_release / 6k)
let settle_ns = 1e9 * settle_time
let leak_ua = 1e6 * abs(leak)
print drop_mv ron_ohm settle_ns leak_ua
.endc
.end
