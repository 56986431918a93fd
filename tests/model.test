package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches model.tcl]
set cases [file join $here cases model]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch

# HELPERS

proc case {args} {
    file join $::cases {*}$args
}

# Element by element, numbers within a relative tolerance, zero within 1e-9,
# and anything else equal
proc relative {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {[llength $want] > 1 || [llength $have] > 1} {
            if {![relative $tolerance $want $have]} {
                return 0
            }
        } elseif {[string is double -strict $want] && [string is double -strict $have]} {
            if {$want == 0.0 ? abs($have) > 1e-9 : abs($want - $have) > $tolerance * abs($want)} {
                return 0
            }
        } elseif {$want ne $have} {
            return 0
        }
    }
    return 1
}
customMatch close [list relative 1e-6]

proc round {value} {
    format %.4f $value
}

# Currents that ngspice would give for the copies of a network of ports
# driven at each port in drives. Each element is a list of G and C, a load
# named load_PORT and any other named KIND_A_B between ports A and B.
proc network_currents {block ports elements omega drives} {
    set y [dict map {name element} $elements {
        lassign $element g capacitance
        list $g [expr {$omega * $capacitance}]
    }]
    set matrix {}
    foreach a $ports {
        set row {}
        foreach b $ports {
            lappend row {0.0 0.0}
        }
        lappend matrix $row
    }
    dict for {name value} $y {
        set parts [split $name _]
        if {[lindex $parts 0] eq "load"} {
            set i [lsearch -exact $ports [lindex $parts 1]]
            lset matrix $i $i [admittance::Add [lindex $matrix $i $i] $value]
            continue
        }
        set i [lsearch -exact $ports [lindex $parts 1]]
        set k [lsearch -exact $ports [lindex $parts 2]]
        lset matrix $i $i [admittance::Add [lindex $matrix $i $i] $value]
        lset matrix $k $k [admittance::Add [lindex $matrix $k $k] $value]
        lset matrix $i $k [admittance::Subtract [lindex $matrix $i $k] $value]
        lset matrix $k $i [admittance::Subtract [lindex $matrix $k $i] $value]
    }
    set vectors [dict create]
    foreach port $ports row $matrix {
        foreach drive $ports value $row {
            if {$drive in $drives} {
                dict set vectors v${block}_${drive}_$port [admittance::Negate $value]
            }
        }
    }
    return $vectors
}

# Known elements of a five-port, all distinct so that a swap shows
set five_port {
    series_j_t1 {0.25 100e-15} series_j_r1 {0.2 90e-15}
    load_j {1e-4 240e-15} load_t1 {0.0 120e-15} load_t2 {0.16666666667 500e-15}
    load_r1 {0.0 130e-15} load_r2 {0.125 480e-15}
    coupling_j_t2 {0.0 3e-15} coupling_j_r2 {0.0 4e-15} coupling_t1_t2 {0.0 5e-15}
    coupling_t1_r1 {0.0 2e-15} coupling_t1_r2 {2e-6 1e-15} coupling_t2_r1 {0.0 6e-15}
    coupling_t2_r2 {0.0 7e-15} coupling_r1_r2 {0.0 8e-15}
}

set omega [expr {2 * acos(-1) * 2.4e9}]

# WRDATA

test vectors-known {complex vectors by name, without #branch} -body {
    admittance::read_vectors [case vectors good.txt]
} -match close -result {frequency 2.4e9 vectors {va {-0.02 -0.0150796447} vb {0.0 0.0150796447}}}

foreach {name file message} {
    missing none.txt {*no such file*}
    empty empty.txt {*no data*}
    header header_only.txt {*0 rows, need one*}
    garbled garbled.txt {*"-1.5079x447e-02" is not a number*}
    truncated truncated.txt {*4 values, need 5*}
    unpaired unpaired.txt {*column va#branch is not followed by its imaginary part*}
    rows two_rows.txt {*2 rows, need one*}
} {
    test vectors-$name "a $name wrdata file fails" -body [list admittance::read_vectors [case vectors $file]] \
        -returnCodes error -match glob -result $message
}

test vectors-absent {a source that was not written fails} -body {
    admittance::driven [admittance::read_vectors [case vectors good.txt]] vc
} -returnCodes error -match glob -result {*no current of source vc*}

# ADMITTANCES

test driven-sign {a source's admittance is minus its current} -body {
    admittance::driven [admittance::read_vectors [case vectors good.txt]] va
} -match close -result {0.02 0.0150796447}

test network-known {a network of known elements decomposes back to them} -body {
    set ports {j t1 t2 r1 r2}
    set data [dict create vectors [network_currents all_on $ports $five_port $omega $ports]]
    set network [admittance::network [admittance::matrix $data all_on $ports] $omega $ports {{j t1} {r1 j}}]
    lmap name [dict keys $five_port] {dict values [dict get $network $name]}
} -match close -result [dict values $five_port]

test network-names {series pairs and couplings named in the order of the ports} -body {
    set ports {j t1 t2 r1 r2}
    set data [dict create vectors [network_currents all_on $ports $five_port $omega $ports]]
    lsort [dict keys [admittance::network [admittance::matrix $data all_on $ports] $omega $ports {{t1 j} {j r1}}]]
} -result [lsort [dict keys $five_port]]

test network-ngspice {the same network simulated by ngspice, read from its file} -setup {
    file copy -force [case network.sp] $scratch
} -body {
    exec sh -c "cd '$scratch' && ngspice -b network.sp > network.log 2>&1"
    set ports {j t1 t2 r1 r2}
    set data [admittance::read_vectors [file join $scratch network.txt]]
    set network [admittance::network [admittance::matrix $data all_on $ports] $omega $ports {{j t1} {j r1}}]
    list [dict get $data frequency] {*}[lmap name [dict keys $five_port] {dict values [dict get $network $name]}]
} -match close -result [list 2.4e9 {*}[dict values $five_port]]

test network-load {a port's load is the column's sum from its one driven copy} -body {
    set ports {j t1 t2 r1 r2}
    set data [dict create vectors [network_currents code1 $ports $five_port $omega j]]
    admittance::element [admittance::load $data code1 j $ports] $omega
} -match close -result {g 1e-4 c 240e-15}

test network-size {a matrix that is not square fails} -body {
    admittance::network {{{1 0} {0 0}} {{0 0} {1 0}}} $omega {j t1 t2} {}
} -returnCodes error -match glob -result {*3 by 3 matrix*}

test network-row {a short row fails} -body {
    admittance::network {{{1 0} {0 0}} {{0 0}}} $omega {j t1} {}
} -returnCodes error -match glob -result {*2 by 2 matrix*}

test network-pair {a series pair that is not two of the ports fails} -body {
    admittance::network {{{1 0} {0 0}} {{0 0} {1 0}}} $omega {j t1} {{j r1}}
} -returnCodes error -match glob -result {*series pair "j r1" is not two of the ports*}

test inductor-ngspice {1.5 nH at Q of 12 at 5 GHz, simulated} -setup {
    file copy -force [case network.sp] $scratch
} -body {
    exec sh -c "cd '$scratch' && ngspice -b network.sp > network.log 2>&1"
    set data [admittance::read_vectors [file join $scratch network.txt]]
    set inductor [admittance::inductor [admittance::driven $data vl_tx1] $omega 5e9]
    list [dict get $inductor l] [dict get $inductor r] [dict get $inductor q]
} -match close -result {1.5e-9 3.92699081698724 12.0}

test inductor-capacitive {a capacitive admittance is no inductor} -body {
    admittance::inductor {0.01 0.02} $omega 5e9
} -returnCodes error -match glob -result {*not a lossy inductor*}

# PARAMETERS OF THE BENCH

# The core's elements with every control high and with every control low.
# J's load with both lines high is the base, both steps and 1e-5 S beside
# 25 fF more.
set core_on {
    series_j_t1 {0.095 31e-15} series_j_r1 {0.096 29e-15}
    load_j {1.4e-4 330e-15} load_t1 {5e-5 96e-15} load_t2 {0.102 490e-15}
    load_r1 {4.8e-5 94e-15} load_r2 {0.097 488e-15}
    coupling_j_t2 {0.0 1e-15} coupling_j_r2 {0.0 2e-15} coupling_t1_t2 {0.0 3e-15}
    coupling_t1_r1 {0.0 4e-15} coupling_t1_r2 {0.0 5e-15} coupling_t2_r1 {0.0 6e-15}
    coupling_t2_r2 {0.0 7e-15} coupling_r1_r2 {1e-6 8e-15}
}
set core_off {
    series_j_t1 {-8e-6 68e-15} series_j_r1 {-7e-6 67e-15}
    load_j {8e-5 300e-15} load_t1 {3.3e-5 82e-15} load_t2 {3.1e-5 520e-15}
    load_r1 {3.4e-5 81e-15} load_r2 {3.2e-5 519e-15}
    coupling_j_t2 {0.0 11e-15} coupling_j_r2 {0.0 12e-15} coupling_t1_t2 {0.0 13e-15}
    coupling_t1_r1 {0.0 14e-15} coupling_t1_r2 {0.0 15e-15} coupling_t2_r1 {0.0 16e-15}
    coupling_t2_r2 {0.0 17e-15} coupling_r1_r2 {2e-6 18e-15}
}

# Top level with the five inductors and its loads, and ngspice currents of
# every copy from the known elements. Each copy driven at J alone is the
# all-off core with J's load moved by its step.
proc known_data {} {
    global omega core_on core_off
    set top [admittance::subcircuit [case top switch.sp] urbswt]
    dict set top inductors [admittance::inductors [dict get $top elements]]
    dict set top loads [admittance::loads [dict get $top elements]]
    set ports {j t1 t2 r1 r2}
    set vectors [network_currents all_on $ports $core_on $omega $ports]
    set vectors [dict merge $vectors [network_currents all_off $ports $core_off $omega $ports]]
    foreach {block step} {ctx_on {2e-5 -6e-15} crx_on {3e-5 11e-15} code1 {1e-5 20e-15} code2 {2e-5 40e-15} code4 {4e-5 80e-15}} {
        set elements [dict replace $core_off load_j [lmap base [dict get $core_off load_j] value $step {expr {$base + $value}}]]
        set vectors [dict merge $vectors [network_currents $block $ports $elements $omega j]]
    }
    foreach {name inductance} {l_ant 0.75e-9 l_tx1 1.5e-9 l_tx2 0.8e-9 l_rx1 1.6e-9 l_rx2 0.7e-9} {
        set resistance [expr {2 * acos(-1) * 5e9 * $inductance / 12}]
        set y [admittance::Inverse [list $resistance [expr {$omega * $inductance}]]]
        dict set vectors v$name [admittance::Negate $y]
    }
    foreach {node g c} {j 1e-5 22e-15 t1 0.0 25e-15 t2 0.0 35e-15 r1 0.0 30e-15 r2 0.0 40e-15} {
        dict set vectors vwire_$node [list [expr {-$g}] [expr {-$omega * $c}]]
    }
    list [dict create frequency 2.4e9 vectors $vectors] $top
}

proc known_values {names} {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values
    lmap name $names {dict get $values $name}
}

test parameters-on {every on value from the copies with both lines high} -body {
    known_values {
        g_series_tx_on c_series_tx_on g_series_rx_on c_series_rx_on
        g_t1_on c_t1_on g_t2_on c_t2_on g_r1_on c_r1_on g_r2_on c_r2_on
    }
} -match close -result {0.095 31e-15 0.096 29e-15 5e-5 96e-15 0.102 490e-15 4.8e-5 94e-15 0.097 488e-15}

test parameters-off {every off value from the copies with both lines low} -body {
    known_values {
        g_series_tx_off c_series_tx_off g_series_rx_off c_series_rx_off
        g_t1_off c_t1_off g_t2_off c_t2_off g_r1_off c_r1_off g_r2_off c_r2_off
    }
} -match close -result {-8e-6 68e-15 -7e-6 67e-15 3.3e-5 82e-15 3.1e-5 520e-15 3.4e-5 81e-15 3.2e-5 519e-15}

test parameters-j {J's base with every cell off and a step for each line, the first negative} -body {
    known_values {g_j_off c_j_off g_j_tx_step c_j_tx_step g_j_rx_step c_j_rx_step}
} -match close -result {8e-5 300e-15 2e-5 -6e-15 3e-5 11e-15}

test parameters-j-overlap {J's load with both lines high less the base and both steps} -body {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values left_out
    dict get $left_out j_overlap
} -match close -result {g 1e-5 c 25e-15}

test parameters-trim {each trim branch is its code's J load less the all-off copy's} -body {
    known_values {g_trim0 c_trim0 g_trim1 c_trim1 g_trim2 c_trim2}
} -match close -result {1e-5 20e-15 2e-5 40e-15 4e-5 80e-15}

test parameters-lines {inductors by their nets, one Q, and the top level's loads} -body {
    known_values {l_ant l_tx1 l_tx2 l_rx1 l_rx2 q f_q g_wire_j c_wire_j c_wire_t1 c_wire_t2 c_wire_r1 c_wire_r2}
} -match close -result {0.75e-9 1.5e-9 0.8e-9 1.6e-9 0.7e-9 12.0 5e9 1e-5 22e-15 25e-15 35e-15 30e-15 40e-15}

test parameters-couplings {the couplings left out, by pair and state} -body {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values left_out
    dict map {name element} [dict remove $left_out j_overlap] {dict values $element}
} -match close -result {
    coupling_j_t2_on {0.0 1e-15} coupling_j_r2_on {0.0 2e-15} coupling_t1_t2_on {0.0 3e-15}
    coupling_t1_r1_on {0.0 4e-15} coupling_t1_r2_on {0.0 5e-15} coupling_t2_r1_on {0.0 6e-15}
    coupling_t2_r2_on {0.0 7e-15} coupling_r1_r2_on {1e-6 8e-15}
    coupling_j_t2_off {0.0 11e-15} coupling_j_r2_off {0.0 12e-15} coupling_t1_t2_off {0.0 13e-15}
    coupling_t1_r1_off {0.0 14e-15} coupling_t1_r2_off {0.0 15e-15} coupling_t2_r1_off {0.0 16e-15}
    coupling_t2_r2_off {0.0 17e-15} coupling_r1_r2_off {2e-6 18e-15}
}

test parameters-card {every parameter of the card is measured} -body {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values
    lmap name $model::card_names {
        if {[dict exists $values $name]} continue
        set name
    }
} -result {}

test parameters-quality {inductors of different Q fail, since the ladder has one} -body {
    lassign [known_data] data top
    set y [admittance::Inverse [list 1.0 [expr {$omega * 1.5e-9}]]]
    dict set data vectors vl_tx1 [admittance::Negate $y]
    model::parameters $data $top
} -returnCodes error -match glob -result {*Q differ*}

test parameters-conducting-wire {a conductance at t2 fails, since the ladder has none there} -body {
    lassign [known_data] data top
    dict set data vectors vwire_t2 [list -1e-5 [expr {-$omega * 35e-15}]]
    model::parameters $data $top
} -returnCodes error -match glob -result {*load at t2 conducts*}

test parameters-missing-step {a step's copy that did not run fails} -body {
    lassign [known_data] data top
    dict unset data vectors vcrx_on_j_r2
    model::parameters $data $top
} -returnCodes error -match glob -result {*no current of source vcrx_on_j_r2*}

test parameters-missing-drive {a copy of the all-off matrix that did not run fails} -body {
    lassign [known_data] data top
    dict unset data vectors vall_off_r2_t1
    model::parameters $data $top
} -returnCodes error -match glob -result {*no current of source vall_off_r2_t1*}

# SUPPLIED CORE

test core-ports {a core with the ports that the copies use, on continuation lines} -body {
    model::check_core [case core good.sp]
} -result {}

foreach {name file message} {
    swapped swapped.sp {*the core's ports are "j t1 t2 r1 r2 txrx trim0 trim1 trim2 vdd vss crx ctx *", need "* vss ctx crx *"}
    short short.sp {*the core's ports are "*qh3 qh4", need "*qh4 eh"}
    absent none.sp {*: no core}
    missing nowhere.sp {*no such file*}
} {
    test core-$name "a $name core fails" -body [list model::check_core [case core $file]] \
        -returnCodes error -match glob -result $message
}

# TOP LEVEL

test top-inductors {the five line inductors by their nets, continuations joined} -body {
    set top [admittance::subcircuit [case top switch.sp] urbswt]
    list [dict get $top parameters] [admittance::inductors [dict get $top elements]]
} -result {{lscale 1 wide 2} {l_ant {xlant ant j inductor l={0.75n*lscale}} l_tx1 {xltx1 t1 t2 inductor  l={1.5n * lscale}} l_tx2 {xltx2 tx t2 inductor l={0.75n*lscale}} l_rx1 {xlrx1 r1 r2 inductor l={1.5n*lscale}} l_rx2 {xlrx2 r2 rx inductor l={0.75n*lscale}}}}

test top-loads {loads from one line node to vss, by node} -body {
    admittance::loads [dict get [admittance::subcircuit [case top switch.sp] urbswt] elements]
} -result {j {{xbleed j vss vss sky130_fd_pr__res_high_po_0p35 l=120} {cwj j vss 20f}} t1 {{cwt1 t1 vss 25f}} t2 {{cwt2 vss t2 35f}} r1 {{cwr1 vss r1 30f}} r2 {{cwr2 r2 vss 40f}}}

test top-project {the project's top level has its five inductors and its loads} -body {
    set top [admittance::subcircuit [file join $root cells urbswt.sp] urbswt]
    list [dict keys [admittance::inductors [dict get $top elements]]] [dict keys [admittance::loads [dict get $top elements]]]
} -result {{l_ant l_tx1 l_tx2 l_rx1 l_rx2} {j t1 t2 r1 r2}}

foreach {name file message} {
    missing-inductor missing_inductor.sp {*no inductor from t2 to tx for l_tx2*}
    stray-inductor stray_inductor.sp {*from j to r1 is no line inductor*}
    two-inductors two_inductors.sp {*two inductors for l_rx1*}
} {
    test top-$name "$name fails" -body {
        admittance::inductors [dict get [admittance::subcircuit [case top $file] urbswt] elements]
    } -returnCodes error -match glob -result $message
}

test top-no-loads {a top level without loads fails} -body {
    admittance::loads [dict get [admittance::subcircuit [case top no_loads.sp] urbswt] elements]
} -returnCodes error -match glob -result {*no load of the top level*}

test top-load-at-tx {a load at a port of the line, where the ladder has none, fails} -body {
    admittance::loads [dict get [admittance::subcircuit [case top load_at_tx.sp] urbswt] elements]
} -returnCodes error -match glob -result {*"cwtx tx vss 10f": the ladder carries no load of the top level at tx*}

test top-no-ends {a subcircuit without .ends fails} -body {
    admittance::subcircuit [case top no_ends.sp] urbswt
} -returnCodes error -match glob -result {*has no .ends*}

test top-no-file {a missing netlist fails} -body {
    admittance::subcircuit [case top none.sp] urbswt
} -returnCodes error -match glob -result {*no such file*}

test top-no-cell {a netlist without the subcircuit fails} -body {
    admittance::subcircuit [case top switch.sp] switch
} -returnCodes error -match glob -result {*no subcircuit switch*}

test renamed-nodes {an element renamed with its nodes mapped and its values kept} -body {
    admittance::renamed {xbleed j vss vss sky130_fd_pr__res_high_po_0p35 l=120} wire {j wire_j vss 0}
} -result {xbleed_wire wire_j 0 0 sky130_fd_pr__res_high_po_0p35 l=120}

# DECKS

# The body and well nodes of a copy, in the core's port order
proc bodies {copy} {
    set pins {
        ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1
        p2_1 p2_2 p2_3 p2_4 d2 qs1 qs2 qs3 qs4 es qh1 qh2 qh3 qh4 eh
    }
    join [lmap pin $pins {string cat ${copy}_$pin}]
}

proc ports {copy} {
    join [lmap port {j t1 t2 r1 r2} {string cat ${copy}_$port}]
}

test blocks-deck {copies, sources, inductors and loads of the block deck} -body {
    set top [admittance::subcircuit [case top switch.sp] urbswt]
    dict set top inductors [admittance::inductors [dict get $top elements]]
    dict set top loads [admittance::loads [dict get $top elements]]
    set deck [split [model::blocks_deck header.spice cells.spice $top] \n]
    list \
        [lmap line [lsearch -all -inline -regexp $deck { core$}] {lindex $line 0}] \
        [llength [lsearch -all -regexp $deck { junctions_\w+$}]] \
        [lsearch -inline -regexp $deck {^xall_on_t1 }] \
        [lsearch -inline -regexp $deck {^xall_off_r2 }] \
        [lsearch -inline -regexp $deck {^xctx_on_j }] \
        [lsearch -inline -regexp $deck {^xcrx_on_j }] \
        [lsearch -inline -regexp $deck {^xcode4_j }] \
        [lsearch -inline -regexp $deck {^xall_off_r2_junctions_rx_shunt }] \
        [lsearch -all -inline -regexp $deck {^vall_off_r1_}] \
        [lsearch -all -inline -regexp $deck {^(\.param|xltx2_alone|vl_tx2 |cwt1_wire|cwt2_wire|cwr1_wire|xbleed_wire)}]
} -result [list \
    [list xall_on_j xall_on_t1 xall_on_t2 xall_on_r1 xall_on_r2 xall_off_j xall_off_t1 xall_off_t2 xall_off_r1 xall_off_r2 \
        xctx_on_j xcrx_on_j xcode1_j xcode2_j xcode4_j] \
    105 \
    "xall_on_t1 [ports all_on_t1] 0 0 0 0 vdd 0 vdd vdd [bodies all_on_t1] core" \
    "xall_off_r2 [ports all_off_r2] 0 0 0 0 vdd 0 0 0 [bodies all_off_r2] core" \
    "xctx_on_j [ports ctx_on_j] 0 0 0 0 vdd 0 vdd 0 [bodies ctx_on_j] core" \
    "xcrx_on_j [ports crx_on_j] 0 0 0 0 vdd 0 0 vdd [bodies crx_on_j] core" \
    "xcode4_j [ports code4_j] 0 0 0 vdd vdd 0 0 0 [bodies code4_j] core" \
    "xall_off_r2_junctions_rx_shunt [join [lrange [bodies all_off_r2] end-4 end]] 0 junctions_rx_shunt" \
    [list {vall_off_r1_j all_off_r1_j 0 dc 0 ac 0} {vall_off_r1_t1 all_off_r1_t1 0 dc 0 ac 0} \
        {vall_off_r1_t2 all_off_r1_t2 0 dc 0 ac 0} {vall_off_r1_r1 all_off_r1_r1 0 dc 0 ac 1} \
        {vall_off_r1_r2 all_off_r1_r2 0 dc 0 ac 0}] \
    [list {.param lscale=1} {.param wide=2} {xltx2_alone l_tx2_a l_tx2_b inductor l={0.75n*lscale}} \
        {vl_tx2 l_tx2_a 0 dc 0 ac 1} {xbleed_wire wire_j 0 0 sky130_fd_pr__res_high_po_0p35 l=120} \
        {cwt1_wire wire_t1 0 25f} {cwt2_wire 0 wire_t2 35f} {cwr1_wire 0 wire_r1 30f}]]

test blocks-deck-currents {the deck writes the currents of its own sources, every one that the parameters read} -body {
    set top [admittance::subcircuit [case top switch.sp] urbswt]
    dict set top inductors [admittance::inductors [dict get $top elements]]
    dict set top loads [admittance::loads [dict get $top elements]]
    set deck [split [model::blocks_deck header.spice cells.spice $top] \n]
    set written [lmap name [lrange [lsearch -inline -regexp $deck {^wrdata }] 2 end] {string map {#branch {}} $name}]
    set sources [lmap line [lsearch -all -inline -regexp $deck {^v\S+ \S+ 0 dc }] {lindex $line 0}]
    lassign [known_data] data
    list [llength $written] [lmap name $written {expr {$name in $sources ? [continue] : $name}}] \
        [lmap name [dict keys [dict get $data vectors]] {expr {$name in $written ? [continue] : $name}}]
} -result {85 {} {}}

test ladder-deck {the ladder at code 5 in both states, without kit models} -body {
    set deck [split [model::ladder_deck 1.62 5] \n]
    list [lsearch -all -inline -regexp $deck {^(\.include|nswitch|alter|sp|wrdata)}] [llength [lsearch -all $deck *header*]]
} -result {{{.include "ladder.sp"} {nswitch ant tx rx txrx trim0 trim1 trim2 vdd 0 ladder} {alter vctl_trim0 dc=1.62} {alter vctl_trim1 dc=0} {alter vctl_trim2 dc=1.62} {alter vctl_txrx dc=1.62} {sp lin 1 2.4e9 2.4e9} {wrdata ladder/tx_code5.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3} {alter vctl_txrx dc=0} {sp lin 1 2.4e9 2.4e9} {wrdata ladder/rx_code5.txt s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3}} 0}

# INSERTION LOSS

test loss-known {S21 of magnitude 1/sqrt(2) is 3.0103 dB} -body {
    round [admittance::insertion_loss {0.5 -0.5}]
} -result 3.0103

test loss-half {S21 of magnitude 0.5 is 6.0206 dB} -body {
    round [admittance::insertion_loss {0.0 0.5}]
} -result 6.0206

test loss-zero {zero transmission fails} -body {
    admittance::insertion_loss {0.0 0.0}
} -returnCodes error -match glob -result {*zero transmission*}

test error-transmit-worst {the worse state is transmit} -body {
    round [admittance::il_error {tx 1.0 rx 2.0} {tx 1.4 rx 2.1}]
} -result 0.4000

test error-receive-worst {the worse state is receive, and the model reads low} -body {
    round [admittance::il_error {tx 1.0 rx 2.0} {tx 1.1 rx 2.3}]
} -result 0.3000

test error-model-high {the model reading high counts the same} -body {
    round [admittance::il_error {rx 2.3 tx 1.0} {tx 1.1 rx 2.0}]
} -result 0.3000

test error-states {a state missing on one side fails} -body {
    admittance::il_error {tx 1.0 rx 2.0} {tx 1.1}
} -returnCodes error -match glob -result {*model states*}

test error-empty {no states fails} -body {
    admittance::il_error {} {}
} -returnCodes error -match glob -result {*no states*}

test losses-at-point {transmit S21 and receive S31 at 2.4 GHz from the sweep files} -setup {
    set folder [file join $scratch losses]
    file mkdir $folder
    foreach {state s21 s31} {tx {0.5 -0.5} {0.01 0.0} rx {0.02 0.0} {0.0 0.5}} {
        set channel [open [file join $folder ${state}_code3.txt] w]
        puts $channel "frequency [join [lmap name $sparams::names {string cat "$name $name"}]]"
        foreach frequency {2.3e9 2.4e9 2.5e9} {
            set row [list $frequency]
            foreach index {0 1 2 3 4 5 6 7 8} {
                set value {0.1 0.0}
                if {$index == 3} {
                    set value $s21
                } elseif {$index == 6} {
                    set value $s31
                }
                if {$frequency != 2.4e9} {
                    set value {0.9 0.0}
                }
                lappend row {*}$value
            }
            puts $channel [join $row]
        }
        close $channel
    }
} -body {
    dict map {state loss} [model::losses $folder 3] {round $loss}
} -result {tx 3.0103 rx 6.0206}

test losses-no-point {a sweep without 2.4 GHz fails} -setup {
    set folder [file join $scratch short]
    file mkdir $folder
    foreach state {tx rx} {
        set channel [open [file join $folder ${state}_code0.txt] w]
        puts $channel "frequency [join [lmap name $sparams::names {string cat "$name $name"}]]"
        puts $channel "2.3e9 [lrepeat 18 0.5]"
        close $channel
    }
} -body {
    model::losses $folder 0
} -returnCodes error -match glob -result {*no point at 2.4 GHz*}

test losses-no-file {a missing sweep fails} -body {
    model::losses [file join $scratch nowhere] 0
} -returnCodes error -match glob -result {*cannot open*}

# CARD

test card-round-trip {a written card reads back} -body {
    set path [file join $scratch ladder.sp]
    set channel [open $path w]
    puts $channel [admittance::card ladder urbswt_ladder {l_ant 7.5e-10 q 12.0 c_trim0 2.2923247e-14}]
    close $channel
    admittance::read_card $path ladder urbswt_ladder {l_ant q c_trim0}
} -match close -result {l_ant 7.5e-10 q 12.0 c_trim0 2.2923247e-14}

test card-known {a card of several lines} -body {
    admittance::read_card [case card complete.sp] ladder urbswt_ladder {l_ant q f_q c_trim0}
} -match close -result {l_ant 7.5e-10 q 12.0 f_q 5e9 c_trim0 2.2923247e-14}

foreach {name file message} {
    missing missing.sp {*no f_q*}
    garbled garbled.sp {*"c_trim0=2.29x3247e-14" is not name=number*}
    two-cards two_cards.sp {*2 .model cards, need one*}
    extra extra.sp {*v_on is no parameter of the card*}
    wrong-type wrong_type.sp {*not a .model ladder urbswt_ladder card*}
    comment comment.sp {*is no part of the card*}
    twice twice.sp {*l_ant is given twice*}
    absent none.sp {*no such file*}
} {
    test card-$name "a card file that is $name fails" -body {
        admittance::read_card [case card $file] ladder urbswt_ladder {l_ant q f_q c_trim0}
    } -returnCodes error -match glob -result $message
}

test card-not-a-number {a parameter that is not a number is not written} -body {
    admittance::card ladder urbswt_ladder {l_ant nan}
} -returnCodes error -match glob -result {*parameter l_ant*}

# BENCH

test bench-no-inputs {the bench fails without its run's inputs} -body {
    set environment [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    catch {exec [info nameofexecutable] [file join $root benches model.tcl] 2>@1} output options
    array set ::env $environment
    list [lindex [dict get $options -errorcode] 0] $output
} -match glob -result {CHILDSTATUS {model bench: SIGNOFF_HEADER is not set*}}

test states-bits {a trim code's bits go to trim0, trim1 and trim2 in that order} -body {
    lrange [sweeps::states corner 6 1.8 "sp lin 1 1g 1g"] 0 2
} -result {{alter vctl_trim0 dc=0} {alter vctl_trim1 dc=1.8} {alter vctl_trim2 dc=1.8}}

file delete -force $scratch
cleanupTests
