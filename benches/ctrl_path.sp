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
* starts at armed_q, which changes only once after each release, so the longest path that starts at a
* register changing while the pump runs (phase_q[1] through the level compare and the code step into
* code[1]) is copied as well and the longer of the two is timed. Launch and capture flops share one clock
* here, while the routed armed_q and code[1] take the hold gate's clock and phase_q[1] the register clock.
* An inverter on each launch flop's Q feeds its D, so rising and falling launches alternate, at the cost
* of one inverter input more on Q. Side inputs are tied to levels that pass the edge, every net carries
* the other gate inputs that it drives in the routed netlist, and each net's wire capacitance is the
* flow's extracted figure.
vclk clksrc 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 100

* armed_q into code[1] (7 gates)
xarmed armed clk armedd vdd vdd 0 sg13g2_dfrbpq_1
xarmedtoggle armedd armed vdd 0 sg13g2_inv_1
xarmed1 a1 armed vdd 0 sg13g2_buf_1
xarmed2 a2 0 a1 vdd 0 sg13g2_nand2b_2
xarmed3 a3 a2 vdd 0 sg13g2_inv_4
xarmed4 a4 vdd a3 vdd 0 sg13g2_nand2_2
xarmed5 a5 0 0 a4 0 vdd 0 sg13g2_nor4_2
xarmed6 a6 vdd a5 0 vdd 0 sg13g2_a21oi_1
xarmed7 da vdd a6 vdd 0 sg13g2_xnor2_1
xarmedcapture qa clk da vdd vdd 0 sg13g2_dfrbpq_1
xarmedqload qaload qa vdd 0 sg13g2_inv_1

* phase_q[1] into code[1] (6 gates)
xphase phase clk phased vdd vdd 0 sg13g2_dfrbpq_1
xphasetoggle phased phase vdd 0 sg13g2_inv_1
xphase1 p1 phase vdd 0 sg13g2_buf_1
xphase2 p2 p1 vdd 0 sg13g2_inv_1
xphase3 p3 p2 vdd vdd 0 sg13g2_and2_1
xphase4 p4 0 0 0 p3 vdd 0 sg13g2_nor4_2
xphase5 p5 vdd p4 0 vdd 0 sg13g2_a21oi_1
xphase6 dp vdd p5 vdd 0 sg13g2_xnor2_1
xphasecapture qp clk dp vdd vdd 0 sg13g2_dfrbpq_1
xphaseqload qpload qp vdd 0 sg13g2_inv_1

* fan-out along the armed_q path
xaload1 aopen1 armed 0 vdd 0 sg13g2_nand2_1
xaload2 aopen2 0 armed vdd 0 sg13g2_nand2b_1
xaload3 aopen3 armed 0 0 vdd 0 sg13g2_a21oi_1
xaload4 aopen4 0 a1 0 vdd 0 sg13g2_nand3_1
xaload5 aopen5 a1 0 0 0 vdd 0 sg13g2_nand4_1
xaload6 aopen6 a1 0 vdd 0 sg13g2_or2_1
xaload7 aopen7 a1 0 vdd 0 sg13g2_and2_1
xaload8 aopen8 a1 0 0 vdd 0 sg13g2_a21oi_1
xaload9 aopen9 a1 0 0 vdd 0 sg13g2_a21oi_1
xaload10 aopen10 a1 vdd 0 sg13g2_inv_1
xaload11 aopen11 0 a2 vdd 0 sg13g2_nand2_1
xaload12 aopen12 0 a2 0 vdd 0 sg13g2_o21ai_1
xaload13 aopen13 0 a2 0 0 vdd 0 sg13g2_a22oi_1
xaload14 aopen14 0 0 a3 vdd 0 sg13g2_mux2_1
xaload15 aopen15 0 a3 0 vdd 0 sg13g2_a21oi_1
xaload16 aopen16 a3 0 0 0 vdd 0 sg13g2_a22oi_1
xaload17 aopen17 clk a3 vdd vdd 0 sg13g2_dfrbpq_1
xaload18 aopen18 a4 0 0 vdd 0 sg13g2_o21ai_1
xaload19 aopen19 0 a5 vdd 0 sg13g2_nor2_1
xaload20 aopen20 0 0 0 a5 vdd 0 sg13g2_a22oi_1
xaload21 aopen21 0 0 0 a5 vdd 0 sg13g2_a22oi_1
xaload22 aopen22 0 a5 0 vdd 0 sg13g2_a21o_1

* fan-out along the phase_q[1] path
xpload1 popen1 0 phase 0 vdd 0 sg13g2_a21oi_1
xpload2 popen2 p1 0 0 0 0 vdd 0 sg13g2_a221oi_1
xpload3 popen3 p1 0 0 vdd 0 sg13g2_a21oi_1
xpload4 popen4 p1 0 vdd 0 sg13g2_nor2_1
xpload5 popen5 p1 0 0 vdd 0 sg13g2_a21oi_1
xpload6 popen6 p1 0 vdd 0 sg13g2_nand2_1
xpload7 popen7 p1 0 vdd 0 sg13g2_nor2_1
xpload8 popen8 0 p1 vdd 0 sg13g2_xnor2_1
xpload9 popen9 0 0 p2 0 vdd 0 sg13g2_a22oi_1
xpload10 popen10 0 p2 0 vdd 0 sg13g2_o21ai_1
xpload11 popen11 p2 0 vdd 0 sg13g2_nand2_1
xpload12 popen12 0 p2 0 vdd 0 sg13g2_a21o_1
xpload13 popen13 0 p2 0 vdd 0 sg13g2_a21oi_1
xpload14 popen14 0 p2 0 vdd 0 sg13g2_a21oi_1
xpload15 popen15 0 p4 vdd 0 sg13g2_nor2_1
xpload16 popen16 0 0 0 p4 vdd 0 sg13g2_a22oi_1
xpload17 popen17 0 0 0 p4 vdd 0 sg13g2_a22oi_1
xpload18 popen18 0 p4 0 vdd 0 sg13g2_a21o_1

* wire loads
xwarmed armed 0 cparasitic C=2.8f
xwa1 a1 0 cparasitic C=11.3f
xwa2 a2 0 cparasitic C=3.2f
xwa3 a3 0 cparasitic C=7.4f
xwa4 a4 0 cparasitic C=1.1f
xwa5 a5 0 cparasitic C=8.6f
xwa6 a6 0 cparasitic C=0.5f
xwda da 0 cparasitic C=0.2f
xwphase phase 0 cparasitic C=1.1f
xwp1 p1 0 cparasitic C=10.4f
xwp2 p2 0 cparasitic C=8.1f
xwp3 p3 0 cparasitic C=0.9f
xwp4 p4 0 cparasitic C=8.6f
xwp5 p5 0 cparasitic C=0.5f
xwdp dp 0 cparasitic C=0.2f

.control
save vdd clk da dp qa qp clklow qlow clkrun qrun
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
meas tran phase_first trig v(clk) val=$&half rise=4 targ v(dp) val=$&half td=175n cross=1
meas tran phase_second trig v(clk) val=$&half rise=5 targ v(dp) val=$&half td=225n cross=1
let path_armed_ns = 1e9 * max(armed_first, armed_second)
let path_phase_ns = 1e9 * max(phase_first, phase_second)
let path_ns = max(path_armed_ns, path_phase_ns)

* The setup time is the largest entry of the D setup tables of sg13g2_dfrbpq_1 in the kit's slow Liberty
* (sg13g2_stdcell_slow_1p08V_125C.lib, 0.83 ns). The kit has no Liberty below 1.08 V, so the figure is
* optimistic at 0.72 V.
let setup_ns = 0.83
let slot_slack_ns = 50 - path_ns - setup_ns
print path_armed_ns path_phase_ns path_ns slot_slack_ns
.endc
.end
