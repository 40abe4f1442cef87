v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VO}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=GND}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OUT}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=RT w=1e-6 l=920e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=VO}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=OUT}
T {1.3 Mohm, 1 um wide: 0.46 uA at VO 1.2 V, and about 0.7 mV sigma of ratio mismatch at OUT} 20 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RB w=1e-6 l=920e-6 model=rhigh body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=GND}
T {matches RT} 20 240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -100 0 0 {name=CT model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 300 -70 0 0 {name=l6 lab=VO}
T {1 pF: far above the gate load of the comparator} 320 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 500 -100 0 0 {name=CPT model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -130 0 0 {name=l7 lab=VO}
C {lab_pin.sym} 500 -70 0 0 {name=l8 lab=GND}
T {bottom plate of CT, 1%} 520 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CB model=cap_cmim w=24.1e-6 l=24.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 300 230 0 0 {name=l10 lab=GND}
T {0.87 pF: CT less the simulated OUT load (gate, resistor ends, wire), so fast steps divide by two} 320 240 0 0 0.15 0.15 {}
T {bottom plate of CB on GND, so no plate load is added} 320 300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 700 -100 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 700 -130 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 700 -70 0 0 {name=l12 lab=GND}
T {OUT wire to the comparator, 100 um} 720 -60 0 0 0.15 0.15 {}
