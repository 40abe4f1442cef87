* whole pump between its bench sources
* The deck sets VBAT (node vbat) and the parameter release, the time at which RST_N rises.
.include $ROOT/spice/pumpslice.sp
.include $ROOT/spice/cahrex.sp

* clock, reset and reference through pad impedances
vclock clock_source 0 pulse(0 {vdd} 5n 0.5n 0.5n 24.5n 50n)
rclock clock_source clk 1k
cclock clk 0 0.5p
vreset reset_source 0 pwl(0 0 {release} 0 {release + 1n} {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 0.5p
vreference reference_source 0 0.6
rreference reference_source vref 1k
creference vref 0 10p

xdut vbat vo 0 clk rst_n vref cahrex

* 400 pF of MIM on chip at the load
xload vo 0 cap_cmim w=516.4e-6 l=516.4e-6
