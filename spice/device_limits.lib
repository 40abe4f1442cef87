* the kit's sg13_lv cards check their 1.6 V terminal-pair limits only when SWSOA is set, and the
* kit's own library clears it, so this line must come after the model libraries
.param SWSOA=1
