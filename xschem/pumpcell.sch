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
T {flying capacitor} 1200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -300 0 0 {name=CFLY model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 0 {name=l25 lab=TOP}
C {lab_pin.sym} 1200 -270 0 0 {name=l26 lab=BOT}
T {100 pF, 258.2 um square} 1240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 -300 0 0 {name=CPBOT model=cparasitic C=1p spiceprefix=X}
C {lab_pin.sym} 1500 -330 0 0 {name=l27 lab=BOT}
C {lab_pin.sym} 1500 -270 0 0 {name=l28 lab=GND}
T {bottom plate, 1% of CFLY} 1530 -310 0 0 0.2 0.2 {}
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
T {bit k has 2^k units of 1.38 pF. The bottom plates are on GND and need no plate load.} 0 870 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 950 0 0 {name=CU1 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 920 0 0 {name=l69 lab=N0}
C {lab_pin.sym} 0 980 0 0 {name=l70 lab=GND}
T {Cu} 40 940 0 0 0.2 0.2 {}
T {bit 0, 1 unit} 1700 940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=CU2 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=l71 lab=N1}
C {lab_pin.sym} 0 1180 0 0 {name=l72 lab=GND}
T {Cu} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1150 0 0 {name=CU3 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1120 0 0 {name=l73 lab=N1}
C {lab_pin.sym} 100 1180 0 0 {name=l74 lab=GND}
T {bit 1, 2 units} 1700 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1350 0 0 {name=CU4 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1320 0 0 {name=l75 lab=N2}
C {lab_pin.sym} 0 1380 0 0 {name=l76 lab=GND}
T {Cu} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1350 0 0 {name=CU5 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1320 0 0 {name=l77 lab=N2}
C {lab_pin.sym} 100 1380 0 0 {name=l78 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 1350 0 0 {name=CU6 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1320 0 0 {name=l79 lab=N2}
C {lab_pin.sym} 200 1380 0 0 {name=l80 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 1350 0 0 {name=CU7 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1320 0 0 {name=l81 lab=N2}
C {lab_pin.sym} 300 1380 0 0 {name=l82 lab=GND}
T {bit 2, 4 units} 1700 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1550 0 0 {name=CU8 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1520 0 0 {name=l83 lab=N3}
C {lab_pin.sym} 0 1580 0 0 {name=l84 lab=GND}
T {Cu} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1550 0 0 {name=CU9 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1520 0 0 {name=l85 lab=N3}
C {lab_pin.sym} 100 1580 0 0 {name=l86 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 1550 0 0 {name=CU10 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1520 0 0 {name=l87 lab=N3}
C {lab_pin.sym} 200 1580 0 0 {name=l88 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 1550 0 0 {name=CU11 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1520 0 0 {name=l89 lab=N3}
C {lab_pin.sym} 300 1580 0 0 {name=l90 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 1550 0 0 {name=CU12 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1520 0 0 {name=l91 lab=N3}
C {lab_pin.sym} 400 1580 0 0 {name=l92 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 500 1550 0 0 {name=CU13 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1520 0 0 {name=l93 lab=N3}
C {lab_pin.sym} 500 1580 0 0 {name=l94 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 1550 0 0 {name=CU14 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1520 0 0 {name=l95 lab=N3}
C {lab_pin.sym} 600 1580 0 0 {name=l96 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 700 1550 0 0 {name=CU15 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1520 0 0 {name=l97 lab=N3}
C {lab_pin.sym} 700 1580 0 0 {name=l98 lab=GND}
T {bit 3, 8 units} 1700 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1750 0 0 {name=CU16 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l99 lab=N4}
C {lab_pin.sym} 0 1780 0 0 {name=l100 lab=GND}
T {Cu} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1750 0 0 {name=CU17 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 1720 0 0 {name=l101 lab=N4}
C {lab_pin.sym} 100 1780 0 0 {name=l102 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 1750 0 0 {name=CU18 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 1720 0 0 {name=l103 lab=N4}
C {lab_pin.sym} 200 1780 0 0 {name=l104 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 1750 0 0 {name=CU19 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1720 0 0 {name=l105 lab=N4}
C {lab_pin.sym} 300 1780 0 0 {name=l106 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 1750 0 0 {name=CU20 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 1720 0 0 {name=l107 lab=N4}
C {lab_pin.sym} 400 1780 0 0 {name=l108 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 500 1750 0 0 {name=CU21 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 1720 0 0 {name=l109 lab=N4}
C {lab_pin.sym} 500 1780 0 0 {name=l110 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 1750 0 0 {name=CU22 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1720 0 0 {name=l111 lab=N4}
C {lab_pin.sym} 600 1780 0 0 {name=l112 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 700 1750 0 0 {name=CU23 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1720 0 0 {name=l113 lab=N4}
C {lab_pin.sym} 700 1780 0 0 {name=l114 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 800 1750 0 0 {name=CU24 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 1720 0 0 {name=l115 lab=N4}
C {lab_pin.sym} 800 1780 0 0 {name=l116 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 900 1750 0 0 {name=CU25 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1720 0 0 {name=l117 lab=N4}
C {lab_pin.sym} 900 1780 0 0 {name=l118 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 1750 0 0 {name=CU26 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1720 0 0 {name=l119 lab=N4}
C {lab_pin.sym} 1000 1780 0 0 {name=l120 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1100 1750 0 0 {name=CU27 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1720 0 0 {name=l121 lab=N4}
C {lab_pin.sym} 1100 1780 0 0 {name=l122 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1200 1750 0 0 {name=CU28 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1720 0 0 {name=l123 lab=N4}
C {lab_pin.sym} 1200 1780 0 0 {name=l124 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1300 1750 0 0 {name=CU29 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1720 0 0 {name=l125 lab=N4}
C {lab_pin.sym} 1300 1780 0 0 {name=l126 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1400 1750 0 0 {name=CU30 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1720 0 0 {name=l127 lab=N4}
C {lab_pin.sym} 1400 1780 0 0 {name=l128 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1500 1750 0 0 {name=CU31 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=l129 lab=N4}
C {lab_pin.sym} 1500 1780 0 0 {name=l130 lab=GND}
T {bit 4, 16 units} 1700 1740 0 0 0.2 0.2 {}
T {30.28 um square gives 1.380 pF with the plate edge} 0 1900 0 0 0.2 0.2 {}
T {wire loads} 3000 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=CWTOP model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l131 lab=TOP}
C {lab_pin.sym} 3000 -270 0 0 {name=l132 lab=GND}
T {top plate, 200 um} 3030 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -200 0 0 {name=CWBOT model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 3000 -230 0 0 {name=l133 lab=BOT}
C {lab_pin.sym} 3000 -170 0 0 {name=l134 lab=GND}
T {bottom plate, 200 um} 3030 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -100 0 0 {name=CWBUS model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l135 lab=BUS}
C {lab_pin.sym} 3000 -70 0 0 {name=l136 lab=GND}
T {bus along the array row, 1 mm} 3030 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CWN0 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l137 lab=N0}
C {lab_pin.sym} 3000 30 0 0 {name=l138 lab=GND}
T {bit 0, 50 um} 3030 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 100 0 0 {name=CWN1 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 3000 70 0 0 {name=l139 lab=N1}
C {lab_pin.sym} 3000 130 0 0 {name=l140 lab=GND}
T {bit 1, 75 um} 3030 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 200 0 0 {name=CWN2 model=cparasitic C=25f spiceprefix=X}
C {lab_pin.sym} 3000 170 0 0 {name=l141 lab=N2}
C {lab_pin.sym} 3000 230 0 0 {name=l142 lab=GND}
T {bit 2, 125 um} 3030 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 300 0 0 {name=CWN3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l143 lab=N3}
C {lab_pin.sym} 3000 330 0 0 {name=l144 lab=GND}
T {bit 3, 250 um} 3030 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 400 0 0 {name=CWN4 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 3000 370 0 0 {name=l145 lab=N4}
C {lab_pin.sym} 3000 430 0 0 {name=l146 lab=GND}
T {bit 4, 500 um} 3030 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 500 0 0 {name=CWGCT model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=l147 lab=GCT}
C {lab_pin.sym} 3000 530 0 0 {name=l148 lab=GND}
T {GCT, 150 um} 3030 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 600 0 0 {name=CWGCB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 570 0 0 {name=l149 lab=GCB}
C {lab_pin.sym} 3000 630 0 0 {name=l150 lab=GND}
T {GCB, 100 um} 3030 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 700 0 0 {name=CWGSH model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 670 0 0 {name=l151 lab=GSH}
C {lab_pin.sym} 3000 730 0 0 {name=l152 lab=GND}
T {GSH, 150 um} 3030 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 800 0 0 {name=CWGSB model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 3000 770 0 0 {name=l153 lab=GSB}
C {lab_pin.sym} 3000 830 0 0 {name=l154 lab=GND}
T {GSB, 200 um} 3030 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 900 0 0 {name=CWGST model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 870 0 0 {name=l155 lab=GST}
C {lab_pin.sym} 3000 930 0 0 {name=l156 lab=GND}
T {GST, 150 um} 3030 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1000 0 0 {name=CWGRB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l157 lab=GRB}
C {lab_pin.sym} 3000 1030 0 0 {name=l158 lab=GND}
T {GRB, 100 um} 3030 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1100 0 0 {name=CWWT model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 1070 0 0 {name=l159 lab=WT}
C {lab_pin.sym} 3000 1130 0 0 {name=l160 lab=GND}
T {WT, 100 um} 3030 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 1200 0 0 {name=CWWO model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 1170 0 0 {name=l161 lab=WO}
C {lab_pin.sym} 3000 1230 0 0 {name=l162 lab=GND}
T {WO, 100 um} 3030 1190 0 0 0.2 0.2 {}
