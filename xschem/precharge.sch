v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {well and gate off-level on VO, which is the higher rail once the pump runs} -260 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VBAT}
C {iopin.sym} -300 -150 0 0 {name=p2 lab=VO}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=GND}
C {ipin.sym} -300 -90 0 0 {name=p4 lab=PRE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPRE l=0.13u w=240u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VBAT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VO}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VO}
T {240 um: under 60 ohm at ss, 0 C with Vsg = 0.72 V, so VO is within 10 mV of VBAT at 6 kohm before release} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l13 lab=VO}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=PRE_N}
C {lab_pin.sym} 420 -70 0 0 {name=l15 lab=MID}
C {lab_pin.sym} 420 -100 0 0 {name=l16 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=MID}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=PRE_N}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=GND}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l21 lab=VO}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=MID}
C {lab_pin.sym} 620 -70 0 0 {name=l23 lab=GATE}
C {lab_pin.sym} 620 -100 0 0 {name=l24 lab=VO}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l25 lab=GATE}
C {lab_pin.sym} 580 100 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 620 130 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 620 100 0 0 {name=l28 lab=GND}
T {pull-up side supplied from VO, pull-down side from VBAT: the gate must be held at 0 while VO is still near 0 V} 380 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 0 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l29 lab=GATE}
C {lab_pin.sym} 800 30 0 0 {name=l30 lab=GND}
T {gate wire, about 300 um} 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW2 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l31 lab=VO}
C {lab_pin.sym} 900 30 0 0 {name=l32 lab=GND}
T {well wire, VO side} 920 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=VBAT}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=PRE_N}
C {lab_pin.sym} 420 330 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 420 300 0 0 {name=l36 lab=VBAT}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l37 lab=NB}
C {lab_pin.sym} 380 450 0 0 {name=l38 lab=PRE_N}
C {lab_pin.sym} 420 480 0 0 {name=l39 lab=GND}
C {lab_pin.sym} 420 450 0 0 {name=l40 lab=GND}
T {pull-down drive from VBAT, minimum size} 460 380 0 0 0.2 0.2 {}
