* pumpcell, extracted by Magic
.subckt cell A B G GND
X0 A G B GND sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2x l=0.13u pre_layout=0
X2 A B cap_cmim l=30u w=30u
.ends cell
