model parameters of the comparator and the divider
.param low = 1.0
.param high = 1.4
.param below = 1.4
.param above = 1.4

* supply and rail decap
vsup sup 0 1.2
rsup sup vo 10
xrail vo 0 cap_cmim w=258.2e-6 l=258.2e-6

* reference
vref ref 0 0.6
rref ref inm 10k

* VO through a divider of its own: a coarse ramp, a fine ramp about the coarse trip, and then
* 20 strobes each below and above the trip
vin0 vin0 0 pwl(0 {low} 300n {low} 3.3u {high} 3.31u {below} 4.3u {below} 4.31u {above} 5.3u {above})
rin vin0 vin 10
xtap vin 0 inp divider

* strobe from the controller bridge
vstb stb0 0 pulse(0 1.2 50n 0.2n 0.2n 24.8n 50n)
rstb stb0 strobe 1k

xdut vo 0 inp inm strobe fire dec comparator

* four pumpdrv FIRE inputs and the wire, the controller input on DEC
xfl fire 0 cparasitic C=170f
xdl dec 0 cparasitic C=10f

* a second divider on a fixed 1.2 V, for its current
vdivider divsup 0 1.2
xdivider divsup 0 divout divider

.control
save v(vin) v(strobe) v(fire) v(dec) v(divout) i(vsup) i(vdivider)

* coarse trip, 6.7 mV of VO a strobe
tran 50p 3.3u
meas tran tcoarse when v(dec)=0.6 rise=1 td=300n
let scoarse = floor((tcoarse - 50n) / 50n) * 50n + 50n
meas tran vcoarse find v(vin) at=$&scoarse
print vcoarse

* fine trip, 0.5 mV of VO a strobe, then the supply current for each decision
let low = vcoarse - 0.015
let high = vcoarse + 0.015
let below = vcoarse - 0.05
let above = vcoarse + 0.05
alterparam low=$&low
alterparam high=$&high
alterparam below=$&below
alterparam above=$&above
reset
tran 50p 5.3u
meas tran tfine when v(dec)=0.6 rise=1 td=300n
let sfine = floor((tfine - 50n) / 50n) * 50n + 50n
meas tran vtrip find v(vin) at=$&sfine
let offset_mv = (vtrip / 2 - 0.6) * 1000 - 0.125
print vtrip offset_mv

meas tran ilow avg i(vsup) from=3.35u to=4.3u
meas tran ihigh avg i(vsup) from=4.35u to=5.3u
let low_ua = -ilow * 1e6
let high_ua = -ihigh * 1e6
print low_ua high_ua

* strobe to FIRE with VO 50 mV below the trip
meas tran tstrobe when v(strobe)=0.6 rise=1 td=3.6u
meas tran tfire when v(fire)=0.6 rise=1 td=3.6u
meas tran tfall when v(fire)=0.6 fall=1 td=3.6u
let decision_ns = (tfire - tstrobe) * 1e9
let fire_width_ns = (tfall - tfire) * 1e9
print decision_ns fire_width_ns

meas tran idivider avg i(vdivider) from=300n to=5.3u
meas tran vdivout avg v(divout) from=300n to=5.3u
let divider_ua = -idivider * 1e6
let divider_ratio = vdivout / 1.2
print divider_ua divider_ratio
.endc
.end
