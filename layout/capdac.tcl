# Run by magic -dnull -noconsole in build/layout, which receives capdac.gds. No .mag is saved, so
# every run starts from an empty cell.

# GRID
set side 16                ;# core units on a side
set cells 18               ;# with the dummy ring
set unit 2.0               ;# capm square
set plate 0.14             ;# met3 beyond capm (capm.3)
set clear 1.34             ;# capm to any other met3 (capm.11)
set line_width 0.28        ;# met2 bit line, as wide as a via2
set line_pitch 0.42
set tab_width 0.34         ;# met3 tab from a plate to its line
set cut 0.28               ;# via2
set via3 0.32
set strap 0.34             ;# met4 top-plate strap, as narrow as its contact allows
set bus_width 0.34
set bus_pitch 0.64

set row_pitch [expr {$unit + $plate + $clear}]

# COMMON-CENTROID MAP
# Core index i, j from 0 to 15. a and b count units out from the centre lines, and the rings are
# squares about the centre: bits 1, 0 and 2 at the centre, 3 and 4 next, then 5 and 6, and bits 8
# and 7 on interleaved lattices in the outer half. Every rule depends on a and b alone, so each bit
# but 1 and 0 is symmetric about both centre lines.
proc core_bit {i j} {
    set a [expr {$i < 8 ? 7 - $i : $i - 8}]
    set b [expr {$j < 8 ? 7 - $j : $j - 8}]
    set ring [expr {max($a, $b)}]
    switch $ring {
        0 {
            if {($i < 8) == ($j < 8)} { return 2 }
            return [expr {$i < 8 ? 1 : 0}]
        }
        1 { return [expr {$a == 1 && $b == 1 ? 3 : 4}] }
        2 { return [expr {$a == 2 && $b == 2 ? 6 : 5}] }
        3 { return 6 }
        default { return [expr {($a + $b) % 3 == 2 ? 7 : 8}] }
    }
}

# Grid column and row from 0 to 17; the dummy ring is "d"
for {set col 0} {$col < $cells} {incr col} {
    for {set row 0} {$row < $cells} {incr row} {
        if {$col == 0 || $row == 0 || $col == $cells - 1 || $row == $cells - 1} {
            set map($col,$row) d
        } else {
            set map($col,$row) [core_bit [expr {$col - 1}] [expr {$row - 1}]]
        }
    }
}

puts "capdac map, row 17 at the top, pins below row 0:"
for {set row [expr {$cells - 1}]} {$row >= 0} {incr row -1} {
    set text [format "%3d " $row]
    for {set col 0} {$col < $cells} {incr col} { append text [format "%2s" $map($col,$row)] }
    puts $text
}

# CHANNELS
# Columns pair up around one channel of met2 lines, one line for every net in the pair. The
# lines next to the two capm edges couple to the top plate along their whole length, so those
# places go to vss and to bits 8 and 7, where the coupling is smallest against the weight.
set order {d 8 6 4 2 0 1 3 5 7}
set most 0
for {set pair 0} {$pair < $cells / 2} {incr pair} {
    set nets {}
    foreach col [list [expr {2 * $pair}] [expr {2 * $pair + 1}]] {
        for {set row 0} {$row < $cells} {incr row} {
            if {[lsearch $nets $map($col,$row)] < 0} { lappend nets $map($col,$row) }
        }
    }
    set slot 0
    foreach net $order {
        if {[lsearch $nets $net] >= 0} { set line($pair,$net) $slot; incr slot }
    }
    set most [expr {max($most, $slot)}]
}

# A left tab must end clear of the right capm and a right tab clear of the left one, so every
# line sits in the middle where both can reach it.
set first_line [expr {$unit + $clear + 0.03}]
set right_capm [expr {$first_line + $most * $line_pitch - 0.14 + 0.03 + $clear}]
set pair_pitch [expr {$right_capm + $unit + $plate + $clear}]
proc capm_x {col} {
    global pair_pitch right_capm
    expr {($col / 2) * $pair_pitch + ($col % 2 ? $right_capm : 0)}
}
proc line_x {pair net} {
    global pair_pitch first_line line_pitch line
    expr {$pair * $pair_pitch + $first_line + $line($pair,$net) * $line_pitch}
}

# DRAWING
proc um {value} { format "%.3fum" $value }
proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

load capdac -silent
tech unlock *

# UNITS
# The top-plate strap and each core unit's contact sit on the side away from the channel. A dummy
# takes its contact on the channel side instead, under a met4 island that drops through via3 onto
# its own tab, so the strap passes over the north dummies without touching them.
set tops {}
for {set col 0} {$col < $cells} {incr col} {
    set x [capm_x $col]
    set right [expr {$col % 2}]
    set pair [expr {$col / 2}]
    for {set row 0} {$row < $cells} {incr row} {
        set y [expr {$row * $row_pitch}]
        set net $map($col,$row)

        paint_box mimcap $x $y [expr {$x + $unit}] [expr {$y + $unit}]
        paint_box metal3 [expr {$x - $plate}] [expr {$y - $plate}] [expr {$x + $unit + $plate}] [expr {$y + $unit + $plate}]

        # tab and via2 on the line
        set line_left [line_x $pair $net]
        if {$right} {
            set tab_bottom [expr {$y + $unit + $plate - $tab_width}]
            paint_box metal3 [expr {$line_left - 0.03}] $tab_bottom [expr {$x - $plate}] [expr {$tab_bottom + $tab_width}]
        } else {
            set tab_bottom [expr {$y - $plate}]
            paint_box metal3 [expr {$x + $unit + $plate}] $tab_bottom [expr {$line_left + $line_width + 0.03}] [expr {$tab_bottom + $tab_width}]
        }
        set cut_bottom [expr {$tab_bottom + ($tab_width - $cut) / 2}]
        paint_box via2 $line_left $cut_bottom [expr {$line_left + $cut}] [expr {$cut_bottom + $cut}]
        if {![info exists reach($pair,$net)] || $reach($pair,$net) < $tab_bottom + $tab_width} {
            set reach($pair,$net) [expr {$tab_bottom + $tab_width + 0.02}]
        }

        if {$net ne "d"} {
            # core unit: contact under the strap
            set contact_left [expr {$right ? $x + $unit - 0.14 - $strap + 0.01 : $x + 0.15}]
            paint_box mimcc $contact_left [expr {$y + 0.2}] [expr {$contact_left + $strap - 0.02}] [expr {$y + $unit - 0.2}]
            lappend tops $col
            continue
        }

        # dummy: contact, island and via3 on the channel side
        set via_bottom [expr {$tab_bottom + 0.01}]
        if {$right} {
            set contact_left [expr {$x + 0.16}]
            set via_left [expr {$x - 0.08 - $via3}]
            paint_box metal4 [expr {$via_left - 0.005}] [expr {$y + 0.15}] [expr {$x + 0.85}] [expr {$via_bottom + $via3 + 0.005}]
        } else {
            set contact_left [expr {$x + $unit - 0.16 - 0.64}]
            set via_left [expr {$x + $unit + 0.08}]
            paint_box metal4 [expr {$x + $unit - 0.85}] [expr {$via_bottom - 0.005}] [expr {$via_left + $via3 + 0.005}] [expr {$y + $unit - 0.15}]
        }
        paint_box mimcc $contact_left [expr {$y + 0.2}] [expr {$contact_left + 0.64}] [expr {$y + $unit - 0.2}]
        paint_box via3 $via_left $via_bottom [expr {$via_left + $via3}] [expr {$via_bottom + $via3}]
    }
}

# TOP PLATE
# Straps run only over the columns and join north of the array, so no top metal crosses a channel.
# They start half-way across the gap below the first core row, which then sees a strap over
# the gaps on both sides as every other row does, while the south dummies stay uncovered.
set north [expr {($cells - 1) * $row_pitch + $unit + 0.6}]
set strap_start [expr {$row_pitch - $plate - $clear / 2}]
set west [capm_x 1]
set east [expr {[capm_x [expr {$cells - 2}]] + $unit}]
foreach col [lsort -unique -integer $tops] {
    set x [capm_x $col]
    set strap_left [expr {$col % 2 ? $x + $unit - 0.14 - $strap : $x + 0.14}]
    paint_box metal4 $strap_left $strap_start [expr {$strap_left + $strap}] [expr {$north + $strap}]
}
paint_box metal4 $west $north $east [expr {$north + $strap}]
box values [um $west] [um $north] [um [expr {$west + $strap}]] [um [expr {$north + $strap}]]
label top c metal4
port make 1

# BIT LINES AND BUSES
# Each line runs south from its highest tab to its own bus, below the array and clear of the
# dummies' capm by the capm.11 spacing.
set array_west [expr {-$plate}]
set array_east [expr {[capm_x [expr {$cells - 1}]] + $unit + $plate}]
set bus_top [expr {-$clear - 0.06}]
set index 0
foreach net $order {
    set bus_y($net) [expr {$bus_top - $index * $bus_pitch - $bus_width}]
    paint_box metal3 $array_west $bus_y($net) $array_east [expr {$bus_y($net) + $bus_width}]
    incr index
}
foreach key [array names reach] {
    lassign [split $key ,] pair net
    set x [line_x $pair $net]
    set low [expr {$bus_y($net) - 0.05}]
    paint_box metal2 $x $low [expr {$x + $line_width}] [expr {$reach($pair,$net) + 0.03}]
    set cut_bottom [expr {$bus_y($net) + ($bus_width - $cut) / 2}]
    paint_box via2 $x $cut_bottom [expr {$x + $cut}] [expr {$cut_bottom + $cut}]
}

# PINS
set index 2
foreach net {0 1 2 3 4 5 6 7 8} {
    box values [um $array_west] [um $bus_y($net)] [um [expr {$array_west + $bus_width}]] [um [expr {$bus_y($net) + $bus_width}]]
    label bot$net c metal3
    port make $index
    incr index
}
box values [um $array_west] [um $bus_y(d)] [um [expr {$array_west + $bus_width}]] [um [expr {$bus_y(d) + $bus_width}]]
label vss c metal3
port make 11

# CENTROIDS
# Printed in pitches from the array centre, x across columns and y along rows.
puts "bit  units  centroid x  centroid y (pitches from the centre)"
foreach net {8 7 6 5 4 3 2 1 0} {
    set count 0; set sum_x 0.0; set sum_y 0.0
    for {set col 1} {$col < $cells - 1} {incr col} {
        for {set row 1} {$row < $cells - 1} {incr row} {
            if {$map($col,$row) eq $net} {
                incr count
                set sum_x [expr {$sum_x + $col - ($cells - 1) / 2.0}]
                set sum_y [expr {$sum_y + $row - ($cells - 1) / 2.0}]
            }
        }
    }
    puts [format "%3s  %5d  %10.3f  %10.3f" $net $count [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}
puts [format "array %.2f x %.2f um, %d lines in the widest channel" [expr {$array_east - $array_west}] [expr {$north + $strap - $bus_y([lindex $order end])}] $most]

gds write capdac
quit -noprompt
