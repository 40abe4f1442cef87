cahrex input power with no resistive load
.include $ROOT/spice/pumpslice.sp
.include $ROOT/spice/cahrex.sp

vcell cell 0 {vdd}
rcell cell vbat 10

vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclock clock_source clk 1k
cclock clk 0 0.5p
vreset reset_source 0 pwl(0 0 100n 0 101n {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 0.5p
vreference reference_source 0 0.6
rreference reference_source vref 1k
creference vref 0 10p

xdut vbat vo 0 clk rst_n vref cahrex

* the 400 pF load capacitance stays
xload vo 0 cap_cmim w=516.4e-6 l=516.4e-6

.ic v(vo)={vdd}

.control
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
