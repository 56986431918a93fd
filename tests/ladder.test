package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model records.tcl]
set cases [file join $here cases ladder]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] ladder-test-[pid]]
file mkdir $scratch

# HELPERS

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Parameters of a model card file, in order
proc card_values {path} {
    set text [regsub -all {\n\+} [read_text $path] { }]
    if {![regexp {\.model\s+ladder\s+urbswt_ladder\s+([^\n]*)} $text -> body]} {
        error "$path: no card of urbswt_ladder"
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $body] {
        dict set values $name $value
    }
    return $values
}

proc card_text {name values} {
    set lines [list ".model $name urbswt_ladder"]
    dict for {key value} $values {
        lappend lines "+ $key=$value"
    }
    join $lines \n
}

proc param_lines {values} {
    join [lmap {key value} $values {string cat ".param $key=$value"}] \n
}

# The design values, with the on fractions made sharp, so that an off cell
# leaks no part of its on conductance into the comparison
set card [card_values [file join $cases card.sp]]
set sharp [dict replace $card v_width 0.005]

# Columns of a wrdata file as a dict of name to a list of values, complex
# columns as pairs
proc read_vectors {path} {
    set lines [lsearch -all -inline -not [split [read_text $path] \n] {}]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set vectors [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path: [llength $fields] values, need [llength $names]"
        }
        set index 0
        while {$index < [llength $names]} {
            set name [lindex $names $index]
            if {[lindex $names $index+1] eq $name} {
                dict lappend vectors $name [list [scan [lindex $fields $index] %g] [scan [lindex $fields $index+1] %g]]
                incr index 2
            } else {
                dict lappend vectors $name [scan [lindex $fields $index] %g]
                incr index
            }
        }
    }
    return $vectors
}

proc db {pair} {
    lassign $pair real imaginary
    expr {20 * log10(hypot($real, $imaginary))}
}

# Largest difference in dB between the model's S21, S31 and S11 (ports 1 to
# 3) and those of ports 4 to 6
proc worst_difference {vectors} {
    set worst 0.0
    foreach {model reference} {s_2_1 s_5_4 s_3_1 s_6_4 s_1_1 s_4_4} {
        foreach a [dict get $vectors $model] b [dict get $vectors $reference] {
            set worst [expr {max($worst, abs([db $a] - [db $b]))}]
        }
    }
    return $worst
}

# Ports 1 to 3 are the Verilog-A ladder's ANT, TX and RX, and ports 4 to 6 the
# plain ladder's. The result is their largest difference and the frequencies
# swept.
proc compare {name values plain state code} {
    set vdd 1.8
    set txrx [expr {$state eq "transmit" ? $vdd : 0}]
    set on_ctx [expr {$state eq "transmit" ? 1 : 0}]
    set fractions [list on_ctx=$on_ctx on_crx=[expr {1 - $on_ctx}]]
    set sources {}
    foreach bit {0 1 2} {
        set on [expr {($code >> $bit) & 1}]
        lappend fractions on_trim$bit=$on
        lappend sources "vtrim$bit trim$bit 0 dc [expr {$on * $vdd}]"
    }
    set folder [file join $::scratch $name]
    write_text [file join $folder plain.sp] $plain
    set deck [join [list \
        "* ladder against plain elements" \
        [param_lines $values] \
        [card_text ladder $values] \
        ".include [file join $folder plain.sp]" \
        "nswitch a ta ra txrx trim0 trim1 trim2 vdd 0 ladder" \
        "xplain b tb rb plain_ladder [join $fractions]" \
        "vdd vdd 0 dc $vdd" \
        "vtxrx txrx 0 dc $txrx" \
        {*}$sources \
        "v1 a 0 dc 0 ac 1 portnum 1 z0 50" \
        "v2 ta 0 dc 0 portnum 2 z0 50" \
        "v3 ra 0 dc 0 portnum 3 z0 50" \
        "v4 b 0 dc 0 portnum 4 z0 50" \
        "v5 tb 0 dc 0 portnum 5 z0 50" \
        "v6 rb 0 dc 0 portnum 6 z0 50" \
        ".control" \
        "pre_osdi $::records::osdi" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "sp lin 50 0.1g 5g" \
        "wrdata compare.txt s_1_1 s_2_1 s_3_1 s_4_4 s_5_4 s_6_4" \
        ".endc" ".end"] \n]
    records::ngspice $folder compare $deck
    set vectors [read_vectors [file join $folder compare.txt]]
    dict create worst_db [worst_difference $vectors] frequencies [dict get $vectors frequency]
}

proc has_frequency {frequencies wanted} {
    foreach frequency $frequencies {
        if {abs($frequency - $wanted) <= 1e-6 * $wanted} {
            return 1
        }
    }
    return 0
}

proc plain {} {
    read_text [file join $::cases plain.sp]
}

# The plain ladder with the words of mapping changed in the element lines that
# pattern names, which must change exactly count lines
proc mutant {pattern mapping count} {
    set lines {}
    set changed 0
    foreach line [split [plain] \n] {
        if {[regexp $pattern $line]} {
            set mutated [string map $mapping $line]
            if {$mutated ne $line} {
                incr changed
            }
            set line $mutated
        }
        lappend lines $line
    }
    if {$changed != $count} {
        error "mutant changed $changed lines, need $count"
    }
    join $lines \n
}

# TOOLS
# Every simulating test fails, never skips, without the compiled model or
# ngspice.

test ladder-model-built {the compiled model exists} -body {
    expr {[file size $records::osdi] > 0}
} -result 1

test ladder-ngspice {ngspice is installed} -body {
    expr {[auto_execok ngspice] ne {}}
} -result 1

# KNOWN ANSWER
# The Verilog-A ladder against the same ladder in plain R, L, C and G
# elements, S21, S31 and S11 from 0.1 to 5 GHz.

set tolerance_db 0.001

foreach state {transmit receive} {
    foreach code {3 6} {
        test ladder-plain-$state-$code "$state at trim code $code matches the plain ladder" -body {
            set result [compare plain_${state}_$code $sharp [plain] $state $code]
            list [expr {[dict get $result worst_db] < $tolerance_db}] \
                [has_frequency [dict get $result frequencies] 0.1e9] \
                [has_frequency [dict get $result frequencies] 2.4e9] \
                [has_frequency [dict get $result frequencies] 5e9]
        } -result {1 1 1 1}
    }
}

# The same with J's base, both steps and the wire loads far from the design
# and all unequal, the receive step negative, so that each shows
set stretched [dict merge $sharp {
    g_j_off 5e-4 c_j_off 250e-15 g_j_tx_step 1e-3 c_j_tx_step 120e-15 g_j_rx_step -2e-4 c_j_rx_step -60e-15
    c_wire_j 40e-15 c_wire_t1 150e-15 c_wire_t2 100e-15 c_wire_r1 70e-15 c_wire_r2 30e-15
}]

foreach state {transmit receive} {
    test ladder-plain-stretched-$state "$state with J and the wire loads stretched matches the plain ladder" -body {
        set result [compare stretched_$state $stretched [plain] $state 5]
        list [expr {[dict get $result worst_db] < $tolerance_db}] \
            [has_frequency [dict get $result frequencies] 0.1e9] \
            [has_frequency [dict get $result frequencies] 5e9]
    } -result {1 1 1}
}

test ladder-defaults {with no parameters the module runs with the values of the design card} -body {
    set folder [file join $scratch defaults]
    set deck [join [list \
        "* defaults" \
        [card_text ladder $card] \
        ".model bare urbswt_ladder" \
        "nwith a ta ra txrx 0 0 vdd vdd 0 ladder" \
        "nbare b tb rb txrx 0 0 vdd vdd 0 bare" \
        "vdd vdd 0 dc 1.8" \
        "vtxrx txrx 0 dc 1.8" \
        "v1 a 0 dc 0 ac 1 portnum 1 z0 50" \
        "v2 ta 0 dc 0 portnum 2 z0 50" \
        "v3 ra 0 dc 0 portnum 3 z0 50" \
        "v4 b 0 dc 0 portnum 4 z0 50" \
        "v5 tb 0 dc 0 portnum 5 z0 50" \
        "v6 rb 0 dc 0 portnum 6 z0 50" \
        ".control" \
        "pre_osdi $records::osdi" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "sp lin 50 0.1g 5g" \
        "wrdata compare.txt s_1_1 s_2_1 s_3_1 s_4_4 s_5_4 s_6_4" \
        ".endc" ".end"] \n]
    records::ngspice $folder defaults $deck
    expr {[worst_difference [read_vectors [file join $folder compare.txt]]] < $tolerance_db}
} -result 1

# FAULTS THE KNOWN ANSWER CATCHES
# Each changed plain ladder must disagree with the model by far more than the
# tolerance, in the state where the fault shows.

test ladder-catches-swapped-shunt {the RX shunt following crx disagrees} -body {
    set plain [mutant {^[gc]r2 } {on_ctx on_crx} 2]
    set result [compare swapped_shunt $sharp $plain transmit 3]
    expr {[dict get $result worst_db] > 100 * $tolerance_db}
} -result 1

test ladder-catches-inductor {twice the first TX inductor disagrees} -body {
    set plain [mutant {^ltx1 } {"{l_tx1}" "{2*l_tx1}"} 1]
    set result [compare long_inductor $sharp $plain transmit 3]
    expr {[dict get $result worst_db] > 100 * $tolerance_db}
} -result 1

test ladder-catches-trim {trim bits 0 and 1 swapped disagree} -body {
    set plain [mutant {^[gc]trim[01] } {on_trim0 on_trim1 on_trim1 on_trim0} 4]
    set result [compare swapped_trim $sharp $plain receive 6]
    expr {[dict get $result worst_db] > 100 * $tolerance_db}
} -result 1

test ladder-catches-swapped-steps {J's two steps on each other's control disagree} -body {
    set plain [mutant {^[gc]j(tx|rx) } {on_ctx on_crx on_crx on_ctx} 4]
    set result [compare swapped_steps $stretched $plain transmit 5]
    expr {[dict get $result worst_db] > 100 * $tolerance_db}
} -result 1

test ladder-catches-step-sign {the receive step with its sign turned disagrees} -body {
    set plain [mutant {^cjrx } {"{c_j_rx_step * on_crx}" "{-c_j_rx_step * on_crx}"} 1]
    set result [compare step_sign $stretched $plain receive 5]
    expr {[dict get $result worst_db] > 100 * $tolerance_db}
} -result 1

test ladder-catches-base {twice J's base disagrees} -body {
    set plain [mutant {^cj } {"{c_j_off}" "{2*c_j_off}"} 1]
    set result [compare double_base $stretched $plain receive 5]
    expr {[dict get $result worst_db] > 100 * $tolerance_db}
} -result 1

test ladder-catches-wire-t1 {the wire load at t1 taken from r1 disagrees} -body {
    set plain [mutant {^cwiret1 } {c_wire_t1 c_wire_r1} 1]
    set result [compare swapped_wire $stretched $plain transmit 5]
    expr {[dict get $result worst_db] > 100 * $tolerance_db}
} -result 1

test ladder-catches-wire-t2 {the wire load at t2 left out disagrees} -body {
    set plain [mutant {^cwiret2 } {"{c_wire_t2}" "{0*c_wire_t2}"} 1]
    set result [compare no_wire_t2 $stretched $plain transmit 5]
    expr {[dict get $result worst_db] > 100 * $tolerance_db}
} -result 1

# CONTROL
# At DC, with every load's conductance at zero and the line loss negligible,
# 1 V at the antenna drives the series cells' conductances into the TX and RX
# ports. The cells' on and off values all differ.

set control [dict merge $card {
    q 1e9
    g_series_tx_on 0.2 g_series_tx_off 0.002 g_series_rx_on 0.1 g_series_rx_off 0.001
    g_j_off 0 g_j_tx_step 0 g_j_rx_step 0
    g_t1_on 0 g_t1_off 0 g_t2_on 0 g_t2_off 0 g_r1_on 0 g_r1_off 0 g_r2_on 0 g_r2_off 0
    g_wire_j 0 g_trim0 0 g_trim1 0 g_trim2 0
}]

# Currents into the TX and RX ports at the operating point
proc series_currents {name values vdd txrx} {
    set folder [file join $::scratch $name]
    set deck [join [list \
        "* series cells at DC" \
        [card_text ladder $values] \
        "nswitch ant tx rx txrx 0 0 0 vdd 0 ladder" \
        "vdd vdd 0 dc $vdd" \
        "vtxrx txrx 0 dc $txrx" \
        "vant ant 0 dc 1" \
        "vtx tx 0 dc 0" \
        "vrx rx 0 dc 0" \
        ".control" \
        "pre_osdi $::records::osdi" \
        "op" \
        "print i(vtx) i(vrx)" \
        ".endc" ".end"] \n]
    set text [read_text [records::ngspice $folder series $deck]]
    foreach vector {vtx vrx} {
        if {![regexp "i\\($vector\\) = (\\S+)" $text -> value]} {
            error "no current of $vector in the log"
        }
        lappend result [scan $value %g]
    }
    return $result
}

proc near {values expected} {
    foreach value $values wanted $expected {
        if {abs($value - $wanted) > 1e-5 * abs($wanted)} {
            return "$values, need $expected"
        }
    }
    return ok
}

test ladder-control-transmit {TXRX high turns S_tx on and S_rx off} -body {
    near [series_currents control_transmit $control 1.8 1.8] {0.2 0.001}
} -result ok

test ladder-control-receive {TXRX low turns S_rx on and S_tx off} -body {
    near [series_currents control_receive $control 1.8 0] {0.002 0.1}
} -result ok

test ladder-control-half {TXRX at half of VDD puts both series cells half on} -body {
    near [series_currents control_half [dict replace $control v_on 0.9] 1.8 0.9] {0.101 0.0505}
} -result ok

test ladder-control-half-low-supply {the buffer's threshold follows VDD} -body {
    near [series_currents control_half_low [dict replace $control v_on 0.81] 1.62 0.81] {0.101 0.0505}
} -result ok

# A step of TXRX moves ctx and crx through a first-order lag, so each is 63%
# of the way at one tau_gate.
test ladder-gate-lag {ctx and crx are 63% of the way at one tau_gate} -body {
    set folder [file join $scratch lag]
    set deck [join [list \
        "* gate lag" \
        [card_text ladder [dict replace $card tau_gate 40e-9]] \
        "nswitch ant tx rx txrx 0 0 0 vdd 0 ladder" \
        "vdd vdd 0 dc 1.8" \
        "vtxrx txrx 0 dc 0 pwl(0 0 1p 1.8)" \
        "vant ant 0 dc 0" \
        "vtx tx 0 dc 0" \
        "vrx rx 0 dc 0" \
        ".control" \
        "pre_osdi $records::osdi" \
        "tran 0.1n 80n" \
        "meas tran ctx_tau find v(nswitch#ctx) at=40n" \
        "meas tran crx_tau find v(nswitch#crx) at=40n" \
        ".endc" ".end"] \n]
    set text [read_text [records::ngspice $folder lag $deck]]
    if {![regexp {ctx_tau\s*=\s*(\S+)} $text -> ctx] || ![regexp {crx_tau\s*=\s*(\S+)} $text -> crx]} {
        error "no gate voltages at one tau_gate in the log"
    }
    set expected [expr {1 - exp(-1)}]
    list [expr {abs([scan $ctx %g] / 1.8 - $expected) < 0.02}] [expr {abs(1 - [scan $crx %g] / 1.8 - $expected) < 0.02}]
} -result {1 1}

# RECORDS: CORNERS

test records-corners {names and supplies in file order} -body {
    records::corners [file join $cases corners.toml]
} -result {slow 1.62 fast 1.98}

test records-corners-no-vdd {a corner without a supply fails} -body {
    records::corners [file join $cases bad corner_without_vdd.toml]
} -returnCodes error -match glob -result {*corner without vdd*}

test records-corners-none {a file without corners fails} -body {
    records::corners [file join $cases bad no_corners.toml]
} -returnCodes error -match glob -result {*no \[\[corner\]\] tables*}

test records-corners-missing {a missing file fails} -body {
    records::corners [file join $cases no_such.toml]
} -returnCodes error -match glob -result {*cannot open*}

# RECORDS: CARDS

test records-card {the design card is one card and nothing else} -body {
    file tail [records::check_card [file join $cases card.sp]]
} -result card.sp

test records-card-extra {a line beside the card fails} -body {
    records::check_card [file join $cases bad extra_line.sp]
} -returnCodes error -match glob -result {*is not part of the model card*}

test records-card-two {two cards fail} -body {
    records::check_card [file join $cases bad two_cards.sp]
} -returnCodes error -match glob -result {*2 model cards, need one*}

test records-card-type {a card of another model fails} -body {
    records::check_card [file join $cases bad other_model.sp]
} -returnCodes error -match glob -result {*need ladder of urbswt_ladder*}

test records-card-empty {an empty file fails} -body {
    records::check_card [file join $cases bad empty.sp]
} -returnCodes error -match glob -result {*0 model cards, need one*}

test records-card-unknown-parameter {a card with a parameter the model lacks fails its sweeps} -body {
    records::corner [file join $cases bad unknown_parameter.sp] 1.8 [file join $scratch unknown_parameter]
} -returnCodes error -match glob -result {*unrecognized parameter (quality)*}

test records-find-card {the one card under a run folder} -body {
    set folder [file join $scratch find one]
    write_text [file join $folder spec model tt ladder.sp] {}
    file tail [file dirname [records::find_card $folder]]
} -result tt

test records-find-no-card {a run folder without a card fails} -body {
    set folder [file join $scratch find none]
    file mkdir [file join $folder spec model tt]
    records::find_card $folder
} -returnCodes error -match glob -result {*left no ladder.sp*}

test records-find-two-cards {two cards under a run folder fail} -body {
    set folder [file join $scratch find two]
    write_text [file join $folder a ladder.sp] {}
    write_text [file join $folder b ladder.sp] {}
    records::find_card $folder
} -returnCodes error -match glob -result {*several ladder.sp*}

# RECORDS: FIGURES
# Transmit reads S21 as loss and S31 as isolation, receive the other way round.

# A sweep from magnitudes, one row of {S11 S21 S31} a frequency, all real
proc sweep {rows} {
    set data [dict create]
    foreach {frequency s11 s21 s31} $rows {
        set matrix {}
        foreach value [list $s11 $s21 $s31 $s21 0.1 0.01 $s31 0.01 0.1] {
            lappend matrix [list $value 0.0]
        }
        dict set data $frequency $matrix
    }
    return $data
}

proc rounded {figures} {
    dict map {name value} $figures {format %.3f $value}
}

proc decibels {magnitude} {
    format %.3f [expr {20 * log10($magnitude)}]
}

proc loss {magnitude} {
    format %.3f [expr {-20 * log10($magnitude)}]
}

set transmit [sweep {
    0.1e9 0.1 0.9 0.01
    2e9 0.2 0.8 0.02
    5e9 0.3 0.85 0.05
    7e9 0.5 0.6 0.2
    10e9 0.4 0.3 0.1
}]
set receive [sweep {
    0.1e9 0.05 0.01 0.95
    2e9 0.1 0.03 0.7
    5e9 0.25 0.04 0.9
    7e9 0.6 0.15 0.5
    10e9 0.2 0.1 0.4
}]

test records-figures-low {0.1 to 5 GHz: loss from receive, isolation and match from transmit} -body {
    rounded [records::figures $transmit $receive 0.1e9 5e9]
} -result [list loss [loss 0.7] s11 [decibels 0.3] isolation [loss 0.05]]

test records-figures-low-swapped {states given the other way round} -body {
    rounded [records::figures $receive $transmit 0.1e9 5e9]
} -result [list loss [loss 0.01] s11 [decibels 0.3] isolation [loss 0.95]]

test records-figures-high {5 to 10 GHz: loss from receive, isolation from transmit, match from receive} -body {
    rounded [records::figures $transmit $receive 5e9 10e9]
} -result [list loss [loss 0.3] s11 [decibels 0.6] isolation [loss 0.2]]

test records-figures-high-swapped {5 to 10 GHz with the states the other way round} -body {
    rounded [records::figures $receive $transmit 5e9 10e9]
} -result [list loss [loss 0.04] s11 [decibels 0.6] isolation [loss 0.9]]

test records-figures-edge {5 GHz belongs to both bands} -body {
    set worse [dict replace $transmit 5e9 [dict get [sweep {5e9 0.3 0.25 0.05}] 5e9]]
    list [dict get [rounded [records::figures $worse $receive 0.1e9 5e9]] loss] \
        [dict get [rounded [records::figures $worse $receive 5e9 10e9]] loss]
} -result [list [loss 0.25] [loss 0.25]]

test records-figures-lower-only {2 GHz belongs to the lower band only} -body {
    set worse [dict replace $transmit 2e9 [dict get [sweep {2e9 0.2 0.2 0.02}] 2e9]]
    list [dict get [rounded [records::figures $worse $receive 0.1e9 5e9]] loss] \
        [dict get [rounded [records::figures $worse $receive 5e9 10e9]] loss]
} -result [list [loss 0.2] [loss 0.3]]

test records-figures-complex {magnitude, not the real part} -body {
    set data $transmit
    dict set data 2e9 [lreplace [dict get $data 2e9] 3 3 {0.0 -0.5}]
    dict get [rounded [records::figures $data $receive 0.1e9 5e9]] loss
} -result [loss 0.5]

test records-figures-short {a sweep that stops short of 10 GHz fails} -body {
    records::figures [sweep {0.1e9 0.1 0.9 0.01  5e9 0.3 0.85 0.05  8e9 0.5 0.6 0.2}] $receive 5e9 10e9
} -returnCodes error -match glob -result {*does not cover 5 to 10 GHz*}

test records-figures-zero {a zero S parameter fails} -body {
    records::figures [sweep {0.1e9 0.1 0.0 0.01  5e9 0.3 0.85 0.05}] $receive 0.1e9 5e9
} -returnCodes error -match glob -result {*zero magnitude*}

test records-sweeps-missing {a missing sweep file fails} -body {
    file mkdir [file join $scratch empty_sweeps]
    records::code_figures [file join $scratch empty_sweeps]
} -returnCodes error -match glob -result {*cannot open*}

# RECORDS: WHOLE RUN
# The design card at every corner, and one corner left without a card

proc cards {folder corners} {
    foreach name $corners {
        write_text [file join $folder $name spec model $name ladder.sp] [read_text [file join $::cases card.sp]]
    }
}

test records-run {every corner with a card gives a table of eight codes} -body {
    set folder [file join $scratch run]
    cards [file join $folder cards] {tt ss_hot ss_cold ff_hot}
    set status [records::main [list -cards [file join $folder cards] -work [file join $folder work] \
        -out [file join $folder records.rst]]]
    set text [read_text [file join $folder records.rst]]
    list $status [string match ".. Generated by tclsh model/records.tcl -cards*" $text] \
        [regexp -all -line {^7 +\S+} $text] [string first Failed $text]
} -output {*} -match glob -result {0 1 4 -1}

test records-run-missing-card {a corner without a card is written as failed and the run fails} -body {
    set folder [file join $scratch run_missing]
    cards [file join $folder cards] {tt ss_hot ff_hot}
    set status [records::main [list -cards [file join $folder cards] -work [file join $folder work] \
        -out [file join $folder records.rst]]]
    set text [read_text [file join $folder records.rst]]
    list $status [regexp -line {^ss_cold\n-+\n\nFailed: the model bench left no ladder.sp} $text] \
        [regexp -all -line {^7 +\S+} $text]
} -output {*} -errorOutput {*ss_cold failed*} -match glob -result {1 1 3}

test records-run-garbled-sweep {an error of any kind in a corner is written as its failure} -setup {
    rename records::code_figures code_figures_saved
    proc records::code_figures {folder} {
        error "garbled sweep"
    }
} -body {
    set folder [file join $scratch run_garbled]
    cards [file join $folder cards] {tt ss_hot ss_cold ff_hot}
    set status [records::main [list -cards [file join $folder cards] -work [file join $folder work] \
        -out [file join $folder records.rst]]]
    list $status [regexp -all -line {^Failed: garbled sweep$} [read_text [file join $folder records.rst]]]
} -cleanup {
    rename records::code_figures {}
    rename code_figures_saved records::code_figures
} -output {*} -errorOutput {*garbled sweep*} -match glob -result {1 4}

test records-run-bad-option {an unknown option fails} -body {
    records::main {-card x}
} -returnCodes error -match glob -result {usage:*}

file delete -force $scratch
cleanupTests
