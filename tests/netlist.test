package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases netlist]
source [file join $root benches netlist.tcl]

proc case {name} {
    file join $::cases $name
}

proc error_code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return ok
}

proc near {expected actual} {
    expr {abs($expected - $actual) <= 1e-9 * abs($expected)}
}
customMatch relative near

# VALUES

test value-femto {femto suffix} -body {
    netlist::value 1.5f
} -match relative -result 1.5e-15

test value-pico {pico suffix} -body {
    netlist::value 2p
} -match relative -result 2e-12

test value-meg {meg is not milli} -body {
    list [netlist::value 1meg] [netlist::value 3m]
} -result {1000000.0 0.003}

test value-unit {a unit after the scale changes nothing} -body {
    netlist::value 4.7fF
} -match relative -result 4.7e-15

test value-plain {no suffix} -body {
    netlist::value -2.5e-3
} -match relative -result -2.5e-3

test value-garbled {a garbled number fails} -body {
    list [error_code {netlist::value abc}] [error_code {netlist::value 1..2f}] [error_code {netlist::value {}}]
} -result {{NETLIST NUMBER} {NETLIST NUMBER} {NETLIST NUMBER}}

# CAPACITANCE ON A NODE

test node-known {every capacitor on j in the cell and none elsewhere} -body {
    netlist::node_capacitance [case core.spice] txcore j
} -match relative -result [expr {1.5e-15 + 0.25e-15 + 0.2e-15}]

test node-other-node {a node without the capacitors of j} -body {
    netlist::node_capacitance [case core.spice] txcore t1
} -match relative -result [expr {0.25e-15 + 9e-15}]

test node-case {names are compared without case} -body {
    netlist::node_capacitance [case core.spice] TXCORE J
} -match relative -result [expr {1.5e-15 + 0.25e-15 + 0.2e-15}]

test node-none {a node with no capacitor gives zero} -body {
    netlist::node_capacitance [case core.spice] txcore g
} -result 0.0

test node-missing-file {a missing file fails} -body {
    error_code {netlist::node_capacitance [case absent.spice] txcore j}
} -result {NETLIST MISSING}

test node-missing-cell {a missing cell fails} -body {
    error_code {netlist::node_capacitance [case core.spice] rxarm j}
} -result {NETLIST CELL}

test node-garbled {a garbled value fails} -body {
    error_code {netlist::node_capacitance [case garbled.spice] txcore j}
} -result {NETLIST NUMBER}

test node-self {a capacitor from j to itself fails} -body {
    error_code {netlist::node_capacitance [case self.spice] txcore j}
} -result {NETLIST SYNTAX}

test node-no-value {a capacitor without a value fails} -body {
    error_code {netlist::node_capacitance [case novalue.spice] txcore j}
} -result {NETLIST SYNTAX}

# SUBCIRCUITS

test subcircuits-known {names in file order} -body {
    netlist::subcircuits [case core.spice]
} -result {other txcore}

test renamed-known {the cell renamed, includes dropped, a skipped cell left out} -body {
    netlist::renamed [list [case top.sp] [case leaf.sp]] top top_copy {leaf}
} -result ".subckt top_copy a b\nxleaf a b leaf\n.ends top_copy"

test renamed-kept {a cell not skipped is kept once} -body {
    netlist::renamed [list [case top.sp] [case leaf.sp] [case leaf.sp]] top top_copy {}
} -result ".subckt top_copy a b\nxleaf a b leaf\n.ends top_copy\n.subckt leaf a b\nr1 a b 1k\n.ends leaf"

test renamed-missing {a cell that no file defines fails} -body {
    error_code {netlist::renamed [list [case leaf.sp]] top top_copy {}}
} -result {NETLIST CELL}

cleanupTests
