package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches sparams.tcl]

# SETTINGS
# The part is trimmed once, at production, at 27 C and 1.8 V, and keeps that
# code at every supply and temperature. So both conditions are swept in one
# ngspice process, which keeps one mismatch sample for both.
set trim_temp 27
set trim_vdd 1.8
set sweep "sp lin 50 0.1g 5g"
set names {s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc sweeps {label temp vdd} {
    global sweep names
    set lines [list "option temp=$temp" "alter vdd dc=$vdd"]
    for {set code 0} {$code < 8} {incr code} {
        foreach bit {0 1 2} {
            lappend lines "alter vctl_trim$bit dc=[expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        foreach {state level} [list tx $vdd rx 0] {
            lappend lines "alter vctl_txrx dc=$level" $sweep
            lappend lines "wrdata $label/${state}_code$code.txt $names"
        }
    }
    return $lines
}

proc deck {header netlist temp vdd} {
    global root trim_temp trim_vdd
    set control [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    lappend control {*}[sweeps trim $trim_temp $trim_vdd] {*}[sweeps corner $temp $vdd]
    return [join [list \
        "* trim sweeps" \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$root/cells/urbswt.sp\"" \
        "xdut ant tx rx txrx trim0 trim1 trim2 vdd 0 urbswt" \
        "vdd vdd 0 dc {vdd}" \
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
        "vrx rx 0 dc 0 portnum 3 z0 50" \
        ".control" {*}$control ".endc" ".end"] \n]
}

proc convert {folder} {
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

proc main {} {
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    set temp [need SIGNOFF_TEMP]

    # SIMULATE
    foreach label {trim corner} {
        file delete -force [file join $folder $label]
        file mkdir [file join $folder $label]
    }
    set channel [open [file join $folder trim.sp] w]
    puts $channel [deck $header $netlist $temp $vdd]
    close $channel
    set log [file join $folder trim.log]
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b trim.sp > trim.log 2>&1"} message]} {
        error "ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|aborted|timestep too small|no such vector} $line]} {
            error "ngspice: [string trim $line], see $log"
        }
    }

    # TRIM AT 27 C AND 1.8 V
    set chosen [trim::choose [convert [file join $folder trim]]]
    set code [dict get $chosen code]

    # FIGURES AT THIS CORNER
    convert [file join $folder corner]
    set data {}
    foreach index [list $code 4] {
        foreach state {tx rx} {
            dict set data $index $state [trim::read_touchstone [file join $folder corner ${state}_code$index.s3p]]
        }
    }
    set trimmed [sparams::figures [dict get $data $code tx] [dict get $data $code rx]]
    set untrimmed [sparams::figures [dict get $data 4 tx] [dict get $data 4 rx]]

    puts "trim_code = $code"
    foreach name {il_max_db iso_min_db s11_max_db il_5ghz_db} {
        puts [format "%s = %.4f" $name [dict get $trimmed $name]]
    }
    puts [format "s11_code4_db = %.4f" [dict get $untrimmed s11_max_db]]
    puts [format "trim_s11_before_db = %.4f" [dict get $chosen s11_code4_db]]
    puts [format "trim_s11_after_db = %.4f" [dict get $chosen s11_trim_db]]
}

if {[catch main message]} {
    puts stderr "trim bench: $message"
    exit 1
}
