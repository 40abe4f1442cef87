* cahrex: four pump slices, regulation loop, start-up path and controller

.subckt cahrex VBAT VO GND CLK RST_N VREF

* start-up path and output capacitance
xprecharge VBAT VO GND PRE_N precharge
xdecap VO GND decap

* regulation loop
xdivider VO GND DIVOUT divider
xcomparator VO GND DIVOUT VREF STROBE FIRE DEC comparator

* four interleaved slices on a common code
xs0 VBAT VO GND ARM0 SHR0 RST0 FIRE C0 C1 C2 C3 C4 pumpslice
xs1 VBAT VO GND ARM1 SHR1 RST1 FIRE C0 C1 C2 C3 C4 pumpslice
xs2 VBAT VO GND ARM2 SHR2 RST2 FIRE C0 C1 C2 C3 C4 pumpslice
xs3 VBAT VO GND ARM3 SHR3 RST3 FIRE C0 C1 C2 C3 C4 pumpslice

* controller supply stand-in
* (1.2 V)^2 / 20 uW: the controller's power budget drawn from VO until the flow reports its power
rcontroller VO GND 72k

* controller, co-simulated from its RTL
* Verilator cannot step back when ngspice rejects a time step, so dec is retimed on the falling clock edge
* by an XSPICE flip-flop and reaches the controller only at clock edges. The comparator's latch holds dec
* from the decision to the next strobe, so the controller's rising-edge sample is unchanged.
aadc [CLK RST_N DEC] [dclk drst_n ddec] controller_adc
aclock_inverter dclk dclk_n controller_inverter
aretime ddec dclk_n null null ddec_retimed null controller_retime
acontroller [dclk drst_n ddec_retimed]
+ [dpre_n dstrobe dc4 dc3 dc2 dc1 dc0 drst3 drst2 drst1 drst0 dshr3 dshr2 dshr1 dshr0 darm3 darm2 darm1 darm0]
+ controller_rtl
adac [dpre_n dstrobe dc4 dc3 dc2 dc1 dc0 drst3 drst2 drst1 drst0 dshr3 dshr2 dshr1 dshr0 darm3 darm2 darm1 darm0]
+ [PRE_N STROBE C4 C3 C2 C1 C0 RST3 RST2 RST1 RST0 SHR3 SHR2 SHR1 SHR0 ARM3 ARM2 ARM1 ARM0] controller_dac

* the dac bridge drives a fixed 1.2 V high level into the blocks' input inverters, also while VO is lower
.model controller_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=100p fall_delay=100p)
.model controller_inverter d_inverter(rise_delay=100p fall_delay=100p)
.model controller_retime d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
.model controller_rtl d_cosim(simulation="$ROOT/build/cosim/cahrex_ctrl_cosim.so" delay=100p)
.model controller_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=100p t_fall=100p)

.ends cahrex
