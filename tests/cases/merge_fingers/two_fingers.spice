* pumpcell, extracted by Magic
.subckt cell A B G GND
X0 A G B GND sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 B G A GND sg13_lv_nmos ad=3p pd=8u as=7p ps=20u w=2u l=0.13u pre_layout=0
X2 A B cap_cmim l=30u w=30u
X3 GND GND cap_cmim l=30u w=30u
X4 A B cap_cmim l=30u w=30u
Cw0 A GND 1.5e-15
.ends cell
