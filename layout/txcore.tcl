# SIZES
# Stack cells: width and fingers a device, gate and body resistor lengths,
# finger rows, side strap width on metal 3, top and bottom strap width on
# metal 4, and the width of metal 3 over the buses between the finger rows.
# The RF cells' metal 3 buses cut their wiring resistance about fourfold,
# and wider ones than 4 um would lie over more of the other terminal's
# strips. The trim switches have none, since their division capacitors
# lie over their upper devices.
# The shunt cell's 600 um devices lie in three rows of 40 fingers. Two rows
# of 60 widened the core to 286 um and left 3.42 ohm of wiring through the
# cell, against 266 um and 3.22 ohm (extraction with resistance).
set series {w 800 nf 160 lg 53 lb 53 rows 4 side 3.3 strap 10.0 bus 4.0}
set shunt {w 600 nf 120 lg 72 lb 72 rows 3 side 3.0 strap 10.0 bus 4.0}
# Trim switches in their order from J, the one unit's switch nearest, since
# its line's wiring is the largest share of its branch, each with the sides
# of its division capacitors across the first and second devices
set switches {
    0 {w 40 nf 8 lg 200 lb 200 rows 1 side 1.5 strap 4.0 division {3.3 2.3}}
    1 {w 80 nf 16 lg 200 lb 200 rows 1 side 1.5 strap 4.0 division {4.8 3.3}}
    2 {w 160 nf 32 lg 200 lb 200 rows 2 side 1.5 strap 4.0 division {6.8 4.8}}
}
set feed 107
# Island margin beyond each device and n-well ring around and between the
# islands, as the planned floorplan of the island junctions has them
set margin 0.8
set ring 2.0
# The line capacitor gives back at t2 what the wider shunt cell adds there
set line_cap 12.7
set unit_cap 4.3
set units {2 1 2 0 2 1 2}
set unit_pitch 7.8
set j_bar 3.0

source [file join [file dirname [info script]] stack4.tcl]

proc stack {cell sizes} {
    global feed margin ring
    set division {}
    set bus 0.0
    dict with sizes {
        return [draw_stack $cell $w $nf $lg $lb $rows $side $strap $feed $margin $ring $division $bus]
    }
}

proc cell_box {cell} {
    load $cell
    select top cell
    units internal
    set values [lmap v [box values] {expr {$v / 200.0}}]
    select clear
    return $values
}

proc pin_of {pins name} {
    foreach p $pins {
        if {[lindex $p 0] eq $name} {
            return [lrange $p 2 5]
        }
    }
    error "no pin $name"
}

proc shifted {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# CELLS
set pins(series) [stack txcore_series $series]
set pins(shunt) [stack txcore_shunt $shunt]
foreach {k sizes} $switches {
    set pins(s$k) [stack txcore_switch$k $sizes]
}
set names(series) {top j bottom t1 n1 s1 n2 s2 n3 s3 gate ctx b1 ps1 b2 ps2 b3 ps3 b4 ps4 well ds}
set names(shunt) {top t2 bottom vss n1 h1 n2 h2 n3 h3 gate crx b1 ph1 b2 ph2 b3 ph3 b4 ph4 well dh}
foreach {k sizes} $switches {
    set names(s$k) [list top m$k bottom vss n1 m${k}_1 n2 m${k}_2 n3 m${k}_3 gate trim$k \
        b1 p${k}_1 b2 p${k}_2 b3 p${k}_3 b4 p${k}_4 well d$k]
}

# PLACEMENT
# Cell tops line up at y = 0, the series cell first, then the trim
# switches, then the shunt cell.
load txcore
set order [list series txcore_series]
foreach {k sizes} $switches {
    lappend order s$k txcore_switch$k
}
lappend order shunt txcore_shunt
set x 0.0
set low 0.0
foreach {key cell} $order {
    lassign [cell_box $cell] x1 y1 x2 y2
    load txcore
    set dx($key) [expr {$x - $x1}]
    set dy($key) [expr {-$y2}]
    place_origin $cell $dx($key) $dy($key)
    label_pins $pins($key) $names($key) $dx($key) $dy($key)
    set x [expr {$x + $x2 - $x1 + 2.0}]
    set low [expr {min($low, $y1 + $dy($key))}]
}
set right $x

# SUPPLIES
# vss on metal 4 and vdd on metal 2 run under the cells. The series cell's
# bottom strap is t1 and passes both.
set vss_y [list [expr {$low - 6.0}] [expr {$low - 2.0}]]
set vdd_y [list [expr {$low - 8.5}] [expr {$low - 7.5}]]
set core_bottom [expr {$low - 10.0}]
lassign [shifted [pin_of $pins(series) bottom] $dx(series) $dy(series)] t1x1 - t1x2 t1y2
area metal4 $t1x1 $core_bottom $t1x2 $t1y2
pin t1 metal4 $t1x1 $core_bottom $t1x2 [expr {$core_bottom + 1.0}]
area metal4 [expr {$t1x2 + 3.0}] [lindex $vss_y 0] $right [lindex $vss_y 1]
pin vss metal4 [expr {$t1x2 + 3.0}] [lindex $vss_y 0] $right [lindex $vss_y 1]
set vdd_left $right
foreach {key cell} $order {
    lassign [shifted [pin_of $pins($key) vss] $dx($key) $dy($key)] x1 y1 x2 y2
    area metal3 $x1 [lindex $vss_y 0] $x2 $y2
    area via3 $x1 [lindex $vss_y 0] $x2 [lindex $vss_y 1]
    lassign [shifted [pin_of $pins($key) vdd] $dx($key) $dy($key)] x1 y1 x2 y2
    area metal2 $x1 [lindex $vdd_y 0] $x2 $y2
    set vdd_left [expr {min($vdd_left, $x1)}]
    if {$key ne "series"} {
        lassign [shifted [pin_of $pins($key) bottom] $dx($key) $dy($key)] x1 y1 x2 y2
        area metal4 $x1 [lindex $vss_y 0] $x2 $y2
    }
}
area metal2 $vdd_left [lindex $vdd_y 0] $right [lindex $vdd_y 1]
pin vdd metal2 $vdd_left [lindex $vdd_y 0] $right [lindex $vdd_y 1]

# J
# The series cell's top strap rises to the core's top edge. A narrower bar
# joins the unit capacitors' top plates to it.
set core_top 20.0
lassign [shifted [pin_of $pins(series) top] $dx(series) $dy(series)] jx1 - jx2 jy2
area metal4 $jx1 $jy2 $jx2 $core_top
pin j metal4 $jx1 [expr {$core_top - 1.0}] $jx2 $core_top

# TRIM BANK
# Seven identical units in one row, the same way round, each bottom plate
# brought down on metal 4 to its group's line on metal 3 above the switches.
# Each switch's top strap rises to its line.
set unit [generated sky130_fd_pr__cap_mim_m3_1 w $unit_cap l $unit_cap]
load txcore
set line_y {0 2.0 1 3.5 2 5.0}
set cap_y 8.0
set bar_y [list 15.0 [expr {15.0 + $j_bar}]]
set cx [expr {$jx2 + 3.0}]
foreach group $units {
    place $unit $cx $cap_y
    set ly [dict get $line_y $group]
    set sx1 [expr {$cx + $unit_cap + 1.36}]
    set sx2 [expr {$cx + $unit_cap + 1.84}]
    area metal4 $sx1 $ly $sx2 [expr {$cap_y + 1.0}]
    area via3 $sx1 $ly $sx2 [expr {$ly + 0.8}]
    lappend reach($group) $sx1 $sx2
    area metal4 [expr {$cx + 1.0}] [expr {$cap_y + $unit_cap / 2.0}] [expr {$cx + $unit_cap - 0.7}] [lindex $bar_y 0]
    set last [expr {$cx + $unit_cap - 0.7}]
    set cx [expr {$cx + $unit_pitch}]
}
area metal4 $jx1 [lindex $bar_y 0] $last [lindex $bar_y 1]
foreach {k sizes} $switches {
    lassign [shifted [pin_of $pins(s$k) top] $dx(s$k) $dy(s$k)] x1 - x2 y2
    if {$x1 < $cx + 1.0} {
        error "trim switch $k's top strap meets the unit capacitors' row"
    }
    set ly [dict get $line_y $k]
    area metal4 $x1 $y2 $x2 [expr {$ly + 0.8}]
    area via3 $x1 $ly $x2 [expr {$ly + 0.8}]
    set ends [concat $reach($k) $x1 $x2]
    area metal3 [tcl::mathfunc::min {*}$ends] $ly [tcl::mathfunc::max {*}$ends] [expr {$ly + 0.8}]
    pin m$k metal3 $x1 $ly $x2 [expr {$ly + 0.8}]
}

# T2
# The shunt cell's top strap rises to the core's top edge, the line
# capacitor beside it. The capacitor's bottom plate meets the shunt cell's
# vss line on metal 3.
lassign [shifted [pin_of $pins(shunt) top] $dx(shunt) $dy(shunt)] tx1 - tx2 ty2
area metal4 $tx1 $ty2 $tx2 $core_top
pin t2 metal4 $tx1 [expr {$core_top - 1.0}] $tx2 $core_top
set line [generated sky130_fd_pr__cap_mim_m3_1 w $line_cap l $line_cap]
load txcore
set lx [expr {$tx2 + 2.0}]
set ly 2.0
place $line $lx $ly
area metal4 $tx2 [expr {$ly + $line_cap / 2.0 - 1.0}] [expr {$lx + $line_cap / 2.0}] [expr {$ly + $line_cap / 2.0 + 1.0}]
lassign [shifted [pin_of $pins(shunt) vss] $dx(shunt) $dy(shunt)] vx1 vy1 vx2 vy2
area metal3 $vx1 $vy2 $vx2 [expr {$ly + 1.0}]
area metal3 [expr {$lx + 1.0}] $ly $vx2 [expr {$ly + 1.0}]

select top cell
units internal
set bbox [lmap v [box values] {expr {$v / 200.0}}]
puts "txcore bounding box [join $bbox { }] um"
file mkdir build/layout
gds write build/layout/txcore.gds
quit -noprompt
