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
T {2 um: arm_n feeds three gates} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNARM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l5 lab=arm_n}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=ARM}
C {lab_pin.sym} 20 180 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 20 150 0 0 {name=l8 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPSHR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=VO}
C {lab_pin.sym} 920 30 0 0 {name=l10 lab=shr_n}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=SHR}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VO}
T {minimum} 950 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MNSHR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l13 lab=shr_n}
C {lab_pin.sym} 880 150 0 0 {name=l14 lab=SHR}
C {lab_pin.sym} 920 180 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 920 150 0 0 {name=l16 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPRST l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 lab=VO}
C {lab_pin.sym} 1820 30 0 0 {name=l18 lab=rst_n}
C {lab_pin.sym} 1780 0 0 0 {name=l19 lab=RST}
C {lab_pin.sym} 1820 0 0 0 {name=l20 lab=VO}
T {2 um: rst_n feeds five select gates} 1850 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MNRST l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 120 0 0 {name=l21 lab=rst_n}
C {lab_pin.sym} 1780 150 0 0 {name=l22 lab=RST}
C {lab_pin.sym} 1820 180 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 1820 150 0 0 {name=l24 lab=GND}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MPC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l33 lab=VO}
C {lab_pin.sym} 3620 30 0 0 {name=l34 lab=c0_n}
C {lab_pin.sym} 3580 0 0 0 {name=l35 lab=C0}
C {lab_pin.sym} 3620 0 0 0 {name=l36 lab=VO}
T {minimum, one select gate} 3650 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 150 0 0 {name=MNC0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 120 0 0 {name=l37 lab=c0_n}
C {lab_pin.sym} 3580 150 0 0 {name=l38 lab=C0}
C {lab_pin.sym} 3620 180 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 3620 150 0 0 {name=l40 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l41 lab=VO}
C {lab_pin.sym} 4520 30 0 0 {name=l42 lab=c1_n}
C {lab_pin.sym} 4480 0 0 0 {name=l43 lab=C1}
C {lab_pin.sym} 4520 0 0 0 {name=l44 lab=VO}
T {minimum, one select gate} 4550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 150 0 0 {name=MNC1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 120 0 0 {name=l45 lab=c1_n}
C {lab_pin.sym} 4480 150 0 0 {name=l46 lab=C1}
C {lab_pin.sym} 4520 180 0 0 {name=l47 lab=GND}
C {lab_pin.sym} 4520 150 0 0 {name=l48 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=VO}
C {lab_pin.sym} 20 730 0 0 {name=l50 lab=c2_n}
C {lab_pin.sym} -20 700 0 0 {name=l51 lab=C2}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=VO}
T {minimum, one select gate} 50 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MNC2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l53 lab=c2_n}
C {lab_pin.sym} -20 850 0 0 {name=l54 lab=C2}
C {lab_pin.sym} 20 880 0 0 {name=l55 lab=GND}
C {lab_pin.sym} 20 850 0 0 {name=l56 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l57 lab=VO}
C {lab_pin.sym} 920 730 0 0 {name=l58 lab=c3_n}
C {lab_pin.sym} 880 700 0 0 {name=l59 lab=C3}
C {lab_pin.sym} 920 700 0 0 {name=l60 lab=VO}
T {minimum, one select gate} 950 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 850 0 0 {name=MNC3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 820 0 0 {name=l61 lab=c3_n}
C {lab_pin.sym} 880 850 0 0 {name=l62 lab=C3}
C {lab_pin.sym} 920 880 0 0 {name=l63 lab=GND}
C {lab_pin.sym} 920 850 0 0 {name=l64 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=MPC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 0 {name=l65 lab=VO}
C {lab_pin.sym} 1820 730 0 0 {name=l66 lab=c4_n}
C {lab_pin.sym} 1780 700 0 0 {name=l67 lab=C4}
C {lab_pin.sym} 1820 700 0 0 {name=l68 lab=VO}
T {minimum, one select gate} 1850 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 850 0 0 {name=MNC4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 820 0 0 {name=l69 lab=c4_n}
C {lab_pin.sym} 1780 850 0 0 {name=l70 lab=C4}
C {lab_pin.sym} 1820 880 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 1820 850 0 0 {name=l72 lab=GND}
T {state decode} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MPSHRB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l73 lab=VO}
C {lab_pin.sym} 20 1430 0 0 {name=l74 lab=shr}
C {lab_pin.sym} -20 1400 0 0 {name=l75 lab=shr_n}
C {lab_pin.sym} 20 1400 0 0 {name=l76 lab=VO}
T {minimum} 50 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1550 0 0 {name=MNSHRB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1520 0 0 {name=l77 lab=shr}
C {lab_pin.sym} -20 1550 0 0 {name=l78 lab=shr_n}
C {lab_pin.sym} 20 1580 0 0 {name=l79 lab=GND}
C {lab_pin.sym} 20 1550 0 0 {name=l80 lab=GND}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3500 0 0 {name=MPSHA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3470 0 0 {name=l217 lab=VO}
C {lab_pin.sym} 20 3530 0 0 {name=l218 lab=share_n}
C {lab_pin.sym} -20 3500 0 0 {name=l219 lab=shr}
C {lab_pin.sym} 20 3500 0 0 {name=l220 lab=VO}
T {minimum} 50 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 3500 0 0 {name=MPSHA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 3470 0 0 {name=l221 lab=VO}
C {lab_pin.sym} 170 3530 0 0 {name=l222 lab=share_n}
C {lab_pin.sym} 130 3500 0 0 {name=l223 lab=arm_n}
C {lab_pin.sym} 170 3500 0 0 {name=l224 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3650 0 0 {name=MNSHA0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3620 0 0 {name=l225 lab=share_n}
C {lab_pin.sym} -20 3650 0 0 {name=l226 lab=shr}
C {lab_pin.sym} 20 3680 0 0 {name=l227 lab=share_n_1}
C {lab_pin.sym} 20 3650 0 0 {name=l228 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3750 0 0 {name=MNSHA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3720 0 0 {name=l229 lab=share_n_1}
C {lab_pin.sym} -20 3750 0 0 {name=l230 lab=arm_n}
C {lab_pin.sym} 20 3780 0 0 {name=l231 lab=GND}
C {lab_pin.sym} 20 3750 0 0 {name=l232 lab=GND}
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
C {lab_pin.sym} 1780 3500 0 0 {name=l243 lab=share_n}
C {lab_pin.sym} 1820 3500 0 0 {name=l244 lab=VO}
T {8 um: MSH is 40 um, turned on only after MRB and MCT are off} 1850 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 3600 0 0 {name=MPGSH1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 0 {name=l245 lab=gsh_1}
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
C {lab_pin.sym} 1780 3850 0 0 {name=l254 lab=share_n}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3500 0 0 {name=MPSEL l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 3470 0 0 {name=l281 lab=VO}
C {lab_pin.sym} 3620 3530 0 0 {name=l282 lab=select_n}
C {lab_pin.sym} 3580 3500 0 0 {name=l283 lab=GSH}
C {lab_pin.sym} 3620 3500 0 0 {name=l284 lab=VO}
T {minimum} 3650 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3650 0 0 {name=MNSEL l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3620 0 0 {name=l285 lab=select_n}
C {lab_pin.sym} 3580 3650 0 0 {name=l286 lab=GSH}
C {lab_pin.sym} 3620 3680 0 0 {name=l287 lab=GND}
C {lab_pin.sym} 3620 3650 0 0 {name=l288 lab=GND}
T {selects, all in reset and the code bits once MSH is on} 0 4050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MPS0a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4170 0 0 {name=l289 lab=VO}
C {lab_pin.sym} 20 4230 0 0 {name=l290 lab=gs0_up}
C {lab_pin.sym} -20 4200 0 0 {name=l291 lab=select_n}
C {lab_pin.sym} 20 4200 0 0 {name=l292 lab=VO}
T {4 um: same cell for every bit} 50 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=MPS0b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4270 0 0 {name=l293 lab=gs0_up}
C {lab_pin.sym} 20 4330 0 0 {name=l294 lab=GS0}
C {lab_pin.sym} -20 4300 0 0 {name=l295 lab=c0_n}
C {lab_pin.sym} 20 4300 0 0 {name=l296 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 4200 0 0 {name=MPS0c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 4170 0 0 {name=l297 lab=VO}
C {lab_pin.sym} 170 4230 0 0 {name=l298 lab=GS0}
C {lab_pin.sym} 130 4200 0 0 {name=l299 lab=rst_n}
C {lab_pin.sym} 170 4200 0 0 {name=l300 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4450 0 0 {name=MNS0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4420 0 0 {name=l301 lab=GS0}
C {lab_pin.sym} -20 4450 0 0 {name=l302 lab=select_n}
C {lab_pin.sym} 20 4480 0 0 {name=l303 lab=gs0_down}
C {lab_pin.sym} 20 4450 0 0 {name=l304 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 4450 0 0 {name=MNS0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 4420 0 0 {name=l305 lab=GS0}
C {lab_pin.sym} 130 4450 0 0 {name=l306 lab=c0_n}
C {lab_pin.sym} 170 4480 0 0 {name=l307 lab=gs0_down}
C {lab_pin.sym} 170 4450 0 0 {name=l308 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4550 0 0 {name=MNS0c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4520 0 0 {name=l309 lab=gs0_down}
C {lab_pin.sym} -20 4550 0 0 {name=l310 lab=rst_n}
C {lab_pin.sym} 20 4580 0 0 {name=l311 lab=GND}
C {lab_pin.sym} 20 4550 0 0 {name=l312 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4200 0 0 {name=MPS1a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4170 0 0 {name=l313 lab=VO}
C {lab_pin.sym} 920 4230 0 0 {name=l314 lab=gs1_up}
C {lab_pin.sym} 880 4200 0 0 {name=l315 lab=select_n}
C {lab_pin.sym} 920 4200 0 0 {name=l316 lab=VO}
T {4 um: same cell for every bit} 950 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 4300 0 0 {name=MPS1b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 4270 0 0 {name=l317 lab=gs1_up}
C {lab_pin.sym} 920 4330 0 0 {name=l318 lab=GS1}
C {lab_pin.sym} 880 4300 0 0 {name=l319 lab=c1_n}
C {lab_pin.sym} 920 4300 0 0 {name=l320 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 4200 0 0 {name=MPS1c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 4170 0 0 {name=l321 lab=VO}
C {lab_pin.sym} 1070 4230 0 0 {name=l322 lab=GS1}
C {lab_pin.sym} 1030 4200 0 0 {name=l323 lab=rst_n}
C {lab_pin.sym} 1070 4200 0 0 {name=l324 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4450 0 0 {name=MNS1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4420 0 0 {name=l325 lab=GS1}
C {lab_pin.sym} 880 4450 0 0 {name=l326 lab=select_n}
C {lab_pin.sym} 920 4480 0 0 {name=l327 lab=gs1_down}
C {lab_pin.sym} 920 4450 0 0 {name=l328 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 4450 0 0 {name=MNS1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 4420 0 0 {name=l329 lab=GS1}
C {lab_pin.sym} 1030 4450 0 0 {name=l330 lab=c1_n}
C {lab_pin.sym} 1070 4480 0 0 {name=l331 lab=gs1_down}
C {lab_pin.sym} 1070 4450 0 0 {name=l332 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4550 0 0 {name=MNS1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4520 0 0 {name=l333 lab=gs1_down}
C {lab_pin.sym} 880 4550 0 0 {name=l334 lab=rst_n}
C {lab_pin.sym} 920 4580 0 0 {name=l335 lab=GND}
C {lab_pin.sym} 920 4550 0 0 {name=l336 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4200 0 0 {name=MPS2a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4170 0 0 {name=l337 lab=VO}
C {lab_pin.sym} 1820 4230 0 0 {name=l338 lab=gs2_up}
C {lab_pin.sym} 1780 4200 0 0 {name=l339 lab=select_n}
C {lab_pin.sym} 1820 4200 0 0 {name=l340 lab=VO}
T {4 um: same cell for every bit} 1850 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 4300 0 0 {name=MPS2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 4270 0 0 {name=l341 lab=gs2_up}
C {lab_pin.sym} 1820 4330 0 0 {name=l342 lab=GS2}
C {lab_pin.sym} 1780 4300 0 0 {name=l343 lab=c2_n}
C {lab_pin.sym} 1820 4300 0 0 {name=l344 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 4200 0 0 {name=MPS2c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 4170 0 0 {name=l345 lab=VO}
C {lab_pin.sym} 1970 4230 0 0 {name=l346 lab=GS2}
C {lab_pin.sym} 1930 4200 0 0 {name=l347 lab=rst_n}
C {lab_pin.sym} 1970 4200 0 0 {name=l348 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4450 0 0 {name=MNS2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4420 0 0 {name=l349 lab=GS2}
C {lab_pin.sym} 1780 4450 0 0 {name=l350 lab=select_n}
C {lab_pin.sym} 1820 4480 0 0 {name=l351 lab=gs2_down}
C {lab_pin.sym} 1820 4450 0 0 {name=l352 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 4450 0 0 {name=MNS2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1970 4420 0 0 {name=l353 lab=GS2}
C {lab_pin.sym} 1930 4450 0 0 {name=l354 lab=c2_n}
C {lab_pin.sym} 1970 4480 0 0 {name=l355 lab=gs2_down}
C {lab_pin.sym} 1970 4450 0 0 {name=l356 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 4550 0 0 {name=MNS2c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 4520 0 0 {name=l357 lab=gs2_down}
C {lab_pin.sym} 1780 4550 0 0 {name=l358 lab=rst_n}
C {lab_pin.sym} 1820 4580 0 0 {name=l359 lab=GND}
C {lab_pin.sym} 1820 4550 0 0 {name=l360 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4200 0 0 {name=MPS3a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4170 0 0 {name=l361 lab=VO}
C {lab_pin.sym} 2720 4230 0 0 {name=l362 lab=gs3_up}
C {lab_pin.sym} 2680 4200 0 0 {name=l363 lab=select_n}
C {lab_pin.sym} 2720 4200 0 0 {name=l364 lab=VO}
T {4 um: same cell for every bit} 2750 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 4300 0 0 {name=MPS3b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 4270 0 0 {name=l365 lab=gs3_up}
C {lab_pin.sym} 2720 4330 0 0 {name=l366 lab=GS3}
C {lab_pin.sym} 2680 4300 0 0 {name=l367 lab=c3_n}
C {lab_pin.sym} 2720 4300 0 0 {name=l368 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 2850 4200 0 0 {name=MPS3c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 4170 0 0 {name=l369 lab=VO}
C {lab_pin.sym} 2870 4230 0 0 {name=l370 lab=GS3}
C {lab_pin.sym} 2830 4200 0 0 {name=l371 lab=rst_n}
C {lab_pin.sym} 2870 4200 0 0 {name=l372 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4450 0 0 {name=MNS3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4420 0 0 {name=l373 lab=GS3}
C {lab_pin.sym} 2680 4450 0 0 {name=l374 lab=select_n}
C {lab_pin.sym} 2720 4480 0 0 {name=l375 lab=gs3_down}
C {lab_pin.sym} 2720 4450 0 0 {name=l376 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2850 4450 0 0 {name=MNS3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2870 4420 0 0 {name=l377 lab=GS3}
C {lab_pin.sym} 2830 4450 0 0 {name=l378 lab=c3_n}
C {lab_pin.sym} 2870 4480 0 0 {name=l379 lab=gs3_down}
C {lab_pin.sym} 2870 4450 0 0 {name=l380 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 4550 0 0 {name=MNS3c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 4520 0 0 {name=l381 lab=gs3_down}
C {lab_pin.sym} 2680 4550 0 0 {name=l382 lab=rst_n}
C {lab_pin.sym} 2720 4580 0 0 {name=l383 lab=GND}
C {lab_pin.sym} 2720 4550 0 0 {name=l384 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 4200 0 0 {name=MPS4a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 4170 0 0 {name=l385 lab=VO}
C {lab_pin.sym} 3620 4230 0 0 {name=l386 lab=gs4_up}
C {lab_pin.sym} 3580 4200 0 0 {name=l387 lab=select_n}
C {lab_pin.sym} 3620 4200 0 0 {name=l388 lab=VO}
T {4 um: the largest select is 32 um} 3650 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 4300 0 0 {name=MPS4b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 4270 0 0 {name=l389 lab=gs4_up}
C {lab_pin.sym} 3620 4330 0 0 {name=l390 lab=GS4}
C {lab_pin.sym} 3580 4300 0 0 {name=l391 lab=c4_n}
C {lab_pin.sym} 3620 4300 0 0 {name=l392 lab=VO}
C {sg13g2_pr/sg13_lv_pmos.sym} 3750 4200 0 0 {name=MPS4c l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3770 4170 0 0 {name=l393 lab=VO}
C {lab_pin.sym} 3770 4230 0 0 {name=l394 lab=GS4}
C {lab_pin.sym} 3730 4200 0 0 {name=l395 lab=rst_n}
C {lab_pin.sym} 3770 4200 0 0 {name=l396 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 4450 0 0 {name=MNS4a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 4420 0 0 {name=l397 lab=GS4}
C {lab_pin.sym} 3580 4450 0 0 {name=l398 lab=select_n}
C {lab_pin.sym} 3620 4480 0 0 {name=l399 lab=gs4_down}
C {lab_pin.sym} 3620 4450 0 0 {name=l400 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 3750 4450 0 0 {name=MNS4b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3770 4420 0 0 {name=l401 lab=GS4}
C {lab_pin.sym} 3730 4450 0 0 {name=l402 lab=c4_n}
C {lab_pin.sym} 3770 4480 0 0 {name=l403 lab=gs4_down}
C {lab_pin.sym} 3770 4450 0 0 {name=l404 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 4550 0 0 {name=MNS4c l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 4520 0 0 {name=l405 lab=gs4_down}
C {lab_pin.sym} 3580 4550 0 0 {name=l406 lab=rst_n}
C {lab_pin.sym} 3620 4580 0 0 {name=l407 lab=GND}
C {lab_pin.sym} 3620 4550 0 0 {name=l408 lab=GND}
T {wire loads at 0.17 fF/um, the signal wire capacitance of the kit's OpenROAD platform} 0 4850 0 0 0.3 0.3 {}
T {Floor plan: the selects and the RST and code inverters sit under the array's switches, the rest under the plate switches 200 um away, each output stage below its own switch.} 0 4900 0 0 0.2 0.2 {}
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
T {GSH, 200 um to the select inverter} 70 5290 0 0 0.15 0.15 {}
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
C {sg13g2_pr/cap_cpara.sym} 750 5500 0 0 {name=CW23 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 750 5470 0 0 {name=l648 lab=rst_n}
C {lab_pin.sym} 750 5530 0 0 {name=l649 lab=GND}
T {rst_n, 25 um} 770 5540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1100 5500 0 0 {name=CW24 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 5470 0 0 {name=l650 lab=select_n}
C {lab_pin.sym} 1100 5530 0 0 {name=l651 lab=GND}
T {select_n, 25 um} 1120 5540 0 0 0.15 0.15 {}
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
