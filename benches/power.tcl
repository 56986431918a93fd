source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] stacks.tcl]

set frequency 2.4e9
set hold_cycles 960
set measured_cycles 20
set stress_level 12

# The kit rates nfet_01v8 at 1.8 V across any two terminals
set rated_vds 1.8

proc read_levels {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set levels [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {![llength $levels]} {
        error "$path: no levels"
    }
    foreach level $levels {
        if {![regexp {^-?[0-9]+(\.[0-9]+)?$} $level]} {
            error "$path: \"$level\" is not a level in dBm"
        }
    }
    return $levels
}

proc node {table name} {
    if {$name eq "0"} {
        return [lrepeat [llength [measure::column $table time]] 0.0]
    }
    measure::column $table $name
}

# Worst peak drain-source swing over every off device
proc worst_off_peak {table from to} {
    global chains
    set times [measure::column $table time]
    set peaks {}
    foreach chain $chains {
        foreach top [lrange $chain 0 end-1] bottom [lrange $chain 1 end] {
            lappend peaks [measure::peak_difference $times [node $table $top] [node $table $bottom] $from $to]
        }
    }
    measure::maximum $peaks
}

proc main {} {
    global env frequency hold_cycles measured_cycles stress_level rated_vds
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set directory $env(SIGNOFF_DIR)
    set levels [read_levels [file join $directory power_levels]]
    if {$stress_level ni $levels} {
        error "no $stress_level dBm level among $levels"
    }
    set period [expr {1.0 / $frequency}]
    set to [expr {$hold_cycles * $period}]
    set from [expr {$to - $measured_cycles * $period}]

    # GAIN AND STRESS
    set gains {}
    set stresses {}
    foreach level $levels {
        set path [file join $directory power_$level]
        set table [measure::read_table $path]
        set times [measure::column $table time]
        if {abs([lindex $times end] - $to) > 0.01 * $period} {
            error "$path: ends at [lindex $times end] s, need $to s"
        }
        set source [measure::tone $times [measure::column $table v(source)] $frequency $from $to]
        set output [measure::tone $times [measure::column $table v(ant)] $frequency $from $to]
        set available [measure::available_dbm $source]
        if {abs($available - $level) > 0.01} {
            error "$path: source gives [format %.3f $available] dBm, not $level"
        }
        lappend gains [measure::gain_db $output $source]
        set stress [worst_off_peak $table $from $to]
        lappend stresses $stress
        if {$level == $stress_level} {
            set vds_off_peak $stress
        }
    }

    # COMPRESSION
    set result [measure::p1db $levels $gains]
    if {![dict get $result compressed]} {
        puts stderr "power: the gain never drops 1 dB up to [dict get $result dbm] dBm, so p1db_dbm is a lower bound"
    }

    # RATED INPUT
    set rated [measure::rated_level $levels $stresses $rated_vds]
    switch [dict get $rated bound] {
        lower {
            puts stderr "power: every off device stays within $rated_vds V up to [dict get $rated dbm] dBm, so rated_input_dbm is a lower bound"
        }
        upper {
            puts stderr "power: an off device exceeds $rated_vds V already at [dict get $rated dbm] dBm, so rated_input_dbm is an upper bound"
        }
    }

    measure::figure p1db_dbm [dict get $result dbm]
    measure::figure compression_top_db [expr {[lindex $gains 0] - [lindex $gains end]}]
    measure::figure vds_off_peak_v $vds_off_peak
    measure::figure rated_input_dbm [dict get $rated dbm]
}

if {[catch {main} message]} {
    puts stderr "power: $message"
    exit 1
}
