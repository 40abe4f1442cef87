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
* Copy of the slow-corner critical path of cahrex_ctrl, from armed_q through the window total, the band
* compare and the code step into code[4] (14 gates). The launch flop toggles through Q_N, so rising and
* falling launches alternate. Side inputs are tied to levels that pass the edge, every net carries the other
* gate inputs it drives in the synthesised netlist, and wire loads are estimated at 2 fF per sink.
vclk clksrc 0 pulse(0 {vdd} 25n 0.5n 0.5n 24.5n 50n)
rclk clksrc clk 100
xlaunch armed launchn clk launchn vdd vdd 0 sg13g2_dfrbp_1
xpath1 n1 armed vdd 0 sg13g2_inv_1
xpath2 n2 n1 0 0 0 vdd 0 sg13g2_nor4_1
xpath3 n3 0 n2 vdd 0 sg13g2_xnor2_1
xpath4 n4 n3 0 0 vdd 0 sg13g2_nor3_1
xpath5 n5 0 n4 vdd vdd 0 sg13g2_o21ai_1
xpath6 n6 0 n5 vdd 0 sg13g2_nor2_1
xpath7 n7 0 0 n6 vdd 0 sg13g2_a21oi_1
xpath8 n8 0 vdd n7 vdd 0 sg13g2_o21ai_1
xpath9 n9 vdd n8 vdd vdd 0 sg13g2_nand3_1
xpath10 n10 vdd n9 0 0 vdd 0 sg13g2_a22oi_1
xpath11 n11 n10 0 vdd vdd 0 sg13g2_o21ai_1
xpath12 n12 n11 vdd vdd 0 sg13g2_nand2b_1
xpath13 n13 0 0 n12 vdd 0 sg13g2_or3_1
xpath14 d vdd n13 0 vdd 0 sg13g2_a21oi_1
xcapture q qn clk d vdd vdd 0 sg13g2_dfrbp_1
xqload qload q vdd 0 sg13g2_inv_1

* fan-out of armed_q
xload1 open1 0 armed vdd 0 sg13g2_nor2b_1
xload2 open2 armed 0 vdd 0 sg13g2_nand2_1
xload3 open3 0 armed vdd 0 sg13g2_nor2_1
xload4 open4 0 armed 0 vdd 0 sg13g2_a21oi_1
xload5 open5 0 armed 0 vdd 0 sg13g2_nand3_1
xload6 open6 0 armed 0 0 vdd 0 sg13g2_nand4_1
xload7 open7 0 armed vdd 0 sg13g2_nor2_1
xload8 open8 0 armed 0 vdd 0 sg13g2_a21oi_1
xload9 open9 armed 0 vdd 0 sg13g2_and2_1
xload10 open10 0 armed vdd 0 sg13g2_nand2_1
xload11 open11 0 armed 0 vdd 0 sg13g2_o21ai_1
xload12 open12 0 armed vdd 0 sg13g2_nor2_1
xload13 open13 0 armed 0 vdd 0 sg13g2_a21oi_1
xload14 open14 0 armed vdd 0 sg13g2_nand2_1
xload15 open15 0 armed 0 vdd 0 sg13g2_o21ai_1
xload16 open16 0 0 armed vdd 0 sg13g2_mux2_1
xload17 open17 0 armed 0 vdd 0 sg13g2_a21o_1
xload18 open18 0 armed vdd 0 sg13g2_xor2_1
xload19 open19 armed 0 0 vdd 0 sg13g2_o21ai_1
xload20 open20 armed 0 0 vdd 0 sg13g2_o21ai_1
xload21 open21 armed 0 0 vdd 0 sg13g2_o21ai_1
xload22 open22 armed 0 vdd 0 sg13g2_and2_1
xload23 open23 armed 0 0 vdd 0 sg13g2_nand3_1
xload24 open24 0 armed 0 vdd 0 sg13g2_nand3_1
xload25 open25 armed 0 vdd 0 sg13g2_nand2_1
xload26 open26 0 armed vdd 0 sg13g2_nand2_1
xload27 open27 0 armed 0 vdd 0 sg13g2_o21ai_1

* fan-out along the path
xload28 open28 n1 0 0 vdd 0 sg13g2_a21o_1
xload29 open29 n1 0 vdd 0 sg13g2_nor2_1
xload30 open30 n1 0 0 vdd 0 sg13g2_a21oi_1
xload31 open31 0 n1 0 vdd 0 sg13g2_a21o_1
xload32 open32 0 n2 0 vdd 0 sg13g2_a21oi_1
xload33 open33 0 n2 vdd 0 sg13g2_or2_1
xload34 open34 0 0 n2 vdd 0 sg13g2_and3_1
xload35 open35 n2 0 vdd 0 sg13g2_nor2_1
xload36 open36 n3 0 0 vdd 0 sg13g2_o21ai_1
xload37 open37 0 n8 vdd 0 sg13g2_and2_1
xload38 open38 0 0 n8 vdd 0 sg13g2_nand3_1
xload39 open39 n8 0 vdd 0 sg13g2_nor2_1
xload40 open40 n8 0 0 vdd 0 sg13g2_or3_1
xload41 open41 n9 vdd 0 sg13g2_inv_1
xload42 open42 0 n9 vdd 0 sg13g2_nand2_1
xload43 open43 0 n9 vdd 0 sg13g2_nand2_1
xload44 open44 0 n10 0 vdd 0 sg13g2_nor3_1
xload45 open45 0 0 n10 vdd 0 sg13g2_o21ai_1
xload46 open46 0 0 n11 vdd 0 sg13g2_and3_1
xload47 open47 0 0 n11 vdd 0 sg13g2_a21oi_1
xload48 open48 0 n11 0 vdd 0 sg13g2_nand3_1

* wire loads
xwarmed armed 0 cparasitic C=56f
xwn1 n1 0 cparasitic C=10f
xwn2 n2 0 cparasitic C=10f
xwn3 n3 0 cparasitic C=4f
xwn4 n4 0 cparasitic C=2f
xwn5 n5 0 cparasitic C=2f
xwn6 n6 0 cparasitic C=2f
xwn7 n7 0 cparasitic C=2f
xwn8 n8 0 cparasitic C=10f
xwn9 n9 0 cparasitic C=8f
xwn10 n10 0 cparasitic C=6f
xwn11 n11 0 cparasitic C=8f
xwn12 n12 0 cparasitic C=2f
xwn13 n13 0 cparasitic C=2f
xwd d 0 cparasitic C=2f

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

* The setup time is the largest entry of the D setup tables of sg13g2_dfrbp_1 in the kit's slow Liberty
* (sg13g2_stdcell_slow_1p08V_125C.lib, 0.84 ns). The kit has no Liberty below 1.08 V, so the figure is
* optimistic at 0.72 V.
let setup_ns = 0.84
let slot_slack_ns = 50 - path_ns - setup_ns
print path_ns slot_slack_ns
.endc
.end
