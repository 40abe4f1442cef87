divider: step response with the comparator on OUT
* the step waits 2 us for the kickback average to settle on OUT, and OUT is then compared with
* itself 1000 ns later at the same strobe phase

* VO step of 40 mV inside the precharge half
vsrc src 0 pwl(0 1.18 2030n 1.18 2031n 1.22)
rsrc src vo 10
vdiv vo vtop 0
xdut vtop 0 out divider

* comparator load, strobed as in operation
vref ref 0 0.6
rref ref inm 10k
vstb stb0 0 pulse(0 1.2 50n 0.2n 0.2n 24.8n 50n)
rstb stb0 strobe 1k
xcmp vo 0 out inm strobe fire dec comparator
xfl fire 0 cparasitic C=170f
xdl dec 0 cparasitic C=10f

.control
save v(vo) v(out) i(vdiv)
tran 20p 3.1u

meas tran out0 find v(out) at=2029n
meas tran out1 find v(out) at=3029n
meas tran vo0 find v(vo) at=2029n
meas tran vo1 find v(vo) at=3029n
let outmid = (out0 + out1) / 2
let vomid = (vo0 + vo1) / 2
meas tran tvo when v(vo)=$&vomid rise=1 td=2029n
meas tran tout when v(out)=$&outmid rise=1 td=2029n
let lag_ns = (tout - tvo) * 1e9
print lag_ns

* share of the step carried by the capacitors, before the next strobe
meas tran outfast find v(out) at=2045n
let step_err_pct = ((outfast - out0) / (out1 - out0) - 1) * 100
print step_err_pct

meas tran idiv avg i(vdiv) from=2829n to=3029n
let idiv_ua = idiv * 1e6
print idiv_ua
.endc
.end
