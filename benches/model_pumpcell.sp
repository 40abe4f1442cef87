model parameters of the pump cell and its driver
* one cell at firing fraction 1, code 0 for seven cycles and then code 31, as in the pumpcell bench
.param period=200n

vcell cell 0 {vdd}
rcell cell vbat 10
vcellsense vbat vbatcell 0

vout outs 0 1.2
rout outs vo 1
cout vo 0 1.2n
vsense vo vocell 0

vdrv drvs 0 1.2
rdrv drvs vdrv 1

varm armd 0 pulse(0 1.2 0.3n 0.2n 0.2n 49.8n {period})
vrst rstd 0 pulse(0 1.2 50.3n 0.2n 0.2n 49.8n {period})
vshr shrd 0 pulse(0 1.2 150.3n 0.2n 0.2n 49.8n {period})
vfire fired 0 pulse(0 1.2 3n 0.2n 0.2n 21.8n {period})
vcode coded 0 pwl(0 0 1400.3n 0 1400.5n 1.2)
rarm armd arm 1k
rrst rstd rst 1k
rshr shrd shr 1k
rfire fired fire 1k
rc0 coded c0 1k
rc1 coded c1 1k
rc2 coded c2 1k
rc3 coded c3 1k
rc4 coded c4 1k

xdrv vdrv 0 wt wo arm shr rst fire c0 c1 c2 c3 c4 gct gcb gsh gsb gst grb gs0 gs1 gs2 gs3 gs4 pumpdrv
xcell vbatcell vocell 0 wt wo gct gcb gsh gsb gst grb gs0 gs1 gs2 gs3 gs4 pumpcell

* capacitors at the corner: one array unit, the decap and the on-chip load
vstep step 0 pwl(0 0 10n 0 11n 1)
vunit step unitp 0
xunit unitp 0 cap_cmim w=30e-6 l=30e-6
vdecap step decapp 0
xdecap decapp 0 decap
vload step loadp 0
xloadcap loadp 0 cap_cmim w=516.4e-6 l=516.4e-6

.control
save v(vbat) v(vo) v(fire) v(xcell.top) v(xcell.bot) i(vsense) i(vdrv) i(vcellsense) i(vunit) i(vdecap) i(vload)
tran 0.1n 2.805u

* capacitances from the charge of a 1 V step
meas tran qunit integ i(vunit) from=0 to=200n
meas tran qdecap integ i(vdecap) from=0 to=200n
meas tran qload integ i(vload) from=0 to=200n
let unit_pf = qunit*1e12
let out_pf = (qdecap + qload)*1e12
print unit_pf out_pf

* driver charge in the seventh cycle of each code
meas tran qdrv0 integ i(vdrv) from=1200n to=1400n
meas tran qdrv31 integ i(vdrv) from=2600n to=2800n
let driver0_pc = -qdrv0*1e12
let driver31_pc = -qdrv31*1e12
print driver0_pc driver31_pc

* charge from VBAT in the stack slot, less what reaches VO, is the bottom plate's and the wells'
meas tran qcell_stack integ i(vcellsense) from=1200n to=1250n
meas tran qout_stack integ i(vsense) from=1200n to=1250n
let bottom_pc = (qcell_stack + qout_stack)*1e12
print bottom_pc

* flying capacitor voltage through stack and reset of code 0
let vfly = v(xcell.top) - v(xcell.bot)
meas tran vfly_stack find vfly at=1200n
meas tran vo_stack find v(vo) at=1200n
meas tran vfly_reset find vfly at=1250n
meas tran vo_reset find v(vo) at=1250n
meas tran vfly_charged find vfly at=1300n
print vfly_stack vo_stack vfly_reset vo_reset vfly_charged

* middle of the stack transfer
let qcum = integ(-i(vsense))
meas tran tfire when v(fire)=0.6 rise=1 td=1200n
meas tran tfall when v(fire)=0.6 fall=1 td=1200n
meas tran qstart find qcum at=1200n
meas tran qend find qcum at=1250n
let qhalf = (qstart + qend)/2
meas tran tmid when qcum=$&qhalf rise=1 td=1200n
meas tran vfly_mid find vfly at=$&tmid
meas tran vo_mid find v(vo) at=$&tmid
let fire_to_mid_ns = (tmid - tfire)*1e9
let fire_width_ns = (tfall - tfire)*1e9
print fire_to_mid_ns fire_width_ns vfly_mid vo_mid
.endc
.end
