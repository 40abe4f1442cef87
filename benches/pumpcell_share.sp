pump cell alone: shared top-plate level at codes 0 and 31 against the drawn plates
* reset and charge, share at code 0, then the same at code 31

vcell cell 0 {vdd}
rcell cell vbat 10
vout outs 0 1.2
rout outs vo 1

* gate drive through 1 kohm with 0.2 ns edges
* GCT is off at VBAT, and GSB and GST at VO, as in the drivers
vgct gctd 0 pwl(0 0 210n 0 210.2n {vdd} 420n {vdd} 420.2n 0 630n 0 630.2n {vdd})
vgcb gcbd 0 1.2
vgsh gshd 0 pwl(0 0 220n 0 220.2n 1.2 400n 1.2 400.2n 0 640n 0 640.2n 1.2 820n 1.2 820.2n 0)
vgrb grbd 0 pwl(0 1.2 200n 1.2 200.2n 0 420n 0 420.2n 1.2 620n 1.2 620.2n 0)
vsel0 sel0d 0 pwl(0 1.2 205n 1.2 205.2n 0 420n 0 420.2n 1.2)
rgct gctd gct 1k
rgcb gcbd gcb 1k
rgsh gshd gsh 1k
rgsb outs gsb 1k
rgst outs gst 1k
rgrb grbd grb 1k
rgs0 sel0d gs0 1k
rgs1 sel0d gs1 1k
rgs2 sel0d gs2 1k
rgs3 sel0d gs3 1k
rgs4 sel0d gs4 1k

xcell vbat vo 0 wt wo gct gcb gsh gsb gst grb gs0 gs1 gs2 gs3 gs4 pumpcell

.control
save v(vbat) v(xcell.top) v(xcell.bus) v(wt) v(wo)
tran 0.2n 830n

meas tran vtop0 find v(xcell.top) at=400n
meas tran vbat0 find v(vbat) at=400n
meas tran vtop31 find v(xcell.top) at=820n
meas tran vbat31 find v(vbat) at=820n
let gain_code0 = vtop0/vbat0
let gain_code31 = vtop31/vbat31

* drawn plates only: 74 flying units and 31 array units of 30 um (1.5 fF/um2, 40 aF/um of edge)
let cunit = 1.5e-15*30*30 + 40e-18*4*30
let cfly = 74*cunit
let expect0 = 1
let expect31 = cfly/(cfly + 31*cunit)
let err0 = 100*abs(gain_code0/expect0 - 1)
let err31 = 100*abs(gain_code31/expect31 - 1)
let gain_err_pct = (err0 + err31 + abs(err0 - err31))/2
print gain_code0 gain_code31 expect31 err0 err31 gain_err_pct
.endc
.end
