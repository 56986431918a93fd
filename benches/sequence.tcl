source [file join [file dirname [file normalize [info script]]] measure.tcl]

set frequency 2.4e9
set settled_cycles 20
set tolerance_db 0.1

proc ac_gain {path port} {
    set table [measure::read_table $path]
    set source [measure::column $table source]
    set amplitude [measure::column $table $port]
    if {[llength $source] != 1} {
        error "$path: [llength $source] frequencies, need one"
    }
    measure::gain_db [lindex $amplitude 0] [lindex $source 0]
}

proc main {} {
    global env frequency settled_cycles tolerance_db
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set directory $env(SIGNOFF_DIR)
    set port {high tx low rx}
    set ac [dict create \
        high [ac_gain [file join $directory sequence_ac_transmit] tx] \
        low [ac_gain [file join $directory sequence_ac_receive] rx]]

    set table [measure::read_table [file join $directory sequence_tran]]
    set times [measure::column $table time]
    set source [measure::column $table v(source)]
    set control [measure::column $table v(txrx)]
    set edges [measure::crossings $times $control [expr {0.5 * $env(SIGNOFF_VDD)}]]
    set segments [measure::segments $edges [lindex $times 0] [lindex $times end]]
    if {[lmap segment $segments {dict get $segment state}] ne {high low high}} {
        error "control gives states [lmap segment $segments {dict get $segment state}], need high low high"
    }

    # SEGMENTS
    set period [expr {1.0 / $frequency}]
    set errors {}
    set switch_times {}
    foreach segment $segments {
        dict with segment {}
        set values [measure::column $table v([dict get $port $state])]
        set from_settled [expr {$to - $settled_cycles * $period}]
        set amplitude [measure::tone $times $values $frequency $from_settled $to]
        set drive [measure::tone $times $source $frequency $from_settled $to]
        set gain [measure::gain_db $amplitude $drive]
        lappend errors [expr {abs($gain - [dict get $ac $state])}]
        if {$edge ne {}} {
            lappend switch_times [measure::settling_time $times $values $frequency $edge $to $amplitude $tolerance_db]
        }
    }

    measure::figure gain_error_db [measure::maximum $errors]
    measure::figure t_switch_ns [expr {1e9 * [measure::maximum $switch_times]}]
}

if {[catch {main} message]} {
    puts stderr "sequence: $message"
    exit 1
}
