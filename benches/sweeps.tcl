package require Tcl 8.6

namespace eval ::sweeps {
    # The part is trimmed once, at production, at 27 C and 1.8 V, and keeps
    # that code at every supply and temperature. So both conditions are swept
    # in one ngspice process, which keeps one mismatch sample for both.
    variable trim_temp 27
    variable trim_vdd 1.8
    variable sweep "sp lin 50 0.1g 5g"
    variable names {s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3}
    variable failures {^\s*(error|fatal)\b|aborted|timestep too small|no such vector|unknown model type|unrecognized parameter}
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::sweeps::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The run's header, netlist, folder, supply and temperature, in that order
proc ::sweeps::run_settings {} {
    lmap name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {need $name}
}

# DECKS

# Supply, 1 kohm control feeds and the three 50 ohm ports around a switch
# between ant, tx and rx
proc ::sweeps::fixture {supply} {
    list \
        "vdd vdd 0 dc $supply" \
        "vctl_txrx ctl_txrx 0 dc 0" \
        "rctl_txrx ctl_txrx txrx 1k" \
        "vctl_trim0 ctl_trim0 0 dc 0" \
        "rctl_trim0 ctl_trim0 trim0 1k" \
        "vctl_trim1 ctl_trim1 0 dc 0" \
        "rctl_trim1 ctl_trim1 trim1 1k" \
        "vctl_trim2 ctl_trim2 0 dc 0" \
        "rctl_trim2 ctl_trim2 trim2 1k" \
        "vant ant 0 dc 0 ac 1 portnum 1 z0 50" \
        "vtx tx 0 dc 0 portnum 2 z0 50" \
        "vrx rx 0 dc 0 portnum 3 z0 50"
}

# Control lines that set a trim code and run the analysis in both states,
# each written to label/STATE_codeN.txt
proc ::sweeps::states {label code vdd analysis} {
    variable names
    set lines {}
    foreach bit {0 1 2} {
        lappend lines "alter vctl_trim$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    foreach {state level} [list tx $vdd rx 0] {
        lappend lines "alter vctl_txrx dc=$level" $analysis
        lappend lines "wrdata $label/${state}_code$code.txt $names"
    }
    return $lines
}

proc ::sweeps::conditions {label temp vdd} {
    variable sweep
    set lines [list "option temp=$temp" "alter vdd dc=$vdd"]
    for {set code 0} {$code < 8} {incr code} {
        lappend lines {*}[states $label $code $vdd $sweep]
    }
    return $lines
}

# Every code in both states at 27 C and 1.8 V into trim/, then at the corner
# into corner/
proc ::sweeps::deck {header netlist temp vdd} {
    variable trim_temp
    variable trim_vdd
    variable root
    set control [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    lappend control {*}[conditions trim $trim_temp $trim_vdd] {*}[conditions corner $temp $vdd]
    return [join [list \
        "* trim sweeps" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$root/cells/urbswt.sp\"" \
        "xdut ant tx rx txrx trim0 trim1 trim2 vdd 0 urbswt" \
        {*}[fixture "{vdd}"] \
        ".control" {*}$control ".endc" ".end"] \n]
}

# RUNS

# Run folder/name.sp in ngspice and fail on its exit or on an error in its log
proc ::sweeps::run {folder name} {
    variable failures
    set log [file join $folder $name.log]
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$name.sp' > '$name.log' 2>&1"} message]} {
        error "ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase $failures $line]} {
            error "ngspice: [string trim $line], see $log"
        }
    }
}

proc ::sweeps::simulate {folder header netlist temp vdd} {
    foreach label {trim corner} {
        file delete -force [file join $folder $label]
        file mkdir [file join $folder $label]
    }
    set channel [open [file join $folder trim.sp] w]
    puts $channel [deck $header $netlist $temp $vdd]
    close $channel
    run $folder trim
}

# Touchstone files of the sixteen sweeps in folder
proc ::sweeps::convert {folder} {
    set files {}
    foreach text [lsort [glob -nocomplain -directory $folder *_code*.txt]] {
        set path [file rootname $text].s3p
        sparams::write_touchstone [sparams::from_wrdata $text] $path
        lappend files $path
    }
    if {[llength $files] != 16} {
        error "$folder holds [llength $files] of the 16 sweeps"
    }
    return $files
}

# The production trim on the sweeps at 27 C and 1.8 V, and the figures of the
# chosen code and of code 4 at the corner. The caller sources trim/trim.tcl
# and benches/sparams.tcl.
proc ::sweeps::figures {folder} {
    set chosen [trim::choose [convert [file join $folder trim]]]
    set code [dict get $chosen code]
    convert [file join $folder corner]
    set data {}
    foreach index [list $code 4] {
        foreach state {tx rx} {
            dict set data $index $state [trim::read_touchstone [file join $folder corner ${state}_code$index.s3p]]
        }
    }
    set trimmed [sparams::figures [dict get $data $code tx] [dict get $data $code rx]]
    set untrimmed [sparams::figures [dict get $data 4 tx] [dict get $data 4 rx]]
    set figures [dict create trim_code $code]
    foreach figure {il_max_db iso_min_db s11_max_db il_5ghz_db} {
        dict set figures $figure [dict get $trimmed $figure]
    }
    dict set figures s11_code4_db [dict get $untrimmed s11_max_db]
    dict set figures trim_s11_before_db [dict get $chosen s11_code4_db]
    dict set figures trim_s11_after_db [dict get $chosen s11_trim_db]
    return $figures
}
