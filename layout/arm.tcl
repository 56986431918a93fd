# SIZES
# Stack cells: width and fingers a device, gate and body resistor lengths,
# finger rows, side strap width on metal 3, top and bottom strap width on
# metal 4, and the width of metal 3 over the buses between the finger rows.
# Both arms use the same cells, so either state sees the same J. The RF
# cells' metal 3 buses cut their wiring resistance about fourfold, and wider
# ones than 4 um would lie over more of the other terminal's strips.
# The shunt cell's 600 um devices lie in three rows of 40 fingers. Two rows
# of 60 widened the transmit core to 286 um and left 3.42 ohm of wiring
# through the cell, against 266 um and 3.22 ohm (extraction with resistance).
set series {w 500 nf 100 lg 85 lb 85 rows 4 side 3.3 strap 10.0 bus 4.0}
set shunt {w 600 nf 120 lg 72 lb 72 rows 3 side 3.0 strap 10.0 bus 4.0}
set feed 107
# Island margin beyond each device and n-well ring around and between the
# islands, as the planned floorplan of the island junctions has them
set margin 0.8
set ring 2.0
# The line capacitor gives back at the shunt node what the wide shunt cell adds
set line_cap 12.7

# BAND
# Each arm's cells stand on a band that faces the other arm across J. From
# J outwards the band holds the J bar with the trim units, the trim lines
# to the switches, the control tracks and the vss line on metal 5. The
# cells start at cells_y. Tracks and lines are 0.8 um wide.
set band {
    j_bar {0.0 3.0}
    cap_y 4.0
    m_lines {0 11.0 1 12.5 2 14.0}
    tracks {ctx 16.0 crx 17.5 trim0 19.0 trim1 20.5 trim2 22.0}
    vss {24.0 27.0}
    cells_y 29.0
}
set line_width 0.8
# The line capacitor sits between the series and shunt cells
set cap_gap 18.0
set cell_gap 4.0

proc stack {cell sizes} {
    global feed margin ring
    set division {}
    set bus 0.0
    dict with sizes {
        return [draw_stack $cell $w $nf $lg $lb $rows $side $strap $feed $margin $ring $division $bus]
    }
}

proc band {key} {
    global band
    dict get $band $key
}

proc track_y {name} {
    dict get [band tracks] $name
}

# VIAS
# Each stack of cuts lies 0.1 um inside the smaller metal, since Magic
# centres the cuts in the area painted.
proc via_stack {x1 y1 x2 y2 from to} {
    set layers {metal1 metal2 metal3 metal4 metal5}
    set cuts {via1 via2 via3 via4}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set k $first} {$k <= $last} {incr k} {
        area [lindex $layers $k] $x1 $y1 $x2 $y2
    }
    for {set k $first} {$k < $last} {incr k} {
        set inset [expr {[lindex $cuts $k] eq "via4" ? 0.35 : 0.1}]
        area [lindex $cuts $k] [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# Runs a gate pin on metal 2 from its band side to its control track and
# drops a via to the track on metal 3
proc gate_to_track {gate track} {
    global line_width
    lassign $gate x1 y1 x2 y2
    set y [track_y $track]
    area metal2 $x1 $y $x2 $y1
    area metal3 $x1 $y $x2 [expr {$y + $line_width}]
    area via2 [expr {$x1 + 0.05}] [expr {$y + 0.1}] [expr {$x2 - 0.05}] [expr {$y + $line_width - 0.1}]
}

# Runs a vss pin on metal 3 from its band side to the vss line on metal 5
proc vss_to_line {vss} {
    lassign $vss x1 y1 x2 y2
    lassign [band vss] v1 v2
    area metal3 $x1 $v1 $x2 $y1
    via_stack [expr {$x1 - 0.5}] $v1 [expr {$x2 + 0.5}] $v2 metal3 metal5
}

# ARM
# The series cell stands flipped, its J strap down on the band and its far
# strap up at the arm's outer edge. The shunt cell stands upright, its node
# strap up at the outer edge and its vss strap down on the band. Returns the
# pins, the x where the next cell may start, the height of the cells and
# the placements.
proc draw_arm {cell side} {
    global series shunt line_cap cap_gap cell_gap line_width
    if {$side eq "tx"} {
        set far t1
        set node t2
        set series_gate ctx
        set shunt_gate crx
    } else {
        set far r1
        set node r2
        set series_gate crx
        set shunt_gate ctx
    }
    set series_pins [stack ${cell}_series $series]
    set shunt_pins [stack ${cell}_shunt $shunt]
    load $cell
    set cells_y [band cells_y]

    # Cells
    set placed(series) [put ${cell}_series 0.0 $cells_y v]
    lassign [placed_box $placed(series)] - - series_right series_top
    set shunt_x [expr {$series_right + $cap_gap}]
    set placed(shunt) [put ${cell}_shunt $shunt_x $cells_y 0]
    lassign [placed_box $placed(shunt)] - - shunt_right shunt_top
    set pins(series) [named_pins [moved_pins $series_pins $placed(series)] \
        [list top j bottom $far n1 s1 n2 s2 n3 s3 gate $series_gate b1 ps1 b2 ps2 b3 ps3 b4 ps4 well ds]]
    set pins(shunt) [named_pins [moved_pins $shunt_pins $placed(shunt)] \
        [list top $node bottom vss n1 h1 n2 h2 n3 h3 gate $shunt_gate b1 ph1 b2 ph2 b3 ph3 b4 ph4 well dh]]
    label_pins $pins(series)
    label_pins $pins(shunt)

    # J down to the arm's edge
    lassign [pin_of $pins(series) j] jx1 - jx2 jy2
    area metal4 $jx1 0.0 $jx2 $jy2
    pin j metal4 $jx1 0.0 $jx2 1.0

    # Controls
    gate_to_track [pin_of $pins(series) $series_gate] $series_gate
    gate_to_track [pin_of $pins(shunt) $shunt_gate] $shunt_gate

    # vss
    # The shunt cell's vss strap and both cells' vss pins meet the vss line
    lassign [band vss] v1 v2
    lassign [lindex [lsearch -all -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $pins(shunt) vss] metal4] 0] - - bx1 by1 bx2 -
    area metal4 $bx1 $v1 $bx2 $by1
    via_stack $bx1 $v1 $bx2 $v2 metal4 metal5
    vss_to_line [pin_of $pins(series) vss]
    vss_to_line [pin_of $pins(shunt) vss]

    # Line capacitor
    # Flipped left to right, so that its bottom plate's contact faces the
    # series cell's vss pin and its top plate's tab crosses nothing on the
    # way to the node strap.
    set capacitor [generated sky130_fd_pr__cap_mim_m3_1 w $line_cap l $line_cap]
    load $cell
    lassign [pin_of $pins(shunt) $node] nx1 ny1 nx2 ny2
    lassign [pin_of $pins(series) vss] sx1 sy1 sx2 sy2
    set cx [expr {$nx1 - 2.0 - ($line_cap + 0.4)}]
    set cy [expr {$shunt_top - $line_cap - 8.0}]
    place_flat $capacitor $cx $cy h
    set middle [expr {$cy + 0.2 + $line_cap / 2.0}]
    area metal4 [expr {$cx + $line_cap / 2.0}] [expr {$middle - 1.0}] $nx1 [expr {$middle + 1.0}]
    area metal3 $sx2 $cy [expr {$cx - 1.46}] [expr {$cy + 2.0}]
    if {$sy2 < $cy + 2.0} {
        area metal3 $sx1 $sy2 $sx2 [expr {$cy + 2.0}]
    }

    set right [expr {$shunt_right + $cell_gap}]
    set top [expr {max($series_top, $shunt_top)}]
    return [dict create pins [concat $pins(series) $pins(shunt)] right $right top $top]
}

# OUTER EDGE
# vdd on metal 2 along the outer edge, reached by every cell's vdd pin, and
# the arm's straps carried up to the edge. Returns the edge and its pins.
proc outer_edge {pins top straps right} {
    set vdd_y [list [expr {$top + 4.0}] [expr {$top + 5.5}]]
    set edge [expr {$top + 7.0}]
    set left $right
    foreach p $pins {
        lassign $p name layer x1 y1 x2 y2
        if {$name eq "vdd"} {
            area metal2 $x1 $y2 $x2 [lindex $vdd_y 1]
            set left [expr {min($left, $x1)}]
        }
    }
    set added [list [list vdd metal2 $left [lindex $vdd_y 0] $right [lindex $vdd_y 1]]]
    area metal2 $left [lindex $vdd_y 0] $right [lindex $vdd_y 1]
    # The straps' labels stand back from the edge, where the whole core puts
    # its own, since Magic cannot make a port of one of two labels on top of
    # each other.
    foreach name $straps {
        lassign [pin_of $pins $name] x1 y1 x2 y2
        area metal4 $x1 $y2 $x2 $edge
        lappend added [list $name metal4 $x1 [expr {$edge - 2.5}] $x2 [expr {$edge - 1.5}]]
    }
    label_pins $added
    return [list $edge $added]
}

# The band's vss line and the control tracks, each from the gate that it
# drives, carried to the arm's right edge. Returns their pins.
proc band_lines {pins right tracks} {
    global line_width
    lassign [band vss] v1 v2
    set from [lindex [pin_of $pins vss] 0]
    foreach p $pins {
        if {[lindex $p 0] eq "vss" && [lindex $p 1] eq "metal3"} {
            set from [expr {min($from, [lindex $p 2])}]
        }
    }
    area metal5 $from $v1 $right $v2
    set added [list [list vss metal5 $from $v1 $right $v2]]
    foreach name $tracks {
        set x [lindex [pin_of $pins $name] 0]
        set y [track_y $name]
        area metal3 $x $y $right [expr {$y + $line_width}]
        lappend added [list $name metal3 [expr {$right - 1.0}] $y $right [expr {$y + $line_width}]]
    }
    label_pins $added
    return $added
}
