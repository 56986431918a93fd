package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root layout network.tcl]

proc near {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch close [list near 1e-9]

# A network from a list of node, node, ohms and class shares
proc build {resistors} {
    set graph [dict create]
    foreach {a b ohms shares} $resistors {
        ::network::connect graph $a $b [::network::resistor $ohms $shares]
    }
    return $graph
}

proc ohms {graph a b} {
    expr {1.0 / [lindex [dict get $graph $a $b] 0]}
}

proc error_code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return ok
}

# ELIMINATION

test network-1.1 {a chain becomes one resistor with its classes in proportion} -body {
    set graph [build {a m 1.0 {1 0} m b 3.0 {0 1}}]
    ::network::eliminate graph {a b}
    list [ohms $graph a b] {*}[::network::shares [dict get $graph a b]] [dict size $graph]
} -match close -result {4.0 0.25 0.75 2}

test network-1.2 {a star of three becomes its mesh} -body {
    set graph [build {c a 1.0 {1} c b 2.0 {1} c d 4.0 {1}}]
    ::network::eliminate graph {a b d}
    # Mesh conductances g_i g_j / (g_a + g_b + g_d) with g = 1, 0.5, 0.25
    list [ohms $graph a b] [ohms $graph a d] [ohms $graph b d]
} -match close -result [list [expr {1.75 / 0.5}] [expr {1.75 / 0.25}] [expr {1.75 / 0.125}]]

test network-1.3 {kept nodes stay, and parallel resistors add up} -body {
    set graph [build {a b 2.0 {1} a b 2.0 {1} b c 1.0 {1}}]
    ::network::eliminate graph {a b c}
    list [ohms $graph a b] [ohms $graph b c]
} -match close -result {1.0 1.0}

test network-1.4 {a star of five goes, and its mesh joins every pair} -body {
    set graph [build {h a 1.0 {1} h b 1.0 {1} h c 1.0 {1} h d 1.0 {1} h e 1.0 {1}}]
    ::network::eliminate graph {a b c d e}
    list [dict exists $graph h] [dict size [dict get $graph a]] [ohms $graph a e]
} -match close -result {0 4 5.0}

test network-1.6 {chains go, and a node with three neighbours stays} -body {
    set graph [build {a m 1.0 {1} m h 1.0 {1} h b 1.0 {1} h c 1.0 {1}}]
    ::network::chains graph {a b c}
    list [lsort [dict keys $graph]] [ohms $graph a h]
} -result {{a b c h} 2.0}

# SOLVE

test network-2.1 {a divider, with the node outside the region at 0 V} -body {
    set graph [build {a b 1.0 {1} b g 3.0 {1}}]
    set voltages [::network::solve $graph {a b} {a {1.0}} 1]
    list [lindex [dict get $voltages a] 0] [lindex [dict get $voltages b] 0]
} -match close -result {4.0 3.0}

test network-2.2 {two columns solve at once} -body {
    set graph [build {a b 1.0 {1} b g 3.0 {1}}]
    set voltages [::network::solve $graph {a b} {a {1.0 0.0} b {0.0 2.0}} 2]
    concat [dict get $voltages a] [dict get $voltages b]
} -match close -result {4.0 6.0 3.0 6.0}

test network-2.3 {a region that reaches no outside node fails} -body {
    set graph [build {a b 1.0 {1}}]
    error_code {::network::solve $graph {a b} {a {1.0}} 1}
} -result {EXTRACT WIRING}

# CUT

test network-3.1 {one node parts a bus from the rest} -body {
    set graph [build {f1 n 1.0 {1} f2 n 1.0 {1} n a 1.0 {1} a L 1.0 {1} a x 1.0 {1}}]
    ::network::cut $graph {f1 f2} {L x}
} -result {n {f1 f2}}

test network-3.2 {a bus fed from both ends needs two nodes} -body {
    set graph [build {f b1 1.0 {1} f b2 1.0 {1} b1 L 1.0 {1} b2 L 1.0 {1}}]
    lindex [::network::cut $graph {f} {L}] 0
} -result {b1 b2}

test network-3.3 {more than the largest cut gives nothing} -body {
    set resistors {}
    for {set k 0} {$k < 10} {incr k} {
        lappend resistors f n$k 1.0 {1} n$k L 1.0 {1}
    }
    ::network::cut [build $resistors] {f} {L}
} -result {}

test network-3.4 {a source that is also a sink gives nothing} -body {
    ::network::cut [build {f L 1.0 {1}}] {f} {f}
} -result {}

# EQUAL SHARES

test network-4.1 {fingers behind their own resistors sit behind the sum of their squares' share} -body {
    # Each of two fingers draws half the current, through 1 and 3 ohm
    set graph [build {L a 2.0 {1 0} a f1 1.0 {0 1} a f2 3.0 {0 1}}]
    lassign [::network::aggregate graph {f1 f2} D {L}] r cut
    list $r [ohms $graph D a] {*}[::network::shares [dict get $graph D a]]
} -match close -result {1.0 1.0 0.0 1.0}

test network-4.1a {the fingers' region goes and the device sits on its cut} -body {
    set graph [build {L a 2.0 {1 0} a f1 1.0 {0 1} a f2 3.0 {0 1}}]
    lassign [::network::aggregate graph {f1 f2} D {L}] r cut
    list $cut [lsort [dict keys $graph]]
} -result {a {D L a}}

test network-4.2 {a finger counted twice draws twice the share} -body {
    set graph [build {L a 1.0 {1} a f1 1.0 {1} a f2 1.0 {1}}]
    lindex [::network::aggregate graph {f1 f1 f2} D {L}] 0
} -match close -result [expr {(4.0 + 1.0) / 9.0}]

test network-4.3 {a finger between two cut nodes keeps the network that it was} -body {
    set graph [build {L b1 1.0 {1} L b2 1.0 {1} b1 f 1.0 {1} f b2 1.0 {1}}]
    ::network::aggregate graph {f} D {L}
    ::network::eliminate graph {L D}
    ohms $graph L D
} -match close -result 1.0

test network-4.4 {fingers with nowhere to go fail} -body {
    set graph [build {f1 f2 1.0 {1} L x 1.0 {1}}]
    error_code {::network::aggregate graph {f1 f2} D {L}}
} -result {EXTRACT WIRING}

test network-4.5 {a resistor of no ohms fails} -body {
    error_code {::network::resistor 0.0 {1}}
} -result {EXTRACT WIRING}

cleanupTests
