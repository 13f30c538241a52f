# Run by magic -dnull -noconsole in build/layout, which receives bpswitch.gds. No .mag is saved, so
# every run starts from an empty cell.

# COLUMNS
# West to east, each a pfet over an nfet: name, model, W, L, then the nets on its west strip, gate
# and east strip. The three pass gates come first, with bot on their west strips, then the decode.
set columns {
    {M2  pfet_01v8 1    0.15 bot         sample_b  vin          M1  nfet_01v8 1    0.15 bot     sample vin}
    {M4  pfet_01v8 1    0.15 bot         sel_ref_b vref         M3  nfet_01v8 1    0.15 bot     sel_ref vref}
    {M6  pfet_01v8 1    0.15 bot         sel_gnd_b vss          M5  nfet_01v8 1    0.15 bot     sel_gnd vss}
    {M7  pfet_01v8 0.42 0.5  vdd         sample    sample_b     M8  nfet_01v8 0.42 0.5  vss     sample sample_b}
    {M9  pfet_01v8 0.42 0.5  vdd         bit       bit_b        M10 nfet_01v8 0.42 0.5  vss     bit    bit_b}
    {M11 pfet_01v8 0.84 0.5  vdd         sample    sel_ref_mid  M13 nfet_01v8 0.42 0.5  vss     sample sel_ref}
    {M12 pfet_01v8 0.84 0.5  sel_ref_mid bit_b     sel_ref      M14 nfet_01v8 0.42 0.5  sel_ref bit_b  vss}
    {M19 pfet_01v8 0.42 0.5  vdd         sel_ref   sel_ref_b    M20 nfet_01v8 0.42 0.5  vss     sel_ref sel_ref_b}
    {M15 pfet_01v8 0.84 0.5  vdd         sample    sel_gnd_mid  M17 nfet_01v8 0.42 0.5  vss     sample sel_gnd}
    {M16 pfet_01v8 0.84 0.5  sel_gnd_mid bit       sel_gnd      M18 nfet_01v8 0.42 0.5  sel_gnd bit    vss}
    {M21 pfet_01v8 0.42 0.5  vdd         sel_gnd   sel_gnd_b    M22 nfet_01v8 0.42 0.5  vss     sel_gnd sel_gnd_b}
}
set passes 3

# CHANNEL
# Met3 tracks between the rows, bottom to top. The pass gates take their gates from the outer side
# through met2 over the device, so every nfet gate's track lies below the bot line and every pfet
# gate's above it, and the two met2 lines of one column never meet.
set tracks {bit_b bit sel_gnd sel_ref sample {} sel_gnd_b sel_ref_b sample_b}
set track_pitch 0.64
set track_width 0.34
set line_width 0.2         ;# met2
set bot_width 0.28

# DEVICE GEOMETRY
# Magic's generator centres each device in a guard ring whose centre line is the cell's abutment
# box, so abutting devices share one ring strip. The diffusion ends 0.475 um inside the box on the
# side without the gate contact, and each strip is L/2 + 0.145 um from the gate's centre.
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

load bpswitch -silent
tech unlock *

# PLACEMENT
# Each device is made apart from the others and then moved into its row, because Magic will not
# place a cell on an exact copy of itself. Rows align on their rails, the pfets' tops at vdd and
# the nfets' bottoms at vss. A shared ring strip keeps only its western device's contacts,
# because two devices of different heights space their contacts differently along it.
proc make {name model w l contact rail first} {
    global made
    set spot [um [expr {[incr made] * 10}]]
    box values $spot -20um $spot -20um
    set top [expr {$contact eq "top"}]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf 1 guard 1 glc $first \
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

set made 0
set index 0
foreach column $columns {
    lassign $column p_name p_model p_w p_l p_west p_gate p_east n_name n_model n_w n_l n_west n_gate n_east
    set pass [expr {$index < $passes}]
    set first [expr {$index == 0}]
    set size($p_name) [make $p_name $p_model $p_w $p_l [expr {$pass ? "top" : "bottom"}] top $first]
    set size($n_name) [make $n_name $n_model $n_w $n_l [expr {$pass ? "bottom" : "top"}] bottom $first]
    incr index
}

set p_height 0.0
set n_height 0.0
foreach column $columns {
    lassign $column p_name - - - - - - n_name
    lassign $size($p_name) x1 y1 x2 y2
    set p_height [expr {max($p_height, $y2 - $y1)}]
    lassign $size($n_name) x1 y1 x2 y2
    set n_height [expr {max($n_height, $y2 - $y1)}]
}

set channel_bottom [expr {$n_height + 0.4}]
set row 0
foreach net $tracks {
    if {$net eq ""} {
        set bot_y [expr {$channel_bottom + $row * $track_pitch}]
    } else {
        set track_y($net) [expr {$channel_bottom + $row * $track_pitch}]
    }
    incr row
}
set p_top [expr {$channel_bottom + ($row - 1) * $track_pitch + 0.4 + $p_height}]

# Device records: centre, box, diffusion and gate contact height
set x 0.0
set index 0
foreach column $columns {
    set pass [expr {$index < $passes}]
    foreach {name model w l west gate east} $column row_name {p n} {
        lassign $size($name) x1 y1 x2 y2
        set height [expr {$y2 - $y1}]
        set bottom [expr {$row_name eq "p" ? $p_top - $height : 0.0}]
        move_to $name $x $bottom
        set top [expr {$bottom + $height}]
        set contact_top [expr {($row_name eq "p") == $pass}]
        if {$contact_top} {
            set diff_low [expr {$bottom + $free_end}]
            set diff_high [expr {$diff_low + $w}]
            set pad_y [expr {$diff_high + $pad_offset}]
        } else {
            set diff_high [expr {$top - $free_end}]
            set diff_low [expr {$diff_high - $w}]
            set pad_y [expr {$diff_low - $pad_offset}]
        }
        set centre [expr {$x + ($x2 - $x1) / 2.0}]
        set offset [expr {$l / 2.0 + 0.145}]
        set device($name) [dict create x $centre west [expr {$centre - $offset}] east [expr {$centre + $offset}] \
            ring_west $x ring_east [expr {$x + $x2 - $x1}] bottom $bottom top $top \
            middle [expr {($diff_low + $diff_high) / 2.0}] pad $pad_y nets [list $west $gate $east]]
    }
    set x [expr {$x + $x2 - $x1}]
    incr index
}
set cell_east $x

proc get {name key} { global device; dict get $device($name) $key }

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
    global track_y reach
    set y $track_y($net)
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    lappend reach($net) $x
}
proc vertical {layer x y1 y2 width} {
    paint_box $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Source to its own guard ring, on local interconnect beside the strip
proc tie {name side} {
    set x [get $name $side]
    set y [get $name middle]
    set ring [get $name ring_$side]
    paint_box locali $ring [expr {$y - 0.1}] $x [expr {$y + 0.1}]
}

# Strip to a track, through met2
proc strip_to_track {name side net} {
    global line_width track_y
    set x [get $name $side]
    set y [get $name middle]
    via1 $x $y
    vertical metal2 $x $y $track_y($net) $line_width
    via2 $net $x
}

# RAILS
set rail_west -0.115
set rail_east [expr {$cell_east + 0.115}]
paint_box metal1 $rail_west -0.115 $rail_east 0.115
paint_box metal1 $rail_west [expr {$p_top - 0.115}] $rail_east [expr {$p_top + 0.115}]

# PASS GATES
# The two strips of each pass gate join straight across the channel on met1, and bot runs on met2
# between the gate tracks out to the west edge.
set index 0
foreach column [lrange $columns 0 [expr {$passes - 1}]] {
    lassign $column p_name - - - - p_gate - n_name - - - - n_gate n_east
    foreach side {west east} {
        vertical metal1 [get $p_name $side] [get $n_name middle] [get $p_name middle] 0.23
    }
    via1 [get $p_name west] $bot_y
    if {$n_east eq "vss"} { tie $n_name east }

    via1_flat [get $p_name x] [get $p_name pad]
    vertical metal2 [get $p_name x] [get $p_name pad] $track_y($p_gate) $line_width
    via2 $p_gate [get $p_name x]
    via1_flat [get $n_name x] [get $n_name pad]
    vertical metal2 [get $n_name x] [get $n_name pad] $track_y($n_gate) $line_width
    via2 $n_gate [get $n_name x]
    incr index
}
set bot_east [expr {[get M6 west] + 0.13}]
paint_box metal2 $rail_west [expr {$bot_y - $bot_width / 2.0}] $bot_east [expr {$bot_y + $bot_width / 2.0}]

# DECODE
# Gates of a column join on met1 across the channel and drop onto their track. Sources tie to the
# rings, series and parallel strips of the two NOR gates join over the shared ring on met1, and
# every output reaches its track on met2.
foreach column [lrange $columns $passes end] {
    lassign $column p_name - - - p_west p_gate p_east n_name - - - n_west n_gate n_east
    set x [get $p_name x]
    vertical metal1 $x [get $n_name pad] [get $p_name pad] 0.23
    via1 $x $track_y($p_gate)
    via2 $p_gate $x
    foreach name [list $p_name $n_name] west [list $p_west $n_west] {
        if {$west in {vdd vss}} { tie $name west }
    }
    if {$n_east eq "vss"} { tie $n_name east }
}

# Inverters: drains joined through the channel
foreach {p_name n_name} {M7 M8 M9 M10 M19 M20 M21 M22} {
    set x [get $p_name east]
    via1 $x [get $p_name middle]
    via1 $x [get $n_name middle]
    vertical metal2 $x [get $n_name middle] [get $p_name middle] $line_width
    via2 [lindex [get $p_name nets] 2] $x
}

# NOR gates
proc jumper {west east} {
    set y [get $west middle]
    paint_box metal1 [get $west east] [expr {$y - 0.115}] [get $east west] [expr {$y + 0.115}]
}
foreach {p_first p_second n_first n_second out} {M11 M12 M13 M14 sel_ref M15 M16 M17 M18 sel_gnd} {
    jumper $p_first $p_second
    jumper $n_first $n_second
    strip_to_track $p_second east $out
    strip_to_track $n_second west $out
}

# TRACKS
foreach net [array names reach] {
    set west [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.2}]
    set east [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.2}]
    if {$net in {sample bit}} { set east $rail_east }
    paint_box metal3 $west [expr {$track_y($net) - $track_width / 2.0}] $east [expr {$track_y($net) + $track_width / 2.0}]
}

# PINS
proc pin {name layer x1 y1 x2 y2 index} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}
pin bot metal2 $rail_west [expr {$bot_y - $bot_width / 2.0}] [expr {$rail_west + $bot_width}] [expr {$bot_y + $bot_width / 2.0}] 1
foreach name {vin vref} owner {M2 M4} index {2 3} {
    set x [get $owner east]
    pin $name metal1 [expr {$x - 0.115}] [expr {$bot_y - 0.115}] [expr {$x + 0.115}] [expr {$bot_y + 0.115}] $index
}
foreach name {sample bit} index {4 5} {
    set y $track_y($name)
    pin $name metal3 [expr {$rail_east - 0.34}] [expr {$y - 0.17}] $rail_east [expr {$y + 0.17}] $index
}
pin vdd metal1 $rail_west [expr {$p_top - 0.115}] [expr {$rail_west + 0.23}] [expr {$p_top + 0.115}] 6
pin vss metal1 $rail_west -0.115 [expr {$rail_west + 0.23}] 0.115 7

gds write bpswitch
quit -noprompt
