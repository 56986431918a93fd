# SIZES
# The two arms face each other across the hub, a gap of hub um at J. The
# bleed is a snake of short segments, so that it fits in the receive arm's
# band beside J.
set hub 2.0
set bleed 120
set bleed_segments 12
# The buffer pair sits right of the receive arm, below the transmit core's
# switches, with its outputs rising between the switches' gate lines. Its
# place, and the vss strap's beside it, are given from the arm's right end.
set buffer_x 25.1
set buffer_y -45.0
set vss_strap {16.1 19.5}
# The right edge lies beyond the last trim switch, with the vdd strap on it
set right_margin 19.9
set vdd_strap 3.0

# Coordinates to the nanometre
proc nanometres {values} {
    lmap v $values {expr {round($v * 1000.0) / 1000.0}}
}

# WHOLE CORE
# The transmit core above the hub, the receive arm flipped below it, the
# buffer pair and the J bleed. Returns the vss pins, each with the RF
# returns that it carries and their drawn paths, and the users that share it.
proc draw_core {cell} {
    global hub bleed bleed_segments buffer_x buffer_y vss_strap vdd_strap right_margin line_width
    set tx [draw_txcore txcore]
    set rx [draw_rxarm rxarm]
    set buffer [draw_ctlbuf ctlbuf]
    load $cell
    set arm_right [dict get $rx right]
    set buffer_x [expr {$arm_right + $buffer_x}]
    set vss_strap [lmap x $vss_strap {expr {$arm_right + $x}}]
    set right_edge [expr {[dict get $tx right] + $right_margin}]
    set vdd_strap [list [expr {$right_edge - $vdd_strap}] $right_edge]

    # Blocks
    set half [expr {$hub / 2.0}]
    set placed(tx) [put txcore 0.0 $half 0 xtx]
    set placed(rx) [put rxarm 0.0 [expr {-$half - [dict get $rx top]}] v xrx]
    set placed(buffer) [put ctlbuf $buffer_x $buffer_y 0 xbuf]
    set tx_pins [moved_pins [dict get $tx pins] $placed(tx)]
    set rx_pins [moved_pins [dict get $rx pins] $placed(rx)]
    set buffer_pins [moved_pins $buffer $placed(buffer)]

    # J
    # The two series cells' J straps meet across the hub, and the pad
    # reaches the left edge
    lassign [pin_of $tx_pins j] jx1 - jx2 -
    area metal4 $jx1 -$half $jx2 $half
    area metal4 0.0 -5.0 $jx2 5.0
    set pins [list [list j metal4 0.0 -5.0 1.0 5.0]]

    # J bleed
    # Heads up, next to J. The J head reaches the J strap on metal 1 and a
    # via stack, and the vss head and the guard ring reach the receive
    # arm's vss line, carried along the band on metal 5.
    lassign [resistor_size $bleed $bleed_segments] width height
    set bx [expr {$jx2 + 4.5}]
    set by [expr {-$half - 1.0 - $height}]
    lassign [place_resistor $bleed $bx $by up $bleed_segments] head_j head_vss guard
    head_contact $head_j
    head_contact $head_vss
    lassign $head_j hx1 hy1 hx2 hy2
    area metal1 [expr {$jx2 - 2.0}] [expr {$hy1 + 0.6}] $hx2 [expr {$hy1 + 1.1}]
    via_stack [expr {$jx2 - 2.0}] [expr {$hy1 + 0.35}] [expr {$jx2 - 0.5}] [expr {$hy1 + 1.35}] metal1 metal4
    lassign $head_vss vx1 vy1 vx2 vy2
    set tap [list [expr {$vx2 + 0.25}] [expr {$vx2 + 0.55}]]
    area mcon [expr {[lindex $tap 0] + 0.065}] [expr {$guard - 0.085}] [expr {[lindex $tap 1] - 0.065}] [expr {$guard + 0.085}]
    area metal1 [lindex $tap 0] $vy1 [lindex $tap 1] [expr {$guard + 0.145}]
    area metal1 $vx1 $vy1 [lindex $tap 1] [expr {$vy1 + 0.5}]
    lassign [band vss] v1 v2
    set line [list [expr {-$half - $v2}] [expr {-$half - $v1}]]
    set drop [list [expr {$vx1 - 0.5}] [expr {[lindex $tap 1] + 0.5}]]
    area metal2 {*}[lindex $drop 0] [lindex $line 0] [lindex $drop 1] [expr {$vy1 + 0.5}]
    via_stack [lindex $drop 0] $vy1 [lindex $drop 1] [expr {$vy1 + 0.5}] metal1 metal2
    lassign [last_pin $rx_pins vss metal5] lx1 ly1 lx2 ly2
    area metal5 [expr {[lindex $drop 0] - 1.0}] $ly1 $lx1 $ly2
    via_stack [expr {[lindex $drop 0] - 1.0}] $ly1 [expr {[lindex $drop 1] + 1.0}] $ly2 metal2 metal5

    # Controls
    # Each output of the buffer pair rises on metal 2 to its track in the
    # transmit core, and the receive arm's track reaches it on metal 3
    foreach {output name} {ctx ctx crx crx} {
        lassign [pin_of $buffer_pins $output] x1 y1 x2 y2
        # As narrow as the pin until clear of the cell's own metal 2
        area metal2 $x1 $y2 $x2 [expr {$y2 + 1.0}]
        set y2 [expr {$y2 + 1.0}]
        set x1 [expr {($x1 + $x2) / 2.0 - 0.3}]
        set x2 [expr {$x1 + 0.6}]
        lassign [last_pin $tx_pins $name metal3] - ty1 - ty2
        area metal2 $x1 $y2 $x2 $ty2
        area via2 [expr {$x1 + 0.05}] [expr {$ty1 + 0.1}] [expr {$x2 - 0.05}] [expr {$ty2 - 0.1}]
        area metal3 $x1 $ty1 $x2 $ty2
        lassign [last_pin $rx_pins $name metal3] rx1 ry1 - ry2
        area metal3 $rx1 $ry1 $x2 $ry2
        area via2 [expr {$x1 + 0.05}] [expr {$ry1 + 0.1}] [expr {$x2 - 0.05}] [expr {$ry2 - 0.1}]
        lappend pins [list $name metal2 $x1 $y2 $x2 [expr {$y2 + 1.0}]]
    }

    # Trim lines and txrx at the right edge
    foreach name {trim0 trim1 trim2} {
        lassign [last_pin $tx_pins $name metal3] x1 y1 x2 y2
        area metal3 $x1 $y1 $right_edge $y2
        lappend pins [list $name metal3 [expr {$right_edge - 1.0}] $y1 $right_edge $y2]
    }
    lassign [pin_of $buffer_pins txrx] x1 y1 x2 y2
    set low [expr {$y1 - 5.0}]
    area metal2 $x1 $low $x2 $y2
    area metal2 $x1 $low $right_edge [expr {$low + 0.6}]
    lappend pins [list txrx metal2 [expr {$right_edge - 1.0}] $low $right_edge [expr {$low + 0.6}]]

    # vss
    # A strap on metal 5 joins the two arms' vss lines and the buffer pair's
    # rail, and the transmit core's line reaches the right edge.
    lassign $vss_strap sx1 sx2
    lassign [pin_of $buffer_pins vss] bx1 by1 bx2 by2
    lassign [last_pin $tx_pins vss metal5] tx1 ty1 tx2 ty2
    lassign [last_pin $rx_pins vss metal5] lx1 ly1 lx2 ly2
    area metal5 $sx1 [expr {$by2 - 3.4}] $sx2 $ty2
    area metal5 $lx2 $ly1 $sx2 $ly2
    area metal3 $sx1 $by1 $bx1 $by2
    via_stack $sx1 [expr {$by2 - 3.4}] $sx2 $by2 metal3 metal5
    area metal5 $tx2 $ty1 $right_edge $ty2
    set trim_pin [list [expr {$right_edge - 2.0}] $ty1 $right_edge $ty2]
    lappend pins [list vss metal5 {*}$trim_pin]

    # vss pins
    # The trim switches' feet, every body and well-feed resistor, the bleed
    # and the buffer pair share the pin at the right edge. Each shunt cell's
    # foot and each line capacitor has its own pin at the arm's outer edge.
    set trims {}
    foreach trim [dict get $tx trims] {
        set x [lindex [moved [list [dict get $trim x] 0.0 [dict get $trim x] 0.0] $placed(tx)] 0]
        set path [dict get $trim path]
        lappend path [segment metal5 [expr {$right_edge - $x}] [expr {$ty2 - $ty1}]]
        lappend trims [dict create name [dict get $trim name] path $path]
    }
    set grounds [list [dict create name vss_trim layer metal5 rect [nanometres $trim_pin] \
        returns $trims shared {{body resistors} {well-feed resistors} bleed {buffer pair}}]]
    foreach arm {tx rx} {
        foreach return [dict get [set $arm] returns] {
            set rect [moved [dict get $return rect] $placed($arm)]
            lappend pins [list vss metal5 {*}$rect]
            set name ${arm}_[dict get $return name]
            lappend grounds [dict create name vss_$name layer metal5 rect [nanometres $rect] \
                returns [list [dict create name $name path [dict get $return path]]] shared {}]
        }
    }

    # vdd
    # A strap on metal 4 at the right edge joins both arms' vdd lines and
    # the buffer pair's rail
    lassign $vdd_strap dx1 dx2
    set lines {}
    foreach arm_pins [list $tx_pins $rx_pins] {
        lappend lines [last_pin $arm_pins vdd metal2]
    }
    set low 0.0
    set high 0.0
    foreach line $lines {
        lassign $line x1 y1 x2 y2
        area metal2 $x2 $y1 $dx2 $y2
        via_stack $dx1 $y1 $dx2 $y2 metal2 metal4
        set low [expr {min($low, $y1)}]
        set high [expr {max($high, $y2)}]
    }
    area metal4 $dx1 $low $dx2 $high
    lassign [pin_of $buffer_pins vdd] x1 y1 x2 y2
    area metal3 $x2 $y1 $dx2 $y2
    via_stack $dx1 $y1 $dx2 $y2 metal3 metal4
    lappend pins [list vdd metal4 $dx1 [expr {$high - 2.0}] $dx2 $high]

    # Ports
    # The line straps at the edges, and every body and well node, whose
    # junctions hang on them outside the core. The receive arm's take the
    # schematic's names.
    foreach name {t1 t2} {
        lassign [last_pin $tx_pins $name metal4] x1 - x2 -
        lappend pins [list $name metal4 $x1 [expr {[dict get $placed(tx) y] + [dict get $tx top] - 1.0}] \
            $x2 [expr {[dict get $placed(tx) y] + [dict get $tx top]}]]
    }
    foreach name {r1 r2} {
        lassign [last_pin $rx_pins $name metal4] x1 - x2 -
        lappend pins [list $name metal4 $x1 [dict get $placed(rx) y] $x2 [expr {[dict get $placed(rx) y] + 1.0}]]
    }
    set bodies {ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh}
    foreach k {0 1 2} {
        lappend bodies p${k}_1 p${k}_2 p${k}_3 p${k}_4 d$k
    }
    foreach name $bodies {
        lappend pins [list $name metal1 {*}[pin_of $tx_pins $name]]
    }
    foreach {name port} {ps1 qs1 ps2 qs2 ps3 qs3 ps4 qs4 ds es ph1 qh1 ph2 qh2 ph3 qh3 ph4 qh4 dh eh} {
        lappend pins [list $port metal1 {*}[pin_of $rx_pins $name]]
    }
    label_pins $pins
    return $grounds
}
