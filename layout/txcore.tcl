# SIZES
# The series and shunt cells are the arms' own (layout/arm.tcl). Trim
# switches go in their order from J, the one unit's switch nearest, since
# its line's wiring is the largest share of its branch, each with the sides
# of its division capacitors across the first and second devices. The trim
# switches have no metal 3 over their buses, since their division
# capacitors lie over their upper devices.
set switches {
    0 {w 40 nf 8 lg 200 lb 200 rows 1 side 1.5 strap 4.0 division {3.3 2.3}}
    1 {w 80 nf 16 lg 200 lb 200 rows 1 side 1.5 strap 4.0 division {4.8 3.3}}
    2 {w 160 nf 32 lg 200 lb 200 rows 2 side 1.5 strap 4.0 division {6.8 4.8}}
}
set unit_cap 4.3
set units {2 1 2 0 2 1 2}
set unit_pitch 7.8

# TRANSMIT CORE
# The transmit arm with the trim bank: the switches stand flipped beside
# the line capacitor, their unit ends down on the band, and the seven units
# sit on the J bar under the series cell. Returns the right edge, the outer
# edge, the pins, the RF returns of the arm and the trim switches' returns
# as far as the band's vss line.
proc draw_txcore {cell} {
    global switches unit_cap units unit_pitch line_width cell_gap
    set arm [draw_arm $cell tx]
    set cells_y [band cells_y]

    # Switches
    set trims {}
    set x [dict get $arm right]
    set top [dict get $arm top]
    foreach {k sizes} $switches {
        set own [stack ${cell}_switch$k $sizes]
        load $cell
        set placed [put ${cell}_switch$k $x $cells_y v]
        set pins(s$k) [named_pins [moved_pins $own $placed] [list top m$k bottom vss \
            n1 m${k}_1 n2 m${k}_2 n3 m${k}_3 gate trim$k b1 p${k}_1 b2 p${k}_2 b3 p${k}_3 b4 p${k}_4 well d$k]]
        label_pins $pins(s$k)
        gate_to_track [pin_of $pins(s$k) trim$k] trim$k
        vss_to_line [pin_of $pins(s$k) vss]
        lassign [placed_box $placed] - - x2 y2
        set x [expr {$x2 + $cell_gap}]
        set top [expr {max($top, $y2)}]

        # The vss strap, now on top, meets the vss pin on metal 4
        lassign [pin_of [lsearch -all -inline -index 1 -exact $pins(s$k) metal4] vss] bx1 - bx2 by2
        lassign [pin_of $pins(s$k) vss] vx1 - vx2 vy2
        set link [list [expr {$y2 + 1.0}] [expr {$y2 + 2.5}]]
        area metal4 $bx1 $by2 $bx2 [lindex $link 1]
        area metal4 $bx1 {*}[lindex $link 0] [expr {$vx2 + 0.5}] [lindex $link 1]
        area metal3 $vx1 $vy2 $vx2 [lindex $link 1]
        area via3 [expr {$vx1 + 0.05}] [expr {[lindex $link 0] + 0.1}] [expr {$vx2 - 0.05}] [expr {[lindex $link 1] - 0.1}]

        # Return of the switch's foot, up its vss strap from m4, across the
        # link and down its vss pin to the band's vss line
        lassign [pin_of $pins(s$k) m${k}_3] - ny1 - ny2
        lassign [band vss] v1 v2
        set level [expr {([lindex $link 0] + [lindex $link 1]) / 2.0}]
        set drop [expr {($vx1 + $vx2) / 2.0}]
        lappend trims [dict create name switch$k x $drop path [list \
            [segment metal4 [expr {$level - ($ny1 + $ny2) / 2.0}] [expr {$bx2 - $bx1}]] \
            [segment metal4 [expr {abs($drop - ($bx1 + $bx2) / 2.0)}] [expr {[lindex $link 1] - [lindex $link 0]}]] \
            [segment metal3 [expr {$level - $v2}] [expr {$vx2 - $vx1}]]]]
    }
    set right $x
    set top [expr {$top + 2.5}]

    # Units
    # Seven identical units in one row, the same way round, each top plate
    # tabbed down to the J bar and each bottom plate's contact carried up
    # to its group's line on metal 3
    lassign [band j_bar] bar1 bar2
    set cap_y [band cap_y]
    lassign [pin_of [dict get $arm pins] j] jx1 - jx2 -
    set unit [generated sky130_fd_pr__cap_mim_m3_1 w $unit_cap l $unit_cap]
    load $cell
    set cx [expr {$jx2 + 3.0}]
    foreach group $units {
        place_flat $unit $cx $cap_y
        set ly [dict get [band m_lines] $group]
        set sx1 [expr {$cx + $unit_cap + 1.36}]
        set sx2 [expr {$cx + $unit_cap + 1.84}]
        area metal4 $sx1 [expr {$cap_y + $unit_cap - 1.0}] $sx2 [expr {$ly + $line_width}]
        area via3 $sx1 $ly $sx2 [expr {$ly + $line_width}]
        lappend reach($group) $sx1 $sx2
        area metal4 [expr {$cx + 1.0}] $bar1 [expr {$cx + $unit_cap - 0.7}] [expr {$cap_y + $unit_cap / 2.0}]
        set last [expr {$cx + $unit_cap - 0.7}]
        set cx [expr {$cx + $unit_pitch}]
    }
    area metal4 $jx1 $bar1 $last $bar2

    # Unit lines
    # Each switch's unit strap runs down across the control tracks to its line
    foreach {k sizes} $switches {
        lassign [pin_of $pins(s$k) m$k] x1 y1 x2 -
        set ly [dict get [band m_lines] $k]
        area metal4 $x1 $ly $x2 $y1
        area via3 $x1 $ly $x2 [expr {$ly + $line_width}]
        set ends [concat $reach($k) $x1 $x2]
        area metal3 [tcl::mathfunc::min {*}$ends] $ly [tcl::mathfunc::max {*}$ends] [expr {$ly + $line_width}]
        pin m$k metal3 $x1 $ly $x2 [expr {$ly + $line_width}]
    }

    # Band and outer edge
    set all [dict get $arm pins]
    foreach {k sizes} $switches {
        lappend all {*}$pins(s$k)
    }
    lappend all {*}[band_lines $all $right {ctx crx trim0 trim1 trim2}]
    lassign [outer_edge $all $top {t1 t2} $right [dict get $arm grounds] [dict get $arm doubled]] edge added returns
    return [dict create right $right top $edge pins [concat $all $added] returns $returns trims $trims]
}
