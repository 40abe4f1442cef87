# Magic's full rules on the cell as the script drew it, flattened into one cell
drc off
addpath build/layout
load pumpcell
select top cell
flatten pumpcell_flat
load pumpcell_flat
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup

set count 0
foreach {why boxes} [drc listall why] {
    puts "$why: [llength $boxes] at [lrange $boxes 0 2]"
    incr count [llength $boxes]
}
puts "magic drc errors: $count"
if {$count > 0} { exit 1 }
quit -noprompt
