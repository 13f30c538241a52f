# Run by magic -dnull -noconsole in build/layout, which receives comparator.gds. No .mag is saved, so
# every run starts from an empty cell. The cell is mirrored about x = 0: the M1 side (d1, s1, x1,
# outb) lies at negative x and the M2 side at positive x.

# INPUT PAIR
# Ten 3 um fingers at L = 4 on one diffusion, a dummy at each end. Strips alternate between tail and
# drain, and a drain strip is shared by two fingers of one device.
set fingers {A A B B B B A A}
set finger_l 4.0
set finger_w 3.0
set strip 0.29             ;# contacted diffusion between two gates
set track 0.5              ;# met2 track pitch
set ring_x 23.6            ;# centre line of the side tap rings

# Rows, as the bottom edge of each diffusion
set pair_y 0.0
set tail_y -4.3
set tail_w 2.0
set n_top 10.6             ;# top edge of the upper nfet row
set p_bottom 14.9          ;# bottom edge of the pfet row
set ring_bottom -5.6
set ring_top 20.6
set nwell_bottom 14.4

# Channel tracks between the nfet and pfet rows
set y_out [expr {$n_top + 0.6}]
set y_outb [expr {$n_top + 1.1}]
set y_shield_low [expr {$n_top + 1.6}]
set y_x1 [expr {$n_top + 2.1}]
set y_x2 [expr {$n_top + 2.6}]
set y_shield_high [expr {$n_top + 3.1}]
set y_strobe [expr {$n_top + 3.6}]
set y_jumper $y_shield_low

# Tracks above the pair and below it
set y_dshield_low [expr {$pair_y + $finger_w + 0.6}]
set y_d1 [expr {$y_dshield_low + $track}]
set y_d2 [expr {$y_d1 + $track}]
set y_dshield_high [expr {$y_d2 + $track}]
set y_near_inp [expr {$pair_y - 0.35}]
set y_near_inn [expr {$pair_y - 0.65}]
set y_far [expr {$pair_y - 1.25}]
set y_t [expr {$y_far - 0.8}]
set y_vbn [expr {$tail_y - 0.45}]
set y_vss_logic [expr {$n_top - 1.0}]

# DRAWING
proc um {value} { format "%.3fum" $value }
proc paint_box {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}
# A box and its mirror image about x = 0
proc paint_both {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}
proc label_at {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# Kit device with the lower-left corner of its diffusion at x, y and no gate contacts. The pfet's
# bounding box is its n-well, 0.18 um beyond the diffusion and the gate ends.
proc device {name model w l nf x y} {
    if {[string match *pfet* $model]} { set dx 0.18; set dy 0.31 } else { set dx 0; set dy 0.13 }
    box values [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 topc 0 botc 0
}
proc device_width {l nf} { expr {$nf * $l + ($nf + 1) * $::strip} }
proc strip_x {x l k} { expr {$x + $::strip / 2 + $k * ($l + $::strip)} }
proc gate_x {x l k} { expr {$x + $::strip + $k * ($l + $::strip) + $l / 2} }

# Poly contact up to met1. With a via the met1 pad reaches met2, moved by shift to clear a strip.
proc gate_contact {x y {via 1} {shift 0}} {
    paint_box poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_box li [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    paint_box pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_box metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    if {$via} { via1 [expr {$x + $shift}] $y }
}
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.145}] [expr {$x + 0.16}] [expr {$y + 0.145}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
# met1 on a strip, extended from y1 to y2
proc strip_wire {x y1 y2} { paint_box metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2 }
proc track {y x1 x2} { paint_box metal2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}] }
# Tap strip along a box of zero width or height, with its contact, li and, if asked, met1
proc tap_line {diffusion contact x1 y1 x2 y2 {metal 0}} {
    set horizontal [expr {$y1 == $y2}]
    if {$horizontal} {
        paint_box $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        paint_box li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        paint_box $contact [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
        if {$metal} {
            paint_box mcon [expr {$x1 + 0.3}] [expr {$y1 - 0.085}] [expr {$x2 - 0.3}] [expr {$y1 + 0.085}]
            paint_box metal1 [expr {$x1 - 0.085}] [expr {$y1 - 0.17}] [expr {$x2 + 0.085}] [expr {$y1 + 0.17}]
        }
    } else {
        paint_box $diffusion [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        paint_box li [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        paint_box $contact [expr {$x1 - 0.085}] [expr {$y1 + 0.3}] [expr {$x1 + 0.085}] [expr {$y2 - 0.3}]
    }
}
# met2 line to a side ring, dropped through via1 and mcon onto its li
proc ring_drop {x y} {
    via1 $x $y
    paint_box mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

load comparator -silent
tech unlock *

# STRIP NETS OF THE PAIR
# Strip k lies left of finger k (0 and 9 are the dummies). A strip between two fingers of one device
# is that device's drain; the others, every second strip, are the tail.
set row [concat D $fingers D]
set drain_parity -1
foreach parity {0 1} {
    set fits 1
    for {set k 2} {$k <= 8} {incr k} {
        if {$k % 2 == $parity && [lindex $row [expr {$k - 1}]] ne [lindex $row $k]} { set fits 0 }
    }
    if {$fits} { set drain_parity $parity; break }
}
if {$drain_parity < 0} { error "finger order $fingers has no drain-sharing strips" }
set device_drain {A d1 B d2}
for {set k 1} {$k <= 9} {incr k} {
    if {$k % 2 == $drain_parity} {
        set net($k) [dict get $device_drain [lindex $row [expr {min($k, 8)}]]]
    } else {
        set net($k) t
    }
}
# A dummy takes the net of the strip beside it on both sides and on its gate.
set net(0) $net(1)
set net(10) $net(9)

set pair_width [device_width $finger_l 10]
set pair_x [expr {-$pair_width / 2}]
set text "pair strips:"
for {set k 0} {$k <= 10} {incr k} { append text " $net($k)" }
puts $text
foreach name {A B} {
    set count 0; set sum 0.0
    for {set f 1} {$f <= 8} {incr f} {
        if {[lindex $row $f] eq $name} { incr count; set sum [expr {$sum + [gate_x $pair_x $finger_l $f]}] }
    }
    set drains 0
    for {set k 0} {$k <= 10} {incr k} { if {$net($k) eq [dict get $device_drain $name]} { incr drains } }
    puts [format "device %s: %d fingers, centroid x %.3f um, %d drain strips" $name $count [expr {$sum / $count}] $drains]
}

# PAIR ROW
# Every finger's gate runs down past both input lines. A dummy's gate joins its outer strip above
# the row, so all three of its terminals are on one net and LVS drops it.
device xpair nfet_01v8_lvt $finger_w $finger_l 10 $pair_x $pair_y
set pair_top [expr {$pair_y + $finger_w}]
for {set f 0} {$f <= 9} {incr f} {
    set left [expr {[gate_x $pair_x $finger_l $f] - $finger_l / 2}]
    paint_box poly $left [expr {$y_far - 0.165}] [expr {$left + $finger_l}] [expr {$pair_y - 0.05}]
    set name [lindex $row $f]
    set x [gate_x $pair_x $finger_l $f]
    if {$name in {A B}} {
        if {($name eq "B") != ($x < 0)} {
            set y $y_far
        } else {
            set y [expr {$name eq "B" ? $y_near_inn : $y_near_inp}]
        }
        gate_contact $x $y 0
    }
    if {$name eq "D"} {
        set outer [strip_x $pair_x $finger_l [expr {$f == 0 ? 0 : 10}]]
        paint_box poly [expr {$x - 0.3}] [expr {$pair_top + 0.05}] [expr {$x + 0.3}] [expr {$y_dshield_low + 0.165}]
        gate_contact $x $y_dshield_low 0
        strip_wire $outer $pair_top [expr {$y_dshield_low + 0.145}]
        paint_box metal1 $outer [expr {$y_dshield_low - 0.145}] $x [expr {$y_dshield_low + 0.145}]
    }
}

# INPUTS
# The two met1 lines change places at the axis, so each input passes both drains at both distances,
# and both leave on the far line. inn changes line on met1 at -swap, and inp passes under it on li.
# The near line of inp lies 0.3 um closer to the pair than that of inn. At one height inn took
# 0.027 fF more of d1 + d2 in the extraction, because its fingers sit among more drain strips in the
# middle of the row. Both drains fall while the pair integrates, so any difference is offset.
set edge [expr {$ring_x + 0.4}]
set row_end [gate_x $pair_x $finger_l 9]
set swap 0.5

# inn
paint_box metal1 [expr {-$row_end}] [expr {$y_near_inn - 0.145}] [expr {-$swap + 0.115}] [expr {$y_near_inn + 0.145}]
paint_box metal1 [expr {-$swap - 0.115}] [expr {$y_far - 0.145}] [expr {-$swap + 0.115}] [expr {$y_near_inn + 0.145}]
paint_box metal1 [expr {-$swap - 0.115}] [expr {$y_far - 0.145}] $edge [expr {$y_far + 0.145}]

# inp, with its bridge
set y_bridge [expr {$y_far + 0.45}]
set x_bridge [expr {-$swap - 0.45}]
paint_box metal1 [expr {-$edge}] [expr {$y_far - 0.145}] [expr {$x_bridge + 0.145}] [expr {$y_far + 0.145}]
paint_box li [expr {$x_bridge - 0.085}] [expr {$y_far - 0.085}] [expr {$swap + 0.085}] [expr {$y_far + 0.085}]
paint_box li [expr {$swap - 0.085}] [expr {$y_far - 0.085}] [expr {$swap + 0.085}] [expr {$y_bridge + 0.085}]
paint_box mcon [expr {$x_bridge - 0.085}] [expr {$y_far - 0.085}] [expr {$x_bridge + 0.085}] [expr {$y_far + 0.085}]
paint_box mcon [expr {$swap - 0.085}] [expr {$y_bridge - 0.085}] [expr {$swap + 0.085}] [expr {$y_bridge + 0.085}]
paint_box metal1 [expr {$swap - 0.115}] [expr {$y_bridge - 0.145}] [expr {$swap + 0.115}] [expr {$y_near_inp + 0.145}]
paint_box metal1 [expr {$swap - 0.115}] [expr {$y_near_inp - 0.145}] $row_end [expr {$y_near_inp + 0.145}]

# DRAINS AND TAIL STRIPS
# Every drain strip rises to the upper drain track and meets its own track through a via. Tail
# strips drop on met2 across the input lines to the tail track.
set drain_reach 0
for {set k 0} {$k <= 10} {incr k} {
    set x [strip_x $pair_x $finger_l $k]
    switch $net($k) {
        t {
            via1 $x [expr {$pair_y + 0.16}]
            paint_box metal2 [expr {$x - 0.13}] [expr {$y_t - 0.13}] [expr {$x + 0.13}] [expr {$pair_y + 0.16}]
        }
        d1 - d2 {
            strip_wire $x $pair_top [expr {$y_d2 + 0.145}]
            via1 $x [expr {$net($k) eq "d1" ? $y_d1 : $y_d2}]
            set drain_reach [expr {max($drain_reach, abs($x))}]
        }
    }
}
track $y_d1 [expr {-$drain_reach}] $drain_reach
track $y_d2 [expr {-$drain_reach}] $drain_reach
track $y_t [strip_x $pair_x $finger_l 0] [strip_x $pair_x $finger_l 10]
foreach y [list $y_dshield_low $y_dshield_high] {
    track $y [expr {-$ring_x}] $ring_x
    ring_drop [expr {-$ring_x}] $y
    ring_drop $ring_x $y
}

# TAIL ROW
# Three separate devices on vbn, under the pair
set tail_pitch [expr {[device_width 4.0 1] + 0.6}]
set tail_nets {{vss t} {t vss} {t vss}}
foreach index {0 1 2} {
    set x [expr {($index - 1) * $tail_pitch - [device_width 4.0 1] / 2}]
    device xMtail[expr {$index + 1}] nfet_01v8 $tail_w 4.0 1 $x $tail_y
    set gate [gate_x $x 4.0 0]
    paint_box poly [expr {$gate - 2.0}] [expr {$y_vbn - 0.165}] [expr {$gate + 2.0}] [expr {$tail_y - 0.05}]
    gate_contact $gate $y_vbn
    foreach k {0 1} strip_net [lindex $tail_nets $index] {
        set at [strip_x $x 4.0 $k]
        if {$strip_net eq "t"} {
            strip_wire $at [expr {$tail_y + $tail_w}] [expr {$y_t + 0.145}]
            via1 $at $y_t
        } else {
            strip_wire $at $ring_bottom $tail_y
        }
    }
}
track $y_vbn [expr {-$tail_pitch}] $tail_pitch
paint_box metal2 -0.13 [expr {$ring_bottom - 0.4}] 0.13 $y_vbn

# LATCH, TRANSFER GATES, PRECHARGE, BUFFERS AND NOR LATCH
# Columns are given by the distance of their inner diffusion edge from the axis. Each nfet shares
# its gate line with the pfet above it through the channel.
proc column {name inner l nf} {
    global column
    set width [device_width $l $nf]
    dict set column($name) inner $inner
    dict set column($name) l $l
    dict set column($name) nf $nf
    dict set column($name) width $width
    return [expr {$inner + $width + 0.6}]
}
proc strip_at {name k} {
    global column
    dict with column($name) {}
    expr {$inner + $::strip / 2 + $k * ($l + $::strip)}
}
proc gate_at {name k} {
    global column
    dict with column($name) {}
    expr {$inner + $::strip + $k * ($l + $::strip) + $l / 2}
}
proc place {instance name model w y side} {
    global column
    dict with column($name) {}
    set x [expr {$side < 0 ? -$inner - $width : $inner}]
    device $instance $model $w $l $nf $x $y
}

set next [column latch 1.0 5.0 1]
set next [column strobe $next 0.5 1]
set next [column precharge $next 0.5 1]
set next [column buffer $next 2.0 1]
set next [column nor $next 2.0 2]

foreach side {-1 1} {
    if {$side < 0} {
        set names {M7 M9 M5 M3 M11 M14 M13 M23_M24 M21_M22}
    } else {
        set names {M8 M10 M6 M4 M12 M16 M15 M19_M20 M17_M18}
    }
    lassign $names latch_n latch_p transfer precharge_d precharge_x buffer_n buffer_p nor_n nor_p
    place x$latch_n latch nfet_01v8 5.0 [expr {$n_top - 5.0}] $side
    place x$latch_p latch pfet_01v8 5.0 $p_bottom $side
    place x$transfer strobe nfet_01v8 1.0 [expr {$n_top - 1.0}] $side
    place x$precharge_d strobe pfet_01v8 1.0 $p_bottom $side
    place x$precharge_x precharge pfet_01v8 1.0 $p_bottom $side
    place x$buffer_n buffer nfet_01v8 0.42 [expr {$n_top - 0.42}] $side
    place x$buffer_p buffer pfet_01v8 0.42 $p_bottom $side
    place x$nor_n nor nfet_01v8 0.42 [expr {$n_top - 0.42}] $side
    place x$nor_p nor pfet_01v8 0.42 $p_bottom $side
}

# Gate lines through the channel, narrowed to a strap where the gate is long
foreach name {latch buffer} {
    set g [gate_at $name 0]
    paint_both poly [expr {-$g - 0.3}] $n_top [expr {-$g + 0.3}] $p_bottom
}
foreach k {0 1} {
    set g [gate_at nor $k]
    paint_both poly [expr {-$g - 0.3}] $n_top [expr {-$g + 0.3}] $p_bottom
}
set g [gate_at strobe 0]
paint_both poly [expr {-$g - 0.25}] $n_top [expr {-$g + 0.25}] $p_bottom
set g [gate_at precharge 0]
paint_both poly [expr {-$g - 0.25}] [expr {$y_strobe - 0.165}] [expr {-$g + 0.25}] $p_bottom

# Strips that pass through the channel: x1 (latch), d1 (strobe) and y1 (buffer) on the M1 side
foreach {name k} {latch 0 strobe 1 buffer 1} {
    set x [strip_at $name $k]
    paint_both metal1 [expr {-$x - 0.115}] $n_top [expr {-$x + 0.115}] $p_bottom
}
# The x1 drop from the precharge device and the NOR outputs reach both tracks of their pair, so the
# two sides carry equal metal.
set x [strip_at precharge 1]
paint_both metal1 [expr {-$x - 0.115}] [expr {$y_x1 - 0.145}] [expr {-$x + 0.115}] $p_bottom
set x [strip_at nor 1]
paint_both metal1 [expr {-$x - 0.115}] $n_top [expr {-$x + 0.115}] [expr {$y_outb + 0.145}]
set x [strip_at nor 2]
paint_both metal1 [expr {-$x - 0.115}] [expr {$y_out - 0.145}] [expr {-$x + 0.115}] $p_bottom

# s1 between the latch nfet and the transfer gate
set x1 [strip_at latch 1]
set x2 [strip_at strobe 0]
paint_both metal1 [expr {-$x1 + 0.115}] [expr {$n_top - 0.615}] [expr {-$x2 - 0.115}] [expr {$n_top - 0.385}]

# vdd up to the top tap ring
foreach {name k top} [list latch 1 5.0 strobe 0 1.0 precharge 0 1.0 buffer 0 0.42 nor 0 0.42] {
    set x [strip_at $name $k]
    paint_both metal1 [expr {-$x - 0.115}] [expr {$p_bottom + $top}] [expr {-$x + 0.115}] $ring_top
}

# vss of the buffer and NOR nfets, out to the side rings
foreach {name k} {buffer 0 nor 0 nor 2} {
    set x [strip_at $name $k]
    paint_both metal1 [expr {-$x - 0.115}] $y_vss_logic [expr {-$x + 0.115}] [expr {$n_top - 0.42}]
}
set x [strip_at buffer 0]
paint_both metal1 [expr {-$x + 0.115}] [expr {$y_vss_logic - 0.13}] [expr {-$ring_x - 0.145}] [expr {$y_vss_logic + 0.13}]
foreach side {-1 1} {
    set x [expr {$side * $ring_x}]
    paint_box mcon [expr {$x - 0.085}] [expr {$y_vss_logic - 0.085}] [expr {$x + 0.085}] [expr {$y_vss_logic + 0.085}]
}

# y1 from the buffer output to the NOR gate
set x1 [strip_at buffer 1]
set x2 [gate_at nor 0]
paint_both metal1 [expr {-$x1}] [expr {$y_jumper - 0.115}] [expr {-$x2}] [expr {$y_jumper + 0.115}]
gate_contact [expr {-$x2}] $y_jumper 0
gate_contact $x2 $y_jumper 0

# Cross-coupled pairs. Each side's net takes its own track, and the two tracks of a pair lie
# side by side, so both nets see the same metal and the same neighbours.
foreach side {-1 1} {
    set y [expr {$side < 0 ? $y_x1 : $y_x2}]
    via1 [expr {$side * [strip_at latch 0]}] $y
    via1 [expr {$side * [strip_at precharge 1]}] $y
    gate_contact [expr {$side * [gate_at buffer 0]}] $y
    gate_contact [expr {-$side * [gate_at latch 0]}] $y
    track $y [expr {$side * [gate_at buffer 0]}] [expr {-$side * [gate_at latch 0]}]

    set y [expr {$side < 0 ? $y_outb : $y_out}]
    via1 [expr {$side * [strip_at nor 1]}] $y
    via1 [expr {$side * [strip_at nor 2]}] $y
    gate_contact [expr {-$side * [gate_at nor 1]}] $y
    track $y [expr {$side * [strip_at nor 2]}] [expr {-$side * [gate_at nor 1]}]
}
foreach y [list $y_shield_low $y_shield_high] {
    track $y [expr {-$ring_x}] $ring_x
    ring_drop [expr {-$ring_x}] $y
    ring_drop $ring_x $y
}

# strobe, from the top edge on the axis. The contacts move towards the axis, away from the strips
# that pass through the channel.
foreach side {-1 1} {
    gate_contact [expr {$side * [gate_at strobe 0]}] $y_strobe 1 [expr {-$side * 0.1}]
    gate_contact [expr {$side * [gate_at precharge 0]}] $y_strobe 1 [expr {-$side * 0.1}]
}
track $y_strobe [expr {-[gate_at precharge 0]}] [gate_at precharge 0]
paint_box metal2 -0.13 $y_strobe 0.13 [expr {$ring_top + 0.4}]

# out, from the top edge beside strobe, so no digital line leaves the cell on the side of inn. It
# rises on met3 over the strobe line and turns east to its pin. The turn has an open met3 arm to the
# west as long as the east one, because the east arm alone put 0.09 fF more on x1 than on x2.
set x_out 3.0
set y_out_turn [expr {$ring_top - 0.05}]
foreach x [list 0 $x_out] y [list $y_out $y_out_turn] {
    paint_box metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
paint_box metal3 -0.165 [expr {$y_out - 0.165}] 0.165 [expr {$y_out_turn + 0.165}]
paint_box metal3 [expr {-$x_out - 0.165}] [expr {$y_out_turn - 0.165}] [expr {$x_out + 0.165}] [expr {$y_out_turn + 0.165}]
paint_box metal2 [expr {$x_out - 0.185}] [expr {$y_out_turn - 0.14}] [expr {$x_out + 0.185}] [expr {$ring_top + 0.4}]

# d1 and d2 from their tracks up to the transfer gates. Both rise from the lower track, so each
# crosses the other's track once.
set x [strip_at strobe 1]
paint_both metal1 [expr {-$x - 0.115}] [expr {$y_d1 - 0.145}] [expr {-$x + 0.115}] [expr {$n_top - 1.0}]
via1 [expr {-$x}] $y_d1
via1 $x $y_d2

# TAPS
# A p-tap line under the upper vss shield keeps the latch nfets within 15 um of a tap (LU.2).
tap_line psd psc [expr {-$ring_x}] $ring_bottom $ring_x $ring_bottom 1
tap_line psd psc [expr {-$ring_x}] $y_dshield_high $ring_x $y_dshield_high
foreach side {-1 1} {
    tap_line psd psc [expr {$side * $ring_x}] $ring_bottom [expr {$side * $ring_x}] [expr {$y_shield_high + 0.2}]
    tap_line nsd nsc [expr {$side * $ring_x}] [expr {$nwell_bottom + 0.4}] [expr {$side * $ring_x}] $ring_top
}
tap_line nsd nsc [expr {-$ring_x}] $ring_top $ring_x $ring_top 1
paint_box nwell [expr {-$ring_x - 0.3}] $nwell_bottom [expr {$ring_x + 0.3}] [expr {$ring_top + 0.3}]

# PINS
label_at inp metal1 [expr {-$ring_x - 0.25}] $y_far
port make 1
label_at inn metal1 [expr {$ring_x + 0.25}] $y_far
port make 2
label_at strobe metal2 0 [expr {$ring_top + 0.25}]
port make 3
label_at out metal2 $x_out [expr {$ring_top + 0.25}]
port make 4
label_at vbn metal2 0 [expr {$ring_bottom - 0.25}]
port make 5
label_at vdd metal1 -10 $ring_top
port make 6
label_at vss metal1 -10 $ring_bottom
port make 7

# Inner nets, so that benches can probe them on the extracted cell
label_at t metal2 -15 $y_t
label_at d1 metal2 -10 $y_d1
label_at d2 metal2 10 $y_d2
label_at x1 metal2 -6 $y_x1
label_at x2 metal2 6 $y_x2
label_at s1 metal1 [expr {-([strip_at latch 1] + [strip_at strobe 0]) / 2}] [expr {$n_top - 0.5}]
label_at s2 metal1 [expr {([strip_at latch 1] + [strip_at strobe 0]) / 2}] [expr {$n_top - 0.5}]
label_at y1 metal1 [expr {-([strip_at buffer 1] + [gate_at nor 0]) / 2}] $y_jumper
label_at y2 metal1 [expr {([strip_at buffer 1] + [gate_at nor 0]) / 2}] $y_jumper
label_at outb metal2 -12 $y_outb

puts [format "cell %.2f x %.2f um" [expr {2 * $ring_x + 0.8}] [expr {$ring_top - $ring_bottom + 0.8}]]
gds write comparator
quit -noprompt
