v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {800 pF in eight 100 pF blocks placed around the pump; each block is drawn later as an array of the kit's 8 pF units, which merge in LVS} -300 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -180 0 0 {name=p1 lab=VO}
C {iopin.sym} -300 -150 0 0 {name=p2 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VO}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=VO}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=VO}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4 model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=VO}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C5 model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l9 lab=VO}
C {lab_pin.sym} 400 30 0 0 {name=l10 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C6 model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l11 lab=VO}
C {lab_pin.sym} 500 30 0 0 {name=l12 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C7 model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l13 lab=VO}
C {lab_pin.sym} 600 30 0 0 {name=l14 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=C8 model=cap_cmim w=258.2e-6 l=258.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l15 lab=VO}
C {lab_pin.sym} 700 30 0 0 {name=l16 lab=GND}
T {bottom plates on GND, so no bottom-plate load is added} -300 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=CW1 model=cparasitic C=400f spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=VO}
C {lab_pin.sym} 900 30 0 0 {name=l18 lab=GND}
T {VO ring, about 2 mm of wide metal} 920 0 0 0 0.2 0.2 {}
