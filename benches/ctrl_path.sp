cahrex controller logic at low supply: kit flip-flop reset and the longest register paths
.param vlow=0.70

* supplies
vsup supsrc 0 {vdd}
rsup supsrc vdd 1
csup vdd 0 20p
vsuplow suplowsrc 0 {vlow}
rsuplow suplowsrc vlow 1
csuplow vlow 0 5p

* flip-flop reset at 0.70 V and at the corner supply
* D is held high, RESET_B is low from 95 to 245 ns, and the clock rises at 25.25 ns + k 50 ns.
vclklow clklowsrc 0 pulse(0 {vlow} 25n 0.5n 0.5n 24.5n 50n)
rclklow clklowsrc clklow 100
vresetlow resetlowsrc 0 pwl(0 {vlow} 95n {vlow} 95.5n 0 245n 0 245.5n {vlow})
rresetlow resetlowsrc resetlow 1k
rdlow vlow dlow 1k
xreglow qlow qnlow clklow dlow resetlow vlow 0 sg13g2_dfrbp_1
xqlow qlowload qlow vlow 0 sg13g2_inv_1

vclkrun clkrunsrc 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclkrun clkrunsrc clkrun 100
vresetrun resetrunsrc 0 pwl(0 {vdd} 95n {vdd} 95.5n 0 245n 0 245.5n {vdd})
rresetrun resetrunsrc resetrun 1k
rdrun vdd drun 1k
xregrun qrun qnrun clkrun drun resetrun vdd 0 sg13g2_dfrbp_1
xqrun qrunload qrun vdd 0 sg13g2_inv_1

* longest register paths
* Copies of two register paths of the routed cahrex_ctrl (ctrl_flow) at the slow corner. The critical one
* starts at armed_q, which only changes once after each release, so the longest path that starts at a
* register changing while the pump runs (top_q through the code step into code[2]) is copied as well and
* the longer of the two is timed. Both launch flops share one clock here, while the routed armed_q takes
* the hold gate's clock. An inverter on each launch flop's Q feeds its D, so rising and falling launches
* alternate, at the cost of one inverter input more on Q. Side inputs are tied to levels that pass the
* edge, every net carries the other gate inputs that it drives in the routed netlist, and each net's wire
* capacitance is the flow's extracted figure.
vclk clksrc 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 100

* armed_q into phase_q[0] (6 gates)
xarmed armed clk armedd vdd vdd 0 sg13g2_dfrbpq_1
xarmedtoggle armedd armed vdd 0 sg13g2_inv_1
xarmed1 a1 0 armed vdd 0 sg13g2_nand2b_2
xarmed2 a2 a1 vdd 0 sg13g2_inv_1
xarmed3 a3 vdd a2 0 vdd 0 sg13g2_a21oi_1
xarmed4 a4 0 a3 vdd vdd 0 sg13g2_o21ai_1
xarmed5 a5 0 a4 vdd vdd 0 sg13g2_o21ai_1
xarmed6 da vdd a5 0 vdd 0 sg13g2_a21oi_1
xarmedcapture qa clk da vdd vdd 0 sg13g2_dfrbpq_1
xarmedqload qaload qa vdd 0 sg13g2_inv_1

* top_q into code[2] (6 gates)
xtop top clk topd vdd vdd 0 sg13g2_dfrbpq_1
xtoptoggle topd top vdd 0 sg13g2_inv_1
xtop1 t1 top vdd 0 sg13g2_buf_1
xtop2 t2 t1 vdd vdd vdd 0 sg13g2_and3_1
xtop3 t3 vdd vdd vdd t2 vdd 0 sg13g2_nand4_1
xtop4 t4 vdd t3 vdd 0 sg13g2_xnor2_1
xtop5 dt 0 0 t4 vdd 0 vdd 0 sg13g2_a221oi_1
xtopcapture qt clk dt vdd vdd 0 sg13g2_dfrbpq_1
xtopqload qtload qt vdd 0 sg13g2_inv_1

* fan-out along the armed_q path
xaload1 aopen1 armed 0 0 vdd 0 sg13g2_nand3_1
xaload2 aopen2 armed vdd 0 sg13g2_buf_1
xaload3 aopen3 0 armed 0 vdd 0 sg13g2_and3_1
xaload4 aopen4 armed 0 0 0 vdd 0 sg13g2_and4_1
xaload5 aopen5 armed 0 vdd 0 sg13g2_nand2_1
xaload6 aopen6 0 armed vdd 0 sg13g2_nand2b_1
xaload7 aopen7 armed 0 0 vdd 0 sg13g2_a21oi_1
xaload8 aopen8 0 a1 0 0 vdd 0 sg13g2_a22oi_1
xaload9 aopen9 0 a1 0 vdd 0 sg13g2_nor3_1
xaload10 aopen10 0 a1 0 vdd 0 sg13g2_o21ai_1
xaload11 aopen11 0 a1 vdd 0 sg13g2_nand2_1
xaload12 aopen12 0 a1 0 vdd 0 sg13g2_nor3_1
xaload13 aopen13 clk a2 vdd vdd 0 sg13g2_dfrbpq_1
xaload14 aopen14 0 0 a2 vdd 0 sg13g2_mux2_1
xaload15 aopen15 0 a2 0 vdd 0 sg13g2_o21ai_1
xaload16 aopen16 0 a2 vdd 0 sg13g2_nand2_1

* fan-out along the top_q path
xtload1 topen1 top 0 0 vdd 0 sg13g2_o21ai_1
xtload2 topen2 0 0 top vdd 0 sg13g2_a21o_1
xtload3 topen3 top 0 0 0 vdd 0 sg13g2_a22oi_1
xtload4 topen4 0 0 top vdd 0 sg13g2_a21oi_1
xtload5 topen5 top 0 0 vdd 0 sg13g2_nand3_1
xtload6 topen6 t1 0 0 vdd 0 sg13g2_nor3_1
xtload7 topen7 t1 0 0 vdd 0 sg13g2_nor3_1
xtload8 topen8 t1 0 0 vdd 0 sg13g2_a21oi_1
xtload9 topen9 t1 0 vdd 0 sg13g2_nor2_2
xtload10 topen10 0 t2 vdd 0 sg13g2_and2_1
xtload11 topen11 0 t3 0 vdd 0 sg13g2_a21oi_1
xtload12 topen12 0 t3 vdd 0 sg13g2_nand2_1

* wire loads
xwarmed armed 0 cparasitic C=9.1f
xwa1 a1 0 cparasitic C=6.4f
xwa2 a2 0 cparasitic C=8.4f
xwa3 a3 0 cparasitic C=0.8f
xwa4 a4 0 cparasitic C=1.6f
xwa5 a5 0 cparasitic C=1.1f
xwda da 0 cparasitic C=0.8f
xwtop top 0 cparasitic C=8.0f
xwt1 t1 0 cparasitic C=5.7f
xwt2 t2 0 cparasitic C=2.7f
xwt3 t3 0 cparasitic C=4.8f
xwt4 t4 0 cparasitic C=0.6f
xwdt dt 0 cparasitic C=0.8f

.control
save vdd clk da dt qa qt clklow qlow clkrun qrun
tran 10p 360n
meas tran supply find v(vdd) at=20n
let half = supply / 2

* reset checks
meas tran qlow_set find v(qlow) at=90n
meas tran qlow_reset find v(qlow) at=240n
meas tran qlow_released find v(qlow) at=270n
meas tran qlow_clocked find v(qlow) at=320n
meas tran qrun_set find v(qrun) at=90n
meas tran qrun_reset find v(qrun) at=240n
meas tran qrun_released find v(qrun) at=270n
meas tran qrun_clocked find v(qrun) at=320n
let low_ok = (qlow_set gt 0.63) and (qlow_reset lt 0.07) and (qlow_released lt 0.07) and (qlow_clocked gt 0.63)
let run_ok = (qrun_set gt 0.9 * supply) and (qrun_reset lt 0.1 * supply) and (qrun_released lt 0.1 * supply) and (qrun_clocked gt 0.9 * supply)
let dff_reset_ok = low_ok and run_ok
print dff_reset_ok

* path delays, one rising and one falling launch each
meas tran armed_first trig v(clk) val=$&half rise=4 targ v(da) val=$&half td=175n cross=1
meas tran armed_second trig v(clk) val=$&half rise=5 targ v(da) val=$&half td=225n cross=1
meas tran top_first trig v(clk) val=$&half rise=4 targ v(dt) val=$&half td=175n cross=1
meas tran top_second trig v(clk) val=$&half rise=5 targ v(dt) val=$&half td=225n cross=1
let path_armed_ns = 1e9 * max(armed_first, armed_second)
let path_top_ns = 1e9 * max(top_first, top_second)
let path_ns = max(path_armed_ns, path_top_ns)

* The setup time is the largest entry of the D setup tables of sg13g2_dfrbpq_1 in the kit's slow Liberty
* (sg13g2_stdcell_slow_1p08V_125C.lib, 0.83 ns). The kit has no Liberty below 1.08 V, so the figure is
* optimistic at 0.72 V.
let setup_ns = 0.83
let slot_slack_ns = 50 - path_ns - setup_ns
print path_armed_ns path_top_ns path_ns slot_slack_ns
.endc
.end
