# extract the drawn cell for netgen
drc off
addpath build/layout
load pumpcell
select top cell
extract path build/layout
extract no all
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -p build/layout -o build/layout/pumpcell.lvs.spice
quit -noprompt
