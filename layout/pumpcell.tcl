# built by make layout into build/layout

proc snap {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# contacts from metal $from up to metal $to, stacked in one box. Each metal runs 0.05 um
# past the box in y, which Magic's one-direction overlap rules ask for.
proc stack {from to x0 y0 x1 y1} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x0 $y0 $x1 $y1
    }
}

proc place {cell x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell child 0 0
}

proc tag {name layer x0 y0 x1 y1 {port 0}} {
    box values [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        select clear
    }
}

# unit capacitor, 30 um a side, drawn without labels so that units do not share names
set unit [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30 doports 0]
set wellcap [magic::gencell_makecell sg13g2::cap_cmim w 18.25 l 18.25 doports 0]
load pumpcell
set pitch 31.8

# lower band rails on metal5 and gate buses below them
set device_y 60.0
array set rail {GND {46 50} BUS {40 44.5} VBAT {34 38.5} VO {28 32.5} WT {22 26.5} WO {16 20.5}}
set gate_bus(GCT) {10 11}
set gate_bus(GSB) {7 8}
set pin_y 3.0

# upper band
set top_rail {70 76}
set bit_bar {{70 73} {75 78} {80 83} {85 88} {90 93}}
set bot_via {79.5 81.5}
set row_y 113.0

# array: 9 columns by 7 rows, a ring of dummies around a 7 by 5 common-centroid core
set array_x 40.0
set core {
    {4 3 4 2 4 3 4}
    {3 4 D 4 2 4 3}
    {4 1 D 0 D 1 4}
    {3 4 2 4 D 4 3}
    {4 3 4 2 4 3 4}
}
set slot(D) -12.5
set slot(4) -7.5
set slot(3) -2.5
set slot(2) 2.5
set slot(1) 7.5
set slot(0) 12.5

# flying capacitor: 74 units, filled column by column, 7 rows high
set fly_x [expr {$array_x + 8 * $pitch + 15.6 + 3.0 + 15.6}]
set fly_units 74
set fly_columns [expr {($fly_units + 6) / 7}]

set left [expr {$array_x - 15.6 - 8.0}]
set right [expr {$fly_x + ($fly_columns - 1) * $pitch + 15.6}]

# array units
for {set column 0} {$column < 9} {incr column} {
    for {set row 0} {$row < 7} {incr row} {
        if {$column == 0 || $column == 8 || $row == 0 || $row == 6} {
            set net D
        } else {
            set net [lindex $core [expr {$row - 1}] [expr {$column - 1}]]
        }
        set bit($column,$row) $net
        place $unit [expr {$array_x + $column * $pitch}] [expr {$row_y + $row * $pitch}]
    }
}

# array bottom plates and ground
set array_top [expr {$row_y + 6 * $pitch + 15.6}]
rect m5 [expr {$array_x - 15.6}] [expr {$row_y - 15.6}] [expr {$array_x + 8 * $pitch + 15.6}] [expr {$array_top + 8.0}]
rect m5 $left [lindex $rail(GND) 0] [expr {$array_x - 11.6}] $row_y
set ground_bar [list [expr {$array_top + 3.0}] [expr {$array_top + 7.0}]]
rect m6 [expr {$array_x - 15.0}] [lindex $ground_bar 0] [expr {$array_x + 8 * $pitch + 15.0}] [lindex $ground_bar 1]

# array top plates to their bit lines on TopMetal2
for {set column 0} {$column < 9} {incr column} {
    set x [expr {$array_x + $column * $pitch}]
    foreach net {D 4 3 2 1 0} {
        set rows {}
        for {set row 0} {$row < 7} {incr row} {
            if {$bit($column,$row) eq $net} { lappend rows $row }
        }
        if {$rows eq {}} continue
        set line_x [expr {$x + $slot($net)}]
        foreach row $rows {
            set y [expr {$row_y + $row * $pitch}]
            stack 6 7 [expr {$line_x - 1.0}] [expr {$y - 1.0}] [expr {$line_x + 1.0}] [expr {$y + 1.0}]
        }
        set highest [expr {$row_y + [lindex $rows end] * $pitch + 1.2}]
        if {$net eq "D"} {
            set lowest [expr {$row_y + [lindex $rows 0] * $pitch - 1.2}]
            set bar_center [expr {([lindex $ground_bar 0] + [lindex $ground_bar 1]) / 2.0}]
            rect m7 [expr {$line_x - 1.2}] $lowest [expr {$line_x + 1.2}] [lindex $ground_bar 1]
            stack 6 7 [expr {$line_x - 1.0}] [expr {$bar_center - 1.0}] [expr {$line_x + 1.0}] [expr {$bar_center + 1.0}]
            stack 5 6 [expr {$x - 1.0}] [expr {$bar_center - 1.0}] [expr {$x + 1.0}] [expr {$bar_center + 1.0}]
        } else {
            set bar [lindex $bit_bar $net]
            set bar_center [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]
            rect m7 [expr {$line_x - 1.2}] [lindex $bar 0] [expr {$line_x + 1.2}] $highest
            stack 6 7 [expr {$line_x - 1.0}] [expr {$bar_center - 1.0}] [expr {$line_x + 1.0}] [expr {$bar_center + 1.0}]
        }
    }
}
for {set net 0} {$net < 5} {incr net} {
    set bar [lindex $bit_bar $net]
    rect m6 [expr {$array_x + $pitch - 15.0}] [lindex $bar 0] [expr {$array_x + 7 * $pitch + 15.0}] [lindex $bar 1]
    tag N$net m6 [expr {$array_x + 7 * $pitch + 10.0}] [lindex $bar 0] [expr {$array_x + 7 * $pitch + 12.0}] [lindex $bar 1]
}

# flying capacitor units, whose top plates are joined by one TopMetal2 line a column down to
# the top-plate rail. Magic's MIM.e check flags TopMetal1 straps that cross a MIM edge.
for {set index 0} {$index < $fly_units} {incr index} {
    set column [expr {$index / 7}]
    set row [expr {$index % 7}]
    set x [expr {$fly_x + $column * $pitch}]
    set y [expr {$row_y + $row * $pitch}]
    place $unit $x $y
    stack 6 7 [expr {$x - 4.0}] [expr {$y - 4.0}] [expr {$x + 4.0}] [expr {$y + 4.0}]
    set column_top($column) [expr {$y + 5.0}]
}
foreach column [array names column_top] {
    set x [expr {$fly_x + $column * $pitch}]
    set center [expr {([lindex $top_rail 0] + [lindex $top_rail 1]) / 2.0}]
    rect m7 [expr {$x - 5.0}] [lindex $top_rail 0] [expr {$x + 5.0}] $column_top($column)
    stack 6 7 [expr {$x - 4.0}] [expr {$center - 2.0}] [expr {$x + 4.0}] [expr {$center + 2.0}]
}
set last_rows [expr {$fly_units - ($fly_columns - 1) * 7}]
set fly_right [expr {$fly_x + ($fly_columns - 1) * $pitch + 15.6}]
rect m5 [expr {$fly_x - 15.6}] [lindex $bot_via 0] [expr {$fly_right - $pitch}] [expr {$row_y + 6 * $pitch + 15.6}]
rect m5 [expr {$fly_right - $pitch}] [lindex $bot_via 0] $fly_right [expr {$row_y + ($last_rows - 1) * $pitch + 15.6}]
rect m6 [expr {$fly_x - 10.0}] [lindex $top_rail 0] [expr {$fly_x + ($fly_columns - 1) * $pitch + 10.0}] [lindex $top_rail 1]
tag TOP m6 [expr {$fly_x - 8.0}] [lindex $top_rail 0] [expr {$fly_x - 6.0}] [lindex $top_rail 1]
tag BOT m5 [expr {$fly_x - 8.0}] [lindex $bot_via 0] [expr {$fly_x - 6.0}] [lindex $bot_via 1]

# rails
foreach net {GND BUS VBAT VO WT WO} {
    rect m5 $left [lindex $rail($net) 0] $right [lindex $rail($net) 1]
}

# switches: name, type, per-finger width, fingers, x, upper strap net, lower strap net, gate, bulk
set switches {
    MS0 nmos 2  1  70  N0  BUS  GS0 GND
    MS1 nmos 4  1  85  N1  BUS  GS1 GND
    MS2 nmos 4  2  100 N2  BUS  GS2 GND
    MS3 nmos 4  4  118 N3  BUS  GS3 GND
    MS4 nmos 4  8  140 N4  BUS  GS4 GND
    MRB nmos 5  4  165 BUS GND  GRB GND
    MSH nmos 5  8  345 TOP BUS  GSH GND
    MCB nmos 5  4  368 BOT GND  GCB GND
    MSB pmos 10 12 392 BOT VBAT GSB VBAT
    MCT pmos 10 6  422 TOP VBAT GCT WT
    MWB pmos 4  1  441 VBAT WT  GCT WT
    MWT pmos 4  8  460 TOP WT   GSB WT
    MST pmos 10 6  492 TOP VO   GST WO
    MWO pmos 4  1  511 VO  WO   TOP WO
    MWS pmos 4  4  530 TOP WO   GSB WO
}

proc target {net} {
    global rail top_rail bit_bar bot_via
    if {[info exists rail($net)]} { return [list down $rail($net) 5] }
    if {$net eq "TOP"} { return [list up $top_rail 6] }
    if {$net eq "BOT"} { return [list up $bot_via 5] }
    return [list up [lindex $bit_bar [string index $net 1]] 6]
}

# vertical metal4 from a strap at y0 to net's rail, with the contact at the rail
proc exit_to {net x width y0 y1} {
    lassign [target $net] direction span level
    set half [expr {$width / 2.0}]
    set center [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
    if {$direction eq "down"} {
        rect m4 [expr {$x - $half}] [expr {[lindex $span 0] + 0.5}] [expr {$x + $half}] $y1
        stack 4 5 [expr {$x - $half}] [expr {[lindex $span 0] + 0.5}] [expr {$x + $half}] [expr {[lindex $span 1] - 0.5}]
    } elseif {$level == 5} {
        rect m4 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {[lindex $span 1] - 0.2}]
        stack 4 5 [expr {$x - $half}] [expr {[lindex $span 0] + 0.2}] [expr {$x + $half}] [expr {[lindex $span 1] - 0.2}]
    } else {
        rect m4 [expr {$x - $half}] $y0 [expr {$x + $half}] $center
        stack 4 6 [expr {$x - 1.0}] [expr {$center - 1.0}] [expr {$x + 1.0}] [expr {$center + 1.0}]
    }
}

# each switch cell's extent, taken before it is placed
foreach {name type width fingers x upper lower gate bulk} $switches {
    set cell [magic::gencell_makecell sg13g2::sg13_lv_$type w $width l 0.13 nf $fingers \
        guard 1 conn_gates 1 gate_ring 1 doports 0]
    load $cell
    select top cell
    set extent($name) [list $cell [box values]]
}
load pumpcell

array set wells {}
foreach {name type width fingers x upper lower gate bulk} $switches {
    lassign $extent($name) cell local
    place $cell $x $device_y
    lassign $local cell_left cell_bottom cell_right cell_top
    set cell_left [expr {$x + $cell_left}]
    set cell_right [expr {$x + $cell_right}]
    set cell_bottom [expr {$device_y + $cell_bottom}]
    set cell_top [expr {$device_y + $cell_top}]
    if {$type eq "pmos"} { lappend wells($bulk) [list $cell_left $cell_bottom $cell_right $cell_top] }

    # source and drain straps on metal3 over the metal2 stripes
    set half_width [expr {$width / 2.0}]
    set strap_high [list [expr {$device_y + 0.2}] [expr {$device_y + $half_width - 0.25}]]
    set strap_low [list [expr {$device_y - $half_width + 0.25}] [expr {$device_y - 0.2}]]
    set exit_width [expr {$width * $fingers >= 20 ? 2.0 : 1.0}]
    set upper_x [expr {$cell_left - 1.5}]
    set lower_x [expr {$cell_right + 1.5}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set stripe_x [expr {$x + ($stripe - $fingers / 2.0) * 0.51}]
        if {$stripe % 2} { set span $strap_low } else { set span $strap_high }
        stack 2 3 [expr {$stripe_x - 0.1}] [lindex $span 0] [expr {$stripe_x + 0.1}] [lindex $span 1]
    }
    set first [expr {$x - $fingers / 2.0 * 0.51}]
    set last_even [expr {$first + ($fingers - $fingers % 2) * 0.51}]
    rect m3 [expr {$upper_x - $exit_width / 2.0 - 0.1}] [lindex $strap_high 0] [expr {$last_even + 0.1}] [lindex $strap_high 1]
    rect m3 [expr {$first + 0.51 - 0.1}] [lindex $strap_low 0] [expr {$lower_x + $exit_width / 2.0 + 0.1}] [lindex $strap_low 1]
    stack 3 4 [expr {$upper_x - $exit_width / 2.0}] [lindex $strap_high 0] [expr {$upper_x + $exit_width / 2.0}] [lindex $strap_high 1]
    stack 3 4 [expr {$lower_x - $exit_width / 2.0}] [lindex $strap_low 0] [expr {$lower_x + $exit_width / 2.0}] [lindex $strap_low 1]
    exit_to $upper $upper_x $exit_width [lindex $strap_high 0] [lindex $strap_high 1]
    exit_to $lower $lower_x $exit_width [lindex $strap_low 0] [lindex $strap_low 1]

    # bulk from the guard ring's lower side, joined through two narrow necks so that the
    # wide metal1 stays 0.22 um clear of the gate ring (M1.e)
    set ring [expr {$cell_bottom + 0.31}]
    rect m1 [expr {$x - 1.35}] [expr {$ring - 1.1}] [expr {$x + 0.3}] [expr {$cell_bottom + 0.2}]
    rect m1 [expr {$x - 1.05}] [expr {$cell_bottom + 0.2}] [expr {$x - 0.85}] [expr {$cell_bottom + 0.45}]
    rect m1 [expr {$x + 0.0}] [expr {$cell_bottom + 0.2}] [expr {$x + 0.2}] [expr {$cell_bottom + 0.45}]
    stack 1 4 [expr {$x - 1.3}] [expr {$ring - 1.0}] [expr {$x - 0.75}] [expr {$ring - 0.3}]
    exit_to $bulk [expr {$x - 1.025}] 0.55 [expr {$ring - 1.0}] [expr {$ring - 0.3}]

    # gate on metal2, down to the pins or up to the top plate. The unused pad gets more
    # metal2 to reach the minimum area (M2.d).
    set pad [expr {$half_width + 0.17}]
    if {$gate eq "TOP"} {
        set center [expr {([lindex $top_rail 0] + [lindex $top_rail 1]) / 2.0}]
        rect m2 [expr {$x - 0.36}] [expr {$device_y + $pad}] [expr {$x + 0.36}] $center
        stack 2 6 [expr {$x - 1.0}] [expr {$center - 1.0}] [expr {$x + 1.0}] [expr {$center + 1.0}]
        rect m2 [expr {$x - 0.36}] [expr {$device_y - $half_width - 0.42}] [expr {$x + 0.36}] [expr {$device_y - $half_width - 0.12}]
        continue
    }
    rect m2 [expr {$x - 0.36}] [expr {$device_y + $half_width + 0.12}] [expr {$x + 0.36}] [expr {$device_y + $half_width + 0.42}]
    if {[info exists gate_bus($gate)]} {
        set bus $gate_bus($gate)
        rect m2 [expr {$x - 0.36}] [lindex $bus 0] [expr {$x + 0.36}] [expr {$device_y - $pad}]
        stack 2 3 [expr {$x - 0.36}] [lindex $bus 0] [expr {$x + 0.36}] [lindex $bus 1]
        lappend gate_x($gate) $x
    } else {
        rect m2 [expr {$x - 0.36}] $pin_y [expr {$x + 0.36}] [expr {$device_y - $pad}]
        set gate_pin($gate) [list [expr {$x - 0.36}] $pin_y [expr {$x + 0.36}] [expr {$pin_y + 1.0}]]
    }
}

# shared gates
foreach gate {GCT GSB} {
    set bus $gate_bus($gate)
    set xs [lsort -real $gate_x($gate)]
    rect m3 [expr {[lindex $xs 0] - 0.5}] [lindex $bus 0] [expr {[lindex $xs end] + 0.5}] [lindex $bus 1]
    set gate_pin($gate) [list [expr {[lindex $xs 0] - 0.5}] [lindex $bus 0] [expr {[lindex $xs 0] + 0.5}] [lindex $bus 1] m3]
}

# one n-well for each bulk net
foreach bulk [array names wells] {
    set boxes $wells($bulk)
    set x0 [lindex $boxes 0 0]; set y0 [lindex $boxes 0 1]
    set x1 [lindex $boxes 0 2]; set y1 [lindex $boxes 0 3]
    foreach item $boxes {
        lassign $item a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    rect nwell $x0 $y0 $x1 $y1
}

# well capacitors: bottom plate on the ground rail, top plate over to its well rail
set cap_y 59.0
foreach {net x} {WT 580 WO 615} {
    place $wellcap $x $cap_y
    set via_x [expr {$x + 13.0}]
    stack 6 7 [expr {$x + 5.0}] [expr {$cap_y - 1.0}] [expr {$x + 7.0}] [expr {$cap_y + 1.0}]
    rect m7 [expr {$x + 4.8}] [expr {$cap_y - 1.2}] [expr {$via_x + 1.2}] [expr {$cap_y + 1.2}]
    rect m6 [expr {$via_x - 1.5}] [expr {$cap_y - 1.5}] [expr {$via_x + 1.5}] [expr {$cap_y + 1.5}]
    stack 4 7 [expr {$via_x - 1.0}] [expr {$cap_y - 1.0}] [expr {$via_x + 1.0}] [expr {$cap_y + 1.0}]
    rect m4 [expr {$via_x - 1.0}] [expr {[lindex $rail($net) 0] + 0.5}] [expr {$via_x + 1.0}] $cap_y
    stack 4 5 [expr {$via_x - 1.0}] [expr {[lindex $rail($net) 0] + 0.5}] [expr {$via_x + 1.0}] [expr {[lindex $rail($net) 1] - 0.5}]
}

# ports in the schematic's order
set index 0
foreach net {VBAT VO GND WT WO} {
    incr index
    tag $net m5 [expr {$left + 1.0}] [lindex $rail($net) 0] [expr {$left + 3.0}] [lindex $rail($net) 1] $index
}
foreach gate {GCT GCB GSH GSB GST GRB GS0 GS1 GS2 GS3 GS4} {
    incr index
    set pin $gate_pin($gate)
    set layer [expr {[llength $pin] > 4 ? [lindex $pin 4] : "m2"}]
    tag $gate $layer {*}[lrange $pin 0 3] $index
}
tag BUS m5 [expr {$left + 5.0}] [lindex $rail(BUS) 0] [expr {$left + 7.0}] [lindex $rail(BUS) 1]

select top cell
puts "pumpcell [box values]"
file mkdir build/layout
foreach cell [cellname list allcells] {
    if {$cell ne "(UNNAMED)"} { cellname filepath $cell build/layout }
}
writeall force
gds write build/layout/pumpcell.gds
quit -noprompt
