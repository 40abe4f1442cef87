sg13_lv safe-operating-area warnings with the drain stepped past 1.6 V
* no SWSOA here: the row shows that the sign-off's own include switches the kit's check on

vgate gatesrc 0 {vdd}
rgate gatesrc gate 1k
vdrain drainsrc 0 pwl(0 0 100n 0 110n 1.5 300n 1.5 310n 1.7 500n 1.7)
rdrain drainsrc drain 100
xdut drain gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
* every vector is kept and written for the device-limit check at the accepted time points
* (benches/soa_accepted.py), with the expanded netlist that names each transistor's nodes
save all
listing e > soa_listing.txt
tran 1n 500n
write soa.raw

* 1.5 V before 300 ns, 1.7 V after
meas tran vds_below max v(drain) from=150n to=300n
meas tran vds_above max v(drain) from=350n to=500n
print vds_below vds_above
.endc
.end
