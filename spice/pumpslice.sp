.subckt pumpslice VBAT VO GND ARM SHR RST FIRE C0 C1 C2 C3 C4
xdrv VO GND WT WO ARM SHR RST FIRE C0 C1 C2 C3 C4 GCT GCB GSH GSB GST GRB GS0 GS1 GS2 GS3 GS4 pumpdrv
xcell VBAT VO GND WT WO GCT GCB GSH GSB GST GRB GS0 GS1 GS2 GS3 GS4 pumpcell
.ends pumpslice
