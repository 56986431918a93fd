# GEOMETRY
# One row of inverters between a vss rail at the bottom and a vdd rail at
# the top, nfets over the one and pfets under the other, so that gates and
# outputs meet in the gap between them. The generators centre each device
# on its origin and draw each drain and source as a metal 1 strip 0.23 um
# wide at a 0.48 um pitch.

set ctlbuf_rail 1.2
set ctlbuf_height 9.8
# Diffusion edges next to the gap: nfet tops and pfet bottoms
set ctlbuf_ntop 3.9
set ctlbuf_pbottom 5.9
# Gate and output line in the gap, over the nfets' upper gate contacts
set ctlbuf_line [list [expr {$ctlbuf_ntop + 0.16}] [expr {$ctlbuf_ntop + 0.5}]]

# A via 1 on one drain or source strip, 0.32 um tall for its end enclosure
proc ctlbuf_strip_via {x y1 y2} {
    area metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    area via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# INVERTER
# The nfet's strips line up with the pfet's, its first strip under the
# pfet's strip nf_p - nf_n, so drains (odd strips) meet drains. At L =
# 0.15 um the generator gives each finger its gate contact on one side
# only, alternately, so a poly bar along the gap joins each device's
# fingers and a poly link joins the two bars. The gate line takes the
# nfet's upper contacts. Sources leave on metal 2 to the rails, and drains
# on metal 2 to the output line in the gap.
# Returns the right edge of its metal, the drains' x and the x range of
# the nfet's first upper gate contact.

proc ctlbuf_inverter {x nw nnf pw pnf} {
    global ctlbuf_ntop ctlbuf_pbottom ctlbuf_line ctlbuf_rail ctlbuf_height
    set ntop $ctlbuf_ntop
    set pbottom $ctlbuf_pbottom
    set nbottom [expr {$ntop - $nw}]
    set ptop [expr {$pbottom + $pw}]
    set first [expr {$x - $pnf * 0.24}]
    set nfirst [expr {$first + ($pnf - $nnf) * 0.48}]
    # The generators leave their new cell loaded
    set parent [cellname list self]
    set nfet [generated sky130_fd_pr__nfet_01v8 w $nw l 0.15 nf $nnf guard 0]
    set pfet [generated sky130_fd_pr__pfet_01v8 w $pw l 0.15 nf $pnf guard 0]
    load $parent
    flatten_use [place_origin $nfet [expr {$nfirst + $nnf * 0.24}] [expr {$ntop - $nw / 2.0}]]
    flatten_use [place_origin $pfet $x [expr {$pbottom + $pw / 2.0}]]

    # Gate poly
    set nlast [expr {$nfirst + $nnf * 0.48}]
    set plast [expr {$first + $pnf * 0.48}]
    if {$nnf > 1} {
        area poly [expr {$nfirst + 0.075}] [expr {$ntop + 0.11}] [expr {$nlast - 0.075}] [expr {$ntop + 0.44}]
    }
    if {$pnf > 1} {
        area poly [expr {$first + 0.075}] [expr {$pbottom - 0.485}] [expr {$plast - 0.075}] [expr {$pbottom - 0.12}]
    }
    # Metal 1 over the contacts that no line reaches, for its minimum area
    set nfingers [list [expr {$nfirst + 0.24}] $nnf [expr {$nbottom - 0.48}] [expr {$nbottom - 0.16}] 0]
    set pinner [list [expr {$first + 0.24}] $pnf [expr {$pbottom - 0.52}] [expr {$pbottom - 0.205}] 0]
    set pouter [list [expr {$first + 0.24}] $pnf [expr {$ptop + 0.205}] [expr {$ptop + 0.52}] 1]
    foreach side [list $nfingers $pinner $pouter] {
        lassign $side f0 count y1 y2 parity
        set pads {}
        for {set k 0} {$k < $count} {incr k} {
            if {$count == 1 || $k % 2 == $parity} {
                lappend pads [expr {$f0 + $k * 0.48}]
            }
        }
        area metal1 [expr {[lindex $pads 0] - 0.145}] $y1 [expr {[lindex $pads end] + 0.145}] $y2
    }
    set link [expr {$nfirst + 0.24}]
    area poly [expr {$link - 0.165}] [expr {$ntop + 0.3}] [expr {$link + 0.165}] [expr {$pbottom - 0.3}]

    # Drains and sources
    set drains {}
    for {set k 0} {$k <= $pnf} {incr k} {
        set sx [expr {$first + $k * 0.48}]
        set below [expr {$k >= $pnf - $nnf}]
        if {$k % 2 == 1} {
            lappend drains $sx
            ctlbuf_strip_via $sx [expr {$pbottom + 0.05}] [expr {$pbottom + 0.37}]
            if {$below} {
                ctlbuf_strip_via $sx [expr {$ntop - 0.37}] [expr {$ntop - 0.05}]
                area metal2 [expr {$sx - 0.13}] [expr {$ntop - 0.37}] [expr {$sx + 0.13}] [expr {$pbottom + 0.37}]
            } else {
                area metal2 [expr {$sx - 0.13}] [lindex $ctlbuf_line 0] [expr {$sx + 0.13}] [expr {$pbottom + 0.37}]
            }
        } else {
            ctlbuf_strip_via $sx [expr {$ptop - 0.37}] [expr {$ptop - 0.05}]
            area metal2 [expr {$sx - 0.13}] [expr {$ptop - 0.37}] [expr {$sx + 0.13}] [expr {$ctlbuf_height - $ctlbuf_rail / 2.0}]
            if {$below} {
                ctlbuf_strip_via $sx [expr {$nbottom + 0.05}] [expr {$nbottom + 0.37}]
                area metal2 [expr {$sx - 0.13}] [expr {$ctlbuf_rail / 2.0}] [expr {$sx + 0.13}] [expr {$nbottom + 0.37}]
            }
        }
    }
    lassign $ctlbuf_line y1 y2
    area metal2 [expr {[lindex $drains 0] - 0.13}] $y1 [expr {[lindex $drains end] + 0.13}] $y2

    # The nfet's upper contacts sit on its even fingers
    set gate [expr {$nfirst + ($nnf > 1 ? 0.72 : 0.24)}]
    return [dict create right [expr {$plast + 0.13}] drains $drains gate [list [expr {$gate - 0.145}] [expr {$gate + 0.145}]]]
}

# RAILS
# Metal 1 over a tap strip, with metal 3 over it, joined by stacked vias
# everywhere but where a metal 2 line crosses the rail.

proc ctlbuf_rail {y1 y2 width tap contact crossings} {
    set ym [expr {($y1 + $y2) / 2.0}]
    area metal1 0 $y1 $width $y2
    area metal3 0 $y1 $width $y2
    area $tap 0.3 [expr {$ym - 0.17}] [expr {$width - 0.3}] [expr {$ym + 0.17}]
    area locali 0.3 [expr {$ym - 0.17}] [expr {$width - 0.3}] [expr {$ym + 0.17}]
    area $contact 0.5 [expr {$ym - 0.085}] [expr {$width - 0.5}] [expr {$ym + 0.085}]
    area mcon 0.5 [expr {$ym - 0.085}] [expr {$width - 0.5}] [expr {$ym + 0.085}]
    # Metal 2 reaches 0.1 um past the vias, since Magic's cuts at the end
    # of a long via can keep less than met2.5 asks
    set start 0.3
    foreach crossing [concat [lsort -real -index 0 $crossings] [list [list $width $width]]] {
        lassign $crossing c1 c2
        set stop [expr {min($c1 - 0.3, $width - 0.3)}]
        if {$stop - $start >= 0.3} {
            area metal2 [expr {$start - 0.1}] $y1 [expr {$stop + 0.1}] $y2
            area via1 $start [expr {$y1 + 0.15}] $stop [expr {$y2 - 0.15}]
            area via2 $start [expr {$y1 + 0.2}] $stop [expr {$y2 - 0.2}]
        }
        set start [expr {$c2 + 0.3}]
    }
}

# BUFFER PAIR
# Left to right: the input inverter, the transmit drive, the second input
# inverter and the receive drive. The input's output line runs as metal 1
# to the gates of the next two, and the second input's to the last.

proc draw_ctlbuf {cell} {
    global ctlbuf_rail ctlbuf_height ctlbuf_line ctlbuf_pbottom
    load $cell
    lassign $ctlbuf_line ly1 ly2
    set top $ctlbuf_height
    set pins {}

    # Inverters
    # A metal 2 line 0.8 um left of a small inverter keeps 0.43 um from its
    # source stub. The drive 2 um further on keeps its output line 0.36 um
    # from the small inverter's output via.
    set txrx {0.5 0.8}
    set in [ctlbuf_inverter [expr {[lindex $txrx 1] + 0.8}] 1 1 2 1]
    set tx [ctlbuf_inverter [expr {[lindex $txrx 1] + 2.8}] 2 2 2 4]
    set ctx [list [expr {[dict get $tx right] + 0.21}] [expr {[dict get $tx right] + 0.51}]]
    set second [ctlbuf_inverter [expr {[lindex $ctx 1] + 0.8}] 1 1 2 1]
    set rx [ctlbuf_inverter [expr {[lindex $ctx 1] + 2.8}] 2 2 2 4]
    set crx [list [expr {[dict get $rx right] + 0.21}] [expr {[dict get $rx right] + 0.51}]]
    set width [expr {[lindex $crx 1] + 0.5}]

    # Input
    lassign $txrx x1 x2
    area metal2 $x1 0 $x2 $ly2
    area via1 $x1 $ly1 $x2 $ly2
    area metal1 $x1 $ly1 [lindex [dict get $in gate] 1] $ly2
    lappend pins [list txrx metal2 $x1 0 $x2 1.0]

    # Inner lines: each output line ends in a via 1 to the next gate line
    foreach {from to} [list $in $second $second $rx] {
        set vx [expr {[lindex [dict get $from drains] end] + 0.66}]
        area metal2 [lindex [dict get $from drains] end] $ly1 [expr {$vx + 0.13}] $ly2
        area via1 [expr {$vx - 0.13}] $ly1 [expr {$vx + 0.13}] $ly2
        area metal1 [expr {$vx - 0.13}] $ly1 [lindex [dict get $to gate] 1] $ly2
    }

    # Outputs rise to the top edge
    foreach {name stage span} [list ctx $tx $ctx crx $rx $crx] {
        lassign $span x1 x2
        area metal2 [lindex [dict get $stage drains] 0] $ly1 $x2 $ly2
        area metal2 $x1 $ly1 $x2 $top
        lappend pins [list $name metal2 $x1 [expr {$top - 1.0}] $x2 $top]
    }

    # Supplies
    ctlbuf_rail 0 $ctlbuf_rail $width psd psc [list $txrx]
    ctlbuf_rail [expr {$top - $ctlbuf_rail}] $top $width nsd nsc [list $ctx $crx]
    area nwell 0 [expr {$ctlbuf_pbottom - 0.5}] $width $top
    lappend pins [list vss metal3 0 0 $width $ctlbuf_rail]
    lappend pins [list vdd metal3 0 [expr {$top - $ctlbuf_rail}] $width $top]
    return $pins
}
