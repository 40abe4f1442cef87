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
* The controller's gates are not simulated, so (1.2 V)^2 over the flow's power at the typical corner
* with the set point's decisions (19.73 uW, ctrl_flow) draws their mean current from VO. The noload
* bench sets the figure of the no-load decisions in its place.
rcontroller VO GND 73.0k

* controller, co-simulated from its RTL
aadc [CLK RST_N DEC] [dclk drst_n ddec] controller_adc
acontroller [dclk drst_n ddec]
+ [dpre_n dstrobe dc4 dc3 dc2 dc1 dc0 drst3 drst2 drst1 drst0 dshr3 dshr2 dshr1 dshr0 darm3 darm2 darm1 darm0]
+ controller_rtl
adac [dpre_n dstrobe dc4 dc3 dc2 dc1 dc0 drst3 drst2 drst1 drst0 dshr3 dshr2 dshr1 dshr0 darm3 darm2 darm1 darm0]
+ [bpre_n bstrobe bc4 bc3 bc2 bc1 bc0 brst3 brst2 brst1 brst0 bshr3 bshr2 bshr1 bshr0 barm3 barm2 barm1 barm0]
+ controller_dac

* controller output cells on VO
* The bridge has a fixed high level, so the kit's buffers that end the synthesised controller restore
* levels and edges that follow VO, also while VO is still at VBAT during start-up.
xbpre_n PRE_N bpre_n VO GND sg13g2_buf_1
xbstrobe STROBE bstrobe VO GND sg13g2_buf_1
xbc4 C4 bc4 VO GND sg13g2_buf_1
xbc3 C3 bc3 VO GND sg13g2_buf_1
xbc2 C2 bc2 VO GND sg13g2_buf_1
xbc1 C1 bc1 VO GND sg13g2_buf_1
xbc0 C0 bc0 VO GND sg13g2_buf_1
xbrst3 RST3 brst3 VO GND sg13g2_buf_1
xbrst2 RST2 brst2 VO GND sg13g2_buf_1
xbrst1 RST1 brst1 VO GND sg13g2_buf_1
xbrst0 RST0 brst0 VO GND sg13g2_buf_1
xbshr3 SHR3 bshr3 VO GND sg13g2_buf_1
xbshr2 SHR2 bshr2 VO GND sg13g2_buf_1
xbshr1 SHR1 bshr1 VO GND sg13g2_buf_1
xbshr0 SHR0 bshr0 VO GND sg13g2_buf_1
xbarm3 ARM3 barm3 VO GND sg13g2_buf_1
xbarm2 ARM2 barm2 VO GND sg13g2_buf_1
xbarm1 ARM1 barm1 VO GND sg13g2_buf_1
xbarm0 ARM0 barm0 VO GND sg13g2_buf_1

.model controller_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=100p fall_delay=100p)
.model controller_rtl d_cosim(simulation="$ROOT/build/cosim/cahrex_ctrl_cosim.so" delay=100p)
.model controller_dac dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=100p t_fall=100p)

.ends cahrex
