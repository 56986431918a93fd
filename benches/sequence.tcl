source [file join [file dirname [file normalize [info script]]] measure.tcl]

set frequency 2.4e9
set settled_cycles 20
set tolerance_db 0.1
set overlap_fraction 0.5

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
    global env frequency settled_cycles tolerance_db overlap_fraction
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
    set amplitudes {}
    foreach segment $segments {
        dict with segment {}
        set values [measure::column $table v([dict get $port $state])]
        set from_settled [expr {$to - $settled_cycles * $period}]
        set amplitude [measure::tone $times $values $frequency $from_settled $to]
        set drive [measure::tone $times $source $frequency $from_settled $to]
        set gain [measure::gain_db $amplitude $drive]
        lappend errors [expr {abs($gain - [dict get $ac $state])}]
        lappend amplitudes $amplitude
        if {$edge ne {}} {
            lappend switch_times [measure::settling_time $times $values $frequency $edge $to $amplitude $tolerance_db]
        }
    }

    # THROW OVERLAP
    # At each change of state the output that turns off is held against its
    # settled amplitude before the edge and the one that turns on against its
    # own after it. The longer overlap and the higher crossover are printed.
    set overlaps {}
    set peaks {}
    for {set i 1} {$i < [llength $segments]} {incr i} {
        set before [lindex $segments $i-1]
        set after [lindex $segments $i]
        set leaving [measure::column $table v([dict get $port [dict get $before state]])]
        set arriving [measure::column $table v([dict get $port [dict get $after state]])]
        set result [measure::overlap $times $leaving $arriving $frequency \
            [dict get $after edge] [dict get $after to] \
            [lindex $amplitudes $i-1] [lindex $amplitudes $i] $overlap_fraction]
        lappend overlaps [dict get $result time]
        lappend peaks [dict get $result peak]
    }

    measure::figure gain_error_db [measure::maximum $errors]
    measure::figure t_switch_ns [expr {1e9 * [measure::maximum $switch_times]}]
    measure::figure overlap_ns [expr {1e9 * [measure::maximum $overlaps]}]
    measure::figure crossover_db [expr {20.0 * log10([measure::maximum $peaks])}]
}

if {[catch {main} message]} {
    puts stderr "sequence: $message"
    exit 1
}
