v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VO}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=GND}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=WT}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=WO}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=GCT}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=GCB}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=GSH}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=GSB}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=GST}
C {ipin.sym} -400 0 0 0 {name=p11 lab=GRB}
C {ipin.sym} -400 30 0 0 {name=p12 lab=GS0}
C {ipin.sym} -400 60 0 0 {name=p13 lab=GS1}
C {ipin.sym} -400 90 0 0 {name=p14 lab=GS2}
C {ipin.sym} -400 120 0 0 {name=p15 lab=GS3}
C {ipin.sym} -400 150 0 0 {name=p16 lab=GS4}
T {main switches} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MCT l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 lab=VBAT}
C {lab_pin.sym} 20 -270 0 0 {name=l2 lab=TOP}
C {lab_pin.sym} -20 -300 0 0 {name=l3 lab=GCT}
C {lab_pin.sym} 20 -300 0 0 {name=l4 lab=WT}
T {60 um: about 130 ohm at ss with Vsg 0.72 V, so the charge loop stays under 250 ohm} 50 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MCB l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=BOT}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=GND}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=GCB}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=GND}
T {20 um: about 30 ohm with 1.2 V of gate drive} 50 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MSH l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=TOP}
C {lab_pin.sym} 20 30 0 0 {name=l10 lab=BUS}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=GSH}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=GND}
T {40 um: about 120 ohm at ss once the bus nears 0.5 V (code 31)} 50 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MSB l=0.13u w=120u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l13 lab=VBAT}
C {lab_pin.sym} 20 180 0 0 {name=l14 lab=BOT}
C {lab_pin.sym} -20 150 0 0 {name=l15 lab=GSB}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=VBAT}
T {120 um: about 65 ohm at ss with Vsg 0.72 V, which leaves the firing fraction near 0.6 at ss} 50 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MST l=0.13u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=VO}
C {lab_pin.sym} 20 330 0 0 {name=l18 lab=TOP}
C {lab_pin.sym} -20 300 0 0 {name=l19 lab=GST}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=WO}
T {60 um: about 35 ohm at ss with Vsg near 1.3 V} 50 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=MRB l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l21 lab=BUS}
C {lab_pin.sym} 20 480 0 0 {name=l22 lab=GND}
C {lab_pin.sym} -20 450 0 0 {name=l23 lab=GRB}
C {lab_pin.sym} 20 450 0 0 {name=l24 lab=GND}
T {20 um: empties 43 pF through the selects well inside the reset slot} 50 440 0 0 0.2 0.2 {}
T {flying capacitor} 3000 -420 0 0 0.3 0.3 {}
T {well selectors} 1200 -150 0 0 0.3 0.3 {}
T {the top plate rises faster than a cross-coupled pair can follow, so WT and WO are tied to TOP by the MSB gate for the whole stack} 1200 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=MWB l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -80 0 0 {name=l29 lab=VBAT}
C {lab_pin.sym} 1220 -20 0 0 {name=l30 lab=WT}
C {lab_pin.sym} 1180 -50 0 0 {name=l31 lab=GCT}
C {lab_pin.sym} 1220 -50 0 0 {name=l32 lab=WT}
T {4 um: returns WT to VBAT with MCT in charge and reset} 1250 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MWT l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l33 lab=TOP}
C {lab_pin.sym} 1220 130 0 0 {name=l34 lab=WT}
C {lab_pin.sym} 1180 100 0 0 {name=l35 lab=GSB}
C {lab_pin.sym} 1220 100 0 0 {name=l36 lab=WT}
T {32 um: WT and the MCT gate follow the top plate while it rises} 1250 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=MWO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l37 lab=VO}
C {lab_pin.sym} 1220 280 0 0 {name=l38 lab=WO}
C {lab_pin.sym} 1180 250 0 0 {name=l39 lab=TOP}
C {lab_pin.sym} 1220 250 0 0 {name=l40 lab=WO}
T {4 um: WO at VO while the top plate is low} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MWS l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l41 lab=TOP}
C {lab_pin.sym} 1220 430 0 0 {name=l42 lab=WO}
C {lab_pin.sym} 1180 400 0 0 {name=l43 lab=GSB}
C {lab_pin.sym} 1220 400 0 0 {name=l44 lab=WO}
T {16 um: WO follows the top plate above VO in stack} 1250 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -50 0 0 {name=CWT model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -80 0 0 {name=l45 lab=WT}
C {lab_pin.sym} 2000 -20 0 0 {name=l46 lab=GND}
T {0.5 pF: keeps the WT droop near 0.15 V while the MCT gate is lifted from it} 2040 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 250 0 0 {name=CWO model=cap_cmim w=18.25e-6 l=18.25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l47 lab=WO}
C {lab_pin.sym} 2000 280 0 0 {name=l48 lab=GND}
T {0.5 pF: same for the MST gate} 2040 240 0 0 0.2 0.2 {}
T {select switches, 2 um for each unit so every bit settles alike} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MS0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l49 lab=BUS}
C {lab_pin.sym} 20 730 0 0 {name=l50 lab=N0}
C {lab_pin.sym} -20 700 0 0 {name=l51 lab=GS0}
C {lab_pin.sym} 20 700 0 0 {name=l52 lab=GND}
T {2 um} 50 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l53 lab=BUS}
C {lab_pin.sym} 420 730 0 0 {name=l54 lab=N1}
C {lab_pin.sym} 380 700 0 0 {name=l55 lab=GS1}
C {lab_pin.sym} 420 700 0 0 {name=l56 lab=GND}
T {4 um} 450 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MS2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l57 lab=BUS}
C {lab_pin.sym} 820 730 0 0 {name=l58 lab=N2}
C {lab_pin.sym} 780 700 0 0 {name=l59 lab=GS2}
C {lab_pin.sym} 820 700 0 0 {name=l60 lab=GND}
T {8 um} 850 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MS3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 0 {name=l61 lab=BUS}
C {lab_pin.sym} 1220 730 0 0 {name=l62 lab=N3}
C {lab_pin.sym} 1180 700 0 0 {name=l63 lab=GS3}
C {lab_pin.sym} 1220 700 0 0 {name=l64 lab=GND}
T {16 um} 1250 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 700 0 0 {name=MS4 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 0 {name=l65 lab=BUS}
C {lab_pin.sym} 1620 730 0 0 {name=l66 lab=N4}
C {lab_pin.sym} 1580 700 0 0 {name=l67 lab=GS4}
C {lab_pin.sym} 1620 700 0 0 {name=l68 lab=GND}
T {32 um} 1650 690 0 0 0.2 0.2 {}
T {array} 0 820 0 0 0.3 0.3 {}
T {bit k has 2^k units of 30 um, 1.355 pF each. The bottom plates are on GND.} 0 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 950 0 0 {name=CU1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 920 0 0 {name=l69 lab=N0}
C {lab_pin.sym} 0 980 0 0 {name=l70 lab=GND}
T {Cu} 40 940 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 1700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=CU2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=l71 lab=N1}
C {lab_pin.sym} 0 1180 0 0 {name=l72 lab=GND}
T {Cu} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1150 0 0 {name=CU3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1120 0 0 {name=l73 lab=N1}
C {lab_pin.sym} 100 1180 0 0 {name=l74 lab=GND}
T {bit 1, 2 units} 1700 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1350 0 0 {name=CU4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1320 0 0 {name=l75 lab=N2}
C {lab_pin.sym} 0 1380 0 0 {name=l76 lab=GND}
T {Cu} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1350 0 0 {name=CU5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1320 0 0 {name=l77 lab=N2}
C {lab_pin.sym} 100 1380 0 0 {name=l78 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 1350 0 0 {name=CU6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1320 0 0 {name=l79 lab=N2}
C {lab_pin.sym} 200 1380 0 0 {name=l80 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 1350 0 0 {name=CU7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1320 0 0 {name=l81 lab=N2}
C {lab_pin.sym} 300 1380 0 0 {name=l82 lab=GND}
T {bit 2, 4 units} 1700 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1550 0 0 {name=CU8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1520 0 0 {name=l83 lab=N3}
C {lab_pin.sym} 0 1580 0 0 {name=l84 lab=GND}
T {Cu} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1550 0 0 {name=CU9 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1520 0 0 {name=l85 lab=N3}
C {lab_pin.sym} 100 1580 0 0 {name=l86 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 1550 0 0 {name=CU10 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1520 0 0 {name=l87 lab=N3}
C {lab_pin.sym} 200 1580 0 0 {name=l88 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 1550 0 0 {name=CU11 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1520 0 0 {name=l89 lab=N3}
C {lab_pin.sym} 300 1580 0 0 {name=l90 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 1550 0 0 {name=CU12 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1520 0 0 {name=l91 lab=N3}
C {lab_pin.sym} 400 1580 0 0 {name=l92 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 500 1550 0 0 {name=CU13 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1520 0 0 {name=l93 lab=N3}
C {lab_pin.sym} 500 1580 0 0 {name=l94 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 1550 0 0 {name=CU14 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1520 0 0 {name=l95 lab=N3}
C {lab_pin.sym} 600 1580 0 0 {name=l96 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 700 1550 0 0 {name=CU15 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1520 0 0 {name=l97 lab=N3}
C {lab_pin.sym} 700 1580 0 0 {name=l98 lab=GND}
T {bit 3, 8 units} 1700 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=CU16 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l99 lab=N4}
C {lab_pin.sym} 0 1780 0 0 {name=l100 lab=GND}
T {Cu} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1750 0 0 {name=CU17 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1720 0 0 {name=l101 lab=N4}
C {lab_pin.sym} 100 1780 0 0 {name=l102 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 1750 0 0 {name=CU18 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1720 0 0 {name=l103 lab=N4}
C {lab_pin.sym} 200 1780 0 0 {name=l104 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 1750 0 0 {name=CU19 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1720 0 0 {name=l105 lab=N4}
C {lab_pin.sym} 300 1780 0 0 {name=l106 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 1750 0 0 {name=CU20 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1720 0 0 {name=l107 lab=N4}
C {lab_pin.sym} 400 1780 0 0 {name=l108 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 500 1750 0 0 {name=CU21 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1720 0 0 {name=l109 lab=N4}
C {lab_pin.sym} 500 1780 0 0 {name=l110 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 1750 0 0 {name=CU22 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1720 0 0 {name=l111 lab=N4}
C {lab_pin.sym} 600 1780 0 0 {name=l112 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 700 1750 0 0 {name=CU23 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1720 0 0 {name=l113 lab=N4}
C {lab_pin.sym} 700 1780 0 0 {name=l114 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 800 1750 0 0 {name=CU24 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1720 0 0 {name=l115 lab=N4}
C {lab_pin.sym} 800 1780 0 0 {name=l116 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 900 1750 0 0 {name=CU25 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1720 0 0 {name=l117 lab=N4}
C {lab_pin.sym} 900 1780 0 0 {name=l118 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 1750 0 0 {name=CU26 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 0 {name=l119 lab=N4}
C {lab_pin.sym} 1000 1780 0 0 {name=l120 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1100 1750 0 0 {name=CU27 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1720 0 0 {name=l121 lab=N4}
C {lab_pin.sym} 1100 1780 0 0 {name=l122 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1200 1750 0 0 {name=CU28 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1720 0 0 {name=l123 lab=N4}
C {lab_pin.sym} 1200 1780 0 0 {name=l124 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1300 1750 0 0 {name=CU29 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1720 0 0 {name=l125 lab=N4}
C {lab_pin.sym} 1300 1780 0 0 {name=l126 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1400 1750 0 0 {name=CU30 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1720 0 0 {name=l127 lab=N4}
C {lab_pin.sym} 1400 1780 0 0 {name=l128 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1500 1750 0 0 {name=CU31 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=l129 lab=N4}
C {lab_pin.sym} 1500 1780 0 0 {name=l130 lab=GND}
T {bit 4, 16 units} 1700 1740 0 0 0.2 0.2 {}
T {30 um square gives 1.355 pF with the plate edge, the largest unit that the layout generator draws} 0 1900 0 0 0.2 0.2 {}
T {74 units of 30 um give 100.3 pF, the count nearest the 100 pF that the current reserve at ss needs} 3000 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -300 0 0 {name=CF1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=lf1t lab=TOP}
C {lab_pin.sym} 3000 -270 0 0 {name=lf1b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3100 -300 0 0 {name=CF2 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -330 0 0 {name=lf2t lab=TOP}
C {lab_pin.sym} 3100 -270 0 0 {name=lf2b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 -300 0 0 {name=CF3 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -330 0 0 {name=lf3t lab=TOP}
C {lab_pin.sym} 3200 -270 0 0 {name=lf3b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3300 -300 0 0 {name=CF4 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -330 0 0 {name=lf4t lab=TOP}
C {lab_pin.sym} 3300 -270 0 0 {name=lf4b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3400 -300 0 0 {name=CF5 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -330 0 0 {name=lf5t lab=TOP}
C {lab_pin.sym} 3400 -270 0 0 {name=lf5b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3500 -300 0 0 {name=CF6 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -330 0 0 {name=lf6t lab=TOP}
C {lab_pin.sym} 3500 -270 0 0 {name=lf6b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3600 -300 0 0 {name=CF7 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -330 0 0 {name=lf7t lab=TOP}
C {lab_pin.sym} 3600 -270 0 0 {name=lf7b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3700 -300 0 0 {name=CF8 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -330 0 0 {name=lf8t lab=TOP}
C {lab_pin.sym} 3700 -270 0 0 {name=lf8b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3800 -300 0 0 {name=CF9 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -330 0 0 {name=lf9t lab=TOP}
C {lab_pin.sym} 3800 -270 0 0 {name=lf9b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3900 -300 0 0 {name=CF10 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -330 0 0 {name=lf10t lab=TOP}
C {lab_pin.sym} 3900 -270 0 0 {name=lf10b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3000 -100 0 0 {name=CF11 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=lf11t lab=TOP}
C {lab_pin.sym} 3000 -70 0 0 {name=lf11b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3100 -100 0 0 {name=CF12 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 -130 0 0 {name=lf12t lab=TOP}
C {lab_pin.sym} 3100 -70 0 0 {name=lf12b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 -100 0 0 {name=CF13 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 -130 0 0 {name=lf13t lab=TOP}
C {lab_pin.sym} 3200 -70 0 0 {name=lf13b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3300 -100 0 0 {name=CF14 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 -130 0 0 {name=lf14t lab=TOP}
C {lab_pin.sym} 3300 -70 0 0 {name=lf14b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3400 -100 0 0 {name=CF15 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 0 {name=lf15t lab=TOP}
C {lab_pin.sym} 3400 -70 0 0 {name=lf15b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3500 -100 0 0 {name=CF16 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 -130 0 0 {name=lf16t lab=TOP}
C {lab_pin.sym} 3500 -70 0 0 {name=lf16b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3600 -100 0 0 {name=CF17 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -130 0 0 {name=lf17t lab=TOP}
C {lab_pin.sym} 3600 -70 0 0 {name=lf17b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3700 -100 0 0 {name=CF18 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -130 0 0 {name=lf18t lab=TOP}
C {lab_pin.sym} 3700 -70 0 0 {name=lf18b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3800 -100 0 0 {name=CF19 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 -130 0 0 {name=lf19t lab=TOP}
C {lab_pin.sym} 3800 -70 0 0 {name=lf19b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3900 -100 0 0 {name=CF20 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 -130 0 0 {name=lf20t lab=TOP}
C {lab_pin.sym} 3900 -70 0 0 {name=lf20b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3000 100 0 0 {name=CF21 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 70 0 0 {name=lf21t lab=TOP}
C {lab_pin.sym} 3000 130 0 0 {name=lf21b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3100 100 0 0 {name=CF22 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 70 0 0 {name=lf22t lab=TOP}
C {lab_pin.sym} 3100 130 0 0 {name=lf22b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 100 0 0 {name=CF23 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 70 0 0 {name=lf23t lab=TOP}
C {lab_pin.sym} 3200 130 0 0 {name=lf23b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3300 100 0 0 {name=CF24 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 70 0 0 {name=lf24t lab=TOP}
C {lab_pin.sym} 3300 130 0 0 {name=lf24b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3400 100 0 0 {name=CF25 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 70 0 0 {name=lf25t lab=TOP}
C {lab_pin.sym} 3400 130 0 0 {name=lf25b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3500 100 0 0 {name=CF26 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 70 0 0 {name=lf26t lab=TOP}
C {lab_pin.sym} 3500 130 0 0 {name=lf26b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3600 100 0 0 {name=CF27 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 70 0 0 {name=lf27t lab=TOP}
C {lab_pin.sym} 3600 130 0 0 {name=lf27b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3700 100 0 0 {name=CF28 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 70 0 0 {name=lf28t lab=TOP}
C {lab_pin.sym} 3700 130 0 0 {name=lf28b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3800 100 0 0 {name=CF29 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 70 0 0 {name=lf29t lab=TOP}
C {lab_pin.sym} 3800 130 0 0 {name=lf29b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3900 100 0 0 {name=CF30 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 70 0 0 {name=lf30t lab=TOP}
C {lab_pin.sym} 3900 130 0 0 {name=lf30b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3000 300 0 0 {name=CF31 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=lf31t lab=TOP}
C {lab_pin.sym} 3000 330 0 0 {name=lf31b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3100 300 0 0 {name=CF32 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 270 0 0 {name=lf32t lab=TOP}
C {lab_pin.sym} 3100 330 0 0 {name=lf32b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 300 0 0 {name=CF33 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 270 0 0 {name=lf33t lab=TOP}
C {lab_pin.sym} 3200 330 0 0 {name=lf33b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3300 300 0 0 {name=CF34 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 270 0 0 {name=lf34t lab=TOP}
C {lab_pin.sym} 3300 330 0 0 {name=lf34b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3400 300 0 0 {name=CF35 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 270 0 0 {name=lf35t lab=TOP}
C {lab_pin.sym} 3400 330 0 0 {name=lf35b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3500 300 0 0 {name=CF36 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 270 0 0 {name=lf36t lab=TOP}
C {lab_pin.sym} 3500 330 0 0 {name=lf36b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3600 300 0 0 {name=CF37 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=lf37t lab=TOP}
C {lab_pin.sym} 3600 330 0 0 {name=lf37b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3700 300 0 0 {name=CF38 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 270 0 0 {name=lf38t lab=TOP}
C {lab_pin.sym} 3700 330 0 0 {name=lf38b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3800 300 0 0 {name=CF39 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 270 0 0 {name=lf39t lab=TOP}
C {lab_pin.sym} 3800 330 0 0 {name=lf39b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3900 300 0 0 {name=CF40 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 270 0 0 {name=lf40t lab=TOP}
C {lab_pin.sym} 3900 330 0 0 {name=lf40b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3000 500 0 0 {name=CF41 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=lf41t lab=TOP}
C {lab_pin.sym} 3000 530 0 0 {name=lf41b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3100 500 0 0 {name=CF42 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 470 0 0 {name=lf42t lab=TOP}
C {lab_pin.sym} 3100 530 0 0 {name=lf42b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 500 0 0 {name=CF43 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 470 0 0 {name=lf43t lab=TOP}
C {lab_pin.sym} 3200 530 0 0 {name=lf43b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3300 500 0 0 {name=CF44 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 470 0 0 {name=lf44t lab=TOP}
C {lab_pin.sym} 3300 530 0 0 {name=lf44b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3400 500 0 0 {name=CF45 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 470 0 0 {name=lf45t lab=TOP}
C {lab_pin.sym} 3400 530 0 0 {name=lf45b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3500 500 0 0 {name=CF46 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 470 0 0 {name=lf46t lab=TOP}
C {lab_pin.sym} 3500 530 0 0 {name=lf46b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3600 500 0 0 {name=CF47 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 470 0 0 {name=lf47t lab=TOP}
C {lab_pin.sym} 3600 530 0 0 {name=lf47b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3700 500 0 0 {name=CF48 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 470 0 0 {name=lf48t lab=TOP}
C {lab_pin.sym} 3700 530 0 0 {name=lf48b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3800 500 0 0 {name=CF49 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 470 0 0 {name=lf49t lab=TOP}
C {lab_pin.sym} 3800 530 0 0 {name=lf49b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3900 500 0 0 {name=CF50 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 470 0 0 {name=lf50t lab=TOP}
C {lab_pin.sym} 3900 530 0 0 {name=lf50b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3000 700 0 0 {name=CF51 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 670 0 0 {name=lf51t lab=TOP}
C {lab_pin.sym} 3000 730 0 0 {name=lf51b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3100 700 0 0 {name=CF52 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 670 0 0 {name=lf52t lab=TOP}
C {lab_pin.sym} 3100 730 0 0 {name=lf52b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 700 0 0 {name=CF53 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 670 0 0 {name=lf53t lab=TOP}
C {lab_pin.sym} 3200 730 0 0 {name=lf53b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3300 700 0 0 {name=CF54 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 670 0 0 {name=lf54t lab=TOP}
C {lab_pin.sym} 3300 730 0 0 {name=lf54b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3400 700 0 0 {name=CF55 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 670 0 0 {name=lf55t lab=TOP}
C {lab_pin.sym} 3400 730 0 0 {name=lf55b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3500 700 0 0 {name=CF56 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 670 0 0 {name=lf56t lab=TOP}
C {lab_pin.sym} 3500 730 0 0 {name=lf56b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3600 700 0 0 {name=CF57 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 670 0 0 {name=lf57t lab=TOP}
C {lab_pin.sym} 3600 730 0 0 {name=lf57b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3700 700 0 0 {name=CF58 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 670 0 0 {name=lf58t lab=TOP}
C {lab_pin.sym} 3700 730 0 0 {name=lf58b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3800 700 0 0 {name=CF59 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 670 0 0 {name=lf59t lab=TOP}
C {lab_pin.sym} 3800 730 0 0 {name=lf59b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3900 700 0 0 {name=CF60 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 670 0 0 {name=lf60t lab=TOP}
C {lab_pin.sym} 3900 730 0 0 {name=lf60b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3000 900 0 0 {name=CF61 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 870 0 0 {name=lf61t lab=TOP}
C {lab_pin.sym} 3000 930 0 0 {name=lf61b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3100 900 0 0 {name=CF62 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 870 0 0 {name=lf62t lab=TOP}
C {lab_pin.sym} 3100 930 0 0 {name=lf62b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 900 0 0 {name=CF63 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 870 0 0 {name=lf63t lab=TOP}
C {lab_pin.sym} 3200 930 0 0 {name=lf63b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3300 900 0 0 {name=CF64 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 870 0 0 {name=lf64t lab=TOP}
C {lab_pin.sym} 3300 930 0 0 {name=lf64b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3400 900 0 0 {name=CF65 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3400 870 0 0 {name=lf65t lab=TOP}
C {lab_pin.sym} 3400 930 0 0 {name=lf65b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3500 900 0 0 {name=CF66 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 870 0 0 {name=lf66t lab=TOP}
C {lab_pin.sym} 3500 930 0 0 {name=lf66b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3600 900 0 0 {name=CF67 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 870 0 0 {name=lf67t lab=TOP}
C {lab_pin.sym} 3600 930 0 0 {name=lf67b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3700 900 0 0 {name=CF68 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 870 0 0 {name=lf68t lab=TOP}
C {lab_pin.sym} 3700 930 0 0 {name=lf68b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3800 900 0 0 {name=CF69 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 870 0 0 {name=lf69t lab=TOP}
C {lab_pin.sym} 3800 930 0 0 {name=lf69b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3900 900 0 0 {name=CF70 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 870 0 0 {name=lf70t lab=TOP}
C {lab_pin.sym} 3900 930 0 0 {name=lf70b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3000 1100 0 0 {name=CF71 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 1070 0 0 {name=lf71t lab=TOP}
C {lab_pin.sym} 3000 1130 0 0 {name=lf71b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3100 1100 0 0 {name=CF72 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3100 1070 0 0 {name=lf72t lab=TOP}
C {lab_pin.sym} 3100 1130 0 0 {name=lf72b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3200 1100 0 0 {name=CF73 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1070 0 0 {name=lf73t lab=TOP}
C {lab_pin.sym} 3200 1130 0 0 {name=lf73b lab=BOT}
C {sg13g2_pr/cap_cmim.sym} 3300 1100 0 0 {name=CF74 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3300 1070 0 0 {name=lf74t lab=TOP}
C {lab_pin.sym} 3300 1130 0 0 {name=lf74b lab=BOT}
