package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout stack4.tcl]
source [file join $root layout arm.tcl]

# Paint is recorded instead of drawn, so the geometry runs without Magic
proc area {layer x1 y1 x2 y2} {
    lappend ::painted [list $layer $x1 $y1 $x2 $y2]
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach e [concat {*}$expected] a [concat {*}$actual] {
        if {abs($e - $a) > 1e-6 * max(1.0, abs($e))} {
            return 0
        }
    }
    return 1
}
customMatch near near

# Lists compared as lists, whatever their layout
proc same_list {expected actual} {
    expr {[lrange $expected 0 end] eq [lrange $actual 0 end]}
}
customMatch list same_list

# Smallest distance between two rectangles, negative where they overlap
proc gap {a b} {
    lassign $a - ax1 ay1 ax2 ay2
    lassign $b - bx1 by1 bx2 by2
    expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}
}

# Routes the lines and returns the closest approach between metal of
# different lines, each line painting three rectangles
proc closest {lines} {
    set ::painted {}
    river $lines 1.0 0.7 1
    set closest 1e9
    set count [llength $::painted]
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            if {$i / 3 != $j / 3} {
                set closest [expr {min($closest, [gap [lindex $::painted $i] [lindex $::painted $j]])}]
            }
        }
    }
    return $closest
}

proc jogs {lines} {
    set ::painted {}
    river $lines 1.0 0.7 1
    set result {}
    foreach {up across down} $::painted {
        lappend result [expr {([lindex $across 2] + [lindex $across 4]) / 2.0}]
    }
    return $result
}

# RESISTORS

test segments-short {a 53 um resistor is two segments} -body {
    resistor_segments 53
} -result 2

test segments-long {a 200 um resistor is eight segments} -body {
    resistor_segments 200
} -result 8

test segment-drawn {each segment is drawn long enough that sign-off extracts 53 um} -body {
    set l [resistor_segment 53]
    list $l [expr {2 * $l - 4.29 + 0.13 * 2}]
} -result {28.52 53.01}

test segment-long {segments of a 200 um resistor} -body {
    resistor_segment 200
} -match near -result 25.41

test size-short {a two-segment snake is 2.31 um wide} -body {
    resistor_size 53
} -match near -result {2.31 29.65}

test segments-garbled {a length that is not a number fails} -body {
    resistor_segments fifty
} -returnCodes error -match glob -result *

# ROUTING

test river-levels {the outermost line of each direction jogs nearest the islands} -body {
    jogs {{0.0 5.0 0.0 10.0} {1.0 6.0 0.0 10.0} {10.0 7.0 0.0 10.0} {11.0 8.0 0.0 10.0}}
} -match near -result {1.7 1.0 1.0 1.7}

test river-order {the input order changes nothing} -body {
    set forward [jogs {{0.0 5.0 0.0 10.0} {1.0 6.0 0.0 10.0} {10.0 7.0 0.0 10.0}}]
    set backward [jogs {{10.0 7.0 0.0 10.0} {1.0 6.0 0.0 10.0} {0.0 5.0 0.0 10.0}}]
    list $forward [lreverse $backward]
} -match near -result {{1.7 1.0 1.0} {1.7 1.0 1.0}}

test river-clear {lines running both ways keep metal 1 spacing} -body {
    expr {[closest {{0.0 5.0 0.0 10.0} {1.0 6.0 0.0 10.0} {10.0 7.0 0.0 10.0} {11.0 8.0 0.0 10.0}}] >= 0.14}
} -result 1

test river-straight {a line with no jog keeps clear of its neighbours} -body {
    expr {[closest {{0.0 -3.0 0.0 10.0} {2.0 2.0 0.0 10.0} {4.0 7.0 0.0 10.0}}] >= 0.14}
} -result 1

# STACK CELL

test stack-rows {fingers that do not fill the rows fail} -body {
    draw_stack bad 500 100 86 86 3 3.0 10.0 107
} -returnCodes error -result {stack bad: 100 fingers do not split into 3 rows}

test stack-fingers {fingers other than 5 um fail} -body {
    draw_stack bad 800 100 53 53 4 3.0 10.0 107
} -returnCodes error -result {stack bad: fingers must be 5 um wide, not 8.0 um}

test stack-margin {an island margin too small for the tap ring fails} -body {
    draw_stack bad 800 160 53 53 4 3.0 10.0 107 0.5 3.0
} -returnCodes error -result {stack bad: island margin 0.5 um or n-well ring 3.0 um too small}

test stack-ring {an n-well ring too small for its tap fails} -body {
    draw_stack bad 800 160 53 53 4 3.0 10.0 107 1.0 1.5
} -returnCodes error -result {stack bad: island margin 1.0 um or n-well ring 1.5 um too small}

test stack-side {side straps wider than the gap between islands fail} -body {
    draw_stack bad 800 160 53 53 4 5.0 10.0 107 1.0 3.0
} -returnCodes error -result {stack bad: side straps of 5.0 um do not fit between the islands}

# DIVISION CAPACITORS
# The upper devices of a trim switch as the core draws them, with a margin of
# 0.8 um, a ring of 2.0 um and side straps of 1.5 um. Placing is recorded
# like paint.

proc generated {device args} {
    return $device
}

proc place {cell x y {orient 0}} {
    return $cell
}

proc place_flat {cell x y {orient 0}} {
    return $cell
}

proc upper_devices {fingers rows} {
    set ::painted {}
    set width [expr {$fingers * 0.48 + 0.29 + 1.6}]
    set y [expr {4.0 + $rows * 6.09 - 0.21 + 1.6 + 0.8}]
    list [draw_device 2.8 $y $fingers $rows left left 1.5 up 0.8] \
        [draw_device [expr {4.0 + $width + 0.8}] $y $fingers $rows left right 1.5 up 0.8]
}

proc flat {nested} {
    concat {*}[concat {*}$nested]
}

test division-switch0 {switch 0's capacitors over its upper devices and their links} -body {
    flat [division_capacitors {*}[upper_devices 8 1] {3.3 2.3}]
} -match near -result {4.04 13.57 7.34 16.87 12.155 14.07 14.455 16.37
    2.2 14.72 4.735 15.72 8.5 14.72 12.85 15.72}

test division-switch2 {switch 2's capacitors keep clear of the via 2 in n1's strap} -body {
    flat [division_capacitors {*}[upper_devices 16 2] {6.8 4.8}]
} -match near -result {4.04 20.955 10.84 27.755 17.335 21.955 22.135 26.755
    2.2 23.855 4.735 24.855 12.0 23.855 18.03 24.855}

test division-swapped {switch 0's sizes in the other order do not fit} -body {
    division_capacitors {*}[upper_devices 8 1] {2.3 3.3}
} -returnCodes error -result {division capacitors: 3.3 um does not fit over m2}

test division-via {a capacitor over n1's strap that meets its via 2 fails} -body {
    division_capacitors {*}[upper_devices 16 2] {7.3 4.8}
} -returnCodes error -result {division capacitors: 7.3 um over m1 meets its b strap's via 2}

test division-one {one size fails} -body {
    division_capacitors {*}[upper_devices 8 1] {3.3}
} -returnCodes error -result {division capacitors: two sizes needed, not "3.3"}

test division-garbled {a size that is not a number fails} -body {
    division_capacitors {*}[upper_devices 8 1] {3.3 big}
} -returnCodes error -result {division capacitors: big is not a size of 2 to 30 um}

# TURNED SHUNT CELL
# A child of 10 by 5 um with its lower left corner at the origin, turned a
# quarter clockwise onto 100 200, as Magic placed it with orientation 90

set quarter {box {0.0 0.0 10.0 5.0} x 100.0 y 200.0 orient 90}

test turned-corner {the child's upper left corner lands on the upper right} -body {
    turned {0.0 4.0 1.0 5.0} $quarter
} -match near -result {104.0 209.0 105.0 210.0}

test turned-box {the turned box keeps its lower left corner on the place} -body {
    turned_box $quarter
} -match near -result {100.0 200.0 105.0 210.0}

set shunt_pins {
    {n1 metal3 51.7 20.0 70.7 30.0}
    {n3 metal3 30.1 20.0 49.1 30.0}
    {top metal4 99.5 40.0 100.5 50.0}
    {bottom metal4 0.3 40.0 1.3 50.0}
    {gate metal2 20.8 2.0 80.0 2.6}
    {vss metal3 21.9 0.0 78.9 1.0}
    {vdd metal2 0.4 51.4 100.5 52.0}
    {b1 metal1 43.6 45.0 43.9 45.3}
}

test turned-straps {each strap keeps its part over its device, and the lines their ends} -body {
    turned_shunt_pins $shunt_pins
} -match list -result {
    {n1 metal3 51.7 20.0 70.7 30.0}
    {n3 metal3 30.1 20.0 49.1 30.0}
    {top metal4 51.7 40.0 70.7 50.0}
    {bottom metal4 30.1 40.0 49.1 50.0}
    {gate metal2 79.4 2.0 80.0 2.6}
    {vss metal3 77.9 0.0 78.9 1.0}
    {vdd metal2 0.4 51.4 1.0 52.0}
    {b1 metal1 43.6 45.0 43.9 45.3}
}

test turned-missing {a shunt cell without n3 fails} -body {
    turned_shunt_pins [lrange $shunt_pins 0 0]
} -returnCodes error -result {no pin n3}

# RF RETURNS

test return-shunt {the vss strap's return rises from its via 3 row to the edge} -body {
    return_pin {name shunt x1 80.0 x2 99.0 y 120.0 start 121.5 lead {}} 141.17
} -result {name shunt layer metal5 rect {80.0 140.17 99.0 141.17} path {{metal4+metal5 19.67 19.0}}}

test return-cap {the capacitor's return keeps its way across the plate ahead of the riser} -body {
    dict get [return_pin {name cap x1 167.1 x2 170.1 y 134.9 start 141.45 lead {{metal3 7.75 12.7}}} 157.5] path
} -result {{metal3 7.75 12.7} {metal4+metal5 16.05 3.0}}

test return-above {a riser that starts above the edge fails} -body {
    return_pin {name cap x1 167.1 x2 170.1 y 134.9 start 160.0 lead {}} 157.5
} -returnCodes error -result {return cap: riser from 160.0 to 157.5 um, 167.1 to 170.1 um wide}

test return-garbled {a return without its start fails} -body {
    return_pin {name cap x1 167.1 x2 170.1 y 134.9 lead {}} 157.5
} -returnCodes error -match glob -result {can't read "start"*}

test segment-rounded {a path's length and width are given to the nanometre} -body {
    segment metal3 7.750000000004 12.6999999
} -result {metal3 7.75 12.7}

cleanupTests
