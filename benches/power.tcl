source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] stacks.tcl]

set frequency 2.4e9
set hold_cycles 960
set measured_cycles 20
set stress_level 12

# The kit rates nfet_01v8 at 1.8 V across any two terminals
set rated_vds 1.8

# The swing at the stress level may move by this share between the bench's
# step and the fine one
set step_tolerance 0.03

proc read_levels {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set levels [regexp -all -inline {\S+} [read $channel]]
    close $channel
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

# Swing of the off device with the highest peak drain-source voltage, as
# measure::swing gives it. The peak counts the DC between the device's ends
# along with the tone, since the rating holds for the instantaneous voltage
# and the rectified swing sets a real DC there at high levels (0.25 V across
# the receive series cell's top device at 20 dBm and ss_cold, the same at
# four times the points a cycle).
proc worst_off_swing {table from to} {
    global chains
    set times [measure::column $table time]
    set peaks {}
    set swings {}
    foreach chain $chains {
        foreach top [lrange $chain 0 end-1] bottom [lrange $chain 1 end] {
            set swing [measure::swing $times [node $table $top] [node $table $bottom] $from $to]
            lappend peaks [dict get $swing peak]
            lappend swings [dict set swing device "$top to $bottom"]
        }
    }
    lindex $swings [lsearch -exact -real $peaks [measure::maximum $peaks]]
}

# Gain and worst off swing of one level's file, held for the whole hold
proc level_result {path level} {
    global frequency hold_cycles measured_cycles
    set period [expr {1.0 / $frequency}]
    set to [expr {$hold_cycles * $period}]
    set from [expr {$to - $measured_cycles * $period}]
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
    dict create gain [measure::gain_db $output $source] swing [worst_off_swing $table $from $to]
}

# Gains, worst off swings and their peaks for every level in the run folder,
# in the order of its level list
proc run_results {directory} {
    global stress_level
    set levels [read_levels [file join $directory power_levels]]
    if {[llength $levels] < 2} {
        error "[file join $directory power_levels]: need at least two levels"
    }
    if {$stress_level ni $levels} {
        error "no $stress_level dBm level among $levels"
    }
    set gains {}
    set swings {}
    set stresses {}
    foreach level $levels {
        set result [level_result [file join $directory power_$level] $level]
        lappend gains [dict get $result gain]
        lappend swings [dict get $result swing]
        lappend stresses [dict get $result swing peak]
        if {$level == $stress_level} {
            set stress_swing [dict get $result swing]
        }
    }
    dict create levels $levels gains $gains swings $swings stresses $stresses stress_swing $stress_swing
}

# BINDING BENCH

# The binding bench stops below the level where any corner stops, so P1dB
# and the rated input may be bounds there.
proc binding {directory} {
    global rated_vds
    set run [run_results $directory]
    set levels [dict get $run levels]
    set gains [dict get $run gains]

    # COMPRESSION
    set result [measure::p1db $levels $gains]
    if {![dict get $result compressed]} {
        puts stderr "power: the gain never drops 1 dB up to [dict get $result dbm] dBm, so p1db_dbm is a lower bound"
    }

    # RATED INPUT
    set rated [measure::rated_level $levels [dict get $run stresses] $rated_vds]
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
    measure::figure vds_off_peak_v [dict get $run stress_swing peak]
    measure::figure vds_off_mean_v [dict get $run stress_swing mean]
    measure::figure rated_input_dbm [dict get $rated dbm]
}

# CHARACTERISATION

# P1dB and the rated input as figures bracketed by two levels that ran, and
# the swing at the stress level at the bench's step and at a finer one. A
# bound fails, but for a P1dB above the top level when every level tried
# above it stops: that is the most the bench can say, and the row says it.
# The row for the table goes to power_characterisation in the run folder.
proc characterisation {directory corner} {
    global rated_vds stress_level step_tolerance
    set run [run_results $directory]
    set levels [dict get $run levels]

    # LEVELS LEFT OUT
    set left_out [read_levels [file join $directory power_left_out]]
    foreach level $left_out {
        if {$level in $levels} {
            error "$level dBm is both run and left out"
        }
        puts stderr "power: $level dBm is left out at $corner, where it stops"
    }

    # COMPRESSION
    set result [measure::p1db $levels [dict get $run gains]]
    set top [tcl::mathfunc::max {*}$levels]
    set stopped_above [expr {[llength $left_out] && [tcl::mathfunc::max {*}$left_out] > $top}]
    if {![dict get $result compressed]} {
        if {!$stopped_above} {
            error "the gain never drops 1 dB up to [dict get $result dbm] dBm, so P1dB is not bracketed"
        }
        puts stderr "power: the gain never drops 1 dB up to $top dBm and every level tried above it stops, so P1dB is at least $top dBm"
        dict set result below $top
        dict set result above {}
    }

    # RATED INPUT
    set rated [measure::rated_level $levels [dict get $run stresses] $rated_vds]
    if {[dict get $rated bound] ne "none"} {
        error "the rated input is only a [dict get $rated bound] bound, [dict get $rated dbm] dBm, so it is not bracketed"
    }
    set above [lsearch -exact -real $levels [dict get $rated above]]
    set limiting [dict get [lindex [dict get $run swings] $above] device]

    # FINE STEP
    set settings [read_levels [file join $directory power_fine_settings]]
    if {[llength $settings] != 2 || [lindex $settings 0] != $stress_level} {
        error "[file join $directory power_fine_settings]: need the $stress_level dBm level and its points a cycle"
    }
    set fine [dict get [level_result [file join $directory power_fine] $stress_level] swing]
    set coarse [dict get $run stress_swing]
    set change [expr {abs([dict get $fine peak] / [dict get $coarse peak] - 1.0)}]
    if {$change > $step_tolerance} {
        error [format "the swing at %s dBm moves by %.1f%% at %s points a cycle, so it has not converged in the time step" \
            $stress_level [expr {100.0 * $change}] [lindex $settings 1]]
    }

    measure::figure p1db_dbm [dict get $result dbm]
    measure::figure p1db_below_dbm [dict get $result below]
    if {[dict get $result above] ne ""} {
        measure::figure p1db_above_dbm [dict get $result above]
    }
    measure::figure rated_input_dbm [dict get $rated dbm]
    measure::figure rated_below_dbm [dict get $rated below]
    measure::figure rated_above_dbm [dict get $rated above]
    measure::figure vds_off_peak_v [dict get $coarse peak]
    measure::figure vds_off_mean_v [dict get $coarse mean]
    measure::figure vds_off_peak_fine_v [dict get $fine peak]
    measure::figure vds_off_mean_fine_v [dict get $fine mean]
    puts stderr "power: the rated input is set by the off device from $limiting"

    set row [dict create corner $corner \
        p1db_dbm [format %.2f [dict get $result dbm]] \
        p1db_between [list [dict get $result below] [dict get $result above]] \
        rated_input_dbm [format %.2f [dict get $rated dbm]] \
        rated_between [list [dict get $rated below] [dict get $rated above]] \
        limiting_device $limiting left_out $left_out \
        vds_off_peak_v [format %.4f [dict get $coarse peak]] \
        vds_off_peak_fine_v [format %.4f [dict get $fine peak]] \
        fine_points [lindex $settings 1]]
    set channel [open [file join $directory power_characterisation] w]
    puts $channel $row
    close $channel
}

proc main {arguments} {
    global env
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    switch -- $arguments {
        {} {
            binding $env(SIGNOFF_DIR)
        }
        characterisation {
            if {![info exists env(SIGNOFF_CORNER)] || $env(SIGNOFF_CORNER) eq ""} {
                error "SIGNOFF_CORNER is not set"
            }
            characterisation $env(SIGNOFF_DIR) $env(SIGNOFF_CORNER)
        }
        default {
            error "unknown arguments \"$arguments\", need none or characterisation"
        }
    }
}

if {[catch {main $argv} message]} {
    puts stderr "power: $message"
    exit 1
}
