v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VO}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=GND}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INM}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=STROBE}
C {opin.sym} -400 -150 0 0 {name=p6 lab=FIRE}
C {opin.sym} -400 -120 0 0 {name=p7 lab=DEC}
T {strobe input} 0 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=SB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VO}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VO}
T {near minimum: light load on the bridge} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MSN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l5 lab=SB}
C {lab_pin.sym} -20 250 0 0 {name=l6 lab=STROBE}
C {lab_pin.sym} 20 280 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 20 250 0 0 {name=l8 lab=GND}
T {near minimum: light load on the bridge} 40 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 lab=CK}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=SB}
C {lab_pin.sym} 320 -30 0 0 {name=l11 lab=VO}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=VO}
T {drives the first-stage tail, the precharge gates and the delay resistor} 340 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 280 250 0 0 {name=l14 lab=SB}
C {lab_pin.sym} 320 280 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 320 250 0 0 {name=l16 lab=GND}
T {turns the first stage off quickly} 340 290 0 0 0.15 0.15 {}
T {dynamic preamplifier} 700 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MIP l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=NP}
C {lab_pin.sym} 680 0 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=GND}
T {2 um x 4 um: pair sigma about 2 mV} 740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MIM l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=NM}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=INMF}
C {lab_pin.sym} 1020 30 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=GND}
T {matches MIP} 1040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 250 0 0 {name=MT1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 870 220 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 830 250 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 870 280 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 870 250 0 0 {name=l28 lab=GND}
T {long and narrow: limits the current so the pair runs near weak inversion, which raises the preamplifier gain} 890 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MRP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l29 lab=DIP}
C {lab_pin.sym} 680 -250 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 720 -280 0 0 {name=l31 lab=VO}
C {lab_pin.sym} 720 -250 0 0 {name=l32 lab=VO}
T {small: 25 ns to recharge} 740 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -250 0 0 {name=MRM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 0 {name=l33 lab=DIM}
C {lab_pin.sym} 980 -250 0 0 {name=l34 lab=CK}
C {lab_pin.sym} 1020 -280 0 0 {name=l35 lab=VO}
C {lab_pin.sym} 1020 -250 0 0 {name=l36 lab=VO}
T {matches MRP} 1040 -210 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 -600 0 0 {name=RREF w=0.5e-6 l=220e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -630 0 0 {name=l37 lab=INM}
C {lab_pin.sym} 1000 -570 0 0 {name=l38 lab=INMF}
T {650 kohm: equal to the source resistance of the divider} 1020 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -600 0 0 {name=CREF model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -630 0 0 {name=l39 lab=INMF}
C {lab_pin.sym} 1200 -570 0 0 {name=l40 lab=GND}
T {2 pF: the divider capacitance, so kickback of the pair is equal on both inputs} 1220 -560 0 0 0.15 0.15 {}
T {bottom plate on GND, so no plate load is added} 1220 -520 0 0 0.15 0.15 {}
T {flipped StrongARM latch} 1400 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -300 0 0 {name=MT2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -270 0 0 {name=l41 lab=TOP}
C {lab_pin.sym} 1530 -300 0 0 {name=l42 lab=SB}
C {lab_pin.sym} 1570 -330 0 0 {name=l43 lab=VO}
C {lab_pin.sym} 1570 -300 0 0 {name=l44 lab=VO}
T {switch only: the latch current is small at VO 0.72 V} 1590 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MAP l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -70 0 0 {name=l45 lab=XP}
C {lab_pin.sym} 1380 -100 0 0 {name=l46 lab=DIP}
C {lab_pin.sym} 1420 -130 0 0 {name=l47 lab=TOP}
C {lab_pin.sym} 1420 -100 0 0 {name=l48 lab=VO}
T {0.6 um x 0.3 um: its offset is divided by the preamplifier gain} 1440 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=MAM l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 0 {name=l49 lab=XM}
C {lab_pin.sym} 1680 -100 0 0 {name=l50 lab=DIM}
C {lab_pin.sym} 1720 -130 0 0 {name=l51 lab=TOP}
C {lab_pin.sym} 1720 -100 0 0 {name=l52 lab=VO}
T {matches MAP} 1740 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MLP l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l53 lab=OP}
C {lab_pin.sym} 1380 100 0 0 {name=l54 lab=OM}
C {lab_pin.sym} 1420 70 0 0 {name=l55 lab=XP}
C {lab_pin.sym} 1420 100 0 0 {name=l56 lab=VO}
T {small, so regeneration is fast} 1440 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MLM l=0.2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l57 lab=OM}
C {lab_pin.sym} 1680 100 0 0 {name=l58 lab=OP}
C {lab_pin.sym} 1720 70 0 0 {name=l59 lab=XM}
C {lab_pin.sym} 1720 100 0 0 {name=l60 lab=VO}
T {matches MLP} 1740 140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNP l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l61 lab=OP}
C {lab_pin.sym} 1380 300 0 0 {name=l62 lab=OM}
C {lab_pin.sym} 1420 330 0 0 {name=l63 lab=GND}
C {lab_pin.sym} 1420 300 0 0 {name=l64 lab=GND}
T {small, so regeneration is fast} 1440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MNM l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l65 lab=OM}
C {lab_pin.sym} 1680 300 0 0 {name=l66 lab=OP}
C {lab_pin.sym} 1720 330 0 0 {name=l67 lab=GND}
C {lab_pin.sym} 1720 300 0 0 {name=l68 lab=GND}
T {matches MNP} 1740 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MZP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l69 lab=OP}
C {lab_pin.sym} 1980 300 0 0 {name=l70 lab=SB}
C {lab_pin.sym} 2020 330 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 2020 300 0 0 {name=l72 lab=GND}
T {reset to 0 while STROBE is low} 2040 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 300 0 0 {name=MZM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l73 lab=OM}
C {lab_pin.sym} 2280 300 0 0 {name=l74 lab=SB}
C {lab_pin.sym} 2320 330 0 0 {name=l75 lab=GND}
C {lab_pin.sym} 2320 300 0 0 {name=l76 lab=GND}
T {matches MZP} 2340 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MZXP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l77 lab=XP}
C {lab_pin.sym} 1980 0 0 0 {name=l78 lab=SB}
C {lab_pin.sym} 2020 30 0 0 {name=l79 lab=GND}
C {lab_pin.sym} 2020 0 0 0 {name=l80 lab=GND}
T {clears the stack nodes too, so no history is kept} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MZXM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l81 lab=XM}
C {lab_pin.sym} 2280 0 0 0 {name=l82 lab=SB}
C {lab_pin.sym} 2320 30 0 0 {name=l83 lab=GND}
C {lab_pin.sym} 2320 0 0 0 {name=l84 lab=GND}
T {matches MZXP} 2340 40 0 0 0.15 0.15 {}
T {decision buffers} 0 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MOP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 680 0 0 {name=l85 lab=OMB}
C {lab_pin.sym} -20 650 0 0 {name=l86 lab=OM}
C {lab_pin.sym} 20 620 0 0 {name=l87 lab=VO}
C {lab_pin.sym} 20 650 0 0 {name=l88 lab=VO}
T {equal loads on OM and OP} 40 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MON1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l89 lab=OMB}
C {lab_pin.sym} -20 900 0 0 {name=l90 lab=OM}
C {lab_pin.sym} 20 930 0 0 {name=l91 lab=GND}
C {lab_pin.sym} 20 900 0 0 {name=l92 lab=GND}
T {minimum} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 650 0 0 {name=MOP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 680 0 0 {name=l93 lab=OPB}
C {lab_pin.sym} 280 650 0 0 {name=l94 lab=OP}
C {lab_pin.sym} 320 620 0 0 {name=l95 lab=VO}
C {lab_pin.sym} 320 650 0 0 {name=l96 lab=VO}
T {matches MOP1} 340 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MON2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l97 lab=OPB}
C {lab_pin.sym} 280 900 0 0 {name=l98 lab=OP}
C {lab_pin.sym} 320 930 0 0 {name=l99 lab=GND}
C {lab_pin.sym} 320 900 0 0 {name=l100 lab=GND}
T {matches MON1} 340 940 0 0 0.15 0.15 {}
T {set-reset latch, Q high after a low decision} 700 530 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 650 0 0 {name=MQP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 680 0 0 {name=l101 lab=Q}
C {lab_pin.sym} 680 650 0 0 {name=l102 lab=OMB}
C {lab_pin.sym} 720 620 0 0 {name=l103 lab=VO}
C {lab_pin.sym} 720 650 0 0 {name=l104 lab=VO}
T {minimum} 740 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 650 0 0 {name=MQP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 680 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 980 650 0 0 {name=l106 lab=QB}
C {lab_pin.sym} 1020 620 0 0 {name=l107 lab=VO}
C {lab_pin.sym} 1020 650 0 0 {name=l108 lab=VO}
T {minimum} 1040 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 900 0 0 {name=MQN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l109 lab=Q}
C {lab_pin.sym} 680 900 0 0 {name=l110 lab=OMB}
C {lab_pin.sym} 720 930 0 0 {name=l111 lab=NQ}
C {lab_pin.sym} 720 900 0 0 {name=l112 lab=GND}
T {series pair, twice minimum} 740 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1150 0 0 {name=MQN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1120 0 0 {name=l113 lab=NQ}
C {lab_pin.sym} 680 1150 0 0 {name=l114 lab=QB}
C {lab_pin.sym} 720 1180 0 0 {name=l115 lab=GND}
C {lab_pin.sym} 720 1150 0 0 {name=l116 lab=GND}
T {series pair, twice minimum} 740 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 650 0 0 {name=MBP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 680 0 0 {name=l117 lab=QB}
C {lab_pin.sym} 1280 650 0 0 {name=l118 lab=OPB}
C {lab_pin.sym} 1320 620 0 0 {name=l119 lab=VO}
C {lab_pin.sym} 1320 650 0 0 {name=l120 lab=VO}
T {minimum} 1340 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 650 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 680 0 0 {name=l121 lab=QB}
C {lab_pin.sym} 1580 650 0 0 {name=l122 lab=Q}
C {lab_pin.sym} 1620 620 0 0 {name=l123 lab=VO}
C {lab_pin.sym} 1620 650 0 0 {name=l124 lab=VO}
T {minimum} 1640 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 900 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l125 lab=QB}
C {lab_pin.sym} 1280 900 0 0 {name=l126 lab=OPB}
C {lab_pin.sym} 1320 930 0 0 {name=l127 lab=NQB}
C {lab_pin.sym} 1320 900 0 0 {name=l128 lab=GND}
T {series pair, twice minimum} 1340 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1150 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1120 0 0 {name=l129 lab=NQB}
C {lab_pin.sym} 1280 1150 0 0 {name=l130 lab=Q}
C {lab_pin.sym} 1320 1180 0 0 {name=l131 lab=GND}
C {lab_pin.sym} 1320 1150 0 0 {name=l132 lab=GND}
T {series pair, twice minimum} 1340 1190 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 650 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 680 0 0 {name=l133 lab=DEC}
C {lab_pin.sym} 1880 650 0 0 {name=l134 lab=Q}
C {lab_pin.sym} 1920 620 0 0 {name=l135 lab=VO}
C {lab_pin.sym} 1920 650 0 0 {name=l136 lab=VO}
T {drives the controller input and its wire} 1940 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 900 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 870 0 0 {name=l137 lab=DEC}
C {lab_pin.sym} 1880 900 0 0 {name=l138 lab=Q}
C {lab_pin.sym} 1920 930 0 0 {name=l139 lab=GND}
C {lab_pin.sym} 1920 900 0 0 {name=l140 lab=GND}
T {drives the controller input and its wire} 1940 940 0 0 0.15 0.15 {}
T {rising strobe delayed by an RC} 0 1330 0 0 0.25 0.25 {}
C {sg13g2_pr/rhigh.sym} 0 1500 0 0 {name=RD w=0.5e-6 l=115e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l141 lab=CK}
C {lab_pin.sym} 0 1530 0 0 {name=l142 lab=DR}
T {340 kohm: with the inverter gate, about 3 ns at tt and above 2 ns at ff} 20 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MZD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l143 lab=DR}
C {lab_pin.sym} 580 1500 0 0 {name=l144 lab=SB}
C {lab_pin.sym} 620 1530 0 0 {name=l145 lab=GND}
C {lab_pin.sym} 620 1500 0 0 {name=l146 lab=GND}
T {clears DR while STROBE is low} 640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1400 0 0 {name=MDP l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1430 0 0 {name=l147 lab=DSB}
C {lab_pin.sym} 880 1400 0 0 {name=l148 lab=DR}
C {lab_pin.sym} 920 1370 0 0 {name=l149 lab=VO}
C {lab_pin.sym} 920 1400 0 0 {name=l150 lab=VO}
T {long and narrow: little crowbar on the slow edge and a small gate on DR} 940 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1650 0 0 {name=MDN l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1620 0 0 {name=l151 lab=DSB}
C {lab_pin.sym} 880 1650 0 0 {name=l152 lab=DR}
C {lab_pin.sym} 920 1680 0 0 {name=l153 lab=GND}
C {lab_pin.sym} 920 1650 0 0 {name=l154 lab=GND}
T {long and narrow: little crowbar on the slow edge and a small gate on DR} 940 1690 0 0 0.15 0.15 {}
T {fire gate and driver} 1300 1330 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1400 0 0 {name=MFP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 0 {name=l155 lab=NF}
C {lab_pin.sym} 1280 1400 0 0 {name=l156 lab=DSB}
C {lab_pin.sym} 1320 1370 0 0 {name=l157 lab=VO}
C {lab_pin.sym} 1320 1400 0 0 {name=l158 lab=VO}
T {series pair, wide for VO 0.72 V} 1340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1650 0 0 {name=MFP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1680 0 0 {name=l159 lab=FP}
C {lab_pin.sym} 1280 1650 0 0 {name=l160 lab=OMB}
C {lab_pin.sym} 1320 1620 0 0 {name=l161 lab=NF}
C {lab_pin.sym} 1320 1650 0 0 {name=l162 lab=VO}
T {series pair, wide for VO 0.72 V} 1340 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1650 0 0 {name=MFN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1620 0 0 {name=l163 lab=FP}
C {lab_pin.sym} 1580 1650 0 0 {name=l164 lab=OMB}
C {lab_pin.sym} 1620 1680 0 0 {name=l165 lab=GND}
C {lab_pin.sym} 1620 1650 0 0 {name=l166 lab=GND}
T {minimum} 1640 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1650 0 0 {name=MFN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1620 0 0 {name=l167 lab=FP}
C {lab_pin.sym} 1880 1650 0 0 {name=l168 lab=DSB}
C {lab_pin.sym} 1920 1680 0 0 {name=l169 lab=GND}
C {lab_pin.sym} 1920 1650 0 0 {name=l170 lab=GND}
T {minimum} 1940 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1400 0 0 {name=MGP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1430 0 0 {name=l171 lab=FN}
C {lab_pin.sym} 2180 1400 0 0 {name=l172 lab=FP}
C {lab_pin.sym} 2220 1370 0 0 {name=l173 lab=VO}
C {lab_pin.sym} 2220 1400 0 0 {name=l174 lab=VO}
T {taper of five} 2240 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1650 0 0 {name=MGN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1620 0 0 {name=l175 lab=FN}
C {lab_pin.sym} 2180 1650 0 0 {name=l176 lab=FP}
C {lab_pin.sym} 2220 1680 0 0 {name=l177 lab=GND}
C {lab_pin.sym} 2220 1650 0 0 {name=l178 lab=GND}
T {taper of five} 2240 1690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 1400 0 0 {name=MHP l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1430 0 0 {name=l179 lab=FIRE}
C {lab_pin.sym} 2480 1400 0 0 {name=l180 lab=FN}
C {lab_pin.sym} 2520 1370 0 0 {name=l181 lab=VO}
C {lab_pin.sym} 2520 1400 0 0 {name=l182 lab=VO}
T {3 um: 170 fF in a few ns at VO 0.72 V, ss, and little gate charge at 1.2 V} 2540 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1650 0 0 {name=MHN l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1620 0 0 {name=l183 lab=FIRE}
C {lab_pin.sym} 2480 1650 0 0 {name=l184 lab=FN}
C {lab_pin.sym} 2520 1680 0 0 {name=l185 lab=GND}
C {lab_pin.sym} 2520 1650 0 0 {name=l186 lab=GND}
T {falls with STROBE} 2540 1690 0 0 0.15 0.15 {}
T {wire loads} 2700 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2700 -300 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 0 {name=l187 lab=INP}
C {lab_pin.sym} 2700 -270 0 0 {name=l188 lab=GND}
T {INP, 50 um} 2720 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2850 -300 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2850 -330 0 0 {name=l189 lab=INM}
C {lab_pin.sym} 2850 -270 0 0 {name=l190 lab=GND}
T {INM, 50 um} 2870 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -300 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 -330 0 0 {name=l191 lab=CK}
C {lab_pin.sym} 3000 -270 0 0 {name=l192 lab=GND}
T {CK, 25 um} 3020 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3150 -300 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3150 -330 0 0 {name=l193 lab=SB}
C {lab_pin.sym} 3150 -270 0 0 {name=l194 lab=GND}
T {SB, 25 um} 3170 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3300 -300 0 0 {name=CW5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 3300 -330 0 0 {name=l195 lab=DEC}
C {lab_pin.sym} 3300 -270 0 0 {name=l196 lab=GND}
T {DEC, 30 um} 3320 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 3450 -300 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 3450 -330 0 0 {name=l197 lab=FIRE}
C {lab_pin.sym} 3450 -270 0 0 {name=l198 lab=GND}
T {FIRE inside the cell} 3470 -260 0 0 0.15 0.15 {}
T {pair cascodes and kick capacitors} 2700 -120 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 0 0 0 {name=MCP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l199 lab=DIP}
C {lab_pin.sym} 2680 0 0 0 {name=l200 lab=VO}
C {lab_pin.sym} 2720 30 0 0 {name=l201 lab=NP}
C {lab_pin.sym} 2720 0 0 0 {name=l202 lab=GND}
T {minimum: NP takes the pair's channel charge at the strobe, and DIP stays near VO} 2740 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MCM l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l203 lab=DIM}
C {lab_pin.sym} 2980 0 0 0 {name=l204 lab=VO}
C {lab_pin.sym} 3020 30 0 0 {name=l205 lab=NM}
C {lab_pin.sym} 3020 0 0 0 {name=l206 lab=GND}
T {matches MCP} 3040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 250 0 0 {name=MKP l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 220 0 0 {name=l207 lab=TAIL}
C {lab_pin.sym} 2680 250 0 0 {name=l208 lab=NP}
C {lab_pin.sym} 2720 280 0 0 {name=l209 lab=TAIL}
C {lab_pin.sym} 2720 250 0 0 {name=l210 lab=GND}
T {gate capacitor to TAIL, which pulls NP down against the kick as the tail turns on, and is barely inverted between strobes} 2740 290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 250 0 0 {name=MKM l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 220 0 0 {name=l211 lab=TAIL}
C {lab_pin.sym} 2980 250 0 0 {name=l212 lab=NM}
C {lab_pin.sym} 3020 280 0 0 {name=l213 lab=TAIL}
C {lab_pin.sym} 3020 250 0 0 {name=l214 lab=GND}
T {matches MKP} 3040 290 0 0 0.15 0.15 {}
