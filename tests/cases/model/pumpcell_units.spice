* pump cell with three flying units and the five array bits
.subckt pumpcell VBAT VO GND WT WO GCT GCB GSH GSB GST GRB GS0 GS1 GS2 GS3 GS4
XM0 GND GCB bot GND sg13_lv_nmos w=20u l=0.13u ng=4
XC1 top bot cap_cmim l=30u w=30u
XC2 top bot cap_cmim l=30u w=30u
XC3 top bot cap_cmim l=30u w=30u
XC4 n0 GND cap_cmim l=30u w=30u
XC5 n1 GND cap_cmim l=30u w=30u
XC6 n1 GND cap_cmim l=30u w=30u
XC7 n2 GND cap_cmim l=30u w=30u
XC8 n2 GND cap_cmim l=30u w=30u
XC9 n2 GND cap_cmim l=30u w=30u
XC10 n2 GND cap_cmim l=30u w=30u
XC11 n3 GND cap_cmim l=30u w=30u
XC12 n3 GND cap_cmim l=30u w=30u
XC13 n3 GND cap_cmim l=30u w=30u
XC14 n3 GND cap_cmim l=30u w=30u
XC15 n3 GND cap_cmim l=30u w=30u
XC16 n3 GND cap_cmim l=30u w=30u
XC17 n3 GND cap_cmim l=30u w=30u
XC18 n3 GND cap_cmim l=30u w=30u
XC19 n4 GND cap_cmim l=30u w=30u
XC20 n4 GND cap_cmim l=30u w=30u
XC21 n4 GND cap_cmim l=30u w=30u
XC22 n4 GND cap_cmim l=30u w=30u
XC23 n4 GND cap_cmim l=30u w=30u
XC24 n4 GND cap_cmim l=30u w=30u
XC25 n4 GND cap_cmim l=30u w=30u
XC26 n4 GND cap_cmim l=30u w=30u
XC27 n4 GND cap_cmim l=30u w=30u
XC28 n4 GND cap_cmim l=30u w=30u
XC29 n4 GND cap_cmim l=30u w=30u
XC30 n4 GND cap_cmim l=30u w=30u
XC31 n4 GND cap_cmim l=30u w=30u
XC32 n4 GND cap_cmim l=30u w=30u
XC33 n4 GND cap_cmim l=30u w=30u
XC34 n4 GND cap_cmim l=30u w=30u
XC35 WO GND cap_cmim l=18.25u w=18.25u
.ends pumpcell
