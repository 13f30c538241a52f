# Run by magic -dnull -noconsole in build/layout, which receives bias.gds. No .mag is saved, so
# every run starts from an empty cell.

# PITCHES AND PLACES
set nmos_pitch 5.43        ;# ring to ring, nfet 2/4 and pfet_01v8_lvt 1/4
set mirror_half 13.44      ;# half of the M3/M4 row's ring
set kick_half 1.215        ;# half of M6's ring
set pmos_y 5.3             ;# PMOS row centre, the NMOS row sits on y = 0
set res_x 59.7             ;# resistor array centre
set res_y -14.8
set res_pitch 0.83
set cap_x 67.0
set cap_y 3.2

# Channel between the rows, top to bottom
set start_y 3.5
set vbn_y 2.8
set vp_drop_y 2.15
# Channel under the NMOS row
set vp_y -2.3
set vr_y -2.9
set bus 0.4

# NMOS ROW ORDER
# M1 sits in the middle of M2's eight copies, with a dummy at each end.
set nmos_row {dummy M2 M2 M2 M2 M1 M2 M2 M2 M2 dummy}
puts "NMOS row: $nmos_row"
puts "PMOS row: dummy (D M4 M3 M3 M4 D) M5 dummy M6"

# DRAWING
proc um {value} { format "%.3fum" $value }
proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
}
proc mcon {x y} {
    paint_box viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_box metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}
proc via1 {x y} {
    paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    paint_box metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    paint_box via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
# A generated strip (met1 over a diffusion contact, 0.23 wide) stretched to y
proc strip {x from to} {
    paint_box metal1 [expr {$x - 0.115}] [expr {min($from, $to)}] [expr {$x + 0.115}] [expr {max($from, $to)}]
}

load bias -silent
tech unlock *

# KIT DEVICES
# Every MOS has its own guard ring, and neighbours in a row share the ring side between them.
set nfet [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 4 nf 1 guard 1 topc 1 botc 0]
set plvt [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 1 l 4 nf 1 guard 1 topc 1 botc 0]
set mirror [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w 0.5 l 4 nf 6 guard 1 topc 1 botc 0]
set kick [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 1 l 1 nf 1 guard 1 topc 1 botc 0]
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 114 nx 26 guard 1]
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 10 l 10]

# NMOS ROW
# Source strip on the left of every device, drain on the right, gate contact on top.
set index 0
foreach device $nmos_row {
    set x [expr {$nmos_pitch / 2 + $index * $nmos_pitch}]
    set nmos_x($index) $x
    place $nfet n$index $x 0
    set source [expr {$x - 2.145}]
    set drain [expr {$x + 2.145}]
    switch $device {
        dummy {
            paint_box metal1 [expr {$x - 2.26}] 0.845 [expr {$x + 2.26}] 1.235
            foreach side [list $source $drain] {
                strip $side 0 -1.775
                mcon $side -1.63
            }
        }
        M1 {
            strip $source 0 -1.775
            mcon $source -1.63
            strip $drain 0 1.235
        }
        M2 {
            strip $drain 0 $vp_y
            via1 $drain $vp_y
            strip $source 0 $vr_y
            via1 $source $vr_y
            lappend m2_drains $drain
            lappend m2_sources $source
        }
    }
    incr index
}
set last [expr {$index - 1}]

# vbn gate line over the active devices
paint_box metal1 [expr {$nmos_x(1) - 1.98}] 1.005 [expr {$nmos_x([expr {$last - 1}]) + 1.98}] 1.235

# PMOS ROW
# M4 and M3 are two 0.5 um fingers each on one diffusion, ordered M4 M3 M3 M4 with a dummy finger at
# each end, so both share a centroid and every active finger has a gate on either side. The strip
# nets below run west to east. The dummies have their gates and both strips on vp, so LVS drops
# them. A dummy cell on one side and M5, of the same size, on the other flank the row alike.
set mirror_strips {vp vp vdd vbn vdd vp vp}
set m1_x $nmos_x([lsearch $nmos_row M1])
set mirror_x $m1_x
set dummy_left [expr {$mirror_x - $mirror_half - $nmos_pitch / 2}]
set m5_x [expr {$mirror_x + $mirror_half + $nmos_pitch / 2}]
set dummy_right [expr {$m5_x + $nmos_pitch}]
set kick_x [expr {$dummy_right + $nmos_pitch / 2 + $kick_half}]
place $plvt pd0 $dummy_left $pmos_y
place $mirror mirror $mirror_x $pmos_y
place $plvt m5 $m5_x $pmos_y
place $plvt pd1 $dummy_right $pmos_y
place $kick m6 $kick_x $pmos_y

set diff_bottom [expr {$pmos_y - 0.68}]
set diff_top [expr {$pmos_y + 0.32}]
set ring_bottom [expr {$pmos_y - 1.155}]
set gate_bottom [expr {$pmos_y + 0.525}]
set gate_top [expr {$pmos_y + 0.755}]

# Sources drop onto the n-tap ring, which is vdd
proc to_ring {x} {
    global diff_bottom ring_bottom
    strip $x $diff_bottom [expr {$ring_bottom - 0.145}]
    mcon $x $ring_bottom
}
foreach x [list $dummy_left $dummy_right] {
    paint_box metal1 [expr {$x - 2.26}] $diff_top [expr {$x + 2.26}] $gate_top
    to_ring [expr {$x - 2.145}]
    to_ring [expr {$x + 2.145}]
}
to_ring [expr {$m5_x - 2.145}]
to_ring [expr {$kick_x - 0.645}]

# The mirror's diffusion edges, gate contacts and ring lie 0.25 um nearer the row centre line than
# those of the 1 um devices.
set index 0
foreach net $mirror_strips {
    set x [expr {$mirror_x + ($index - 3) * 4.29}]
    switch $net {
        vp { strip $x [expr {$diff_top - 0.25}] $gate_top }
        vdd {
            strip $x [expr {$diff_bottom + 0.25}] [expr {$ring_bottom + 0.105}]
            mcon $x [expr {$ring_bottom + 0.25}]
        }
        vbn { set m3_drain $x }
    }
    incr index
}

# vp gate line: every mirror finger, then M5. M4's west strip takes vp down to the channel.
set m4_drain [expr {$mirror_x - 8.58}]
set m5_drain [expr {$m5_x + 2.145}]
set m6_drain [expr {$kick_x + 0.645}]
paint_box metal1 [expr {$mirror_x - 12.985}] [expr {$gate_bottom - 0.25}] [expr {$mirror_x + 12.985}] $gate_top
paint_box metal1 $mirror_x $gate_bottom [expr {$m5_x + 1.98}] $gate_top

# vdd rail on the top side of the rings
set ring_top [expr {$pmos_y + 1.155}]
set rail_west [expr {$dummy_left - $nmos_pitch / 2}]
set rail_east [expr {$kick_x + $kick_half}]
paint_box viali $rail_west [expr {$ring_top - 0.085}] $rail_east [expr {$ring_top + 0.085}]
paint_box metal1 [expr {$rail_west - 0.03}] [expr {$ring_top - 0.145}] [expr {$rail_east + 0.03}] [expr {$ring_top + 0.145}]
# li up from the mirror's ring, which lies under the rail
paint_box li [expr {$mirror_x - 13.525}] [expr {$ring_top - 0.335}] [expr {$mirror_x + 13.525}] [expr {$ring_top + 0.085}]

# CHANNEL BETWEEN THE ROWS
# M3's drain runs straight down onto the NMOS gate line, and vp leaves M4's drain on met2.
strip $m3_drain [expr {$diff_bottom + 0.25}] 1.005
strip $m4_drain [expr {$diff_bottom + 0.25}] [expr {$vp_drop_y - 0.16}]
via1 $m4_drain $vp_drop_y
strip $m5_drain $diff_bottom $start_y
via1 $m5_drain $start_y
strip $m6_drain $diff_bottom $vbn_y
via1 $m6_drain $vbn_y
via1 $m3_drain $vbn_y

# M6's gate comes down on met2 to the start line
set kick_gate [expr {$pmos_y + 0.64}]
via1 $kick_x $kick_gate
paint_box metal2 [expr {$kick_x - 0.16}] $start_y [expr {$kick_x + 0.16}] $kick_gate

# vbn line from the west edge to M6, on one met2 track
set west_edge -0.2
paint_box metal2 $west_edge [expr {$vbn_y - $bus / 2}] [expr {$m6_drain + 0.16}] [expr {$vbn_y + $bus / 2}]

# start line from M5 to the capacitor
set start_pad [expr {$cap_x - 7.5}]
paint_box metal2 [expr {$m5_drain - 0.16}] [expr {$start_y - $bus / 2}] [expr {$start_pad + 0.3}] [expr {$start_y + $bus / 2}]

# vp down to the channel under the NMOS row
paint_box metal2 [expr {$m4_drain - 0.16}] $vp_y [expr {$m4_drain + 0.16}] $vp_drop_y

# CHANNEL UNDER THE NMOS ROW
set strips_west [expr {[lindex $m2_sources 0] - 0.16}]
set strips_east [expr {[lindex $m2_drains end] + 0.16}]
paint_box metal2 [expr {min($strips_west, $m4_drain - 0.16)}] [expr {$vp_y - $bus / 2}] $strips_east [expr {$vp_y + $bus / 2}]

# RESISTOR
# One generated array of 26 strips, turned a quarter so that the strips run east to west, strip 0
# at the top. Strips 0 and 25 are dummies on vss. Strips 1 to 24 run in series, joined at
# alternate ends, from vr (strip 1, west end) to vss (strip 24, west end).
place $res rchain $res_x $res_y 90
set pad_west [expr {$res_x - 58.0}]
set pad_east [expr {$res_x + 58.0}]
set pad_half 1.05
set res_ring_top [expr {$res_y + 11.115}]
set res_ring_bottom [expr {$res_y - 11.115}]
proc strip_y {k} {
    global res_y res_pitch
    expr {$res_y + 10.375 - $k * $res_pitch}
}
proc res_jumper {x k} {
    global pad_half
    set upper [strip_y $k]
    set lower [strip_y [expr {$k + 1}]]
    paint_box metal1 [expr {$x - $pad_half}] [expr {$lower - 0.125}] [expr {$x + $pad_half}] [expr {$upper + 0.125}]
}
for {set k 1} {$k < 24} {incr k 2} { res_jumper $pad_east $k }
for {set k 2} {$k < 25} {incr k 2} { res_jumper $pad_west $k }

# Dummy strips to the ring
foreach x [list $pad_west $pad_east] {
    paint_box metal1 [expr {$x - 0.145}] [expr {[strip_y 0] - 0.125}] [expr {$x + 0.145}] [expr {$res_ring_top + 0.115}]
    mcon $x $res_ring_top
    paint_box metal1 [expr {$x - 0.145}] [expr {$res_ring_bottom - 0.115}] [expr {$x + 0.145}] [expr {[strip_y 25] + 0.125}]
    mcon $x $res_ring_bottom
}

# vr from strip 1 up to its bus
set vr_drop $pad_west
via1 $vr_drop [strip_y 1]
paint_box metal2 [expr {$vr_drop - 0.16}] [strip_y 1] [expr {$vr_drop + 0.16}] $vr_y
paint_box metal2 [expr {$vr_drop - 0.16}] [expr {$vr_y - $bus / 2}] $strips_east [expr {$vr_y + $bus / 2}]

# The end dummies of the NMOS row tie its rings to the resistor ring
foreach x [list [expr {$nmos_x(0) - 2.145}] [expr {$nmos_x($last) + 2.145}]] {
    strip $x -1.63 [expr {$res_ring_top - 0.145}]
    mcon $x $res_ring_top
}

# START-UP CAPACITOR
# Kept apart from the matched rows. The top plate (start) is reached through a met3 pad held
# 1.34 um from the capm, as capm.11 asks of unrelated met3.
place $cap c1 $cap_x $cap_y
via2 $start_pad $start_y
via3 $start_pad [expr {$start_y + 0.6}]
paint_box metal3 [expr {$start_pad - 0.3}] [expr {$start_y - 0.3}] [expr {$start_pad + 0.3}] [expr {$start_y + 0.9}]
paint_box metal4 [expr {$start_pad - 0.3}] [expr {$start_y + 0.3}] [expr {$cap_x - 5.3}] [expr {$start_y + 0.9}]

# Bottom plate (vss) through a met3 tab to the resistor ring
set plate_bottom [expr {$cap_y - 5.2}]
paint_box metal3 [expr {$cap_x - 0.3}] [expr {$plate_bottom - 0.9}] [expr {$cap_x + 0.3}] $plate_bottom
via2 $cap_x [expr {$plate_bottom - 0.6}]
paint_box metal2 [expr {$cap_x - 0.2}] [expr {$res_ring_top + 0.5}] [expr {$cap_x + 0.2}] [expr {$plate_bottom - 0.6}]
via1 $cap_x [expr {$res_ring_top + 0.5}]
paint_box metal1 [expr {$cap_x - 0.16}] [expr {$res_ring_top - 0.145}] [expr {$cap_x + 0.16}] [expr {$res_ring_top + 0.5}]
mcon $cap_x $res_ring_top

# PORTS AND NET NAMES
proc pin {name layer x1 y1 x2 y2 {number {}}} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    if {$number ne {}} { port make $number }
}
pin vbn metal2 $west_edge [expr {$vbn_y - $bus / 2}] [expr {$west_edge + $bus}] [expr {$vbn_y + $bus / 2}] 1
pin vdd metal1 $rail_west [expr {$ring_top - 0.145}] [expr {$rail_west + 0.29}] [expr {$ring_top + 0.145}] 2
set tie [expr {$nmos_x($last) + 2.145}]
pin vss metal1 [expr {$tie - 0.115}] [expr {$vr_y - 0.115}] [expr {$tie + 0.115}] [expr {$vr_y + 0.115}] 3
pin vp metal2 [expr {$strips_east - 0.3}] [expr {$vp_y - 0.1}] [expr {$strips_east - 0.1}] [expr {$vp_y + 0.1}]
pin vr metal2 [expr {$strips_east - 0.3}] [expr {$vr_y - 0.1}] [expr {$strips_east - 0.1}] [expr {$vr_y + 0.1}]
pin start metal2 [expr {$start_pad - 1.0}] [expr {$start_y - 0.1}] [expr {$start_pad - 0.8}] [expr {$start_y + 0.1}]

select top cell
lassign [box values] west south east north
puts [format "bias %.2f x %.2f um" [expr {($east - $west) * 0.005}] [expr {($north - $south) * 0.005}]]
gds write bias
quit -noprompt
