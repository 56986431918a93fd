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
set cell_gap 4.0
# The line capacitor sits right of the turned shunt cell, whose resistor
# ends there carry no metal 3. Each RF return rises to the outer edge on
# metal 4 and 5, the capacitor's 3 um wide, and each joins the band's vss
# line on a link of metal 5 that wide.
set cap_clearance 1.5
set cap_riser 3.0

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

# A piece of a drawn path as its layer, length and width, to the nanometre
proc segment {layer length width} {
    list $layer [expr {round($length * 1000.0) / 1000.0}] [expr {round($width * 1000.0) / 1000.0}]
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

# Metal 5 over a strap of metal 4 from the span of a side strap to the
# strap's other end at y, joined by via 4 over the side strap and over the
# last 3 um at y
proc double_strap {x1 x2 span y} {
    lassign $span s1 s2
    set end [expr {$y > $s2 ? $y - 3.0 : $y + 3.0}]
    area metal5 $x1 [expr {min($s1, $y)}] $x2 [expr {max($s2, $y)}]
    via_stack $x1 $s1 $x2 $s2 metal4 metal5
    via_stack $x1 [expr {min($y, $end)}] $x2 [expr {max($y, $end)}] metal4 metal5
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

# TURNED PLACEMENT
# Magic's orientation 90 turns a child a quarter clockwise, so that its left
# side faces up and its top faces right. The child's bounding box lands with
# its lower left corner on x y, as put places it.
proc put_turned {child x y} {
    set parent [cellname list self]
    load $child
    select top cell
    units internal
    set box [lmap v [box values] {expr {$v / 200.0}}]
    load $parent
    place $child $x $y 90
    select clear
    load $parent
    return [dict create box $box x $x y $y orient 90]
}

proc turned {rect placement} {
    lassign [dict get $placement box] bx1 by1 bx2 by2
    lassign $rect x1 y1 x2 y2
    set x [dict get $placement x]
    set y [dict get $placement y]
    list [expr {$x + $y1 - $by1}] [expr {$y + $bx2 - $x2}] [expr {$x + $y2 - $by1}] [expr {$y + $bx2 - $x1}]
}

proc turned_pins {pins placement} {
    lmap p $pins {
        list [lindex $p 0] [lindex $p 1] {*}[turned [lrange $p 2 5] $placement]
    }
}

proc turned_box {placement} {
    turned [dict get $placement box] $placement
}

# The turned shunt cell's pins as the arm uses them. The top and bottom
# straps, which both run along the upper side, keep only their parts over
# the devices that they reach (m1 with n1 and m4 with n3), where each rises
# to the edge. The gate and body vss lines leave from their right ends and
# vdd from its left end.
proc turned_shunt_pins {pins} {
    lassign [pin_of $pins n1] node_x1 - node_x2 -
    lassign [pin_of $pins n3] foot_x1 - foot_x2 -
    lmap p $pins {
        lassign $p name layer x1 y1 x2 y2
        switch -- $name {
            top {list top $layer $node_x1 $y1 $node_x2 $y2}
            bottom {list bottom $layer $foot_x1 $y1 $foot_x2 $y2}
            gate {list gate $layer [expr {$x2 - 0.6}] $y1 $x2 $y2}
            vss {list vss $layer [expr {$x2 - 1.0}] $y1 $x2 $y2}
            vdd {list vdd $layer $x1 $y1 [expr {$x1 + 0.6}] $y2}
            default {set p}
        }
    }
}

# ARM
# The series cell stands flipped, its J strap down on the band and its far
# strap up at the arm's outer edge. The shunt cell lies turned below the
# outer edge, so that its node and vss straps both face the edge, and the
# line capacitor sits at the node strap's far end. Neither RF return
# crosses the core: the shunt cell's vss strap and the capacitor's bottom
# plate each rise to a vss pin of their own at the edge. Returns the pins,
# the x where the next cell may start, the height of the cells and the RF
# returns.
proc draw_arm {cell side} {
    global series shunt line_cap cell_gap line_width cap_clearance cap_riser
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
    # The turned shunt cell's top level with the series cell's
    load ${cell}_shunt
    select top cell
    units internal
    lassign [lmap v [box values] {expr {$v / 200.0}}] bx1 - bx2 -
    select clear
    load $cell
    set shunt_x [expr {$series_right + $cell_gap}]
    set shunt_y [expr {$series_top - ($bx2 - $bx1)}]
    set placed(shunt) [put_turned ${cell}_shunt $shunt_x $shunt_y]
    lassign [turned_box $placed(shunt)] - - shunt_right shunt_top
    set pins(series) [named_pins [moved_pins $series_pins $placed(series)] \
        [list top j bottom $far n1 s1 n2 s2 n3 s3 gate $series_gate b1 ps1 b2 ps2 b3 ps3 b4 ps4 well ds]]
    set pins(shunt) [named_pins [turned_shunt_pins [turned_pins $shunt_pins $placed(shunt)]] \
        [list top $node bottom vss n1 h1 n2 h2 n3 h3 gate $shunt_gate b1 ph1 b2 ph2 b3 ph3 b4 ph4 well dh]]
    label_pins $pins(series)
    label_pins $pins(shunt)

    # J down to the arm's edge
    lassign [pin_of $pins(series) j] jx1 - jx2 jy2
    area metal4 $jx1 0.0 $jx2 $jy2
    pin j metal4 $jx1 0.0 $jx2 1.0

    # The series cell's far strap is doubled on metal 5 from its side strap
    # to the outer edge, where metal 4 alone carried about a third of that
    # end's wiring resistance. Via 4 joins the two only over the side strap
    # and at the edge: Magic takes a region of cuts for one contact that
    # conducts as metal 4, so cuts along the whole strap would hide the
    # metal 5 from the extraction. The J strap stays on metal 4, since metal
    # 5 over it added 18 fF at J.
    lassign [pin_of $pins(series) s3] - fy1 - fy2
    set doubled [dict create $far [list [expr {min($fy1, $fy2)}] [expr {max($fy1, $fy2)}]]]

    # Controls
    gate_to_track [pin_of $pins(series) $series_gate] $series_gate
    gate_to_track [pin_of $pins(shunt) $shunt_gate] $shunt_gate

    # Body vss
    vss_to_line [pin_of $pins(series) vss]
    vss_to_line [pin_of $pins(shunt) vss]

    # Line capacitor
    # Its top aligned with the cell's, so that the node strap's far end runs
    # straight onto the top plate. The bottom plate's contact stripe on the
    # right widens into the return's riser.
    set capacitor [generated sky130_fd_pr__cap_mim_m3_1 w $line_cap l $line_cap]
    load $cell
    lassign [pin_of $pins(shunt) $node] nx1 ny1 nx2 ny2
    set cx [expr {$shunt_right + $cap_clearance}]
    set cy [expr {$shunt_top - $line_cap - 0.4}]
    place_flat $capacitor $cx $cy
    set middle [expr {$cy + 0.2 + $line_cap / 2.0}]
    area metal4 [expr {$shunt_right - 1.0}] $ny1 [expr {$cx + $line_cap / 2.0}] $ny2
    set stripe [expr {$cx + $line_cap + 1.36}]

    # RF returns
    # Each return's path starts where its current enters the riser: the via
    # 3 row of the vss strap, the side strap of m4, and the middle of the
    # capacitor's contact stripe, reached across half the bottom plate.
    set side [dict get $shunt side]
    lassign [lsearch -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $pins(shunt) vss] metal4] - - fx1 fy1 fx2 fy2
    set grounds [list \
        [dict create name shunt x1 $fx1 x2 $fx2 y $fy1 start [expr {$fy1 + $side / 2.0}] lead {}] \
        [dict create name cap x1 $stripe x2 [expr {$stripe + $cap_riser}] y [expr {$cy + 0.2}] start $middle \
            lead [list [segment metal3 [expr {$line_cap / 2.0 + 1.4}] $line_cap]]]]

    # Links to the band
    # Each return joins the band's vss line, so that the arm is one vss net
    # without a line across the node's riser: the vss strap at the cell's
    # left end, where a link drops over the cell's resistor ends, and the
    # capacitor's riser straight down.
    lassign [band vss] v1 v2
    set x1 [expr {$shunt_x + 0.5}]
    set x2 [expr {$x1 + $cap_riser}]
    via_stack $x1 $fy1 $x2 $fy2 metal4 metal5
    area metal5 $x1 $v1 $x2 $fy2
    area metal5 $stripe $v1 [expr {$stripe + $cap_riser}] [expr {$cy + 0.2}]

    set right [expr {$stripe + $cap_riser + $cell_gap}]
    set top [expr {max($series_top, $shunt_top)}]
    return [dict create pins [concat $pins(series) $pins(shunt)] right $right top $top grounds $grounds \
        doubled $doubled]
}

# OUTER EDGE
# vdd on metal 2 along the outer edge, reached by every cell's vdd pin, the
# arm's straps carried up to the edge, those in doubled on metal 4 and 5
# from the side strap's span given there, and the RF returns' vss pins. Returns the edge,
# its pins, and each return with its pin and its path there as layer,
# length and width.
proc outer_edge {pins top straps right {grounds {}} {doubled {}}} {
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
        if {[dict exists $doubled $name]} {
            double_strap $x1 $x2 [dict get $doubled $name] $edge
        }
        lappend added [list $name metal4 $x1 [expr {$edge - 2.5}] $x2 [expr {$edge - 1.5}]]
    }
    label_pins $added

    # vss pins
    # Each riser is metal 4 and 5 joined by via 4 over its whole length
    set returns {}
    foreach ground $grounds {
        set x1 [dict get $ground x1]
        set x2 [dict get $ground x2]
        via_stack $x1 [dict get $ground y] $x2 $edge metal4 metal5
        pin vss metal5 $x1 [expr {$edge - 2.5}] $x2 [expr {$edge - 1.5}]
        lappend returns [return_pin $ground $edge]
    }
    return [list $edge $added $returns]
}

# A return's pin at the edge, 1 um deep, and its path from where its
# current enters the riser
proc return_pin {ground edge} {
    dict with ground {
        if {$start >= $edge || $x2 <= $x1} {
            error "return $name: riser from $start to $edge um, $x1 to $x2 um wide"
        }
        set riser [segment metal4+metal5 [expr {$edge - $start}] [expr {$x2 - $x1}]]
        dict create name $name layer metal5 rect [list $x1 [expr {$edge - 1.0}] $x2 $edge] \
            path [concat $lead [list $riser]]
    }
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
