comparator: offset, decision time and supply current at VO 1.2 V
.param trim = 0
.param steps = 0

* supply and rail decap
vsup sup 0 1.2
rsup sup vo 10
xrail vo 0 cap_cmim w=258.2e-6 l=258.2e-6

* reference
vref ref 0 0.6
rref ref inm 10k

* input through a divider of its own, ramped in the first run and stepped in the second
bin vin0 0 v = steps > 0.5 ? pwl(time, 0, 1.24, 280n, 1.24, 281n, 1.18, 580n, 1.18, 581n, 1.24, 880n, 1.24, 881n, 1.198, 2u, 1.198) + 2 * trim : pwl(time, 0, 1.18, 300n, 1.18, 4.3u, 1.22, 5u, 1.22)
rin vin0 vin 10
xtap vin 0 inp divider

* strobe from the controller bridge
vstb stb0 0 pulse(0 1.2 50n 0.2n 0.2n 24.8n 50n)
rstb stb0 strobe 1k

xdut vo 0 inp inm strobe fire dec comparator

* four pumpdrv FIRE inputs and the wire, the controller input on DEC
vfl fire fireload 0
xfl fireload 0 cparasitic C=170f
xdl dec 0 cparasitic C=10f

* charge delivered into the FIRE load, as volts on 10 pF
bq 0 qf i = i(vfl) > 0 ? i(vfl) : 0
cq qf 0 10p
rq qf 0 1e15

.control
save v(vin) v(strobe) v(fire) v(dec) v(qf) i(vsup)
tran 50p 4.3u

* systematic offset from the first high decision on the ramp
* the trip lies between two strobes, so half a ramp step (0.125 mV at the input) is taken off
meas tran tdec when v(dec)=0.6 rise=1 td=300n
let tstrobe = floor((tdec - 50n) / 50n) * 50n + 50n
meas tran vtrip find v(vin) at=$&tstrobe
let offset_mv = (vtrip / 2 - 0.6) * 1000 - 0.125
print offset_mv

* supply current over 80 strobes, and the part that charges the FIRE load
meas tran iavg avg i(vsup) from=300n to=4.3u
let iq_ua = -iavg * 1e6
print iq_ua
meas tran q0 find v(qf) at=300n
meas tran q1 find v(qf) at=4.3u
let iq_fire_ua = (q1 - q0) * 10p / 4u * 1e6
print iq_fire_ua
let iq_core_ua = iq_ua - iq_fire_ua
print iq_core_ua

* decision time at 10 mV and 1 mV past the trip point
let trimv = offset_mv / 1000
alterparam trim=$&trimv
alterparam steps=1
reset
tran 20p 1.2u
meas tran ts10 when v(strobe)=0.6 rise=1 td=440n
meas tran tf10 when v(fire)=0.6 rise=1 td=440n
let decision_ns = (tf10 - ts10) * 1e9
print decision_ns
meas tran ts1 when v(strobe)=0.6 rise=1 td=1040n
meas tran tf1 when v(fire)=0.6 rise=1 td=1040n
let fire_late_ns = (tf1 - ts1) * 1e9
print fire_late_ns
.endc
.end
