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

test renamed-bare {plain capacitors dropped from every kept cell} -body {
    netlist::renamed [list [case core.spice]] txcore txcore_devices {other} 1
} -result ".subckt txcore_devices j t1 vss\nX0 j g t1 vss sky130_fd_pr__nfet_01v8 w=800 nf=160 l=0.15\n.ends txcore_devices"

test subcircuits-missing {a missing file fails} -body {
    error_code {netlist::subcircuits [case absent.spice]}
} -result {NETLIST MISSING}

test subcircuits-garbled {a .subckt without a name fails} -body {
    error_code {netlist::subcircuits [case noname.spice]}
} -result {NETLIST SYNTAX}

test renamed-missing {a cell that no file defines fails} -body {
    error_code {netlist::renamed [list [case leaf.sp]] top top_copy {}}
} -result {NETLIST CELL}

cleanupTests
