package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches grounds.tcl]
set cases [file join $here cases ground]

# HELPERS

proc picohenries {henries} {
    format %.3f [expr {$henries * 1e12}]
}

proc error_code {script} {
    catch {uplevel 1 $script} message options
    lrange [dict get $options -errorcode] 0 1
}

set metals [grounds::read_metals [file join $cases heights.tech]]

# A falling isolation, 30 dB at zero and 25 dB at 50, that counts its calls
set calls 0
proc falling {value} {
    incr ::calls
    expr {30.0 - $value / 10.0}
}

# STRAP INDUCTANCE
# 100 um of a 4 um strap 1 um thick: 0.2 pH/um * 100 um * (ln 40 + 1/2 + 5/300)

test strap-known {partial self-inductance of a straight bar} -body {
    picohenries [grounds::strap_inductance 100.0 4.0 1.0]
} -result 84.111

test strap-longer {twice the length gives more than twice the inductance} -body {
    expr {[grounds::strap_inductance 200.0 4.0 1.0] > 2 * [grounds::strap_inductance 100.0 4.0 1.0]}
} -result 1

test strap-zero-width {a strap without width fails} -body {
    error_code {grounds::strap_inductance 100.0 0 1.0}
} -result {GROUNDS GARBLED}

test strap-negative-length {a negative length fails} -body {
    error_code {grounds::strap_inductance -10.0 4.0 1.0}
} -result {GROUNDS GARBLED}

# METALS

test metals-known {bottom and thickness of each metal} -body {
    dict get $metals metal4
} -result {4.5 1.0}

test metals-fill-left-out {fill layers do not count as metals} -body {
    lsort [dict keys $metals]
} -result {metal3 metal4 metal5}

test thickness-joined {joined metals span from the lower bottom to the upper top} -body {
    grounds::thickness $metals metal4+metal5
} -result 3.5

test thickness-joined-order {the order of joined metals does not matter} -body {
    grounds::thickness $metals metal5+metal4
} -result 3.5

test thickness-unknown {a layer without a height fails} -body {
    error_code {grounds::thickness $metals metal2}
} -result {GROUNDS LAYER}

test metals-none {a technology file without heights fails} -body {
    error_code {grounds::read_metals [file join $cases no_heights.tech]}
} -result {GROUNDS GARBLED}

test metals-missing {a missing technology file fails} -body {
    error_code {grounds::read_metals [file join $cases nokit.tech]}
} -result {GROUNDS MISSING}

# PIN LIST AND ESTIMATES

set pins [grounds::read_pins [file join $cases pins.txt]]

test pins-names {pins in their listed order} -body {
    lmap pin $pins {dict get $pin name}
} -result {vss_edge vss_shunt vss_cap}

test path-known {a path's segments add, each at its own metal} -body {
    set long [lindex [dict get [lindex $pins 0] returns] 1]
    picohenries [grounds::path_inductance $metals [dict get $long path]]
} -result 107.231

test estimate-joined-metals {a strap on metal 4 and 5 takes both metals' thickness} -body {
    picohenries [dict get [grounds::pin_estimate $metals [lindex $pins 1]] henries]
} -result 7.245

test estimate-worst-last {the longest return sets the pin's estimate when it is listed last} -body {
    set estimate [grounds::pin_estimate $metals [lindex $pins 0]]
    list [dict get $estimate return] [picohenries [dict get $estimate henries]]
} -result {long 107.231}

test estimate-worst-first {the longest return sets the pin's estimate when it is listed first} -body {
    set pin [lindex $pins 0]
    dict set pin returns [lreverse [dict get $pin returns]]
    set estimate [grounds::pin_estimate $metals $pin]
    list [dict get $estimate return] [picohenries [dict get $estimate henries]]
} -result {long 107.231}

test pins-missing {a missing pin list fails} -body {
    error_code {grounds::read_pins [file join $cases nopins.txt]}
} -result {GROUNDS MISSING}

foreach {name what} {
    number "a garbled length"
    zero_width "a segment without width"
    no_returns "a pin without returns"
    no_path "a return without a path"
    short_segment "a segment without its width"
    twice "a pin listed twice"
    unbalanced "a line that is no dict"
    empty "a file without pins"
} {
    test pins-bad-$name "$what fails" -body {
        error_code {grounds::read_pins [file join $cases bad $name.txt]}
    } -result {GROUNDS GARBLED}
}

# PORTS

set schematic [grounds::subckt_ports [file join $cases schematic.sp] core]
set pinned [grounds::subckt_ports [file join $cases pinned.spice] core]

test ports-continued {ports on continuation lines} -body {
    list $schematic $pinned
} -result {{j t1 vdd vss b1 b2} {j t1 vdd vss b1 b2 vss_shunt vss_cap}}

test ports-no-cell {a file without the cell fails} -body {
    error_code {grounds::subckt_ports [file join $cases schematic.sp] urbswt}
} -result {GROUNDS CELL}

test pin-ports-known {the first pin is the vss port, the others their own} -body {
    grounds::pin_ports $pins $schematic $pinned
} -result {vss_edge vss vss_shunt vss_shunt vss_cap vss_cap}

test pin-ports-missing {a pin without a port fails} -body {
    error_code {grounds::pin_ports $pins $schematic [grounds::subckt_ports [file join $cases pinned_missing.spice] core]}
} -result {GROUNDS PORTS}

test pin-ports-other {a port that the pin list lacks fails} -body {
    error_code {grounds::pin_ports $pins $schematic [grounds::subckt_ports [file join $cases pinned_other.spice] core]}
} -result {GROUNDS PORTS}

test pin-ports-reordered {schematic ports out of order fail} -body {
    error_code {grounds::pin_ports $pins $schematic [grounds::subckt_ports [file join $cases pinned_reordered.spice] core]}
} -result {GROUNDS PORTS}

test same-core {the pinned core keeps the configured core's devices and capacitors} -body {
    grounds::check_same [file join $cases configured.spice] [file join $cases pinned_same.spice] core
} -result 2

test same-core-stale {a pinned core with another device fails} -body {
    error_code {grounds::check_same [file join $cases configured.spice] [file join $cases pinned_stale.spice] core}
} -result {GROUNDS STALE}

test same-core-stale-reversed {the check fails in the other order too} -body {
    error_code {grounds::check_same [file join $cases pinned_stale.spice] [file join $cases configured.spice] core}
} -result {GROUNDS STALE}

test same-core-no-cell {a netlist without the core fails} -body {
    error_code {grounds::check_same [file join $cases top.sp] [file join $cases pinned_same.spice] core}
} -result {GROUNDS CELL}

test same-core-missing {a missing netlist fails} -body {
    error_code {grounds::check_same [file join $cases nocore.spice] [file join $cases pinned_same.spice] core}
} -result {NETLIST MISSING}

# TOP LEVEL

set mapping [grounds::pin_ports $pins $schematic $pinned]
set chains [dict create \
    vss_edge {{l 1e-10 "estimate"} {l 0 "added"} {r 0.5 "added"}} \
    vss_cap {{l 0 "estimate"} {r 0 "added"}}]
set top [split [grounds::top_level [file join $cases top.sp] $schematic $pinned $mapping $chains] \n]

test top-core {the core's vss on its pin and each other pin on its own node or on vss} -body {
    lsearch -inline -regexp $top {^xcore }
} -result {xcore j t1 vdd pin_vss_edge b1 b2 vss vss core}

test top-chain {a pin's elements in series to vss, zero ones left out} -body {
    lsearch -all -inline -regexp $top {^[lr]vss}
} -result {{lvss_edge_1 pin_vss_edge pin_vss_edge_1 1e-10} {rvss_edge_2 pin_vss_edge_1 vss 0.5}}

test top-renamed {the top level is renamed and keeps its parameters} -body {
    list [lindex $top 0] [lindex $top end]
} -result {{.subckt urbswt_ground ant tx vdd vss lscale=1} {.ends urbswt_ground}}

test top-ideal {without chains every pin is tied to vss} -body {
    set ideal [split [grounds::top_level [file join $cases top.sp] $schematic $pinned $mapping {}] \n]
    lsearch -inline -regexp $ideal {^xcore }
} -result {xcore j t1 vdd vss b1 b2 vss vss core}

test top-two-cores {a top level with two cores fails} -body {
    error_code {grounds::top_level [file join $cases top_two_cores.sp] $schematic $pinned $mapping {}}
} -result {GROUNDS TOP}

test top-short-core {a core instance with too few nodes fails} -body {
    error_code {grounds::top_level [file join $cases top_short_core.sp] $schematic $pinned $mapping {}}
} -result {GROUNDS TOP}

test top-missing {a missing top level fails} -body {
    error_code {grounds::top_level [file join $cases notop.sp] $schematic $pinned $mapping {}}
} -result {NETLIST MISSING}

# SEARCH
# Bisection from the bracket [20, 100] to a step of 1 ends on 50 after seven
# runs: 60, 40, 50, 55, 52.5, 51.25 and 50.625.

test largest-known {the largest value that keeps the floor} -body {
    set calls 0
    set result [grounds::largest falling 25.0 {{0 30.0} {20 28.0} {100 20.0}} 1.0]
    list [dict get $result value] [dict get $result failing] $calls
} -result {50.0 50.625 7}

test largest-known-reversed {known values given in the other order} -body {
    set calls 0
    set result [grounds::largest falling 25.0 {{100 20.0} {20 28.0} {0 30.0}} 1.0]
    list [dict get $result value] [dict get $result failing] $calls
} -result {50.0 50.625 7}

test largest-first-failure {the first known failure bounds the search} -body {
    set result [grounds::largest falling 25.0 {{0 30.0} {20 24.0} {100 26.0}} 1.0]
    expr {[dict get $result value] < 20}
} -result 1

test largest-doubling {past the known values the search doubles} -body {
    set calls 0
    set result [grounds::largest falling 25.0 {{0 30.0} {20 28.0}} 1.0]
    list [dict get $result value] [lrange [dict get $result measured] 0 1]
} -result {50.0 {{40.0 26.0} {80.0 22.0}}}

test largest-below-floor {a floor missed at the smallest value fails} -body {
    error_code {grounds::largest falling 31.0 {{0 30.0} {20 28.0}} 1.0}
} -result {GROUNDS FLOOR}

test largest-no-ceiling {a floor still met after every doubling fails} -body {
    error_code {grounds::largest falling 0.0 {{0 30.0} {20 28.0}} 1.0 2}
} -result {GROUNDS CEILING}

test largest-no-values {a search without known values fails} -body {
    error_code {grounds::largest falling 25.0 {} 1.0}
} -result {GROUNDS GARBLED}

test largest-bad-step {a search without a positive step fails} -body {
    error_code {grounds::largest falling 25.0 {{0 30.0} {100 20.0}} 0}
} -result {GROUNDS GARBLED}

test largest-garbled-known {a garbled known value fails} -body {
    catch {grounds::largest falling 25.0 {{0 30.0} {x 20.0}} 1.0}
} -result 1

# LIMITS
# The bench's limits round down to the search step.

source [file join $root benches ground.tcl]

test rounded-down {a limit between steps rounds down} -body {
    list [format %.3f [expr {[ground::rounded 271.875e-12 1e-12] * 1e12}]] \
        [format %.3f [ground::rounded 6.921875 0.01]]
} -result {271.000 6.920}

test rounded-on-step {a limit on a step stays} -body {
    list [format %.3f [expr {[ground::rounded 50e-12 1e-12] * 1e12}]] [format %.3f [ground::rounded 0.07 0.01]]
} -result {50.000 0.070}

cleanupTests
