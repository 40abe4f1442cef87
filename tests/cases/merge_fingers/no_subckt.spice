* pumpcell, extracted by Magic
Cw0 A GND 1.5e-15
