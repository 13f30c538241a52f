# Run by magic -dnull -noconsole in build/layout, which receives tpswitch.gds. No .mag is saved, so
# every run starts from an empty cell.

# SIZES
# W (all fingers), L and nf of each device, as in the schematic
set size(M1) {0.84 0.35 1}    ;# nfet_01v8_lvt, top to vcm
set size(M2) {0.42 0.5 1}     ;# pfet_01v8_lvt, top to vcm
set size(M3) {0.42 1 1}       ;# pfet_01v8, inverter
set size(M4) {0.42 1 1}       ;# nfet_01v8, inverter
set model(M1) nfet_01v8_lvt
set model(M2) pfet_01v8_lvt
set model(M3) pfet_01v8
set model(M4) nfet_01v8

# FLOORPLAN
# Two rows, pfets over nfets: the inverter to the west, the pass gate to the east, each device
# in its own guard ring and abutting its neighbour. Both pass-gate devices start at the same x,
# so their first strips, which carry top, line up and join straight across the channel. The
# other strips carry vcm on met2. The pass gate's gates leave to the east and reach their tracks
# on met2 outside the devices, so top carries nothing but the pass gate's own strips and the
# met1 that joins them.
set track_pitch 0.64
set track_width 0.34
set line_width 0.2         ;# met2

# DEVICE GEOMETRY
# Magic's generator centres each device in a guard ring whose centre line is the cell's abutment
# box. The first strip lies 0.57 um inside the box, the strips repeat every L + 0.29 um, and the
# diffusion ends 0.475 um inside the box on the side without the gate contact.
set first_strip 0.57
set free_end 0.475
set pad_offset 0.30        ;# gate contact centre beyond the diffusion

proc um {value} { format "%.3fum" $value }
proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
proc abutment {name} {
    units microns
    set area [instance list abutment $name]
    units default
    return $area
}

load tpswitch -silent
tech unlock *

# PLACEMENT
# Each device is made apart from the others and then moved into its row, because Magic will not
# place a cell on an exact copy of itself. The pass gate's contacts face the rails and the
# inverter's face the channel. A shared ring strip keeps only its western device's contacts.
set made 0
proc make {name contact rail first} {
    global made size model
    lassign $size($name) w l nf
    set spot [um [expr {[incr made] * 10}]]
    box values $spot -20um $spot -20um
    set top [expr {$contact eq "top"}]
    magic::gencell sky130::sky130_fd_pr__$model($name) $name w [expr {double($w) / $nf}] l $l nf $nf guard 1 glc $first \
        topc $top botc [expr {!$top}] viagt [expr {$rail eq "top" ? 100 : 0}] viagb [expr {$rail eq "bottom" ? 100 : 0}]
    select clear
    return [abutment $name]
}
proc move_to {name x y} {
    lassign [abutment $name] x1 y1
    set dx [expr {$x - $x1}]
    set dy [expr {$y - $y1}]
    select cell $name
    move [expr {$dx < 0 ? "w" : "e"}] [um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [um [expr {abs($dy)}]]
    select clear
}

set box(M3) [make M3 bottom top 1]
set box(M2) [make M2 top top 0]
set box(M4) [make M4 top bottom 1]
set box(M1) [make M1 bottom bottom 0]
foreach name {M1 M2 M3 M4} {
    lassign $box($name) x1 y1 x2 y2
    set width($name) [expr {$x2 - $x1}]
    set height($name) [expr {$y2 - $y1}]
}

# Channel, bottom to top: the nfet's top bar (met1) and vcm bar (met2), the two tracks, then the
# pfet's vcm and top bars
set n_top [expr {max($height(M1), $height(M4))}]
set level(n_top_bar) [expr {$n_top + 0.35}]
set level(n_vcm_bar) [expr {$level(n_top_bar) + 0.5}]
set level(track) [expr {$level(n_vcm_bar) + 0.55}]
set level(track_b) [expr {$level(track) + $track_pitch}]
set level(p_vcm_bar) [expr {$level(track_b) + 0.55}]
set level(p_top_bar) [expr {$level(p_vcm_bar) + 0.5}]
set p_top [expr {$level(p_top_bar) + 0.35 + max($height(M2), $height(M3))}]

# Device records: strips, diffusion middle and gate contact height
proc place {name x row contact_top} {
    global size width height p_top free_end pad_offset first_strip device
    lassign $size($name) w l nf
    set bottom [expr {$row eq "p" ? $p_top - $height($name) : 0.0}]
    move_to $name $x $bottom
    set finger [expr {double($w) / $nf}]
    if {$contact_top} {
        set diff_low [expr {$bottom + $free_end}]
        set pad [expr {$diff_low + $finger + $pad_offset}]
    } else {
        set diff_low [expr {$bottom + $height($name) - $free_end - $finger}]
        set pad [expr {$diff_low - $pad_offset}]
    }
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$x + $first_strip + $i * ($l + 0.29)}]
    }
    set device($name) [dict create west $x east [expr {$x + $width($name)}] bottom $bottom \
        top [expr {$bottom + $height($name)}] middle [expr {$diff_low + $finger / 2.0}] pad $pad strips $strips \
        finger_centre [expr {$x + $first_strip + ($l + 0.29) / 2.0}]]
}
place M3 0.0 p 0
place M4 0.0 n 1
set pass_west [expr {max($width(M3), $width(M4))}]
if {$width(M3) != $width(M4)} { error "the inverter's devices must be equally wide" }
place M2 $pass_west p 1
place M1 $pass_west n 0
set cell_east [expr {max([dict get $device(M2) east], [dict get $device(M1) east])}]

proc get {name key} { global device; dict get $device($name) $key }
proc even {name} { set strips {}; foreach {x -} [get $name strips] { lappend strips $x }; return $strips }
proc odd {name} { set strips {}; foreach {- x} [get $name strips] { if {$x ne ""} { lappend strips $x } }; return $strips }

# WIRING PRIMITIVES
proc via1 {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} {
        paint_box $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}
proc via1_flat {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    foreach layer {metal1 metal2} {
        paint_box $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
}
proc via2 {net x} {
    global level reach
    set y $level($net)
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    lappend reach($net) $x
}
proc vertical {layer x y1 y2 width} {
    paint_box $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}
proc horizontal {layer x1 x2 y width} {
    paint_box $layer [expr {$x1 - $width / 2.0}] [expr {$y - $width / 2.0}] [expr {$x2 + $width / 2.0}] [expr {$y + $width / 2.0}]
}

# The generator leaves each finger's gate contact apart, so one met1 bar joins them
proc gate_bar {name} {
    set strips [get $name strips]
    horizontal metal1 [expr {[lindex $strips 0] + 0.17}] [expr {[lindex $strips end] - 0.17}] [get $name pad] 0.23
}

# RAILS
set rail_east [expr {$cell_east + 0.115}]
paint_box metal1 -0.115 -0.115 $rail_east 0.115
paint_box metal1 -0.115 [expr {$p_top - 0.115}] $rail_east [expr {$p_top + 0.115}]

# INVERTER
# Sources run straight to the rails, drains drop onto track_b, and the gates join at the first
# finger and drop onto track.
foreach name {M3 M4} rail [list $p_top 0.0] {
    foreach x [even $name] { vertical metal1 $x [get $name middle] $rail 0.23 }
    foreach x [odd $name] {
        via1 $x [get $name middle]
        vertical metal2 $x [get $name middle] $level(track_b) $line_width
        via2 track_b $x
    }
    gate_bar $name
}
set x [get M3 finger_centre]
vertical metal1 $x [get M4 pad] [get M3 pad] 0.23
via1 $x $level(track)
via2 track $x

# PASS GATE
# top: every even strip reaches its row's top bar on met1, and the first strips join through the
# channel. vcm: every odd strip reaches its row's vcm bar on met2, and the pfet's first odd strip
# joins the two bars.
set top_x [lindex [get M2 strips] 0]
set vcm_x [lindex [odd M2] 0]
foreach name {M2 M1} row {p n} {
    set top_bar $level(${row}_top_bar)
    set vcm_bar $level(${row}_vcm_bar)
    foreach x [even $name] { vertical metal1 $x [get $name middle] $top_bar 0.23 }
    horizontal metal1 $top_x [lindex [even $name] end] $top_bar 0.23
    foreach x [odd $name] {
        via1 $x [get $name middle]
        vertical metal2 $x [get $name middle] $vcm_bar $line_width
    }
    horizontal metal2 [expr {min($vcm_x, [lindex [odd $name] 0])}] [expr {max($vcm_x, [lindex [odd $name] end])}] $vcm_bar 0.26
}
vertical metal1 $top_x $level(n_top_bar) $level(p_top_bar) 0.23
vertical metal2 $vcm_x $level(n_vcm_bar) $level(p_vcm_bar) $line_width

# Gates leave east on met1 and reach their tracks on met2 beyond both devices
set gate_x [expr {$cell_east + 0.4}]
foreach name {M2 M1} net {track_b track} {
    gate_bar $name
    set y [get $name pad]
    horizontal metal1 [get $name finger_centre] $gate_x $y 0.23
    via1_flat $gate_x $y
    vertical metal2 $gate_x $y $level($net) $line_width
    via2 $net $gate_x
}

# TRACKS
foreach net {track track_b} {
    set west [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}]
    set east [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
    if {$net eq "track"} { set west -0.115 }
    paint_box metal3 $west [expr {$level($net) - $track_width / 2.0}] $east [expr {$level($net) + $track_width / 2.0}]
}

# PINS
proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
set middle [expr {($level(track) + $level(track_b)) / 2.0}]
pin top metal1 [expr {$top_x - 0.115}] [expr {$middle - 0.115}] [expr {$top_x + 0.115}] [expr {$middle + 0.115}] 1
pin vcm metal2 [expr {$vcm_x - 0.1}] [expr {$middle - 0.1}] [expr {$vcm_x + 0.1}] [expr {$middle + 0.1}] 2
pin track metal3 -0.115 [expr {$level(track) - 0.17}] 0.225 [expr {$level(track) + 0.17}] 3
pin vdd metal1 -0.115 [expr {$p_top - 0.115}] 0.115 [expr {$p_top + 0.115}] 4
pin vss metal1 -0.115 -0.115 0.115 0.115 5

gds write tpswitch
quit -noprompt
