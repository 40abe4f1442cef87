cahrex controller logic at low supply: kit flip-flop reset and the longest register path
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

* longest register path
* Copy of the slow-corner critical register path of the routed cahrex_ctrl (ctrl_flow), from history_q[3]
* through the count of the decision history, the fast-step compare and the code step into code[2]
* (8 gates). An inverter on the launch flop's Q feeds its D, so rising and falling launches alternate,
* at the cost of one inverter input more on Q. Side inputs are tied to levels that pass the edge, every
* net carries the other gate inputs that it drives in the routed netlist, and each net's wire capacitance
* is the flow's extracted figure.
vclk clksrc 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 100
xlaunch history clk launchd vdd vdd 0 sg13g2_dfrbpq_1
xtoggle launchd history vdd 0 sg13g2_inv_1
xpath1 n1 0 history vdd 0 sg13g2_xnor2_1
xpath2 n2 0 n1 vdd 0 sg13g2_xor2_1
xpath3 n3 0 n2 vdd 0 sg13g2_xnor2_1
xpath4 n4 0 0 vdd n3 0 vdd 0 sg13g2_a221oi_1
xpath5 n5 vdd n4 0 0 0 vdd 0 sg13g2_a221oi_1
xpath6 n6 0 n5 0 vdd 0 sg13g2_nor3_2
xpath7 n7 n6 vdd 0 0 0 vdd 0 sg13g2_a221oi_1
xpath8 d n7 vdd vdd vdd 0 sg13g2_nand3b_1
xcapture q clk d vdd vdd 0 sg13g2_dfrbpq_1
xqload qload q vdd 0 sg13g2_inv_1

* fan-out along the path
xload1 open1 history vdd 0 sg13g2_buf_1
xload2 open2 0 n1 0 vdd 0 sg13g2_mux2_2
xload3 open3 0 0 n2 vdd 0 sg13g2_mux2_2
xload4 open4 0 n2 0 vdd 0 sg13g2_o21ai_1
xload5 open5 0 n2 vdd 0 sg13g2_xor2_1
xload6 open6 0 0 n3 vdd 0 sg13g2_o21ai_1
xload7 open7 0 n3 0 vdd 0 sg13g2_o21ai_1
xload8 open8 0 n3 0 vdd 0 sg13g2_o21ai_1
xload9 open9 0 n4 0 0 vdd 0 sg13g2_a22oi_1
xload10 open10 0 0 0 n4 vdd 0 sg13g2_and4_2
xload11 open11 0 n5 0 0 vdd 0 sg13g2_or4_2
xload12 open12 0 n5 0 0 vdd 0 sg13g2_nor4_1
xload13 open13 n6 0 vdd 0 sg13g2_or2_1
xload14 open14 0 n6 0 0 vdd 0 sg13g2_nand4_1
xload15 open15 n6 0 0 vdd 0 sg13g2_mux2_1
xload16 open16 0 0 0 n6 0 vdd 0 sg13g2_a221oi_1
xload17 open17 n6 0 0 vdd 0 sg13g2_a21oi_1

* wire loads
xwhistory history 0 cparasitic C=2.5f
xwn1 n1 0 cparasitic C=0.9f
xwn2 n2 0 cparasitic C=8.2f
xwn3 n3 0 cparasitic C=5.7f
xwn4 n4 0 cparasitic C=3.3f
xwn5 n5 0 cparasitic C=3.3f
xwn6 n6 0 cparasitic C=8.0f
xwn7 n7 0 cparasitic C=0.7f
xwd d 0 cparasitic C=3.2f

.control
save vdd clk d q clklow qlow clkrun qrun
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

* path delay, one rising and one falling launch
meas tran path_first trig v(clk) val=$&half rise=4 targ v(d) val=$&half td=175n cross=1
meas tran path_second trig v(clk) val=$&half rise=5 targ v(d) val=$&half td=225n cross=1
let path_ns = 1e9 * max(path_first, path_second)

* The setup time is the largest entry of the D setup tables of sg13g2_dfrbpq_1 in the kit's slow Liberty
* (sg13g2_stdcell_slow_1p08V_125C.lib, 0.83 ns). The kit has no Liberty below 1.08 V, so the figure is
* optimistic at 0.72 V.
let setup_ns = 0.83
let slot_slack_ns = 50 - path_ns - setup_ns
print path_ns slot_slack_ns
.endc
.end
