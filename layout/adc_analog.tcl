# Run by magic -dnull -noconsole in build/layout, which holds the five leaves' GDS and receives
# adc_analog.gds and adc_analog.lef. No .mag is saved, so every run starts from an empty cell.
# Coordinates are taken from the comparator's axis (x) and the arrays' south end (y), and moved
# so that the cell's lower-left corner is the origin.

# FLOORPLAN
# The signal array lies east of the comparator and the reference array west of it, each turned a
# quarter so that its top-plate bar faces the comparator, the reference side an exact mirror of
# the signal side. The bottom-plate switches stand in a column along the signal array's buses,
# and the bias lies under the signal side with vbn on the axis.
set gap 36.0               ;# axis to each array's top-plate bar
set route_at 12.0          ;# top and ref routes above the arrays' south end
set switch_column 106.5    ;# west edge of the bottom-plate switches
set switch_pitch 11.86     ;# the array's column-pair pitch, so every bot stub lands clear of its bit lines
set first_bot 9.0          ;# first bot stub, in the channel-free band of the array's bus region
set bias_at -13.0          ;# the bias's origin below the arrays
set tp_x 28.5              ;# origin of the signal-side top-plate switch
set tp_rise 1.5            ;# that switch's origin above its route
set track_x 26.6
set strap 0.4              ;# signal route width on met2 to met4
set ring_width 2.0
set ring_space 1.0

# Ring sides: west, east, south and north edges of the outer ring, inner ring inside it
set west_edge -112.0
set east_edge 138.0
set south_edge -45.0
set north_edge 115.0
set offset_x [expr {-$west_edge}]
set offset_y [expr {-$south_edge}]

# LEAF GEOMETRY
proc um {value} { format "%.3fum" $value }
foreach cell {capdac bpswitch tpswitch comparator bias} { gds read $cell.gds }

# Pins and fixed points inside the leaves, in their own coordinates, as their scripts draw them. The
# switch pins lie inside the cells, so each is reached from above where the cell leaves room on
# met2 and met3. LVS of the core refuses any that has moved.
set comparator_pin(inn) {24.0 -1.25}
set comparator_pin(inp) {-24.0 -1.25}
set comparator_pin(strobe) {0.0 21.0}
set comparator_pin(out) {3.0 21.0}
set comparator_pin(vbn) {0.0 -6.0}
set bias_vbn {0.0 2.8}
set capdac_north 62.1      ;# outer edge of the top-plate bar
set bus_centre {d -1.57 8 -2.21 6 -2.85 4 -3.49 2 -4.13 0 -4.77 1 -5.41 3 -6.05 5 -6.69 7 -7.33}
set switch_bot_y 5.86
set switch_vin {1.01 6.75}
set switch_vref {2.59 6.48}
set switch_sample_y 5.22
set switch_bit_y 3.3
set switch_east 20.295
set switch_vdd_y 10.49
set tp_top {3.0 2.3}
set tp_vcm {3.715 5.3}
set tp_track_y 3.5
set tp_vdd_y 7.27
set comparator_vss_y -5.6
set comparator_vdd_y 20.6
set comparator_edge 24.0
set bias_rail {12.0 6.455}
set bias_vss {59.16 -2.9}

# DRAWING
proc paint_box {layer x1 y1 x2 y2} {
    global offset_x offset_y
    box values [um [expr {min($x1, $x2) + $offset_x}]] [um [expr {min($y1, $y2) + $offset_y}]] \
        [um [expr {max($x1, $x2) + $offset_x}]] [um [expr {max($y1, $y2) + $offset_y}]]
    paint $layer
}
# A box and its mirror image about the axis
proc paint_both {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}
proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Contacts with their pads, from metal low to metal high. A pad is given as width and height.
set contact_size {1 0.26 2 0.28 3 0.32}
set pad_size {1 {0.26 0.32} 2 {0.40 0.40} 3 {0.40 0.40}}
set met3_pad {0.60 0.40}          ;# met3 needs 0.24 um2 where a pad stands alone
proc via {level x y {lower {}} {upper {}}} {
    global contact_size pad_size met3_pad
    set half [expr {[dict get $contact_size $level] / 2.0}]
    set metals {metal1 metal2 metal3 metal4}
    if {$lower eq {}} { set lower [expr {$level == 3 ? $met3_pad : [dict get $pad_size $level]}] }
    if {$upper eq {}} { set upper [expr {$level == 2 ? $met3_pad : [dict get $pad_size $level]}] }
    foreach metal [lrange $metals [expr {$level - 1}] $level] pad [list $lower $upper] {
        lassign $pad w h
        paint_box $metal [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    paint_box via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} { via $level $x $y }
}
proc via_area {level x1 y1 x2 y2} {
    set metals {metal1 metal2 metal3 metal4}
    foreach metal [lrange $metals [expr {$level - 1}] $level] { paint_box $metal $x1 $y1 $x2 $y2 }
    paint_box via$level [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}
# Ports take their numbers from the order of spice/adc_analog.spice
set ports {vin vref vcm sample track strobe dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 comp vdd vss}
proc label_box {name layer x1 y1 x2 y2} {
    global offset_x offset_y ports
    box values [um [expr {min($x1, $x2) + $offset_x}]] [um [expr {min($y1, $y2) + $offset_y}]] \
        [um [expr {max($x1, $x2) + $offset_x}]] [um [expr {max($y1, $y2) + $offset_y}]]
    label $name c $layer
    set index [lsearch -exact $ports $name]
    if {$index >= 0} { port make [expr {$index + 1}] }
}
proc place {cell name orientation x y} {
    global offset_x offset_y
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent [um [expr {$x + $offset_x}]] [um [expr {$y + $offset_y}]]
    } else {
        getcell $cell $orientation child 0 0 parent [um [expr {$x + $offset_x}]] [um [expr {$y + $offset_y}]]
    }
    identify $name
    select clear
}

load adc_analog -silent
tech unlock *

# PLACEMENT
# capdac turned by 270 maps its (x, y) to (X - y, Y + x), and by 90v to (X + y, Y + x).
set array_x [expr {$gap + $capdac_north}]
place capdac xdac 270 $array_x 0.0
place capdac xref 90v [expr {-$array_x}] 0.0
place comparator xcmp "" 0.0 [expr {$route_at - [lindex $comparator_pin(inn) 1]}]
set comparator_y [expr {$route_at - [lindex $comparator_pin(inn) 1]}]
set ref_route_at [expr {$comparator_y + [lindex $comparator_pin(inp) 1]}]
set tp_y [expr {$route_at + $tp_rise}]
set tp_ref_y [expr {$ref_route_at + $tp_rise}]
place tpswitch xtop "" $tp_x $tp_y
place tpswitch xrefsw h [expr {-$tp_x}] $tp_ref_y
place bias xbias "" 0.0 $bias_at

# Switch p drives bot p. Its bot stub crosses the bus region in a band where the array has no
# bit lines (every column pair leaves one between its channels).
for {set bit 0} {$bit < 9} {incr bit} {
    set bot_y($bit) [expr {$first_bot + $bit * $switch_pitch}]
    set switch_y($bit) [expr {$bot_y($bit) - $switch_bot_y}]
    place bpswitch xsw$bit "" $switch_column $switch_y($bit)
}

# POWER RING
# Outer ring vss, inner ring vdd. North and south sides on met3, east and west sides on met4,
# joined through via3 at the corners.
proc ring {inset} {
    global west_edge east_edge south_edge north_edge ring_width
    set west [expr {$west_edge + $inset}]
    set east [expr {$east_edge - $inset}]
    set south [expr {$south_edge + $inset}]
    set north [expr {$north_edge - $inset}]
    set w $ring_width
    paint_box metal3 $west $south $east [expr {$south + $w}]
    paint_box metal3 $west [expr {$north - $w}] $east $north
    paint_box metal4 $west $south [expr {$west + $w}] $north
    paint_box metal4 [expr {$east - $w}] $south $east $north
    foreach x [list $west [expr {$east - $w}]] {
        foreach y [list $south [expr {$north - $w}]] {
            via_area 3 $x $y [expr {$x + $w}] [expr {$y + $w}]
        }
    }
    return [list $west $east $south $north]
}
lassign [ring 0.0] vss_west vss_east vss_south vss_north
lassign [ring [expr {$ring_width + $ring_space}]] vdd_west vdd_east vdd_south vdd_north
set vss_south_mid [expr {$vss_south + $ring_width / 2.0}]
set vdd_south_mid [expr {$vdd_south + $ring_width / 2.0}]
set vss_west_mid [expr {$vss_west + $ring_width / 2.0}]
set vss_east_mid [expr {$vss_east - $ring_width / 2.0}]

# TOP AND REF
# Each input leaves the comparator on met1, climbs to met4 beside the cell and runs straight to its
# array's bar. Its switch sits just above the route and drops onto it from its own top strip.
set bar_x [expr {$gap + 0.34}]
foreach side {1 -1} y [list $route_at $ref_route_at] tp [list $tp_y $tp_ref_y] {
    set edge [expr {$side * $comparator_edge}]
    set climb [expr {$side * ($comparator_edge + 1.0)}]
    wire metal1 [expr {$edge - $side * 0.1}] $y $climb $y 0.29
    stack $climb $y 1 4
    wire metal4 $climb $y [expr {$side * ($bar_x - 0.2)}] $y $strap
    set drop_x [expr {$side * ($tp_x + [lindex $tp_top 0])}]
    set drop_y [expr {$tp + [lindex $tp_top 1]}]
    wire metal4 $drop_x $y $drop_x $drop_y $strap
    stack $drop_x $drop_y 1 4
}
label_box top metal4 [expr {$bar_x - 0.4}] [expr {$route_at - 0.2}] $bar_x [expr {$route_at + 0.2}]
label_box ref metal4 [expr {-$bar_x}] [expr {$ref_route_at - 0.2}] [expr {-$bar_x + 0.4}] [expr {$ref_route_at + 0.2}]

# VBN
# One met2 line on the axis from the bias's west end up to the comparator's tail
set vbn_low [expr {$bias_at + [lindex $bias_vbn 1]}]
set vbn_high [expr {$comparator_y + [lindex $comparator_pin(vbn) 1]}]
wire metal2 0.0 $vbn_low 0.0 $vbn_high 0.3
label_box vbn metal2 -0.15 [expr {$vbn_low + 1.0}] 0.15 [expr {$vbn_low + 1.3}]

# COMPARATOR AND SWITCH SUPPLIES
# The comparator's tap rings carry vss below and vdd above. They are stretched out to both
# switches, and one trunk of each runs on met2 to the ring.
set ring_reach [expr {$tp_x - 1.0}]
foreach rail_y [list $comparator_vss_y $comparator_vdd_y] {
    set y [expr {$comparator_y + $rail_y}]
    paint_both metal1 [expr {$comparator_edge - 0.5}] [expr {$y - 0.17}] [expr {$ring_reach + 0.16}] [expr {$y + 0.17}]
    via 1 $ring_reach $y
    via 1 [expr {-$ring_reach}] $y
}
foreach side {1 -1} tp [list $tp_y $tp_ref_y] {
    set x [expr {$side * $ring_reach}]
    foreach rail_y [list 0.0 $tp_vdd_y] {
        set y [expr {$tp + $rail_y}]
        wire metal1 [expr {$side * ($tp_x - 0.2)}] $y $x $y 0.23
        via 1 $x $y
    }
    wire metal2 $x [expr {$comparator_y + $comparator_vss_y}] $x $tp 0.3
    wire metal2 $x [expr {$tp + $tp_vdd_y}] $x [expr {$comparator_y + $comparator_vdd_y}] 0.3
}
set trunk_x -10.0
via 1 $trunk_x [expr {$comparator_y + $comparator_vss_y}]
via 1 $trunk_x [expr {$comparator_y + $comparator_vdd_y}]
paint_box metal2 [expr {$trunk_x - 0.5}] [expr {$vss_south + 0.2}] [expr {$trunk_x + 0.5}] [expr {$comparator_y + $comparator_vss_y}]
via_area 2 [expr {$trunk_x - 0.5}] [expr {$vss_south + 0.2}] [expr {$trunk_x + 0.5}] [expr {$vss_south + 1.8}]
paint_box metal2 [expr {$trunk_x - 0.5}] [expr {$comparator_y + $comparator_vdd_y}] [expr {$trunk_x + 0.5}] [expr {$vdd_north - 0.2}]
via_area 2 [expr {$trunk_x - 0.5}] [expr {$vdd_north - 1.8}] [expr {$trunk_x + 0.5}] [expr {$vdd_north - 0.2}]

# BIAS SUPPLIES
# vss drops through the resistor's middle to the ring. vdd climbs from the rail to a met3 strap
# that runs east under the arrays' south end to the switches' vdd spine.
set spine_vss 128.0
set spine_vdd 129.5
set x [lindex $bias_vss 0]
set y [expr {$bias_at + [lindex $bias_vss 1]}]
via 1 $x $y
paint_box metal2 [expr {$x - 0.5}] [expr {$vss_south + 0.2}] [expr {$x + 0.5}] $y
via_area 2 [expr {$x - 0.5}] [expr {$vss_south + 0.2}] [expr {$x + 0.5}] [expr {$vss_south + 1.8}]
set x [lindex $bias_rail 0]
set y [expr {$bias_at + [lindex $bias_rail 1]}]
set strap_y -2.0
via 1 $x $y
wire metal2 $x $y $x $strap_y 0.4
via 2 $x $strap_y
wire metal3 $x $strap_y $spine_vdd $strap_y 0.4
via 2 $spine_vdd $strap_y

# BOTTOM-PLATE SWITCHES
# bot runs west on met2 under the other buses to its own bus. vin and vref climb to met4 straps
# that run through the whole column. sample joins a met4 bus, and each bit leaves east on met3.
set sample_x 131.0
foreach {net centre} $bus_centre { set bus_x($net) [expr {$array_x - $centre}] }
for {set bit 0} {$bit < 9} {incr bit} {
    set y0 $switch_y($bit)
    set y $bot_y($bit)
    wire metal2 $bus_x($bit) $y [expr {$switch_column + 0.1}] $y 0.28
    via 2 $bus_x($bit) $y {0.40 0.28} {0.34 0.34}
    label_box bot$bit metal2 [expr {$bus_x($bit) + 0.5}] [expr {$y - 0.14}] [expr {$bus_x($bit) + 0.8}] [expr {$y + 0.14}]

    foreach point [list $switch_vin $switch_vref] {
        lassign $point px py
        set x [expr {$switch_column + $px}]
        via 1 $x [expr {$y0 + $py}] {0.26 0.32} {0.26 0.32}
        via 2 $x [expr {$y0 + $py}] {0.40 0.40} {0.71 0.34}
        via 3 $x [expr {$y0 + $py}] {0.71 0.34} {0.40 0.40}
    }

    set east [expr {$switch_column + $switch_east}]
    set y [expr {$y0 + $switch_sample_y}]
    wire metal3 [expr {$east - 0.3}] $y $sample_x $y 0.34
    via 3 $sample_x $y
    set y [expr {$y0 + $switch_bit_y}]
    if {$bit == 0} {
        wire metal3 [expr {$east - 0.3}] $y $vss_east_mid $y 0.34
        via 3 $vss_east_mid $y
    } else {
        wire metal3 [expr {$east - 0.3}] $y [expr {$east_edge - 0.17}] $y 0.34
        set dac dac[expr {$bit - 1}]
        label_box $dac metal3 [expr {$east_edge - 0.4}] [expr {$y - 0.17}] $east_edge [expr {$y + 0.17}]
    }

    wire metal1 [expr {$east - 0.2}] $y0 $spine_vss $y0 0.23
    via 1 $spine_vss $y0
    wire metal1 [expr {$east - 0.2}] [expr {$y0 + $switch_vdd_y}] $spine_vdd [expr {$y0 + $switch_vdd_y}] 0.23
    via 1 $spine_vdd [expr {$y0 + $switch_vdd_y}]
}
foreach point [list $switch_vin $switch_vref] name {vin vref} {
    set x [expr {$switch_column + [lindex $point 0]}]
    paint_box metal4 [expr {$x - 0.3}] [expr {$switch_y(0) + [lindex $point 1] - 0.2}] [expr {$x + 0.3}] $north_edge
    label_box $name metal4 [expr {$x - 0.3}] [expr {$north_edge - 0.4}] [expr {$x + 0.3}] $north_edge
}
paint_box metal4 [expr {$sample_x - 0.3}] [expr {$switch_y(0) + $switch_sample_y - 0.2}] [expr {$sample_x + 0.3}] $north_edge
label_box sample metal4 [expr {$sample_x - 0.3}] [expr {$north_edge - 0.4}] [expr {$sample_x + 0.3}] $north_edge

# Switch supply spines down to the south ring
foreach x [list $spine_vss $spine_vdd] mid [list $vss_south_mid $vdd_south_mid] {
    paint_box metal2 [expr {$x - 0.5}] [expr {$mid - 0.8}] [expr {$x + 0.5}] [expr {$switch_y(8) + $switch_vdd_y + 0.2}]
    via_area 2 [expr {$x - 0.5}] [expr {$mid - 0.8}] [expr {$x + 0.5}] [expr {$mid + 0.8}]
}

# ARRAY BUSES
# The signal array's dummy bus joins the vss spine below the first switch. Every bus of the
# reference array is vss and joins the west ring.
set y 1.5
wire metal2 $bus_x(d) $y $spine_vss $y 0.28
via 2 $bus_x(d) $y {0.40 0.28} {0.34 0.34}
for {set bit 0} {$bit < 9} {incr bit} {
    set y $bot_y($bit)
    wire metal2 [expr {$vss_west_mid}] $y [expr {-$bus_x(d)}] $y 0.28
    foreach net [dict keys $bus_centre] {
        via 2 [expr {-$bus_x($net)}] $y {0.40 0.28} {0.34 0.34}
    }
    via 2 $vss_west_mid $y {0.40 0.40} {0.40 0.40}
    via 3 $vss_west_mid $y
}

# DIGITAL AND VCM
# strobe and comp leave the comparator's top edge on met4. Each track and vcm line runs north
# beside its switch and joins its mirror image on met3 above the arrays.
set top_edge [expr {$comparator_y + 21.3}]
foreach name {strobe out} pin_name {strobe comp} {
    set x [lindex $comparator_pin($name) 0]
    wire metal2 $x [expr {$comparator_y + 20.9}] $x $top_edge 0.4
    stack $x $top_edge 2 4
    paint_box metal4 [expr {$x - 0.2}] $top_edge [expr {$x + 0.2}] $north_edge
    label_box $pin_name metal4 [expr {$x - 0.2}] [expr {$north_edge - 0.4}] [expr {$x + 0.2}] $north_edge
}
set join_vcm 100.0
set join_track 102.5
foreach side {1 -1} tp [list $tp_y $tp_ref_y] {
    set x [expr {$side * $track_x}]
    set y [expr {$tp + $tp_track_y}]
    wire metal3 $x $y [expr {$side * ($tp_x + 0.1)}] $y 0.34
    via 3 $x $y
    wire metal4 $x $y $x $join_track $strap
    via 3 $x $join_track

    set x [expr {$side * ($tp_x + [lindex $tp_vcm 0])}]
    set y [expr {$tp + [lindex $tp_vcm 1]}]
    stack $x $y 2 4
    wire metal4 $x $y $x $join_vcm $strap
    via 3 $x $join_vcm
}
wire metal3 [expr {-$track_x}] $join_track $track_x $join_track $strap
wire metal3 [expr {-$tp_x - [lindex $tp_vcm 0]}] $join_vcm [expr {$tp_x + [lindex $tp_vcm 0]}] $join_vcm $strap
foreach name {track vcm} x {-6.0 -14.0} y [list $join_track $join_vcm] {
    via 3 $x $y
    paint_box metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $north_edge
    label_box $name metal4 [expr {$x - 0.2}] [expr {$north_edge - 0.4}] [expr {$x + 0.2}] $north_edge
}

# SUPPLY PINS
set x -40.0
paint_box metal4 [expr {$x - 1.0}] $vdd_north [expr {$x + 1.0}] $north_edge
via_area 3 [expr {$x - 1.0}] [expr {$vdd_north - 2.0}] [expr {$x + 1.0}] $vdd_north
label_box vdd metal4 [expr {$x - 1.0}] [expr {$north_edge - 0.4}] [expr {$x + 1.0}] $north_edge
label_box vss metal3 [expr {$x - 11.0}] [expr {$north_edge - 0.4}] [expr {$x - 9.0}] $north_edge

select top cell
lassign [box values] west south east north
puts [format "adc_analog %.2f x %.2f um" [expr {($east - $west) * 0.005}] [expr {($north - $south) * 0.005}]]
gds write adc_analog
lef write adc_analog
quit -noprompt
