# GEOMETRY HELPERS
# Coordinates are in microns. Magic's internal grid here is 5 nm. Box
# values start in lambda and the generators leave them internal, so every
# helper sets internal units itself.

proc grid {x} {
    units internal
    return [expr {round($x * 200.0)}]
}

proc area {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    label $name c $layer
}

# Generated cells are cached by their parameters, since the generator
# would otherwise redraw a cell of the same name.
proc generated {device args} {
    global generated_cells
    set key [list $device {*}$args]
    if {![info exists generated_cells($key)]} {
        set generated_cells($key) [magic::gencell_makecell sky130::$device {*}$args]
    }
    return $generated_cells($key)
}

# The instance's lower left corner (its fixed box where the generator gives
# one) lands on x y. Call it with the parent as the edit cell.
proc place {cell x y {orient 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    return [getcell $cell $orient]
}

# Generated devices are flattened into the cell that places them. A device
# left in its own cell extracts hierarchically with its body on that cell's
# floating substrate, since its island or well is drawn in the cell above.
proc flatten_use {use} {
    select cell $use
    flatten -doinplace
    select clear
}

proc place_flat {cell x y {orient 0}} {
    flatten_use [place $cell $x $y $orient]
}

# RESISTORS
# A snake of an even number of segments keeps both heads at one end. The
# heads are 0.35 um by 2.16 um, 0.565 um in from the fixed box, and
# (nx - 1) * 0.415 um either side of its centre.

# Segments of at most 30 um keep the rows of resistors low, unless a count
# of segments is given
proc resistor_segments {length {segments 0}} {
    if {$segments > 0} {
        return $segments
    }
    return [expr {2 * int(ceil($length / 60.0))}]
}

# Sign-off's extraction makes a generated snake 4.29 um shorter than the sum
# of its segments, plus 0.13 um a segment, so the segments are drawn longer
# by that share and LVS sees the schematic's length. Lengths of 40 to 250 um
# came out within 0.03 um (Magic's extraction of the flattened GDS, as
# sign-off runs it). Segments off a 10 nm step extract a little off this line.
proc resistor_segment {length {segments 0}} {
    set segments [resistor_segments $length $segments]
    return [expr {round(($length + 4.29 - 0.13 * $segments) / $segments * 100.0) / 100.0}]
}

proc resistor_cell {length {segments 0}} {
    return [generated sky130_fd_pr__res_high_po_0p35 l [resistor_segment $length $segments] \
        nx [resistor_segments $length $segments] snake 1]
}

proc resistor_size {length {segments 0}} {
    set segments [resistor_segments $length $segments]
    set width [expr {2 * (($segments - 1) * 0.415 + 0.74)}]
    set height [expr {[resistor_segment $length $segments] + 1.13}]
    return [list $width $height]
}

# Places a resistor with its heads toward the side given (down or up) and
# returns the heads' rectangles, left then right, and the middle of the
# guard ring's side next to the heads, a local interconnect strip 0.17 um wide.
proc place_resistor {length x y heads {segments 0}} {
    lassign [resistor_size $length $segments] width height
    set segments [resistor_segments $length $segments]
    set offset [expr {($segments - 1) * 0.415}]
    set centre [expr {$x + $width / 2.0}]
    if {$heads eq "down"} {
        place [resistor_cell $length $segments] $x $y
        set y1 [expr {$y + 0.565}]
        set y2 [expr {$y1 + 2.16}]
        set ring $y
    } else {
        place [resistor_cell $length $segments] $x $y v
        set y2 [expr {$y + $height - 0.565}]
        set y1 [expr {$y2 - 2.16}]
        set ring [expr {$y + $height}]
    }
    set left [list [expr {$centre - $offset - 0.175}] $y1 [expr {$centre - $offset + 0.175}] $y2]
    set right [list [expr {$centre + $offset - 0.175}] $y1 [expr {$centre + $offset + 0.175}] $y2]
    return [list $left $right $ring]
}

# Brings a resistor head down (or up) to a wire end on metal 1.
proc head_contact {head} {
    lassign $head x1 y1 x2 y2
    area mcon [expr {$x1 + 0.09}] [expr {$y1 + 0.1}] [expr {$x2 - 0.09}] [expr {$y2 - 0.1}]
    area metal1 $x1 $y1 $x2 $y2
}

# DEVICE
# One device of the stack in its own p-well island. The generator draws
# rows of 5 um fingers at a 0.48 um pitch, 6.09 um a row, each finger's
# gate contact alternating above and below. Via 1 and a short metal 2 stub
# at one end of every drain and source strip reach horizontal buses between
# the rows, terminal a (even strips) and b (odd strips) on alternate buses.
# The stubs sit at opposite ends for the two terminals, so no metal 2 runs
# along the fingers. Metal 2 over the whole of every strip gave 211 fF of
# drain to source coupling on each 800 um device against 133 fF with stubs
# (signoff extract of the transmit core, extracted layout). The buses
# end on metal 3 straps at the sides, and a metal 1 bar in every gap joins
# the gates to a strap on the gate side.
#
# Each bus is fed from one end only. On metal 2 alone the buses held most
# of the wiring resistance of the RF cells, so where a bus width is given,
# metal 3 of that width lies over every bus along its length, joined by
# via 2, and merges into its side strap. At 4 um it reaches over the ends
# of the strips but not over the other terminal's stubs. Beyond the outer
# rows it stops 1.3 um out, clear of the next island's.

proc draw_device {x y fingers rows a_side gate_side strap exit margin {bus_width 0.0}} {
    set width [expr {$fingers * 0.48 + 0.29}]
    set height [expr {$rows * 6.09 - 0.21}]
    place_flat [generated sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf $fingers m $rows guard 0] $x $y
    set x1 $x
    set y1 $y
    set x2 [expr {$x + $width}]
    set y2 [expr {$y + $height}]

    # Strips and buses
    set first_row [expr {$y1 + 2.94}]
    for {set r 0} {$r < $rows} {incr r} {
        set centre [expr {$first_row + $r * 6.09}]
        set below [expr {$centre - 3.045}]
        set above [expr {$centre + 3.045}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set sx [expr {$x1 + 0.145 + $k * 0.48}]
            # Even strips meet even buses
            if {($k % 2) == (($r + 1) % 2)} {
                area metal1 [expr {$sx - 0.13}] [expr {$centre + 1.7}] [expr {$sx + 0.13}] [expr {$centre + 2.5}]
                area via1 [expr {$sx - 0.13}] [expr {$centre + 1.8}] [expr {$sx + 0.13}] [expr {$centre + 2.4}]
                area metal2 [expr {$sx - 0.13}] [expr {$centre + 1.7}] [expr {$sx + 0.13}] [expr {$above + 0.25}]
            } else {
                area metal1 [expr {$sx - 0.13}] [expr {$centre - 2.5}] [expr {$sx + 0.13}] [expr {$centre - 1.7}]
                area via1 [expr {$sx - 0.13}] [expr {$centre - 2.4}] [expr {$sx + 0.13}] [expr {$centre - 1.8}]
                area metal2 [expr {$sx - 0.13}] [expr {$below - 0.25}] [expr {$sx + 0.13}] [expr {$centre - 1.7}]
            }
        }
    }
    if {$a_side eq "left"} {
        set a_strap [list [expr {$x1 - 0.1 - $strap}] [expr {$x1 - 0.1}]]
        set b_strap [list [expr {$x2 + 0.1}] [expr {$x2 + 0.1 + $strap}]]
    } else {
        set a_strap [list [expr {$x2 + 0.1}] [expr {$x2 + 0.1 + $strap}]]
        set b_strap [list [expr {$x1 - 0.1 - $strap}] [expr {$x1 - 0.1}]]
    }
    set last_a [expr {$fingers - ($fingers % 2)}]
    set last_b [expr {$fingers - 1 + ($fingers % 2)}]
    set b_vias {}
    for {set k 0} {$k <= $rows} {incr k} {
        set bus [expr {$first_row + ($k - 0.5) * 6.09}]
        if {$k % 2 == 0} {
            set s $a_strap
            set lo [expr {$x1 + 0.015}]
            set hi [expr {$x1 + 0.275 + $last_a * 0.48}]
        } else {
            set s $b_strap
            set lo [expr {$x1 + 0.495}]
            set hi [expr {$x1 + 0.275 + $last_b * 0.48}]
        }
        set lo [expr {min($lo, [lindex $s 0])}]
        set hi [expr {max($hi, [lindex $s 1])}]
        # Metal 3 must reach 0.025 um past a via 2 as drawn
        area metal2 $lo [expr {$bus - 0.25}] $hi [expr {$bus + 0.25}]
        set via [list [expr {[lindex $s 0] + 0.1}] [expr {$bus - 0.25}] [expr {[lindex $s 1] - 0.1}] [expr {$bus + 0.25}]]
        area via2 {*}$via
        if {$bus_width > 0} {
            # 0.4 um from the other strap, which is wider than 3 um (met3.3d)
            if {[lindex $s 0] < $x1} {
                set m3_lo [lindex $s 0]
                set m3_hi [expr {min($hi, $x2 + 0.1 - 0.4)}]
            } else {
                set m3_lo [expr {max($lo, $x1 - 0.1 + 0.4)}]
                set m3_hi [lindex $s 1]
            }
            set below [expr {$k == 0 ? min($bus_width / 2.0, 1.3) : $bus_width / 2.0}]
            set above [expr {$k == $rows ? min($bus_width / 2.0, 1.3) : $bus_width / 2.0}]
            area metal3 $m3_lo [expr {$bus - $below}] $m3_hi [expr {$bus + $above}]
            area via2 [expr {$m3_lo + 0.1}] [expr {$bus - 0.25}] [expr {$m3_hi - 0.1}] [expr {$bus + 0.25}]
        }
        if {$k % 2 == 1} {
            lappend b_vias $via
        }
    }
    set bottom_bus [expr {$first_row - 3.045}]
    set top_bus [expr {$first_row + ($rows - 0.5) * 6.09}]
    set strap_y1 [expr {$bottom_bus - 0.35}]
    set strap_y2 [expr {$top_bus + 0.35}]
    area metal3 [lindex $a_strap 0] $strap_y1 [lindex $a_strap 1] $strap_y2
    area metal3 [lindex $b_strap 0] $strap_y1 [lindex $b_strap 1] $strap_y2

    # Gates
    if {$gate_side eq "left"} {
        set gx1 [expr {$x1 - 0.5}]
        set gx2 [expr {$x1 - 0.2}]
    } else {
        set gx1 [expr {$x2 + 0.2}]
        set gx2 [expr {$x2 + 0.5}]
    }
    for {set k 0} {$k <= $rows} {incr k} {
        set bus [expr {$first_row + ($k - 0.5) * 6.09}]
        set lo [expr {$k == 0 ? $bus + 0.155 : $bus - 0.385}]
        set hi [expr {$k == $rows ? $bus - 0.155 : $bus + 0.385}]
        area metal1 [expr {min($x1, $gx1)}] $lo [expr {max($x2, $gx2)}] $hi
    }

    # Island and its tap ring
    set i1 [expr {$x1 - $margin}]
    set j1 [expr {$y1 - $margin}]
    set i2 [expr {$x2 + $margin}]
    set j2 [expr {$y2 + $margin}]
    area pwell $i1 $j1 $i2 $j2
    ring psd locali psc [expr {$i1 + 0.15}] [expr {$j1 + 0.15}] [expr {$i2 - 0.15}] [expr {$j2 - 0.15}]

    # Exits: the gate strap and the body line run to the island's edge
    set gx [expr {($gx1 + $gx2) / 2.0}]
    set bx [expr {$gate_side eq "left" ? $gx + 1.0 : $gx - 1.0}]
    if {$exit eq "up"} {
        area metal1 $gx1 [expr {$bottom_bus + 0.155}] $gx2 $j2
        set ring_y [expr {$j2 - 0.32}]
        area mcon [expr {$bx - 0.085}] [expr {$ring_y - 0.085}] [expr {$bx + 0.085}] [expr {$ring_y + 0.085}]
        area metal1 [expr {$bx - 0.15}] [expr {$ring_y - 0.15}] [expr {$bx + 0.15}] $j2
    } else {
        area metal1 $gx1 $j1 $gx2 [expr {$top_bus - 0.155}]
        set ring_y [expr {$j1 + 0.32}]
        area mcon [expr {$bx - 0.085}] [expr {$ring_y - 0.085}] [expr {$bx + 0.085}] [expr {$ring_y + 0.085}]
        area metal1 [expr {$bx - 0.15}] $j1 [expr {$bx + 0.15}] [expr {$ring_y + 0.15}]
    }
    return [dict create island [list $i1 $j1 $i2 $j2] device [list $x1 $y1 $x2 $y2] \
        a_strap [list [lindex $a_strap 0] $strap_y1 [lindex $a_strap 1] $strap_y2] \
        b_strap [list [lindex $b_strap 0] $strap_y1 [lindex $b_strap 1] $strap_y2] \
        b_vias $b_vias gate $gx body $bx]
}

# A tap ring 0.34 um wide with contacts along each side
proc ring {diffusion li contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.34}] $x1 [expr {$y2 - 0.34}] $x2 $y2 \
                           $x1 $y1 [expr {$x1 + 0.34}] $y2 [expr {$x2 - 0.34}] $y1 $x2 $y2] {
        area $diffusion $a $b $c $d
        area $li $a $b $c $d
    }
    set inset 0.5
    area $contact [expr {$x1 + $inset}] [expr {$y1 + 0.085}] [expr {$x2 - $inset}] [expr {$y1 + 0.255}]
    area $contact [expr {$x1 + $inset}] [expr {$y2 - 0.255}] [expr {$x2 - $inset}] [expr {$y2 - 0.085}]
    area $contact [expr {$x1 + 0.085}] [expr {$y1 + $inset}] [expr {$x1 + 0.255}] [expr {$y2 - $inset}]
    area $contact [expr {$x2 - 0.255}] [expr {$y1 + $inset}] [expr {$x2 - 0.085}] [expr {$y2 - $inset}]
}

# ROUTING
# Lines leave the islands in one direction and reach the resistor heads in
# the same left to right order, so one layer serves: each line jogs once,
# the outermost line of each group of lines running the same way nearest
# the islands.

proc river {lines base step direction} {
    set right {}
    set left {}
    foreach line $lines {
        lassign $line from to
        if {$to > $from + 0.01} {
            lappend right $line
        } elseif {$to < $from - 0.01} {
            lappend left $line
        }
    }
    set right [lsort -real -decreasing -index 0 $right]
    set left [lsort -real -increasing -index 0 $left]
    set levels {}
    foreach group [list $right $left] {
        set level 0
        foreach line $group {
            dict set levels [lindex $line 0] $level
            incr level
        }
    }
    foreach line $lines {
        lassign $line from to start end
        set level [expr {[dict exists $levels $from] ? [dict get $levels $from] : 0}]
        set jog [expr {$base + $direction * $level * $step}]
        area metal1 [expr {$from - 0.15}] $start [expr {$from + 0.15}] [expr {$jog + 0.15 * $direction}]
        area metal1 [expr {min($from, $to) - 0.15}] [expr {$jog - 0.15}] [expr {max($from, $to) + 0.15}] [expr {$jog + 0.15}]
        area metal1 [expr {$to - 0.15}] [expr {$jog - 0.15 * $direction}] [expr {$to + 0.15}] $end
    }
}

# DIVISION CAPACITORS
# A MIM capacitor across each upper device lies over that device, its top
# plate toward the a strap and its bottom plate's metal 3 reaching the b
# strap, which carries the lower node. It keeps 1.34 um from metal 3 of
# another net (capm.11), 0.1 um from the b strap's via 2 where it runs over
# the strap (capm.8), and its top plate 0.5 um from n2's metal 4 on the
# second device's b strap. The generator draws the capacitor 0.2 um inside
# its fixed box, the top plate 0.195 um inside the capacitor, and the bottom
# plate's contact as a metal 4 stripe 1.16 to 1.64 um right of it, on metal 3
# that reaches 1.66 um right of it.
#
# Returns the two capacitors' rectangles and two metal 4 links: the first
# top plate to the top strap, the second top plate to the first bottom
# plate's stripe.

proc division_capacitors {m1 m2 sizes} {
    if {[llength $sizes] != 2} {
        error "division capacitors: two sizes needed, not \"$sizes\""
    }
    foreach size $sizes {
        if {![string is double -strict $size] || $size < 2.0 || $size > 30.0} {
            error "division capacitors: $size is not a size of 2 to 30 um"
        }
    }
    set capacitors {}
    set clear [lindex [dict get $m1 a_strap] 2]
    foreach device [list $m1 $m2] size $sizes name {m1 m2} {
        lassign [dict get $device device] x1 y1 x2 y2
        lassign [dict get $device island] - j1 - j2
        lassign [dict get $device b_strap] b1 - b2
        # Over n1's strap no metal 4 lies, over n2's the strap on metal 4 does
        set reach [expr {$name eq "m1" ? $b2 : $b1 - 0.305}]
        set left [expr {max($clear + 1.34, $b1 - 0.305 - $size)}]
        set right [expr {$left + $size}]
        set bottom [expr {($y1 + $y2 - $size) / 2.0}]
        set top [expr {$bottom + $size}]
        if {$right > $reach + 1e-6 || $bottom < $j1 - 1e-6 || $top > $j2 + 1e-6} {
            error "division capacitors: $size um does not fit over $name"
        }
        foreach via [dict get $device b_vias] {
            lassign $via vx1 vy1 vx2 vy2
            if {max($vx1 - $right, $left - $vx2, $vy1 - $top, $bottom - $vy2) < 0.1 - 1e-6} {
                error "division capacitors: $size um over $name meets its b strap's via 2"
            }
        }
        lappend capacitors [list $left $bottom $right $top]
        set clear [expr {max([lindex [dict get $m2 a_strap] 2], $right + 1.66)}]
    }
    lassign $capacitors first second
    set y1 [expr {([lindex $first 1] + [lindex $first 3]) / 2.0 - 0.5}]
    set y2 [expr {$y1 + 1.0}]
    set top_link [list [expr {[lindex [dict get $m1 a_strap] 2] - 0.5}] $y1 [expr {[lindex $first 0] + 0.695}] $y2]
    set y1 [expr {([lindex $second 1] + [lindex $second 3]) / 2.0 - 0.5}]
    set y2 [expr {$y1 + 1.0}]
    set n1_link [list [expr {[lindex $first 2] + 1.16}] $y1 [expr {[lindex $second 0] + 0.695}] $y2]
    return [list $capacitors [list $top_link $n1_link]]
}

# STACK CELL
# Four devices in series, two by two in one deep n-well: m1 top left and
# m2 top right, m3 bottom right and m4 bottom left, so top and bottom leave
# on the left at opposite ends. Gate and body resistors sit in a row above
# and a row below the well, the well's feed resistor to its left. Each
# island reaches margin beyond its device, and the n-well ring is ring wide
# around and between the islands. Division, if given, holds the sizes of
# the capacitors across m1 and m2. Returns the pins, each as name layer x1
# y1 x2 y2.

proc draw_stack {cell w nf lg lb rows side strap feed {margin 1.0} {ring 3.0} {division {}} {bus_width 0.0}} {
    set fingers [expr {$nf / $rows}]
    if {$fingers * $rows != $nf} {
        error "stack $cell: $nf fingers do not split into $rows rows"
    }
    if {abs(double($w) / $nf - 5.0) > 1e-6} {
        error "stack $cell: fingers must be 5 um wide, not [expr {double($w) / $nf}] um"
    }
    # The tap ring needs 0.76 um beside the device, the n-well tap 1.8 um
    # inside the deep n-well, and the side straps of neighbouring devices
    # must clear each other's strips.
    if {$margin < 0.76 || $ring < 1.8} {
        error "stack $cell: island margin $margin um or n-well ring $ring um too small"
    }
    if {$side > 2 * $margin + $ring - 0.255} {
        error "stack $cell: side straps of $side um do not fit between the islands"
    }
    if {$bus_width > 0 && [llength $division]} {
        error "stack $cell: metal 3 buses would meet the division capacitors"
    }
    load $cell
    set pins {}
    set iw [expr {$fingers * 0.48 + 0.29 + 2 * $margin}]
    set ih [expr {$rows * 6.09 - 0.21 + 2 * $margin}]

    # Well
    set well_w [expr {2 * $iw + 3 * $ring}]
    set well_h [expr {2 * $ih + 3 * $ring}]
    puts [format "stack %s: island %.2f x %.2f um, %.1f um2, %.2f um; deep n-well %.2f x %.2f um, %.1f um2, %.2f um" \
        $cell $iw $ih [expr {$iw * $ih}] [expr {2 * ($iw + $ih)}] \
        $well_w $well_h [expr {$well_w * $well_h}] [expr {2 * ($well_w + $well_h)}]]
    area dnwell 0 0 $well_w $well_h
    area nwell -0.4 -0.4 [expr {$well_w + 0.4}] [expr {$well_h + 0.4}]
    ring nsd locali nsc 1.2 1.2 [expr {$well_w - 1.2}] [expr {$well_h - 1.2}]
    area mcon 1.285 1.7 1.455 [expr {$well_h - 1.7}]
    area metal1 1.2 1.2 1.54 [expr {$well_h - 1.2}]
    lappend pins [list well metal1 1.2 1.2 1.54 [expr {$well_h - 1.2}]]

    # Devices
    set xl [expr {$ring + $margin}]
    set xr [expr {2 * $ring + $iw + $margin}]
    set yb [expr {$ring + $margin}]
    set yt [expr {2 * $ring + $ih + $margin}]
    set m1 [draw_device $xl $yt $fingers $rows left left $side up $margin $bus_width]
    set m2 [draw_device $xr $yt $fingers $rows left right $side up $margin $bus_width]
    set m3 [draw_device $xr $yb $fingers $rows right right $side down $margin $bus_width]
    set m4 [draw_device $xl $yb $fingers $rows right left $side down $margin $bus_width]

    # Inner nodes
    set capacitors {}
    if {[llength $division]} {
        lassign [division_capacitors $m1 $m2 $division] capacitors links
    }
    lassign [dict get $m1 b_strap] x1 y1
    lassign [dict get $m2 a_strap] - - x2 y2
    area metal3 $x1 $y1 $x2 $y2
    lappend pins [list n1 metal3 $x1 $y1 $x2 $y2]
    lassign [dict get $m3 a_strap] x1 y1
    lassign [dict get $m2 b_strap] - - x2 y2
    area metal3 $x1 $y1 $x2 $y2
    area metal4 $x1 $y1 $x2 $y2
    lappend pins [list n2 metal3 $x1 $y1 $x2 $y2]
    # Via 3 stops short of the second division capacitor's bottom contacts,
    # whose own cuts would crowd the strap's (via3.2 in KLayout). Each piece
    # lies 0.01 um inside the metal, since Magic centres the cuts in it and a
    # piece flush with the metal 4 can leave a cut 0.06 um from its edge
    # (m4.3 asks 0.065 um).
    set cuts [list $y1 $y2]
    if {[llength $capacitors]} {
        lassign [lindex $capacitors 1] - cy1 - cy2
        set cuts [list $y1 [expr {$cy1 - 0.6}] [expr {$cy2 + 0.6}] $y2]
    }
    foreach {a b} $cuts {
        if {$b - $a > 0.5} {
            area via3 [expr {$x1 + 0.01}] [expr {$a + 0.01}] [expr {$x2 - 0.01}] [expr {$b - 0.01}]
        }
    }
    lassign [dict get $m4 a_strap] x1 y1
    lassign [dict get $m3 b_strap] - - x2 y2
    area metal3 $x1 $y1 $x2 $y2
    lappend pins [list n3 metal3 $x1 $y1 $x2 $y2]

    # Resistor rows
    set gap 1.0
    set layout [list top [list [list g $lg $m1 g1] [list b $lb $m1 b1] [list b $lb $m2 b2] [list g $lg $m2 g2]] \
                    bottom [list [list g $lg $m4 g4] [list b $lb $m4 b4] [list b $lb $m3 b3] [list g $lg $m3 g3]]]
    set left 0.0
    set right $well_w
    foreach {row lines} $layout {
        set total [expr {-$gap}]
        set height 0.0
        foreach line $lines {
            lassign [resistor_size [lindex $line 1]] rw rh
            set total [expr {$total + $rw + $gap}]
            set height [expr {max($height, $rh)}]
        }
        set span($row) $total
        set tall($row) $height
        set left [expr {min($left, ($well_w - $total) / 2.0)}]
        set right [expr {max($right, ($well_w + $total) / 2.0)}]
    }
    set gate_x [expr {$right + 1.5}]
    set vss_x [expr {$right + 3.0}]
    set top_y [expr {$well_h + 7.4 + $tall(top)}]
    set bottom_y [expr {-7.4 - $tall(bottom)}]
    foreach {row lines} $layout {
        if {$row eq "top"} {
            set direction 1
            set heads down
            set channel [expr {$well_h + 1.4}]
        } else {
            set direction -1
            set heads up
            set channel -1.4
        }
        set vss_bus [list [expr {$channel + 3.4 * $direction}] [expr {$channel + 4.4 * $direction}]]
        set gate_bus [list [expr {$channel + 4.9 * $direction}] [expr {$channel + 5.5 * $direction}]]
        set routes {}
        set x [expr {($well_w - $span($row)) / 2.0}]
        foreach line $lines {
            lassign $line kind length device name
            lassign [resistor_size $length] rw rh
            set y [expr {$direction > 0 ? $channel + 6.0 : $channel - 6.0 - $rh}]
            lassign [place_resistor $length $x $y $heads] head_a head_b guard
            head_contact $head_a
            head_contact $head_b
            set island [dict get $device island]
            set edge [lindex $island [expr {$direction > 0 ? 3 : 1}]]
            set a_end [lindex $head_a [expr {$direction > 0 ? 1 : 3}]]
            set b_end [lindex $head_b [expr {$direction > 0 ? 1 : 3}]]
            set from [dict get $device [expr {$kind eq "g" ? "gate" : "body"}]]
            set to [expr {([lindex $head_a 0] + [lindex $head_a 2]) / 2.0}]
            lappend routes [list $from $to $edge [expr {$a_end + 0.3 * $direction}]]
            if {$kind eq "b"} {
                set py [expr {$edge + 0.3 * $direction}]
                lappend pins [list $name metal1 [expr {$from - 0.15}] $py [expr {$from + 0.15}] [expr {$py + 0.3 * $direction}]]
            }

            # Head b to the gate bus or to vss, the guard ring to vss
            lassign $head_b hx1 - hx2
            if {$kind eq "g"} {
                area metal1 $hx1 [lindex $gate_bus 0] $hx2 $b_end
                area via1 $hx1 [lindex $gate_bus 0] $hx2 [lindex $gate_bus 1]
            } else {
                area metal1 $hx1 [lindex $vss_bus 0] $hx2 $b_end
                area via1 $hx1 [lindex $vss_bus 0] $hx2 [lindex $vss_bus 1]
                area via2 $hx1 [expr {[lindex $vss_bus 0] + 0.1 * $direction}] $hx2 [expr {[lindex $vss_bus 1] - 0.1 * $direction}]
            }
            set tx1 [expr {$hx2 + 0.25}]
            set tx2 [expr {$hx2 + 0.55}]
            area mcon [expr {$tx1 + 0.065}] [expr {$guard - 0.085}] [expr {$tx2 - 0.065}] [expr {$guard + 0.085}]
            area metal1 $tx1 [lindex $vss_bus 0] $tx2 [expr {$guard + 0.145 * $direction}]
            area via1 $tx1 [lindex $vss_bus 0] $tx2 [lindex $vss_bus 1]
            area via2 $tx1 [expr {[lindex $vss_bus 0] + 0.1 * $direction}] $tx2 [expr {[lindex $vss_bus 1] - 0.1 * $direction}]
            set x [expr {$x + $rw + $gap}]
        }
        river $routes [expr {$channel + 0.3 * $direction}] 0.7 $direction
        area metal3 [expr {$left - 1.0}] [lindex $vss_bus 0] [expr {$vss_x + 1.0}] [lindex $vss_bus 1]
        area metal2 [expr {$left - 1.0}] [lindex $gate_bus 0] [expr {$gate_x + 0.6}] [lindex $gate_bus 1]
        set bus($row) [list $vss_bus $gate_bus]
    }

    # Gate and vss on the right
    area metal2 $gate_x [lindex $bus(bottom) 1 1] [expr {$gate_x + 0.6}] [lindex $bus(top) 1 1]
    lappend pins [list gate metal2 $gate_x [lindex $bus(bottom) 1 1] [expr {$gate_x + 0.6}] [lindex $bus(top) 1 1]]
    area metal3 $vss_x [lindex $bus(bottom) 0 1] [expr {$vss_x + 1.0}] [lindex $bus(top) 0 1]
    lappend pins [list vss metal3 $vss_x [lindex $bus(bottom) 0 1] [expr {$vss_x + 1.0}] [lindex $bus(top) 0 1]]

    # Top and bottom on metal 4, outward from the side straps so that
    # neither covers an island
    lassign [dict get $m1 a_strap] x1 y1 x2 y2
    area via3 $x1 $y1 $x2 $y2
    area metal4 [expr {$x2 - $strap}] $y1 $x2 $top_y
    lappend pins [list top metal4 [expr {$x2 - $strap}] [expr {$top_y - 1.0}] $x2 $top_y]
    lassign [dict get $m4 b_strap] x1 y1 x2 y2
    area via3 $x1 $y1 $x2 $y2
    area metal4 [expr {$x2 - $strap}] $bottom_y $x2 $y2
    lappend pins [list bottom metal4 [expr {$x2 - $strap}] $bottom_y $x2 [expr {$bottom_y + 1.0}]]

    # Feed resistor from vdd to the well, vdd on a metal 2 line down the
    # cell's left edge, clear of the resistor rows' buses
    if {$feed > 0} {
        lassign [resistor_size $feed] fw fh
        set fx [expr {min($left, -0.4) - 3.0 - $fw}]
        set fy [expr {$well_h / 2.0 - 1.645}]
        lassign [place_resistor $feed $fx $fy down] head_b head_a
        head_contact $head_a
        head_contact $head_b
        lassign $head_a hx1 hy1 hx2 hy2
        area metal1 $hx1 [expr {$well_h / 2.0 - 0.15}] 1.54 [expr {$well_h / 2.0 + 0.15}]
        lassign $head_b hx1 hy1 hx2 hy2
        set vx [expr {$fx - 1.6}]
        area via1 [expr {$hx1 + 0.045}] [expr {$hy1 + 0.2}] [expr {$hx2 - 0.045}] [expr {$hy2 - 0.2}]
        area metal2 $vx [expr {$hy1 + 0.2}] $hx2 [expr {$hy2 - 0.2}]
        area metal2 $vx $bottom_y [expr {$vx + 0.6}] $top_y
        lappend pins [list vdd metal2 $vx $bottom_y [expr {$vx + 0.6}] $top_y]
    }

    # Division capacitors across m1 and m2
    if {[llength $capacitors]} {
        foreach size $division rect $capacitors {
            lassign $rect x1 y1
            place_flat [generated sky130_fd_pr__cap_mim_m3_1 w $size l $size] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        }
        foreach link $links {
            area metal4 {*}$link
        }
    }
    return $pins
}

# Pins renamed by a dict of old and new names, unnamed ones as they are
proc named_pins {pins names} {
    lmap p $pins {
        set name [lindex $p 0]
        if {[dict exists $names $name]} {
            lset p 0 [dict get $names $name]
        }
        set p
    }
}

# Labels a cell's pins, in the cell itself or in a parent where the child
# sits at dx dy
proc label_pins {pins {names {}} {dx 0.0} {dy 0.0}} {
    foreach p $pins {
        lassign $p name layer x1 y1 x2 y2
        if {[dict exists $names $name]} {
            set name [dict get $names $name]
        }
        pin $name $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
    }
}

# Places a child so that its own origin lands on x y of the edit cell
proc place_origin {child x y} {
    set parent [cellname list self]
    load $child
    select top cell
    units internal
    set values [lmap v [box values] {expr {$v / 200.0}}]
    load $parent
    set use [place $child [expr {[lindex $values 0] + $x}] [expr {[lindex $values 1] + $y}]]
    # The new use stays selected, and cellname list self would then name
    # the child, so the parent is loaded again
    select clear
    load $parent
    return $use
}

# ORIENTED PLACEMENT
# Places a child with its bounding box's lower left corner on x y, upright
# (0) or flipped top to bottom (v), and names the use if a name is given.
# Returns the placement, which moved takes to map the child's rectangles.
proc put {child x y {orient 0} {name ""}} {
    if {$orient ni {0 v}} {
        error "put: orientation $orient is not 0 or v"
    }
    set parent [cellname list self]
    load $child
    select top cell
    units internal
    set box [lmap v [box values] {expr {$v / 200.0}}]
    load $parent
    set use [place $child $x $y $orient]
    if {$name ne ""} {
        select cell $use
        identify $name
    }
    # The new use stays selected, and cellname list self would then name
    # the child, so the parent is loaded again
    select clear
    load $parent
    return [dict create box $box x $x y $y orient $orient]
}

proc moved {rect placement} {
    lassign [dict get $placement box] bx1 by1 bx2 by2
    lassign $rect x1 y1 x2 y2
    set x [dict get $placement x]
    set y [dict get $placement y]
    if {[dict get $placement orient] eq "v"} {
        return [list [expr {$x + $x1 - $bx1}] [expr {$y + $by2 - $y2}] [expr {$x + $x2 - $bx1}] [expr {$y + $by2 - $y1}]]
    }
    return [list [expr {$x + $x1 - $bx1}] [expr {$y + $y1 - $by1}] [expr {$x + $x2 - $bx1}] [expr {$y + $y2 - $by1}]]
}

# A child's pins, each as name layer x1 y1 x2 y2, mapped into the parent
proc moved_pins {pins placement} {
    lmap p $pins {
        list [lindex $p 0] [lindex $p 1] {*}[moved [lrange $p 2 5] $placement]
    }
}

# The rectangle of the pin called name
proc pin_of {pins name} {
    foreach p $pins {
        if {[lindex $p 0] eq $name} {
            return [lrange $p 2 5]
        }
    }
    error "no pin $name"
}

# The rectangle of the last pin called name on layer, which for a cell's
# own lines is the one that reaches its edge
proc last_pin {pins name layer} {
    set found {}
    foreach p $pins {
        if {[lindex $p 0] eq $name && [lindex $p 1] eq $layer} {
            set found [lrange $p 2 5]
        }
    }
    if {$found eq ""} {
        error "no pin $name on $layer"
    }
    return $found
}

# The bounding box of a placed child in the parent
proc placed_box {placement} {
    moved [dict get $placement box] $placement
}
