package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout stack4.tcl]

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

cleanupTests
