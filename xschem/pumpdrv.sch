v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VO}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=GND}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=WT}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=WO}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=ARM}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=SHR}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=RST}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=FIRE}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=C0}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=C1}
C {ipin.sym} -400 0 0 0 {name=p11 lab=C2}
C {ipin.sym} -400 30 0 0 {name=p12 lab=C3}
C {ipin.sym} -400 60 0 0 {name=p13 lab=C4}
C {opin.sym} -400 90 0 0 {name=p14 lab=GCT}
C {opin.sym} -400 120 0 0 {name=p15 lab=GCB}
C {opin.sym} -400 150 0 0 {name=p16 lab=GSH}
C {opin.sym} -400 180 0 0 {name=p17 lab=GSB}
C {opin.sym} -400 210 0 0 {name=p18 lab=GST}
C {opin.sym} -400 240 0 0 {name=p19 lab=GRB}
C {opin.sym} -400 270 0 0 {name=p20 lab=GS0}
C {opin.sym} -400 300 0 0 {name=p21 lab=GS1}
C {opin.sym} -400 330 0 0 {name=p22 lab=GS2}
C {opin.sym} -400 360 0 0 {name=p23 lab=GS3}
C {opin.sym} -400 390 0 0 {name=p24 lab=GS4}
T {input inverters} 0 -150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPARM l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VO}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=arm_n}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ARM}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VO}
T {2 um: arm_n feeds the stack and charge gates} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNARM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=arm_n}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=ARM}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPSHR l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=VO}
C {lab_pin.sym} 920 30 0 0 {name=l10 lab=shr_n}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=SHR}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VO}
T {2 um: shr_n feeds the GSH and charge gates} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNSHR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l13 lab=shr_n}
C {lab_pin.sym} 880 150 0 0 {name=l14 lab=SHR}
C {lab_pin.sym} 920 180 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 920 150 0 0 {name=l16 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 0 0 0 {name=MPFIRE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l25 lab=VO}
C {lab_pin.sym} 2720 30 0 0 {name=l26 lab=fire_n}
C {lab_pin.sym} 2680 0 0 0 {name=l27 lab=FIRE}
C {lab_pin.sym} 2720 0 0 0 {name=l28 lab=VO}
T {2 um: on the fire-to-stack path} 2750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 150 0 0 {name=MNFIRE l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 120 0 0 {name=l29 lab=fire_n}
C {lab_pin.sym} 2680 150 0 0 {name=l30 lab=FIRE}
C {lab_pin.sym} 2720 180 0 0 {name=l31 lab=GND}
C {lab_pin.sym} 2720 150 0 0 {name=l32 lab=GND}
T {state decode} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MPSTK0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1370 0 0 {name=l81 lab=VO}
C {lab_pin.sym} 920 1430 0 0 {name=l82 lab=stack_1}
C {lab_pin.sym} 880 1400 0 0 {name=l83 lab=arm_n}
C {lab_pin.sym} 920 1400 0 0 {name=l84 lab=VO}
T {4 um: stack is ARM and FIRE and drives the MST gate logic} 950 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MPSTK1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l85 lab=stack_1}
C {lab_pin.sym} 920 1530 0 0 {name=l86 lab=stack}
C {lab_pin.sym} 880 1500 0 0 {name=l87 lab=fire_n}
C {lab_pin.sym} 920 1500 0 0 {name=l88 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1650 0 0 {name=MNSTK0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1620 0 0 {name=l89 lab=stack}
C {lab_pin.sym} 880 1650 0 0 {name=l90 lab=arm_n}
C {lab_pin.sym} 920 1680 0 0 {name=l91 lab=GND}
C {lab_pin.sym} 920 1650 0 0 {name=l92 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 1650 0 0 {name=MNSTK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 1620 0 0 {name=l93 lab=stack}
C {lab_pin.sym} 1030 1650 0 0 {name=l94 lab=fire_n}
C {lab_pin.sym} 1070 1680 0 0 {name=l95 lab=GND}
C {lab_pin.sym} 1070 1650 0 0 {name=l96 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1400 0 0 {name=MPSTKB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l97 lab=VO}
C {lab_pin.sym} 1820 1430 0 0 {name=l98 lab=stack_n}
C {lab_pin.sym} 1780 1400 0 0 {name=l99 lab=stack}
C {lab_pin.sym} 1820 1400 0 0 {name=l100 lab=VO}
T {2 um: two gate loads} 1850 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1550 0 0 {name=MNSTKB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1520 0 0 {name=l101 lab=stack_n}
C {lab_pin.sym} 1780 1550 0 0 {name=l102 lab=stack}
C {lab_pin.sym} 1820 1580 0 0 {name=l103 lab=GND}
C {lab_pin.sym} 1820 1550 0 0 {name=l104 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1400 0 0 {name=MPCHG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 0 {name=l105 lab=VO}
C {lab_pin.sym} 2720 1430 0 0 {name=l106 lab=charge_n}
C {lab_pin.sym} 2680 1400 0 0 {name=l107 lab=arm_n}
C {lab_pin.sym} 2720 1400 0 0 {name=l108 lab=VO}
T {minimum, low in charge and reset} 2750 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 1400 0 0 {name=MPCHG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 1370 0 0 {name=l109 lab=VO}
C {lab_pin.sym} 2870 1430 0 0 {name=l110 lab=charge_n}
C {lab_pin.sym} 2830 1400 0 0 {name=l111 lab=shr_n}
C {lab_pin.sym} 2870 1400 0 0 {name=l112 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1550 0 0 {name=MNCHG0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1520 0 0 {name=l113 lab=charge_n}
C {lab_pin.sym} 2680 1550 0 0 {name=l114 lab=arm_n}
C {lab_pin.sym} 2720 1580 0 0 {name=l115 lab=charge_n_1}
C {lab_pin.sym} 2720 1550 0 0 {name=l116 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 1650 0 0 {name=MNCHG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1620 0 0 {name=l117 lab=charge_n_1}
C {lab_pin.sym} 2680 1650 0 0 {name=l118 lab=shr_n}
C {lab_pin.sym} 2720 1680 0 0 {name=l119 lab=GND}
C {lab_pin.sym} 2720 1650 0 0 {name=l120 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1400 0 0 {name=MPCHGB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1370 0 0 {name=l121 lab=VO}
C {lab_pin.sym} 3620 1430 0 0 {name=l122 lab=charge}
C {lab_pin.sym} 3580 1400 0 0 {name=l123 lab=charge_n}
C {lab_pin.sym} 3620 1400 0 0 {name=l124 lab=VO}
T {4 um: drives the MCT gate logic} 3650 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 1550 0 0 {name=MNCHGB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1520 0 0 {name=l125 lab=charge}
C {lab_pin.sym} 3580 1550 0 0 {name=l126 lab=charge_n}
C {lab_pin.sym} 3620 1580 0 0 {name=l127 lab=GND}
C {lab_pin.sym} 3620 1550 0 0 {name=l128 lab=GND}
T {bottom plate pair, each gate waits for the other to be off} 0 1950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPGCB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 0 {name=l129 lab=VO}
C {lab_pin.sym} 20 2130 0 0 {name=l130 lab=gcb_n}
C {lab_pin.sym} -20 2100 0 0 {name=l131 lab=stack_n}
C {lab_pin.sym} 20 2100 0 0 {name=l132 lab=VO}
T {minimum} 50 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 2100 0 0 {name=MPGCB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 2070 0 0 {name=l133 lab=VO}
C {lab_pin.sym} 170 2130 0 0 {name=l134 lab=gcb_n}
C {lab_pin.sym} 130 2100 0 0 {name=l135 lab=GSB}
C {lab_pin.sym} 170 2100 0 0 {name=l136 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2250 0 0 {name=MNGCB0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 0 {name=l137 lab=gcb_n}
C {lab_pin.sym} -20 2250 0 0 {name=l138 lab=stack_n}
C {lab_pin.sym} 20 2280 0 0 {name=l139 lab=gcb_n_1}
C {lab_pin.sym} 20 2250 0 0 {name=l140 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2350 0 0 {name=MNGCB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2320 0 0 {name=l141 lab=gcb_n_1}
C {lab_pin.sym} -20 2350 0 0 {name=l142 lab=GSB}
C {lab_pin.sym} 20 2380 0 0 {name=l143 lab=GND}
C {lab_pin.sym} 20 2350 0 0 {name=l144 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2100 0 0 {name=MPGCBD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 0 {name=l145 lab=VO}
C {lab_pin.sym} 920 2130 0 0 {name=l146 lab=GCB}
C {lab_pin.sym} 880 2100 0 0 {name=l147 lab=gcb_n}
C {lab_pin.sym} 920 2100 0 0 {name=l148 lab=VO}
T {4 um: MCB is 20 um} 950 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2250 0 0 {name=MNGCBD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 0 {name=l149 lab=GCB}
C {lab_pin.sym} 880 2250 0 0 {name=l150 lab=gcb_n}
C {lab_pin.sym} 920 2280 0 0 {name=l151 lab=GND}
C {lab_pin.sym} 920 2250 0 0 {name=l152 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=MPMSB0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 0 {name=l153 lab=VO}
C {lab_pin.sym} 1820 2130 0 0 {name=l154 lab=msb_on_1}
C {lab_pin.sym} 1780 2100 0 0 {name=l155 lab=stack_n}
C {lab_pin.sym} 1820 2100 0 0 {name=l156 lab=VO}
T {8 um: drives the 36 um MSB driver} 1850 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2200 0 0 {name=MPMSB1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 0 0 {name=l157 lab=msb_on_1}
C {lab_pin.sym} 1820 2230 0 0 {name=l158 lab=msb_on}
C {lab_pin.sym} 1780 2200 0 0 {name=l159 lab=GCB}
C {lab_pin.sym} 1820 2200 0 0 {name=l160 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2350 0 0 {name=MNMSB0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2320 0 0 {name=l161 lab=msb_on}
C {lab_pin.sym} 1780 2350 0 0 {name=l162 lab=stack_n}
C {lab_pin.sym} 1820 2380 0 0 {name=l163 lab=GND}
C {lab_pin.sym} 1820 2350 0 0 {name=l164 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 2350 0 0 {name=MNMSB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 2320 0 0 {name=l165 lab=msb_on}
C {lab_pin.sym} 1930 2350 0 0 {name=l166 lab=GCB}
C {lab_pin.sym} 1970 2380 0 0 {name=l167 lab=GND}
C {lab_pin.sym} 1970 2350 0 0 {name=l168 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 2100 0 0 {name=MPGSBD l=0.13u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2070 0 0 {name=l169 lab=VO}
C {lab_pin.sym} 2720 2130 0 0 {name=l170 lab=GSB}
C {lab_pin.sym} 2680 2100 0 0 {name=l171 lab=msb_on}
C {lab_pin.sym} 2720 2100 0 0 {name=l172 lab=VO}
T {24 um: MSB is 120 um and the well switches 48 um, about 0.4 pF of gate} 2750 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 2250 0 0 {name=MNGSBD l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 2220 0 0 {name=l173 lab=GSB}
C {lab_pin.sym} 2680 2250 0 0 {name=l174 lab=msb_on}
C {lab_pin.sym} 2720 2280 0 0 {name=l175 lab=GND}
C {lab_pin.sym} 2720 2250 0 0 {name=l176 lab=GND}
T {top plate switches, supplied from the wells so that the off level follows the top plate} 0 2650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPGCT0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l177 lab=WT}
C {lab_pin.sym} 20 2830 0 0 {name=l178 lab=GCT}
C {lab_pin.sym} -20 2800 0 0 {name=l179 lab=charge}
C {lab_pin.sym} 20 2800 0 0 {name=l180 lab=WT}
T {12 um pull-up: MCT must be off before MSH turns on, with only WT of drive at ss. No level shifter, because WT is near VBAT whenever charge is high.} 50 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 2800 0 0 {name=MPGCT1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 2770 0 0 {name=l181 lab=WT}
C {lab_pin.sym} 170 2830 0 0 {name=l182 lab=GCT}
C {lab_pin.sym} 130 2800 0 0 {name=l183 lab=GST}
C {lab_pin.sym} 170 2800 0 0 {name=l184 lab=WT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2950 0 0 {name=MNGCT0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2920 0 0 {name=l185 lab=GCT}
C {lab_pin.sym} -20 2950 0 0 {name=l186 lab=charge}
C {lab_pin.sym} 20 2980 0 0 {name=l187 lab=gct_1}
C {lab_pin.sym} 20 2950 0 0 {name=l188 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3050 0 0 {name=MNGCT1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3020 0 0 {name=l189 lab=gct_1}
C {lab_pin.sym} -20 3050 0 0 {name=l190 lab=GST}
C {lab_pin.sym} 20 3080 0 0 {name=l191 lab=GND}
C {lab_pin.sym} 20 3050 0 0 {name=l192 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2800 0 0 {name=MPGST0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2770 0 0 {name=l193 lab=WO}
C {lab_pin.sym} 920 2830 0 0 {name=l194 lab=GST}
C {lab_pin.sym} 880 2800 0 0 {name=l195 lab=stack}
C {lab_pin.sym} 920 2800 0 0 {name=l196 lab=WO}
T {6 and 9 um: MST is 60 um. MST waits for MCT off and for MSB to be commanded on, which keeps VO from charging CFLY back.} 950 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 2800 0 0 {name=MPGST1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 2770 0 0 {name=l197 lab=WO}
C {lab_pin.sym} 1070 2830 0 0 {name=l198 lab=GST}
C {lab_pin.sym} 1030 2800 0 0 {name=l199 lab=GCT}
C {lab_pin.sym} 1070 2800 0 0 {name=l200 lab=WO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MPGST2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l201 lab=WO}
C {lab_pin.sym} 1220 2830 0 0 {name=l202 lab=GST}
C {lab_pin.sym} 1180 2800 0 0 {name=l203 lab=msb_on}
C {lab_pin.sym} 1220 2800 0 0 {name=l204 lab=WO}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2950 0 0 {name=MNGST0 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2920 0 0 {name=l205 lab=GST}
C {lab_pin.sym} 880 2950 0 0 {name=l206 lab=stack}
C {lab_pin.sym} 920 2980 0 0 {name=l207 lab=gst_1}
C {lab_pin.sym} 920 2950 0 0 {name=l208 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3050 0 0 {name=MNGST1 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3020 0 0 {name=l209 lab=gst_1}
C {sg13g2_pr/cap_cmim.sym} 1400 3050 0 0 {name=CGST model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3020 0 0 {name=l602 lab=gst_1}
C {lab_pin.sym} 1400 3080 0 0 {name=l603 lab=GND}
T {4 um MIM, about 25 fF: holds gst_1 when stack and msb_on fall at the end of stack, which kicked it 0.45 V below ground} 1450 3040 0 0 0.2 0.2 {}
C {lab_pin.sym} 880 3050 0 0 {name=l210 lab=GCT}
C {lab_pin.sym} 920 3080 0 0 {name=l211 lab=gst_2}
C {lab_pin.sym} 920 3050 0 0 {name=l212 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3150 0 0 {name=MNGST2 l=0.13u w=9u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3120 0 0 {name=l213 lab=gst_2}
C {lab_pin.sym} 880 3150 0 0 {name=l214 lab=msb_on}
C {lab_pin.sym} 920 3180 0 0 {name=l215 lab=GND}
C {lab_pin.sym} 920 3150 0 0 {name=l216 lab=GND}
T {share and bus reset} 0 3350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3500 0 0 {name=MPSENSE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3470 0 0 {name=l233 lab=WT}
C {lab_pin.sym} 920 3530 0 0 {name=l234 lab=mct_on}
C {lab_pin.sym} 880 3500 0 0 {name=l235 lab=GCT}
C {lab_pin.sym} 920 3500 0 0 {name=l236 lab=WT}
T {4 um replica of MCT. GCT only reaches WT, near VBAT, too low for a logic input at ss, so MCT is sensed by its own threshold.} 950 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3650 0 0 {name=MNSENSE l=2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3620 0 0 {name=l237 lab=mct_on}
C {lab_pin.sym} 880 3650 0 0 {name=l238 lab=charge_n}
C {lab_pin.sym} 920 3680 0 0 {name=l239 lab=GND}
C {lab_pin.sym} 920 3650 0 0 {name=l240 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1400 3650 0 0 {name=CSENSE model=cap_cmim w=4e-6 l=4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 3620 0 0 {name=l600 lab=mct_on}
C {lab_pin.sym} 1400 3680 0 0 {name=l601 lab=GND}
T {4 um MIM, about 25 fF: holds mct_on when GSH falls at the end of share, which kicked it 0.5 V below ground} 1450 3640 0 0 0.2 0.2 {}
T {0.3/2 um: much weaker than the replica, and off while charge_n is low, so it draws no static current} 950 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3500 0 0 {name=MPGSH0 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3470 0 0 {name=l241 lab=VO}
C {lab_pin.sym} 1820 3530 0 0 {name=l242 lab=gsh_1}
C {lab_pin.sym} 1780 3500 0 0 {name=l243 lab=shr_n}
C {lab_pin.sym} 1820 3500 0 0 {name=l244 lab=VO}
T {8 um: MSH is 40 um, turned on in share only after MRB and MCT are off} 1850 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3600 0 0 {name=MPGSH1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 0 {name=l245 lab=gsh_3}
C {lab_pin.sym} 1820 3630 0 0 {name=l246 lab=gsh_2}
C {lab_pin.sym} 1780 3600 0 0 {name=l247 lab=GRB}
C {lab_pin.sym} 1820 3600 0 0 {name=l248 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3700 0 0 {name=MPGSH2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3670 0 0 {name=l249 lab=gsh_2}
C {lab_pin.sym} 1820 3730 0 0 {name=l250 lab=GSH}
C {lab_pin.sym} 1780 3700 0 0 {name=l251 lab=mct_on}
C {lab_pin.sym} 1820 3700 0 0 {name=l252 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3850 0 0 {name=MNGSH0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3820 0 0 {name=l253 lab=GSH}
C {lab_pin.sym} 1780 3850 0 0 {name=l254 lab=shr_n}
C {lab_pin.sym} 1820 3880 0 0 {name=l255 lab=GND}
C {lab_pin.sym} 1820 3850 0 0 {name=l256 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 3850 0 0 {name=MNGSH1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 3820 0 0 {name=l257 lab=GSH}
C {lab_pin.sym} 1930 3850 0 0 {name=l258 lab=GRB}
C {lab_pin.sym} 1970 3880 0 0 {name=l259 lab=GND}
C {lab_pin.sym} 1970 3850 0 0 {name=l260 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3850 0 0 {name=MNGSH2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3820 0 0 {name=l261 lab=GSH}
C {lab_pin.sym} 2080 3850 0 0 {name=l262 lab=mct_on}
C {lab_pin.sym} 2120 3880 0 0 {name=l263 lab=GND}
C {lab_pin.sym} 2120 3850 0 0 {name=l264 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 3500 0 0 {name=MPGSH3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 3470 0 0 {name=l700 lab=gsh_1}
C {lab_pin.sym} 2270 3530 0 0 {name=l701 lab=gsh_3}
C {lab_pin.sym} 2230 3500 0 0 {name=l702 lab=ARM}
C {lab_pin.sym} 2270 3500 0 0 {name=l703 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 3850 0 0 {name=MNGSH3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 3820 0 0 {name=l704 lab=GSH}
C {lab_pin.sym} 2270 3880 0 0 {name=l705 lab=GND}
C {lab_pin.sym} 2230 3850 0 0 {name=l706 lab=ARM}
C {lab_pin.sym} 2270 3850 0 0 {name=l707 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3500 0 0 {name=MPGRB0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3470 0 0 {name=l265 lab=VO}
C {lab_pin.sym} 2720 3530 0 0 {name=l266 lab=grb_1}
C {lab_pin.sym} 2680 3500 0 0 {name=l267 lab=charge_n}
C {lab_pin.sym} 2720 3500 0 0 {name=l268 lab=VO}
T {6 um: MRB is 20 um} 2750 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 3600 0 0 {name=MPGRB1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 3570 0 0 {name=l269 lab=grb_1}
C {lab_pin.sym} 2720 3630 0 0 {name=l270 lab=GRB}
C {lab_pin.sym} 2680 3600 0 0 {name=l271 lab=GSH}
C {lab_pin.sym} 2720 3600 0 0 {name=l272 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3750 0 0 {name=MNGRB0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3720 0 0 {name=l273 lab=GRB}
C {lab_pin.sym} 2680 3750 0 0 {name=l274 lab=charge_n}
C {lab_pin.sym} 2720 3780 0 0 {name=l275 lab=GND}
C {lab_pin.sym} 2720 3750 0 0 {name=l276 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 3750 0 0 {name=MNGRB1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 3720 0 0 {name=l277 lab=GRB}
C {lab_pin.sym} 2830 3750 0 0 {name=l278 lab=GSH}
C {lab_pin.sym} 2870 3780 0 0 {name=l279 lab=GND}
C {lab_pin.sym} 2870 3750 0 0 {name=l280 lab=GND}
T {selects, all in reset and the code bits once MSH is on} 0 4050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MPS0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l708 lab=VO}
C {lab_pin.sym} 20 4230 0 0 {name=l709 lab=gs0_up}
C {lab_pin.sym} -20 4200 0 0 {name=l710 lab=RST}
C {lab_pin.sym} 20 4200 0 0 {name=l711 lab=VO}
T {minimum: the AOI drives only its own output stage} 50 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=MPS0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4270 0 0 {name=l712 lab=gs0_up}
C {lab_pin.sym} 20 4330 0 0 {name=l713 lab=gs0_n}
C {lab_pin.sym} -20 4300 0 0 {name=l714 lab=GSH}
C {lab_pin.sym} 20 4300 0 0 {name=l715 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 4300 0 0 {name=MPS0c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 4270 0 0 {name=l716 lab=gs0_up}
C {lab_pin.sym} 170 4330 0 0 {name=l717 lab=gs0_n}
C {lab_pin.sym} 130 4300 0 0 {name=l718 lab=C0}
C {lab_pin.sym} 170 4300 0 0 {name=l719 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4450 0 0 {name=MNS0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4420 0 0 {name=l720 lab=gs0_n}
C {lab_pin.sym} 20 4480 0 0 {name=l721 lab=GND}
C {lab_pin.sym} -20 4450 0 0 {name=l722 lab=RST}
C {lab_pin.sym} 20 4450 0 0 {name=l723 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 4450 0 0 {name=MNS0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 4420 0 0 {name=l724 lab=gs0_n}
C {lab_pin.sym} 170 4480 0 0 {name=l725 lab=gs0_down}
C {lab_pin.sym} 130 4450 0 0 {name=l726 lab=GSH}
C {lab_pin.sym} 170 4450 0 0 {name=l727 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 4550 0 0 {name=MNS0c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 4520 0 0 {name=l728 lab=gs0_down}
C {lab_pin.sym} 170 4580 0 0 {name=l729 lab=GND}
C {lab_pin.sym} 130 4550 0 0 {name=l730 lab=C0}
C {lab_pin.sym} 170 4550 0 0 {name=l731 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 4200 0 0 {name=MPS0d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 4170 0 0 {name=l732 lab=VO}
C {lab_pin.sym} 470 4230 0 0 {name=l733 lab=GS0}
C {lab_pin.sym} 430 4200 0 0 {name=l734 lab=gs0_n}
C {lab_pin.sym} 470 4200 0 0 {name=l735 lab=VO}
T {4 um: same stage for every bit, the largest select is 32 um} 500 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 4350 0 0 {name=MNS0d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 4320 0 0 {name=l736 lab=GS0}
C {lab_pin.sym} 470 4380 0 0 {name=l737 lab=GND}
C {lab_pin.sym} 430 4350 0 0 {name=l738 lab=gs0_n}
C {lab_pin.sym} 470 4350 0 0 {name=l739 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4200 0 0 {name=MPS1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4170 0 0 {name=l740 lab=VO}
C {lab_pin.sym} 920 4230 0 0 {name=l741 lab=gs1_up}
C {lab_pin.sym} 880 4200 0 0 {name=l742 lab=RST}
C {lab_pin.sym} 920 4200 0 0 {name=l743 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4300 0 0 {name=MPS1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4270 0 0 {name=l744 lab=gs1_up}
C {lab_pin.sym} 920 4330 0 0 {name=l745 lab=gs1_n}
C {lab_pin.sym} 880 4300 0 0 {name=l746 lab=GSH}
C {lab_pin.sym} 920 4300 0 0 {name=l747 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 4300 0 0 {name=MPS1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 4270 0 0 {name=l748 lab=gs1_up}
C {lab_pin.sym} 1070 4330 0 0 {name=l749 lab=gs1_n}
C {lab_pin.sym} 1030 4300 0 0 {name=l750 lab=C1}
C {lab_pin.sym} 1070 4300 0 0 {name=l751 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4450 0 0 {name=MNS1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4420 0 0 {name=l752 lab=gs1_n}
C {lab_pin.sym} 920 4480 0 0 {name=l753 lab=GND}
C {lab_pin.sym} 880 4450 0 0 {name=l754 lab=RST}
C {lab_pin.sym} 920 4450 0 0 {name=l755 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 4450 0 0 {name=MNS1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 4420 0 0 {name=l756 lab=gs1_n}
C {lab_pin.sym} 1070 4480 0 0 {name=l757 lab=gs1_down}
C {lab_pin.sym} 1030 4450 0 0 {name=l758 lab=GSH}
C {lab_pin.sym} 1070 4450 0 0 {name=l759 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 4550 0 0 {name=MNS1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 4520 0 0 {name=l760 lab=gs1_down}
C {lab_pin.sym} 1070 4580 0 0 {name=l761 lab=GND}
C {lab_pin.sym} 1030 4550 0 0 {name=l762 lab=C1}
C {lab_pin.sym} 1070 4550 0 0 {name=l763 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 4200 0 0 {name=MPS1d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 4170 0 0 {name=l764 lab=VO}
C {lab_pin.sym} 1370 4230 0 0 {name=l765 lab=GS1}
C {lab_pin.sym} 1330 4200 0 0 {name=l766 lab=gs1_n}
C {lab_pin.sym} 1370 4200 0 0 {name=l767 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 4350 0 0 {name=MNS1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 4320 0 0 {name=l768 lab=GS1}
C {lab_pin.sym} 1370 4380 0 0 {name=l769 lab=GND}
C {lab_pin.sym} 1330 4350 0 0 {name=l770 lab=gs1_n}
C {lab_pin.sym} 1370 4350 0 0 {name=l771 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4200 0 0 {name=MPS2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4170 0 0 {name=l772 lab=VO}
C {lab_pin.sym} 1820 4230 0 0 {name=l773 lab=gs2_up}
C {lab_pin.sym} 1780 4200 0 0 {name=l774 lab=RST}
C {lab_pin.sym} 1820 4200 0 0 {name=l775 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4300 0 0 {name=MPS2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4270 0 0 {name=l776 lab=gs2_up}
C {lab_pin.sym} 1820 4330 0 0 {name=l777 lab=gs2_n}
C {lab_pin.sym} 1780 4300 0 0 {name=l778 lab=GSH}
C {lab_pin.sym} 1820 4300 0 0 {name=l779 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 4300 0 0 {name=MPS2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 4270 0 0 {name=l780 lab=gs2_up}
C {lab_pin.sym} 1970 4330 0 0 {name=l781 lab=gs2_n}
C {lab_pin.sym} 1930 4300 0 0 {name=l782 lab=C2}
C {lab_pin.sym} 1970 4300 0 0 {name=l783 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4450 0 0 {name=MNS2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4420 0 0 {name=l784 lab=gs2_n}
C {lab_pin.sym} 1820 4480 0 0 {name=l785 lab=GND}
C {lab_pin.sym} 1780 4450 0 0 {name=l786 lab=RST}
C {lab_pin.sym} 1820 4450 0 0 {name=l787 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 4450 0 0 {name=MNS2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 4420 0 0 {name=l788 lab=gs2_n}
C {lab_pin.sym} 1970 4480 0 0 {name=l789 lab=gs2_down}
C {lab_pin.sym} 1930 4450 0 0 {name=l790 lab=GSH}
C {lab_pin.sym} 1970 4450 0 0 {name=l791 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 4550 0 0 {name=MNS2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 4520 0 0 {name=l792 lab=gs2_down}
C {lab_pin.sym} 1970 4580 0 0 {name=l793 lab=GND}
C {lab_pin.sym} 1930 4550 0 0 {name=l794 lab=C2}
C {lab_pin.sym} 1970 4550 0 0 {name=l795 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 4200 0 0 {name=MPS2d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 4170 0 0 {name=l796 lab=VO}
C {lab_pin.sym} 2270 4230 0 0 {name=l797 lab=GS2}
C {lab_pin.sym} 2230 4200 0 0 {name=l798 lab=gs2_n}
C {lab_pin.sym} 2270 4200 0 0 {name=l799 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 4350 0 0 {name=MNS2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 4320 0 0 {name=l800 lab=GS2}
C {lab_pin.sym} 2270 4380 0 0 {name=l801 lab=GND}
C {lab_pin.sym} 2230 4350 0 0 {name=l802 lab=gs2_n}
C {lab_pin.sym} 2270 4350 0 0 {name=l803 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4200 0 0 {name=MPS3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4170 0 0 {name=l804 lab=VO}
C {lab_pin.sym} 2720 4230 0 0 {name=l805 lab=gs3_up}
C {lab_pin.sym} 2680 4200 0 0 {name=l806 lab=RST}
C {lab_pin.sym} 2720 4200 0 0 {name=l807 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4300 0 0 {name=MPS3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4270 0 0 {name=l808 lab=gs3_up}
C {lab_pin.sym} 2720 4330 0 0 {name=l809 lab=gs3_n}
C {lab_pin.sym} 2680 4300 0 0 {name=l810 lab=GSH}
C {lab_pin.sym} 2720 4300 0 0 {name=l811 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 4300 0 0 {name=MPS3c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 4270 0 0 {name=l812 lab=gs3_up}
C {lab_pin.sym} 2870 4330 0 0 {name=l813 lab=gs3_n}
C {lab_pin.sym} 2830 4300 0 0 {name=l814 lab=C3}
C {lab_pin.sym} 2870 4300 0 0 {name=l815 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4450 0 0 {name=MNS3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4420 0 0 {name=l816 lab=gs3_n}
C {lab_pin.sym} 2720 4480 0 0 {name=l817 lab=GND}
C {lab_pin.sym} 2680 4450 0 0 {name=l818 lab=RST}
C {lab_pin.sym} 2720 4450 0 0 {name=l819 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 4450 0 0 {name=MNS3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 4420 0 0 {name=l820 lab=gs3_n}
C {lab_pin.sym} 2870 4480 0 0 {name=l821 lab=gs3_down}
C {lab_pin.sym} 2830 4450 0 0 {name=l822 lab=GSH}
C {lab_pin.sym} 2870 4450 0 0 {name=l823 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 4550 0 0 {name=MNS3c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 4520 0 0 {name=l824 lab=gs3_down}
C {lab_pin.sym} 2870 4580 0 0 {name=l825 lab=GND}
C {lab_pin.sym} 2830 4550 0 0 {name=l826 lab=C3}
C {lab_pin.sym} 2870 4550 0 0 {name=l827 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 4200 0 0 {name=MPS3d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3170 4170 0 0 {name=l828 lab=VO}
C {lab_pin.sym} 3170 4230 0 0 {name=l829 lab=GS3}
C {lab_pin.sym} 3130 4200 0 0 {name=l830 lab=gs3_n}
C {lab_pin.sym} 3170 4200 0 0 {name=l831 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 4350 0 0 {name=MNS3d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3170 4320 0 0 {name=l832 lab=GS3}
C {lab_pin.sym} 3170 4380 0 0 {name=l833 lab=GND}
C {lab_pin.sym} 3130 4350 0 0 {name=l834 lab=gs3_n}
C {lab_pin.sym} 3170 4350 0 0 {name=l835 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 4200 0 0 {name=MPS4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 4170 0 0 {name=l836 lab=VO}
C {lab_pin.sym} 3620 4230 0 0 {name=l837 lab=gs4_up}
C {lab_pin.sym} 3580 4200 0 0 {name=l838 lab=RST}
C {lab_pin.sym} 3620 4200 0 0 {name=l839 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 4300 0 0 {name=MPS4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 4270 0 0 {name=l840 lab=gs4_up}
C {lab_pin.sym} 3620 4330 0 0 {name=l841 lab=gs4_n}
C {lab_pin.sym} 3580 4300 0 0 {name=l842 lab=GSH}
C {lab_pin.sym} 3620 4300 0 0 {name=l843 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 4300 0 0 {name=MPS4c l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 4270 0 0 {name=l844 lab=gs4_up}
C {lab_pin.sym} 3770 4330 0 0 {name=l845 lab=gs4_n}
C {lab_pin.sym} 3730 4300 0 0 {name=l846 lab=C4}
C {lab_pin.sym} 3770 4300 0 0 {name=l847 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 4450 0 0 {name=MNS4a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 4420 0 0 {name=l848 lab=gs4_n}
C {lab_pin.sym} 3620 4480 0 0 {name=l849 lab=GND}
C {lab_pin.sym} 3580 4450 0 0 {name=l850 lab=RST}
C {lab_pin.sym} 3620 4450 0 0 {name=l851 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 4450 0 0 {name=MNS4b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 4420 0 0 {name=l852 lab=gs4_n}
C {lab_pin.sym} 3770 4480 0 0 {name=l853 lab=gs4_down}
C {lab_pin.sym} 3730 4450 0 0 {name=l854 lab=GSH}
C {lab_pin.sym} 3770 4450 0 0 {name=l855 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 4550 0 0 {name=MNS4c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 4520 0 0 {name=l856 lab=gs4_down}
C {lab_pin.sym} 3770 4580 0 0 {name=l857 lab=GND}
C {lab_pin.sym} 3730 4550 0 0 {name=l858 lab=C4}
C {lab_pin.sym} 3770 4550 0 0 {name=l859 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 4050 4200 0 0 {name=MPS4d l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4070 4170 0 0 {name=l860 lab=VO}
C {lab_pin.sym} 4070 4230 0 0 {name=l861 lab=GS4}
C {lab_pin.sym} 4030 4200 0 0 {name=l862 lab=gs4_n}
C {lab_pin.sym} 4070 4200 0 0 {name=l863 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 4050 4350 0 0 {name=MNS4d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4070 4320 0 0 {name=l864 lab=GS4}
C {lab_pin.sym} 4070 4380 0 0 {name=l865 lab=GND}
C {lab_pin.sym} 4030 4350 0 0 {name=l866 lab=gs4_n}
C {lab_pin.sym} 4070 4350 0 0 {name=l867 lab=GND}
T {wire loads at 0.17 fF/um, the signal wire capacitance of the kit's OpenROAD platform} 0 4850 0 0 0.3 0.3 {}
T {Floor plan: the selects sit under the array's switches, the rest under the plate switches 200 um away, each output stage below its own switch.} 0 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 50 5000 0 0 {name=CW1 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 50 4970 0 0 {name=l604 lab=ARM}
C {lab_pin.sym} 50 5030 0 0 {name=l605 lab=GND}
T {ARM, 100 um of the controller's lines for each slice} 70 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 5000 0 0 {name=CW2 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 400 4970 0 0 {name=l606 lab=SHR}
C {lab_pin.sym} 400 5030 0 0 {name=l607 lab=GND}
T {SHR, 100 um} 420 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 5000 0 0 {name=CW3 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 750 4970 0 0 {name=l608 lab=RST}
C {lab_pin.sym} 750 5030 0 0 {name=l609 lab=GND}
T {RST, 100 um} 770 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 5000 0 0 {name=CW4 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 1100 4970 0 0 {name=l610 lab=FIRE}
C {lab_pin.sym} 1100 5030 0 0 {name=l611 lab=GND}
T {FIRE, 100 um of the comparator's line for each slice} 1120 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 5000 0 0 {name=CW5 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 1450 4970 0 0 {name=l612 lab=C0}
C {lab_pin.sym} 1450 5030 0 0 {name=l613 lab=GND}
T {C0, 100 um of the code bus for each slice} 1470 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 5000 0 0 {name=CW6 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 1800 4970 0 0 {name=l614 lab=C1}
C {lab_pin.sym} 1800 5030 0 0 {name=l615 lab=GND}
T {C1, 100 um} 1820 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2150 5000 0 0 {name=CW7 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 2150 4970 0 0 {name=l616 lab=C2}
C {lab_pin.sym} 2150 5030 0 0 {name=l617 lab=GND}
T {C2, 100 um} 2170 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 5000 0 0 {name=CW8 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 2500 4970 0 0 {name=l618 lab=C3}
C {lab_pin.sym} 2500 5030 0 0 {name=l619 lab=GND}
T {C3, 100 um} 2520 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2850 5000 0 0 {name=CW9 model=cparasitic C=17f spiceprefix=X}
C {lab_pin.sym} 2850 4970 0 0 {name=l620 lab=C4}
C {lab_pin.sym} 2850 5030 0 0 {name=l621 lab=GND}
T {C4, 100 um} 2870 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3200 5000 0 0 {name=CW10 model=cparasitic C=34f spiceprefix=X}
C {lab_pin.sym} 3200 4970 0 0 {name=l622 lab=GRB}
C {lab_pin.sym} 3200 5030 0 0 {name=l623 lab=GND}
T {GRB, 200 um from the plate group to MRB} 3220 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 50 5250 0 0 {name=CW11 model=cparasitic C=34f spiceprefix=X}
C {lab_pin.sym} 50 5220 0 0 {name=l624 lab=GSH}
C {lab_pin.sym} 50 5280 0 0 {name=l625 lab=GND}
T {GSH, 200 um to the selects} 70 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 5250 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 400 5220 0 0 {name=l626 lab=GS0}
C {lab_pin.sym} 400 5280 0 0 {name=l627 lab=GND}
T {GS0, 15 um} 420 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 750 5250 0 0 {name=CW13 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 750 5220 0 0 {name=l628 lab=GS1}
C {lab_pin.sym} 750 5280 0 0 {name=l629 lab=GND}
T {GS1, 15 um} 770 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 5250 0 0 {name=CW14 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 5220 0 0 {name=l630 lab=GS2}
C {lab_pin.sym} 1100 5280 0 0 {name=l631 lab=GND}
T {GS2, 15 um} 1120 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 5250 0 0 {name=CW15 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1450 5220 0 0 {name=l632 lab=GS3}
C {lab_pin.sym} 1450 5280 0 0 {name=l633 lab=GND}
T {GS3, 15 um} 1470 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 5250 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 5220 0 0 {name=l634 lab=GS4}
C {lab_pin.sym} 1800 5280 0 0 {name=l635 lab=GND}
T {GS4, 15 um} 1820 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2150 5250 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2150 5220 0 0 {name=l636 lab=GCB}
C {lab_pin.sym} 2150 5280 0 0 {name=l637 lab=GND}
T {GCB, 15 um} 2170 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 5250 0 0 {name=CW18 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2500 5220 0 0 {name=l638 lab=GSB}
C {lab_pin.sym} 2500 5280 0 0 {name=l639 lab=GND}
T {GSB, 15 um} 2520 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2850 5250 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2850 5220 0 0 {name=l640 lab=GCT}
C {lab_pin.sym} 2850 5280 0 0 {name=l641 lab=GND}
T {GCT, 15 um} 2870 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3200 5250 0 0 {name=CW20 model=cparasitic C=7f spiceprefix=X}
C {lab_pin.sym} 3200 5220 0 0 {name=l642 lab=GST}
C {lab_pin.sym} 3200 5280 0 0 {name=l643 lab=GND}
T {GST, 40 um to MST} 3220 5290 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 50 5500 0 0 {name=CW21 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 50 5470 0 0 {name=l644 lab=arm_n}
C {lab_pin.sym} 50 5530 0 0 {name=l645 lab=GND}
T {arm_n, 25 um} 70 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 5500 0 0 {name=CW22 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 400 5470 0 0 {name=l646 lab=shr_n}
C {lab_pin.sym} 400 5530 0 0 {name=l647 lab=GND}
T {shr_n, 25 um} 420 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1450 5500 0 0 {name=CW25 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1450 5470 0 0 {name=l652 lab=stack}
C {lab_pin.sym} 1450 5530 0 0 {name=l653 lab=GND}
T {stack, 25 um} 1470 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1800 5500 0 0 {name=CW26 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 5470 0 0 {name=l654 lab=stack_n}
C {lab_pin.sym} 1800 5530 0 0 {name=l655 lab=GND}
T {stack_n, 25 um} 1820 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2150 5500 0 0 {name=CW27 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2150 5470 0 0 {name=l656 lab=charge}
C {lab_pin.sym} 2150 5530 0 0 {name=l657 lab=GND}
T {charge, 25 um} 2170 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2500 5500 0 0 {name=CW28 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2500 5470 0 0 {name=l658 lab=charge_n}
C {lab_pin.sym} 2500 5530 0 0 {name=l659 lab=GND}
T {charge_n, 25 um} 2520 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2850 5500 0 0 {name=CW29 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2850 5470 0 0 {name=l660 lab=msb_on}
C {lab_pin.sym} 2850 5530 0 0 {name=l661 lab=GND}
T {msb_on, 25 um} 2870 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3200 5500 0 0 {name=CW30 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3200 5470 0 0 {name=l662 lab=mct_on}
C {lab_pin.sym} 3200 5530 0 0 {name=l663 lab=GND}
T {mct_on, 25 um} 3220 5540 0 0 0.15 0.15 {}
