pump cell and driver: charge per fire, driver charge, share gain stack timing and interlocks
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

* bottom-plate interlocks: two more slices, each with the gate of the switch that turns off first
* loaded with seven times that switch's own gate capacitance (28 fF for MCB, 177 fF for MSB and
* the well switches), so that only the interlock keeps the other switch back. The replicas of MCB
* and MSB sit on buffered copies of the gate and of VBAT, with VBAT across them, and load nothing.

* ground switch slow to turn off, for the stack entry
rcell_cb cell vbat_cb 10
rout_cb outs vo_cb 1
cout_cb vo_cb 0 1.2n
vsupply_cb supply_cb 0 1.2
rdrv_cb supply_cb vdrv_cb 1
rarm_cb armd arm_cb 1k
rrst_cb rstd rst_cb 1k
rshr_cb shrd shr_cb 1k
rfire_cb fired fire_cb 1k
rc0_cb coded c0_cb 1k
rc1_cb coded c1_cb 1k
rc2_cb coded c2_cb 1k
rc3_cb coded c3_cb 1k
rc4_cb coded c4_cb 1k
xdrv_cb vdrv_cb 0 wt_cb wo_cb arm_cb shr_cb rst_cb fire_cb c0_cb c1_cb c2_cb c3_cb c4_cb gct_cb gcb_cb gsh_cb gsb_cb gst_cb grb_cb gs0_cb gs1_cb gs2_cb gs3_cb gs4_cb pumpdrv
xcell_cb vbat_cb vo_cb 0 wt_cb wo_cb gct_cb gcb_cb gsh_cb gsb_cb gst_cb grb_cb gs0_cb gs1_cb gs2_cb gs3_cb gs4_cb pumpcell
cslow_cb gcb_cb 0 200f
bvbat_cb vbat_copy_cb 0 v=v(vbat_cb)
bgcb_cb gcb_copy_cb 0 v=v(gcb_cb)
bgsb_cb gsb_copy_cb 0 v=v(gsb_cb)
xmcb_cb vbat_copy_cb gcb_copy_cb 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xmsb_cb 0 gsb_copy_cb vbat_copy_cb vbat_copy_cb sg13_lv_pmos w=120u l=0.13u ng=12

* VBAT switch slow to turn off, for the stack exit
rcell_sb cell vbat_sb 10
rout_sb outs vo_sb 1
cout_sb vo_sb 0 1.2n
vsupply_sb supply_sb 0 1.2
rdrv_sb supply_sb vdrv_sb 1
rarm_sb armd arm_sb 1k
rrst_sb rstd rst_sb 1k
rshr_sb shrd shr_sb 1k
rfire_sb fired fire_sb 1k
rc0_sb coded c0_sb 1k
rc1_sb coded c1_sb 1k
rc2_sb coded c2_sb 1k
rc3_sb coded c3_sb 1k
rc4_sb coded c4_sb 1k
xdrv_sb vdrv_sb 0 wt_sb wo_sb arm_sb shr_sb rst_sb fire_sb c0_sb c1_sb c2_sb c3_sb c4_sb gct_sb gcb_sb gsh_sb gsb_sb gst_sb grb_sb gs0_sb gs1_sb gs2_sb gs3_sb gs4_sb pumpdrv
xcell_sb vbat_sb vo_sb 0 wt_sb wo_sb gct_sb gcb_sb gsh_sb gsb_sb gst_sb grb_sb gs0_sb gs1_sb gs2_sb gs3_sb gs4_sb pumpcell
cslow_sb gsb_sb 0 1.25p
bvbat_sb vbat_copy_sb 0 v=v(vbat_sb)
bgcb_sb gcb_copy_sb 0 v=v(gcb_sb)
bgsb_sb gsb_copy_sb 0 v=v(gsb_sb)
xmcb_sb vbat_copy_sb gcb_copy_sb 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xmsb_sb 0 gsb_copy_sb vbat_copy_sb vbat_copy_sb sg13_lv_pmos w=120u l=0.13u ng=12

.control
save v(vbat) v(fire) v(xcell.top) v(wt) v(wo) v(gct) v(gst) v(gsb) v(gcb) v(gsh) v(grb) v(gs4) i(vsense) i(vdrv)
save @n.xmcb_cb.nsg13_lv_nmos[ids] @n.xmsb_cb.nsg13_lv_pmos[ids] @n.xmcb_sb.nsg13_lv_nmos[ids] @n.xmsb_sb.nsg13_lv_pmos[ids]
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

* the same gaps in the slowed slices, taking a switch as conducting once its current with VBAT
* across it passes the constant-current threshold of 0.1 uA times W/L
let ith_mcb = 0.1e-6*20/0.13
let ith_msb = 0.1e-6*120/0.13
let imcb_cb = @n.xmcb_cb.nsg13_lv_nmos[ids]
let imsb_cb = @n.xmsb_cb.nsg13_lv_pmos[ids]
let imcb_sb = @n.xmcb_sb.nsg13_lv_nmos[ids]
let imsb_sb = @n.xmsb_sb.nsg13_lv_pmos[ids]
meas tran tcb_mcb_off when imcb_cb=$&ith_mcb fall=1 td=1195n
meas tran tcb_msb_on when imsb_cb=$&ith_msb rise=1 td=1195n
meas tran tsb_msb_off when imsb_sb=$&ith_msb fall=1 td=1205n
meas tran tsb_mcb_on when imcb_sb=$&ith_mcb rise=1 td=1205n
let gap_slow_entry_ns = (tcb_msb_on - tcb_mcb_off)*1e9
let gap_slow_exit_ns = (tsb_mcb_on - tsb_msb_off)*1e9
let gap_interlock_ns = (gap_slow_entry_ns + gap_slow_exit_ns - abs(gap_slow_entry_ns - gap_slow_exit_ns))/2
print gap_slow_entry_ns gap_slow_exit_ns gap_interlock_ns

* the GST driver has no level shifter, so its low level is checked with WO above VO
meas tran gst_in_stack max v(gst) from=1208n to=1224n
.endc
.end
