* pumpcell, extracted by Magic
.subckt cell A B G GND
X0 A G B GND sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
R7 A B 10
X2 A B cap_cmim l=30u w=30u
.ends cell
