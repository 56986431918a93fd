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

# Currents that ngspice would give for the copies of a three-port pi a, b,
# c, one copy for each driven port, each element a list of G and C
proc pi_currents {block ports elements omega} {
    lassign $ports a b c
    set y [dict map {name element} $elements {
        lassign $element g capacitance
        list $g [expr {$omega * $capacitance}]
    }]
    set add {{x y} {list [expr {[lindex $x 0] + [lindex $y 0]}] [expr {[lindex $x 1] + [lindex $y 1]}]}}
    set negate {{x} {list [expr {-[lindex $x 0]}] [expr {-[lindex $x 1]}]}}
    set series [dict get $y series]
    set ac [dict get $y coupling_${a}_$c]
    set bc [dict get $y coupling_${b}_$c]
    set matrix [list \
        [list [apply $add [apply $add [dict get $y load_$a] $series] $ac] [apply $negate $series] [apply $negate $ac]] \
        [list [apply $negate $series] [apply $add [apply $add [dict get $y load_$b] $series] $bc] [apply $negate $bc]] \
        [list [apply $negate $ac] [apply $negate $bc] [apply $add [apply $add [dict get $y load_$c] $ac] $bc]]]
    set vectors [dict create]
    foreach port $ports row $matrix {
        foreach drive $ports value $row {
            dict set vectors v${block}_${drive}_$port [apply $negate $value]
        }
    }
    return $vectors
}

# Known elements of every block, distinct so that a swap shows
proc known_blocks {omega} {
    set vectors [dict create]
    set number 0
    foreach {block ports} {tx_on {j t1 t2} tx_off {j t1 t2} rx_on {j r1 r2} rx_off {j r1 r2}} {
        lassign $ports a b c
        set elements [dict create]
        foreach name [list series load_$a load_$b load_$c coupling_${a}_$c coupling_${b}_$c] {
            incr number
            dict set elements $name [list [expr {1e-3 * $number}] [expr {1e-15 * (10 + $number)}]]
        }
        set vectors [dict merge $vectors [pi_currents $block $ports $elements $omega]]
    }
    return $vectors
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

test three-port-known {a pi of known elements decomposes back to them} -body {
    set elements {
        series {0.25 100e-15} load_j {1e-4 240e-15} load_t1 {0.0 120e-15}
        load_t2 {0.16 500e-15} coupling_j_t2 {0.0 3e-15} coupling_t1_t2 {0.0 5e-15}
    }
    set data [dict create vectors [pi_currents tx_on {j t1 t2} $elements $omega]]
    set pi [admittance::three_port [admittance::matrix $data tx_on {j t1 t2}] $omega {j t1 t2}]
    lmap name [dict keys $elements] {dict values [dict get $pi $name]}
} -match close -result {{0.25 100e-15} {1e-4 240e-15} {0.0 120e-15} {0.16 500e-15} {0.0 3e-15} {0.0 5e-15}}

test three-port-ngspice {the same pi simulated by ngspice, read from its file} -setup {
    file copy -force [case pi.sp] $scratch
} -body {
    exec sh -c "cd '$scratch' && ngspice -b pi.sp > pi.log 2>&1"
    set data [admittance::read_vectors [file join $scratch pi.txt]]
    set pi [admittance::three_port [admittance::matrix $data tx_on {j t1 t2}] $omega {j t1 t2}]
    list [dict get $data frequency] {*}[lmap name {series load_j load_t1 load_t2 coupling_j_t2 coupling_t1_t2} {
        dict values [dict get $pi $name]
    }]
} -match close -result {2.4e9 {0.25 100e-15} {1e-4 240e-15} {0.0 120e-15} {0.16666666667 500e-15} {0.0 3e-15} {0.0 5e-15}}

test three-port-load {a port's load is the column's sum from its one driven copy} -body {
    set elements {
        series {0.25 100e-15} load_j {1e-4 240e-15} load_t1 {0.0 120e-15}
        load_t2 {0.16 500e-15} coupling_j_t2 {0.0 3e-15} coupling_t1_t2 {0.0 5e-15}
    }
    set data [dict create vectors [pi_currents tx_code1 {j t1 t2} $elements $omega]]
    admittance::element [admittance::load $data tx_code1 j {j t1 t2}] $omega
} -match close -result {g 1e-4 c 240e-15}

test three-port-size {a matrix that is not 3 by 3 fails} -body {
    admittance::three_port {{{1 0} {0 0}} {{0 0} {1 0}}} $omega {j t1}
} -returnCodes error -match glob -result {*three ports*}

test inductor-ngspice {1.5 nH at Q of 12 at 5 GHz, simulated} -setup {
    file copy -force [case pi.sp] $scratch
} -body {
    exec sh -c "cd '$scratch' && ngspice -b pi.sp > pi.log 2>&1"
    set data [admittance::read_vectors [file join $scratch pi.txt]]
    set inductor [admittance::inductor [admittance::driven $data vl_tx1] $omega 5e9]
    list [dict get $inductor l] [dict get $inductor r] [dict get $inductor q]
} -match close -result {1.5e-9 3.92699081698724 12.0}

test inductor-capacitive {a capacitive admittance is no inductor} -body {
    admittance::inductor {0.01 0.02} $omega 5e9
} -returnCodes error -match glob -result {*not a lossy inductor*}

# PARAMETERS OF THE BENCH

# Top level with the five inductors and its loads, and ngspice currents of
# every block from known elements
proc known_data {} {
    global omega
    set top [admittance::subcircuit [case top switch.sp] urbswt]
    dict set top inductors [admittance::inductors [dict get $top elements]]
    dict set top loads [admittance::loads [dict get $top elements]]
    set vectors [known_blocks $omega]
    set off {
        series {7e-3 17e-15} load_j {2e-4 200e-15} load_t1 {9e-3 19e-15}
        load_t2 {10e-3 20e-15} coupling_j_t2 {0.0 21e-15} coupling_t1_t2 {0.0 22e-15}
    }
    set vectors [dict merge $vectors [pi_currents tx_off {j t1 t2} $off $omega]]
    foreach code {1 2 4} step {{1e-5 20e-15} {2e-5 40e-15} {4e-5 80e-15}} {
        set elements [dict replace $off load_j [lmap base {2e-4 200e-15} value $step {expr {$base + $value}}]]
        dict for {name value} [pi_currents tx_code$code {j t1 t2} $elements $omega] {
            if {[string match vtx_code${code}_j_* $name]} {
                dict set vectors $name $value
            }
        }
    }
    foreach {name inductance} {l_ant 0.75e-9 l_tx1 1.5e-9 l_tx2 0.8e-9 l_rx1 1.6e-9 l_rx2 0.7e-9} {
        set resistance [expr {2 * acos(-1) * 5e9 * $inductance / 12}]
        set y [admittance::Inverse [list $resistance [expr {$omega * $inductance}]]]
        dict set vectors v$name [admittance::Negate $y]
    }
    foreach {node g c} {j 1e-5 22e-15 r1 0.0 30e-15 r2 0.0 40e-15} {
        dict set vectors vwire_$node [list [expr {-$g}] [expr {-$omega * $c}]]
    }
    list [dict create frequency 2.4e9 vectors $vectors] $top
}

test parameters-blocks {each block's elements go to the ladder's parameters} -body {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values
    lmap name {
        g_series_tx_on c_series_tx_on g_j_tx_on c_j_tx_on g_t1_on c_t1_on g_t2_on c_t2_on
        g_series_rx_on c_series_rx_on g_j_rx_on c_j_rx_on g_r1_on c_r1_on g_r2_on c_r2_on
        g_series_rx_off c_series_rx_off g_j_rx_off c_j_rx_off g_r1_off c_r1_off g_r2_off c_r2_off
    } {dict get $values $name}
} -match close -result {
    1e-3 11e-15 2e-3 12e-15 3e-3 13e-15 4e-3 14e-15
    13e-3 23e-15 14e-3 24e-15 15e-3 25e-15 16e-3 26e-15
    19e-3 29e-15 20e-3 30e-15 21e-3 31e-15 22e-3 32e-15
}

test parameters-transmit-off {the off transmit core's series cell, t1 and t2} -body {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values
    lmap name {g_series_tx_off c_series_tx_off g_t1_off c_t1_off g_t2_off c_t2_off g_j_tx_off c_j_tx_off} {
        dict get $values $name
    }
} -match close -result {7e-3 17e-15 9e-3 19e-15 10e-3 20e-15 2e-4 200e-15}

test parameters-trim {each trim branch is its code's j load less code 0's} -body {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values
    lmap name {g_trim0 c_trim0 g_trim1 c_trim1 g_trim2 c_trim2} {dict get $values $name}
} -match close -result {1e-5 20e-15 2e-5 40e-15 4e-5 80e-15}

test parameters-lines {inductors by their nets, one Q, and the top level's loads} -body {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values
    lmap name {l_ant l_tx1 l_tx2 l_rx1 l_rx2 q f_q g_wire_j c_wire_j c_wire_r1 c_wire_r2} {dict get $values $name}
} -match close -result {0.75e-9 1.5e-9 0.8e-9 1.6e-9 0.7e-9 12.0 5e9 1e-5 22e-15 30e-15 40e-15}

test parameters-couplings {the couplings left out, by block and state} -body {
    lassign [known_data] data top
    lassign [model::parameters $data $top] values couplings
    dict map {name element} $couplings {dict get $element c}
} -match close -result {
    coupling_j_t2_on 15e-15 coupling_t1_t2_on 16e-15 coupling_j_t2_off 21e-15 coupling_t1_t2_off 22e-15
    coupling_j_r2_on 27e-15 coupling_r1_r2_on 28e-15 coupling_j_r2_off 33e-15 coupling_r1_r2_off 34e-15
}

test parameters-quality {inductors of different Q fail, since the ladder has one} -body {
    lassign [known_data] data top
    set y [admittance::Inverse [list 1.0 [expr {$omega * 1.5e-9}]]]
    dict set data vectors vl_tx1 [admittance::Negate $y]
    model::parameters $data $top
} -returnCodes error -match glob -result {*Q differ*}

test parameters-conducting-wire {a conductance at r1 fails, since the ladder has none there} -body {
    lassign [known_data] data top
    dict set data vectors vwire_r1 [list -1e-5 [expr {-$omega * 30e-15}]]
    model::parameters $data $top
} -returnCodes error -match glob -result {*load at r1 conducts*}

test parameters-missing-block {a block that did not run fails} -body {
    lassign [known_data] data top
    dict unset data vectors vrx_off_r2_r1
    model::parameters $data $top
} -returnCodes error -match glob -result {*no current of source vrx_off_r2_r1*}

# TOP LEVEL

test top-inductors {the five line inductors by their nets, continuations joined} -body {
    set top [admittance::subcircuit [case top switch.sp] urbswt]
    list [dict get $top parameters] [admittance::inductors [dict get $top elements]]
} -result {{lscale 1 wide 2} {l_ant {xlant ant j inductor l={0.75n*lscale}} l_tx1 {xltx1 t1 t2 inductor  l={1.5n * lscale}} l_tx2 {xltx2 tx t2 inductor l={0.75n*lscale}} l_rx1 {xlrx1 r1 r2 inductor l={1.5n*lscale}} l_rx2 {xlrx2 r2 rx inductor l={0.75n*lscale}}}}

test top-loads {loads from one line node to vss, by node} -body {
    admittance::loads [dict get [admittance::subcircuit [case top switch.sp] urbswt] elements]
} -result {j {{xbleed j vss vss sky130_fd_pr__res_high_po_0p35 l=120} {cwj j vss 20f}} r1 {{cwr1 vss r1 30f}} r2 {{cwr2 r2 vss 40f}}}

test top-project {the project's top level has its five inductors and its loads} -body {
    set top [admittance::subcircuit [file join $root cells urbswt.sp] urbswt]
    list [dict keys [admittance::inductors [dict get $top elements]]] [dict keys [admittance::loads [dict get $top elements]]]
} -result {{l_ant l_tx1 l_tx2 l_rx1 l_rx2} {j r1 r2}}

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

test top-load-at-t2 {a load where the ladder has none fails} -body {
    admittance::loads [dict get [admittance::subcircuit [case top load_at_t2.sp] urbswt] elements]
} -returnCodes error -match glob -result {*carries no load of the top level at t2*}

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

test blocks-deck {copies, sources, inductors and loads of the block deck} -body {
    set top [admittance::subcircuit [case top switch.sp] urbswt]
    dict set top inductors [admittance::inductors [dict get $top elements]]
    dict set top loads [admittance::loads [dict get $top elements]]
    set deck [split [model::blocks_deck header.spice cells.spice $top] \n]
    list \
        [llength [lsearch -all -regexp $deck {^x\S+ .* txcore$}]] \
        [llength [lsearch -all -regexp $deck {^x\S+ .* rxarm$}]] \
        [lsearch -inline -regexp $deck {^xtx_on_t1 }] \
        [lsearch -inline -regexp $deck {^xtx_code4_j }] \
        [lsearch -inline -regexp $deck {^xrx_off_r2 }] \
        [lsearch -all -inline -regexp $deck {^vrx_on_r1_}] \
        [lsearch -all -inline -regexp $deck {^(\.param|xltx2_alone|vl_tx2 |cwr1_wire|xbleed_wire)}]
} -result [list 9 6 \
    "xtx_on_t1 tx_on_t1_j tx_on_t1_t1 tx_on_t1_t2 vdd vdd 0 0 0 vdd 0 [join [lmap group {series shunt trim0 trim1 trim2} {join [lmap pin {b1 b2 b3 b4 well} {string cat tx_on_t1_${group}_$pin}]}]] txcore" \
    "xtx_code4_j tx_code4_j_j tx_code4_j_t1 tx_code4_j_t2 0 0 0 0 vdd vdd 0 [join [lmap group {series shunt trim0 trim1 trim2} {join [lmap pin {b1 b2 b3 b4 well} {string cat tx_code4_j_${group}_$pin}]}]] txcore" \
    "xrx_off_r2 rx_off_r2_j rx_off_r2_r1 rx_off_r2_r2 0 0 vdd 0 [join [lmap group {series shunt} {join [lmap pin {b1 b2 b3 b4 well} {string cat rx_off_r2_${group}_$pin}]}]] rxarm" \
    {{vrx_on_r1_j rx_on_r1_j 0 dc 0 ac 0} {vrx_on_r1_r1 rx_on_r1_r1 0 dc 0 ac 1} {vrx_on_r1_r2 rx_on_r1_r2 0 dc 0 ac 0}} \
    {{.param lscale=1} {.param wide=2} {xltx2_alone l_tx2_a l_tx2_b inductor l={0.75n*lscale}} {vl_tx2 l_tx2_a 0 dc 0 ac 1} {xbleed_wire wire_j 0 0 sky130_fd_pr__res_high_po_0p35 l=120} {cwr1_wire 0 wire_r1 30f}}]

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
