pump cell and driver: charge per fire, driver charge, share gain and stack timing
* one cell at firing fraction 1, code 0 for seven cycles and then code 31
.param period=200n

vcell cell 0 {vdd}
rcell cell vbat 10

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
xcell vbat vocell 0 wt wo gct gcb gsh gsb gst grb gs0 gs1 gs2 gs3 gs4 pumpcell

.control
save v(vbat) v(fire) v(xcell.top) v(wt) v(wo) v(gct) v(gst) v(gsb) v(gcb) v(gsh) v(grb) v(gs4) i(vsense) i(vdrv)
tran 0.5n 2.805u

* the seventh cycle of each code is taken as settled (1200 to 1400 ns and 2600 to 2800 ns)
meas tran qout0 integ i(vsense) from=1200n to=1400n
meas tran qdrv0 integ i(vdrv) from=1200n to=1400n
meas tran qout31 integ i(vsense) from=2600n to=2800n
meas tran qdrv31 integ i(vdrv) from=2600n to=2800n
let q_fire_pc = -qout0*1e12
let qd_pc = -qdrv0*1e12
let q_fire31_pc = -qout31*1e12
let qd31_pc = -qdrv31*1e12
print q_fire_pc qd_pc q_fire31_pc qd31_pc

* share gain
meas tran vtop0 find v(xcell.top) at=1400n
meas tran vbat0 find v(vbat) at=1400n
meas tran vtop31 find v(xcell.top) at=2800n
meas tran vbat31 find v(vbat) at=2800n
let gain_code0 = vtop0/vbat0
let gain_code31 = vtop31/vbat31
* expected gains from the drawn plates alone: 74 flying units and 31 array units of 30 um
* (1.5 fF/um2, 40 aF/um of edge)
let cunit = 1.5e-15*30*30 + 40e-18*4*30
let ctop = 74*cunit
let expect0 = 1
let expect31 = ctop/(ctop + 31*cunit)
let err0 = 100*abs(gain_code0/expect0 - 1)
let err31 = 100*abs(gain_code31/expect31 - 1)
let gain_err_pct = (err0 + err31 + abs(err0 - err31))/2
print gain_code0 gain_code31 expect0 expect31 gain_err_pct

meas tran vtop_peak max v(xcell.top) from=200n to=2800n

* fire input at 0.6 V to half of the charge delivered in the stack slot
let qcum = integ(-i(vsense))
meas tran tfire when v(fire)=0.6 rise=1 td=1200n
meas tran qstart find qcum at=1200n
meas tran qend find qcum at=1240n
let qhalf = (qstart + qend)/2
meas tran tmid when qcum=$&qhalf rise=1 td=1200n
let fire_to_mid_ns = (tmid - tfire)*1e9
print fire_to_mid_ns

let ffrac_est = (200e-6 + qd_pc*1e-12*20e6)/(q_fire_pc*1e-12*20e6)
print ffrac_est

* wells and top-plate switches
let top_wt = v(xcell.top) - v(wt)
let top_wo = v(xcell.top) - v(wo)
let vbat_wt = v(vbat) - v(wt)
let mct_vsg = v(xcell.top) - v(gct)
meas tran top_over_wt max top_wt from=1000n to=2800n
meas tran top_over_wo max top_wo from=1000n to=2800n
meas tran vbat_over_wt max vbat_wt from=1000n to=2800n
meas tran mct_vsg_stack max mct_vsg from=1200n to=1225n
* break-before-make gaps, taking a switch as on 0.4 V past its source
let pthreshold = vbat0 - 0.4
meas tran t_mcb_off when v(gcb)=0.4 fall=1 td=1200n
meas tran t_msb_on when v(gsb)=$&pthreshold fall=1 td=1200n
meas tran t_msb_off when v(gsb)=$&pthreshold rise=1 td=1210n
meas tran t_mcb_on when v(gcb)=0.4 rise=1 td=1210n
meas tran t_mct_off when v(gct)=$&pthreshold rise=1 td=2750n
meas tran t_mrb_off when v(grb)=0.4 fall=1 td=2750n
meas tran t_msh_on when v(gsh)=0.4 rise=1 td=2750n
meas tran t_select_on when v(gs4)=0.4 rise=1 td=2750n
let gap_stack_entry_ns = (t_msb_on - t_mcb_off)*1e9
let gap_stack_exit_ns = (t_mcb_on - t_msb_off)*1e9
let gap_mct_msh_ns = (t_msh_on - t_mct_off)*1e9
let gap_mrb_msh_ns = (t_msh_on - t_mrb_off)*1e9
let gap_mrb_select_ns = (t_select_on - t_mrb_off)*1e9
print gap_stack_entry_ns gap_stack_exit_ns gap_mct_msh_ns gap_mrb_msh_ns gap_mrb_select_ns

* the GST driver has no level shifter, so its low level is checked with WO above VO
meas tran gst_in_stack max v(gst) from=1208n to=1224n
.endc
.end
