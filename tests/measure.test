package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases measure]
source [file join $root benches measure.tcl]

# Keep scratch files out of the work tree.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# HELPERS

proc case {args} {
    file join $::cases {*}$args
}

# Element by element, numbers within the tolerance
proc near {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch close [list near 1e-6]
customMatch millidb [list near 1e-3]
customMatch picosecond [list near 1e-12]

# Error code of a script, or ok
proc error_code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return ok
}

set frequency 2.4e9
set period [expr {1.0 / $frequency}]
set pi [expr {acos(-1.0)}]

# Times over cycles at about points a cycle, each step jittered by up to a
# third with a fixed seed, as the simulator's steps are uneven
proc uneven_times {start cycles points seed} {
    expr {srand($seed)}
    set step [expr {$::period / $points}]
    set stop [expr {$start + $cycles * $::period}]
    set times [list $start]
    set t $start
    while {1} {
        set t [expr {$t + $step * (1.0 + (rand() - 0.5) * 2.0 / 3.0)}]
        if {$t >= $stop} {
            break
        }
        lappend times $t
    }
    lappend times $stop
}

# A tone of amplitude a and phase p with an offset, a slope and an optional
# third harmonic
proc tone_values {times amplitude phase {offset 0.0} {slope 0.0} {third 0.0}} {
    set omega [expr {2.0 * $::pi * $::frequency}]
    lmap t $times {
        expr {$offset + $slope * $t + $amplitude * sin($omega * $t + $phase) + $third * sin(3.0 * $omega * $t)}
    }
}

# A tone whose amplitude is a before edge and then moves to b as
# b + (a - b) exp(-(t - edge) / tau)
proc step_values {times a b edge tau} {
    set omega [expr {2.0 * $::pi * $::frequency}]
    lmap t $times {
        set envelope [expr {$t < $edge ? $a : $b + ($a - $b) * exp(-($t - $edge) / $tau)}]
        expr {$envelope * sin($omega * $t + 0.3)}
    }
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run a post script with SIGNOFF_DIR set to directory and return its exit
# status and standard error
proc run_post {script directory} {
    set command [list env SIGNOFF_DIR=$directory SIGNOFF_VDD=1.8 [info nameofexecutable] [file join $::root benches $script]]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

# TABLES

test read_table-1 {reads the names of a wrdata file} -body {
    dict get [measure::read_table [case table.txt]] names
} -result {time v(source) i(vdd)}

test read_table-2 {reads the columns of a wrdata file} -body {
    set table [measure::read_table [case table.txt]]
    concat [measure::column $table v(source)] [measure::column $table time]
} -match close -result {0.0 0.25 -1.0 0.0 1e-11 2.5e-11}

test read_table-3 {reads small currents at full precision} -body {
    expr {[lindex [measure::column [measure::read_table [case table.txt]] i(vdd)] 1] == -2.1874908638e-09}
} -result 1

test read_table-4 {a missing file fails} -body {
    error_code {measure::read_table [case no_such_file.txt]}
} -result {MEASURE MISSING}

test read_table-5 {a column that is not there fails} -body {
    error_code {measure::column [measure::read_table [case table.txt]] v(tx)}
} -result {MEASURE COLUMN}

foreach {name code} {
    not_a_number NUMBER
    nan NUMBER
    hexadecimal NUMBER
    truncated_number NUMBER
    short_row ROW
    long_row ROW
    no_header HEADER
    one_column HEADER
    repeated_name HEADER
    time_falls ORDER
    time_repeats ORDER
    empty EMPTY
    header_only EMPTY
} {
    test read_table-bad-$name "garbled file $name fails" -body {
        error_code {measure::read_table [case bad $name.txt]}
    } -result [list MEASURE $code]
}

# TONES

test tone-1 {amplitude of a sine on uneven steps, with offset and slope} -body {
    set times [uneven_times 0.0 20 32 1]
    measure::tone $times [tone_values $times 0.37 1.1 0.05 2e6] $frequency 0.0 [expr {20 * $period}]
} -match close -result 0.37

test tone-2 {a third harmonic does not move the fundamental} -body {
    set times [uneven_times 0.0 20 32 2]
    measure::tone $times [tone_values $times 0.37 -0.4 0.0 0.0 0.1] $frequency 0.0 [expr {20 * $period}]
} -match millidb -result 0.37

test tone-3 {only the window counts} -body {
    set times [uneven_times 0.0 40 32 3]
    set values [concat \
        [tone_values [lrange $times 0 639] 1.0 0.0] \
        [tone_values [lrange $times 640 end] 0.25 0.0]]
    set middle [lindex $times 640]
    list \
        [measure::tone $times $values $frequency [expr {$middle + 2 * $period}] [expr {$middle + 12 * $period}]] \
        [measure::tone $times $values $frequency 0.0 [expr {10 * $period}]]
} -match close -result {0.25 1.0}

test tone-4 {one cycle is enough} -body {
    set times [uneven_times 0.0 3 32 4]
    measure::tone $times [tone_values $times 0.1 2.0 0.02] $frequency $period [expr {2 * $period}]
} -match close -result 0.1

test tone-5 {a tone at twice the frequency is not the tone} -body {
    set times [uneven_times 0.0 20 64 5]
    set omega [expr {4.0 * $pi * $frequency}]
    set values [lmap t $times {expr {sin($omega * $t)}}]
    expr {[measure::tone $times $values $frequency 0.0 [expr {20 * $period}]] < 1e-3}
} -result 1

test tone-6 {a window outside the data fails} -body {
    set times [uneven_times 0.0 20 32 6]
    error_code {measure::tone $times [tone_values $times 1.0 0.0] $frequency [expr {10 * $period}] [expr {25 * $period}]}
} -result {MEASURE WINDOW}

test tone-7 {a window shorter than a cycle fails} -body {
    set times [uneven_times 0.0 20 32 7]
    error_code {measure::tone $times [tone_values $times 1.0 0.0] $frequency 0.0 [expr {0.5 * $period}]}
} -result {MEASURE WINDOW}

test tone-8 {too few samples a cycle fail} -body {
    set times [uneven_times 0.0 20 4 8]
    error_code {measure::tone $times [tone_values $times 1.0 0.0] $frequency 0.0 [expr {20 * $period}]}
} -result {MEASURE SAMPLES}

test tone-9 {a value that is not a number fails} -body {
    set times [uneven_times 0.0 20 32 9]
    set values [lreplace [tone_values $times 1.0 0.0] 5 5 abc]
    error_code {measure::tone $times $values $frequency 0.0 [expr {20 * $period}]}
} -result {MEASURE NUMBER}

test tone-10 {unequal lengths fail} -body {
    set times [uneven_times 0.0 20 32 10]
    error_code {measure::tone $times [lrange [tone_values $times 1.0 0.0] 1 end] $frequency 0.0 [expr {20 * $period}]}
} -result {MEASURE LENGTH}

test gain_db-1 {a port at a quarter of the open-circuit source is 6 dB down} -body {
    measure::gain_db 0.05 0.2
} -match close -result -6.020599913

test gain_db-2 {a matched through path has no gain} -body {
    measure::gain_db 0.1 0.2
} -match close -result 0.0

test gain_db-3 {a zero amplitude fails} -body {
    error_code {measure::gain_db 0.0 0.2}
} -result {MEASURE AMPLITUDE}

test available_dbm-1 {0.2 V peak behind 50 ohm is -10 dBm} -body {
    measure::available_dbm 0.2
} -match close -result -10.0

test available_dbm-2 {12 dBm} -body {
    measure::available_dbm [expr {sqrt(400.0 * 10.0 ** 1.2 * 1e-3)}]
} -match close -result 12.0

test available_dbm-3 {a negative amplitude fails} -body {
    error_code {measure::available_dbm -1.0}
} -result {MEASURE AMPLITUDE}

# EDGES

test crossings-1 {a fall and a rise, interpolated} -body {
    measure::crossings {0.0 1.0 2.0 3.0 4.0 5.0} {1.8 1.8 0.0 0.0 1.2 1.8} 0.9
} -result {{1.5 fall} {3.75 rise}}

test crossings-2 {a level that is never crossed gives none} -body {
    measure::crossings {0.0 1.0 2.0} {0.0 0.1 0.2} 0.9
} -result {}

test crossings-3 {garbled values fail} -body {
    error_code {measure::crossings {0.0 1.0 2.0} {0.0 x 1.8} 0.9}
} -result {MEASURE NUMBER}

test segments-1 {high, low, high from a fall and a rise} -body {
    measure::segments {{1.5 fall} {3.75 rise}} 0.0 5.0
} -result {{from 0.0 to 1.5 state high edge {}} {from 1.5 to 3.75 state low edge 1.5} {from 3.75 to 5.0 state high edge 3.75}}

test segments-2 {low, high from a rise} -body {
    measure::segments {{2.0 rise}} 0.0 5.0
} -result {{from 0.0 to 2.0 state low edge {}} {from 2.0 to 5.0 state high edge 2.0}}

test segments-3 {two falls in a row fail} -body {
    error_code {measure::segments {{1.0 fall} {2.0 fall}} 0.0 5.0}
} -result {MEASURE EDGES}

test segments-4 {no crossing fails} -body {
    error_code {measure::segments {} 0.0 5.0}
} -result {MEASURE EDGES}

test segments-5 {a crossing after the end fails} -body {
    error_code {measure::segments {{6.0 fall}} 0.0 5.0}
} -result {MEASURE EDGES}

# SETTLING

# An amplitude step from 0.02 to 0.1 with tau = 20 ns stays within 0.1 dB
# once 0.08 exp(-t / tau) <= 0.1 (1 - 10^(-0.1 / 20)), at 84.9 ns. The answer
# comes in whole cycles of amplitude, so it may lie up to a cycle either side.
set settle_times [uneven_times 0.0 480 32 11]
set settle_edge [expr {100 * $period + 0.123e-9}]
set settle_end [lindex $settle_times end]
set settle_expected [expr {20e-9 * log(0.08 / (0.1 * (1.0 - 10.0 ** (-0.1 / 20.0))))}]

test settling_time-1 {a rising step settles at the known time} -body {
    set values [step_values $settle_times 0.02 0.1 $settle_edge 20e-9]
    set result [measure::settling_time $settle_times $values $frequency $settle_edge $settle_end 0.1 0.1]
    expr {abs($result - $settle_expected) <= $period}
} -result 1

test settling_time-2 {a falling step settles at its own known time} -body {
    set values [step_values $settle_times 0.5 0.1 $settle_edge 20e-9]
    set result [measure::settling_time $settle_times $values $frequency $settle_edge $settle_end 0.1 0.1]
    set expected [expr {20e-9 * log(0.4 / (0.1 * (10.0 ** (0.1 / 20.0) - 1.0)))}]
    expr {abs($result - $expected) <= $period}
} -result 1

test settling_time-3 {a tone already settled takes no time} -body {
    set values [step_values $settle_times 0.1 0.1 $settle_edge 20e-9]
    measure::settling_time $settle_times $values $frequency $settle_edge $settle_end 0.1 0.1
} -match picosecond -result 0.0

test settling_time-4 {time counts from the edge, not from the start} -body {
    set values [step_values $settle_times 0.02 0.1 $settle_edge 20e-9]
    set late [expr {$settle_edge + 10e-9}]
    set result [measure::settling_time $settle_times $values $frequency $late $settle_end 0.1 0.1]
    expr {abs($result - ($settle_expected - 10e-9)) <= $period}
} -result 1

test settling_time-5 {a wrong settled amplitude never settles} -body {
    set values [step_values $settle_times 0.02 0.1 $settle_edge 20e-9]
    set result [measure::settling_time $settle_times $values $frequency $settle_edge $settle_end 0.2 0.1]
    expr {$result > $settle_end - $settle_edge - $period}
} -result 1

test settling_time-6 {less than a cycle to the end fails} -body {
    set values [step_values $settle_times 0.02 0.1 $settle_edge 20e-9]
    error_code {measure::settling_time $settle_times $values $frequency [expr {$settle_end - 0.5 * $period}] $settle_end 0.1 0.1}
} -result {MEASURE WINDOW}

# OVERLAP

# A tone whose amplitude follows a piecewise linear envelope, given as a list
# of time and amplitude pairs and held flat outside them
proc envelope {points t} {
    lassign [lindex $points 0] from_time from_amplitude
    if {$t <= $from_time} {
        return $from_amplitude
    }
    foreach point [lrange $points 1 end] {
        lassign $point to_time to_amplitude
        if {$t <= $to_time} {
            return [expr {$from_amplitude + ($to_amplitude - $from_amplitude) * ($t - $from_time) / ($to_time - $from_time)}]
        }
        set from_time $to_time
        set from_amplitude $to_amplitude
    }
    return $from_amplitude
}

proc ramp_values {times points phase} {
    set omega [expr {2.0 * $::pi * $::frequency}]
    lmap t $times {
        expr {[envelope $points $t] * sin($omega * $t + $phase)}
    }
}

# Envelope points at offsets in ns from the edge
proc ramp {edge args} {
    lmap {offset amplitude} $args {
        list [expr {$edge + $offset * 1e-9}] $amplitude
    }
}

# The leaving output falls from 0.1 to 0 from 20 to 60 ns after the edge and
# passes its half at 40 ns. The arriving one rises from 0 to 0.025 from 10 to
# 30 ns and passes its half at 20 ns. Both are above half from 20 to 40 ns,
# and their shares cross at 0.833, 26.7 ns after the edge.
set overlap_times [uneven_times 0.0 240 32 21]
set overlap_edge [expr {10 * $period + 0.123e-9}]
set overlap_end [lindex $overlap_times end]
set leaving [ramp_values $overlap_times [ramp $overlap_edge 20 0.1 60 0.0] 0.3]
set arriving [ramp_values $overlap_times [ramp $overlap_edge 10 0.0 30 0.025] -1.1]

customMatch nanosecond [list near 0.2e-9]
customMatch share [list near 0.01]

test overlap-1 {known overlap of 20 ns} -body {
    dict get [measure::overlap $overlap_times $leaving $arriving $frequency $overlap_edge $overlap_end 0.1 0.025 0.5] time
} -match nanosecond -result 20e-9

test overlap-2 {known highest common share} -body {
    dict get [measure::overlap $overlap_times $leaving $arriving $frequency $overlap_edge $overlap_end 0.1 0.025 0.5] peak
} -match share -result 0.833

test overlap-3 {the outputs in the other order give the same overlap} -body {
    dict get [measure::overlap $overlap_times $arriving $leaving $frequency $overlap_edge $overlap_end 0.025 0.1 0.5] time
} -match nanosecond -result 20e-9

test overlap-4 {each output is judged against its own settled amplitude} -body {
    dict get [measure::overlap $overlap_times $leaving $arriving $frequency $overlap_edge $overlap_end 0.025 0.1 0.5] time
} -result 0.0

test overlap-5 {a short overlap of 3 ns is not lost} -body {
    set late_leaving [ramp_values $overlap_times [ramp $overlap_edge 23 0.1 43 0.0] 0.3]
    set early_arriving [ramp_values $overlap_times [ramp $overlap_edge 20 0.0 40 0.025] -1.1]
    dict get [measure::overlap $overlap_times $late_leaving $early_arriving $frequency $overlap_edge $overlap_end 0.1 0.025 0.5] time
} -match nanosecond -result 3e-9

# The leaving output passes its half at 20 ns and the arriving one at 40 ns,
# so there is no overlap. Their shares cross at 0.167, 33.3 ns after the edge.
test overlap-6 {outputs that are never above half together give zero} -body {
    set early_leaving [ramp_values $overlap_times [ramp $overlap_edge 0 0.1 40 0.0] 0.3]
    set late_arriving [ramp_values $overlap_times [ramp $overlap_edge 30 0.0 50 0.025] -1.1]
    set result [measure::overlap $overlap_times $early_leaving $late_arriving $frequency $overlap_edge $overlap_end 0.1 0.025 0.5]
    list [dict get $result time] [expr {abs([dict get $result peak] - 1.0 / 6.0) < 0.01}]
} -result {0.0 1}

test overlap-7 {an overlap that began before the edge fails} -body {
    error_code {measure::overlap $overlap_times $leaving $arriving $frequency [expr {$overlap_edge + 25e-9}] $overlap_end 0.1 0.025 0.5}
} -result {MEASURE OVERLAP}

test overlap-8 {an overlap that outlasts the window fails} -body {
    error_code {measure::overlap $overlap_times $leaving $arriving $frequency $overlap_edge [expr {$overlap_edge + 30e-9}] 0.1 0.025 0.5}
} -result {MEASURE OVERLAP}

test overlap-9 {a value that is not a number fails} -body {
    error_code {measure::overlap $overlap_times $leaving [lreplace $arriving 7 7 1.0e-3x] $frequency $overlap_edge $overlap_end 0.1 0.025 0.5}
} -result {MEASURE NUMBER}

test overlap-10 {a truncated output fails} -body {
    error_code {measure::overlap $overlap_times [lrange $leaving 0 end-1] $arriving $frequency $overlap_edge $overlap_end 0.1 0.025 0.5}
} -result {MEASURE LENGTH}

test overlap-11 {a settled amplitude of zero fails} -body {
    error_code {measure::overlap $overlap_times $leaving $arriving $frequency $overlap_edge $overlap_end 0.1 0.0 0.5}
} -result {MEASURE AMPLITUDE}

test overlap-12 {a fraction of one or more fails} -body {
    error_code {measure::overlap $overlap_times $leaving $arriving $frequency $overlap_edge $overlap_end 0.1 0.025 1.0}
} -result {MEASURE AMPLITUDE}

test overlap-13 {a window shorter than two cycles fails} -body {
    error_code {measure::overlap $overlap_times $leaving $arriving $frequency $overlap_edge [expr {$overlap_edge + 1.5 * $period}] 0.1 0.025 0.5}
} -result {MEASURE WINDOW}

# COMPRESSION

# The gain falls 0.1 dB a dB above 10 dBm, so it is 1 dB down at 20 dBm.
proc compression {levels} {
    lmap level $levels {expr {-1.0 - ($level > 10 ? 0.1 * ($level - 10) : 0.0)}}
}

test p1db-1 {known compression curve} -body {
    set levels {0 10 14 18 22}
    set result [measure::p1db $levels [compression $levels]]
    list [dict get $result compressed] [dict get $result dbm]
} -match close -result {1 20.0}

test p1db-2 {levels in any order} -body {
    set levels {18 0 22 14 10}
    dict get [measure::p1db $levels [compression $levels]] dbm
} -match close -result 20.0

test p1db-10 {the two levels that bracket the compression point} -body {
    set levels {0 10 14 18 22}
    set result [measure::p1db $levels [compression $levels]]
    list [dict get $result below] [dict get $result above]
} -result {18 22}

test p1db-11 {the bracket follows the level, not the list order} -body {
    set levels {22 18 0 14 10}
    set result [measure::p1db $levels [compression $levels]]
    list [dict get $result below] [dict get $result above]
} -result {18 22}

test p1db-3 {without compression the highest level is a lower bound} -body {
    set levels {0 10 14 18}
    set result [measure::p1db $levels [compression $levels]]
    list [dict get $result compressed] [dict get $result dbm]
} -match close -result {0 18.0}

test p1db-4 {gain that rises is not compression} -body {
    set levels {0 10 14 18 22}
    set gains [lmap gain [compression $levels] {expr {-2.0 - $gain}}]
    dict get [measure::p1db $levels $gains] compressed
} -result 0

test p1db-5 {expansion before compression, the first 1 dB drop counts} -body {
    dict get [measure::p1db {0 10 12 14 16} {-1.0 -0.5 -1.5 -2.5 -1.0}] dbm
} -match close -result 13.0

test p1db-6 {a repeated level fails} -body {
    error_code {measure::p1db {0 12 12} {-1.0 -1.2 -1.3}}
} -result {MEASURE LEVELS}

test p1db-7 {unequal lengths fail} -body {
    error_code {measure::p1db {0 12 14} {-1.0 -1.2}}
} -result {MEASURE LENGTH}

test p1db-8 {a gain that is not a number fails} -body {
    error_code {measure::p1db {0 12} {-1.0 nan}}
} -result {MEASURE NUMBER}

test p1db-9 {one level fails} -body {
    error_code {measure::p1db {0} {-1.0}}
} -result {MEASURE EMPTY}

test rated_level-1 {a stress that reaches the limit at 19 dBm, interpolated in dB} -body {
    set levels {0 12 16 18 20 22}
    set stresses [lmap level $levels {expr {1.8 * 10.0 ** (($level - 19.0) / 20.0)}}]
    set result [measure::rated_level $levels $stresses 1.8]
    list [dict get $result bound] [format %.6f [dict get $result dbm]]
} -result {none 19.000000}

test rated_level-2 {levels in any order} -body {
    set levels {22 0 18 12 20 16}
    set stresses [lmap level $levels {expr {1.8 * 10.0 ** (($level - 19.0) / 20.0)}}]
    dict get [measure::rated_level $levels $stresses 1.8] dbm
} -match close -result 19.0

test rated_level-12 {the two levels that bracket the rated input} -body {
    set levels {0 12 16 18 20 22}
    set stresses [lmap level $levels {expr {1.8 * 10.0 ** (($level - 19.0) / 20.0)}}]
    set result [measure::rated_level $levels $stresses 1.8]
    list [dict get $result below] [dict get $result above]
} -result {18 20}

test rated_level-13 {the bracket follows the level, not the list order} -body {
    set levels {20 22 0 18 16 12}
    set stresses [lmap level $levels {expr {1.8 * 10.0 ** (($level - 19.0) / 20.0)}}]
    set result [measure::rated_level $levels $stresses 1.8]
    list [dict get $result below] [dict get $result above]
} -result {18 20}

test rated_level-3 {a quarter of the way in dB between two levels} -body {
    dict get [measure::rated_level {10 20} [list 1.0 [expr {1.0 * 10.0 ** (4.0 / 20.0)}]] [expr {10.0 ** (1.0 / 20.0)}]] dbm
} -match close -result 12.5

test rated_level-4 {the first level beyond counts} -body {
    dict get [measure::rated_level {0 10 20 30} {0.5 2.0 1.0 3.0} 1.0] dbm
} -match close -result 5.0

test rated_level-5 {no level beyond gives the highest level as a lower bound} -body {
    set result [measure::rated_level {0 12 20} {0.2 0.8 1.5} 1.8]
    list [dict get $result bound] [dict get $result dbm]
} -result {lower 20}

test rated_level-6 {the lowest level beyond gives it as an upper bound} -body {
    set result [measure::rated_level {12 0 20} {2.0 1.9 3.0} 1.8]
    list [dict get $result bound] [dict get $result dbm]
} -result {upper 0}

test rated_level-7 {a repeated level fails} -body {
    error_code {measure::rated_level {0 12 12} {0.1 0.5 0.6} 1.8}
} -result {MEASURE LEVELS}

test rated_level-8 {unequal lengths fail} -body {
    error_code {measure::rated_level {0 12 20} {0.1 0.5} 1.8}
} -result {MEASURE LENGTH}

test rated_level-9 {a stress that is not a number fails} -body {
    error_code {measure::rated_level {0 12} {0.1 x} 1.8}
} -result {MEASURE NUMBER}

test rated_level-10 {a stress of zero fails} -body {
    error_code {measure::rated_level {0 12} {0.0 0.5} 1.8}
} -result {MEASURE AMPLITUDE}

test rated_level-11 {no levels fail} -body {
    error_code {measure::rated_level {} {} 1.8}
} -result {MEASURE EMPTY}

# WAVEFORMS

test peak_difference-1 {peak across a device whose ends swing in opposite phase} -body {
    set times [uneven_times 0.0 20 200 12]
    set top [tone_values $times 1.0 0.0]
    set bottom [tone_values $times 0.5 $pi]
    list \
        [measure::peak_difference $times $top $bottom 0.0 [expr {20 * $period}]] \
        [measure::peak_difference $times $bottom $top 0.0 [expr {20 * $period}]]
} -match millidb -result {1.5 1.5}

test peak_difference-2 {a spike outside the window does not count} -body {
    set times {0.0 1.0 2.0 3.0 4.0}
    measure::peak_difference $times {9.0 0.5 -0.7 0.2 9.0} {0.0 0.0 0.0 0.0 0.0} 1.0 3.0
} -result 0.7

test peak_difference-3 {a garbled node fails} -body {
    error_code {measure::peak_difference {0.0 1.0} {0.0 1.0} {0.0 {}} 0.0 1.0}
} -result {MEASURE NUMBER}

test swing-1 {a tone with an offset across a device} -body {
    set times [uneven_times 0.0 20 200 21]
    set top [tone_values $times 1.0 0.0 0.3]
    set bottom [tone_values $times 0.5 $pi -0.1]
    set result [measure::swing $times $top $bottom 0.0 [expr {20 * $period}]]
    list [dict get $result peak] [dict get $result mean] [dict get $result about_mean]
} -match millidb -result {1.9 0.4 1.5}

test swing-2 {a negative offset gives the same peak with its sign in the mean} -body {
    set times [uneven_times 0.0 20 200 22]
    set top [tone_values $times 1.5 0.0 -0.4]
    set result [measure::swing $times $top [lrepeat [llength $times] 0.0] 0.0 [expr {20 * $period}]]
    list [dict get $result peak] [dict get $result mean] [dict get $result about_mean]
} -match millidb -result {1.9 -0.4 1.5}

test swing-3 {the ends swapped give the mean's other sign} -body {
    set times [uneven_times 0.0 20 200 21]
    set top [tone_values $times 1.0 0.0 0.3]
    set bottom [tone_values $times 0.5 $pi -0.1]
    set result [measure::swing $times $bottom $top 0.0 [expr {20 * $period}]]
    list [dict get $result peak] [dict get $result mean] [dict get $result about_mean]
} -match millidb -result {1.9 -0.4 1.5}

test swing-4 {a spike outside the window does not count} -body {
    set result [measure::swing {0.0 1.0 2.0 3.0 4.0} {9.0 0.5 -0.5 0.5 9.0} {0.0 0.0 0.0 0.0 0.0} 1.0 3.0]
    list [dict get $result peak] [dict get $result mean] [dict get $result about_mean]
} -match close -result {0.5 0.0 0.5}

test swing-5 {a garbled node fails} -body {
    error_code {measure::swing {0.0 1.0} {0.0 1.0} {0.0 x} 0.0 1.0}
} -result {MEASURE NUMBER}

test swing-6 {nodes of unequal length fail} -body {
    error_code {measure::swing {0.0 1.0 2.0} {0.0 1.0 2.0} {0.0 1.0} 0.0 2.0}
} -result {MEASURE LENGTH}

test average-1 {a ramp averages to its middle on uneven steps} -body {
    set times {0.0 1.0 1.5 4.0 6.0 7.0}
    set values [lmap t $times {expr {2.0 * $t - 3.0}}]
    measure::average $times $values 1.0 6.0
} -match close -result 4.0

test average-2 {a spike outside the window does not count} -body {
    measure::average {0.0 1.0 2.0 3.0 4.0} {1e-3 2e-9 2e-9 2e-9 1e-3} 1.0 3.0
} -match close -result 2e-9

test average-3 {a window past the end fails} -body {
    error_code {measure::average {0.0 1.0 2.0} {1.0 1.0 1.0} 1.0 5.0}
} -result {MEASURE WINDOW}

test maximum-1 {worst of two, larger last} -body {
    measure::maximum {0.02 0.13}
} -result 0.13

test maximum-2 {worst of two, larger first} -body {
    measure::maximum {0.13 0.02}
} -result 0.13

test maximum-3 {worst of negative values} -body {
    measure::maximum {-5.0 -2.0 -3.0}
} -result -2.0

test maximum-4 {no values fail} -body {
    error_code {measure::maximum {}}
} -result {MEASURE EMPTY}

test maximum-5 {a value that is not a number fails} -body {
    error_code {measure::maximum {0.1 inf}}
} -result {MEASURE NUMBER}

test figure-1 {prints name = number} -body {
    measure::figure t_switch_ns 87.5
} -output "t_switch_ns = 87.5\n"

test figure-2 {a value that is not a number fails} -body {
    error_code {measure::figure t_switch_ns nan}
} -result {MEASURE NUMBER}

# POST SCRIPTS

foreach script {sequence.tcl power.tcl quiescent.tcl} {
    test post-empty-$script "$script fails on an empty run folder" -setup {
        set directory [makeDirectory empty-[file rootname $script]]
    } -body {
        lassign [run_post $script $directory] status output
        list $status [string match "[file rootname $script]: *no such file*" $output]
    } -cleanup {
        removeDirectory empty-[file rootname $script]
    } -result {1 1}
}

test post-power-levels {power.tcl fails on a garbled level list} -setup {
    set directory [makeDirectory garbled-power]
    write_file [file join $directory power_levels] "0 6 twelve\n"
} -body {
    lassign [run_post power.tcl $directory] status output
    list $status [string match "power: *not a level*" $output]
} -cleanup {
    removeDirectory garbled-power
} -result {1 1}

test post-sequence-ac {sequence.tcl fails on a garbled .ac file} -setup {
    set directory [makeDirectory garbled-sequence]
    write_file [file join $directory sequence_ac_transmit] " frequency source tx rx\n 2.4e9 1.0 0.44\n"
} -body {
    lassign [run_post sequence.tcl $directory] status output
    list $status [string match "sequence: *values, need 4*" $output]
} -cleanup {
    removeDirectory garbled-sequence
} -result {1 1}

# POWER BENCH

# A power run folder with levels in dBm. The gain is -1 dB up to 20 dBm and
# falls 0.25 dB a dB above, so it is 1 dB down at 24 dBm. One off device of
# the worst node swings 1.8 V at 21 dBm, and one of the other node half as
# much. Every other node stays at 0 V.
set power_nodes {
    v(source) v(ant)
    v(xdut.j) v(xdut.xcore.xrx_s1) v(xdut.xcore.xrx_s2) v(xdut.xcore.xrx_s3) v(xdut.r1)
    v(xdut.t2) v(xdut.xcore.xtx_h1) v(xdut.xcore.xtx_h2) v(xdut.xcore.xtx_h3)
    v(xdut.xcore.xtx_m0) v(xdut.xcore.xtx_m0_1) v(xdut.xcore.xtx_m0_2) v(xdut.xcore.xtx_m0_3)
    v(xdut.xcore.xtx_m1) v(xdut.xcore.xtx_m1_1) v(xdut.xcore.xtx_m1_2) v(xdut.xcore.xtx_m1_3)
    v(xdut.xcore.xtx_m2) v(xdut.xcore.xtx_m2_1) v(xdut.xcore.xtx_m2_2) v(xdut.xcore.xtx_m2_3)
}

proc write_power_run {directory levels worst other} {
    foreach level $levels {
        write_power_level [file join $directory power_$level] $level $worst $other
    }
    write_file [file join $directory power_levels] "[join $levels { }]\n"
}

# One level's file, with the worst node's swing scaled by scale
proc write_power_level {path level worst other {scale 1.0}} {
    set omega [expr {2.0 * $::pi * $::frequency}]
    set end [expr {960 * $::period}]
    set step [expr {$::period / 32}]
    set times {}
    for {set k 0} {$k <= 24 * 32} {incr k} {
        lappend times [expr {$end - (24 * 32 - $k) * $step}]
    }
    set source [expr {sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** ($level / 10.0))}]
    set gain [expr {$level > 20 ? -1.0 - 0.25 * ($level - 20) : -1.0}]
    set output [expr {0.5 * $source * 10.0 ** ($gain / 20.0)}]
    set stress [expr {1.8 * 10.0 ** (($level - 21.0) / 20.0)}]
    set lines [list " time [join $::power_nodes { }]"]
    foreach t $times {
        set phase [expr {$omega * $t}]
        set row [list [format %.12e $t] [format %.9e [expr {$source * sin($phase)}]] [format %.9e [expr {$output * sin($phase + 0.3)}]]]
        foreach node [lrange $::power_nodes 2 end] {
            set amplitude [expr {$node eq $worst ? $scale * $stress : ($node eq $other ? 0.5 * $stress : 0.0)}]
            lappend row [format %.9e [expr {$amplitude * sin($phase - 0.2)}]]
        }
        lappend lines " [join $row { }]"
    }
    write_file $path [join $lines \n]\n
}

# Figures that a post script printed, as a dict
proc figures {output} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set result $name $value
    }
    return $result
}

set power_levels {0 12 16 20 22 24 26 27}

test post-power-known {known compression, worst swing and rated input} -setup {
    set directory [makeDirectory known-power]
    write_power_run $directory $power_levels v(xdut.xcore.xtx_m2) v(xdut.j)
} -body {
    lassign [run_post power.tcl $directory] status output
    set result [figures $output]
    list $status [format %.3f [dict get $result p1db_dbm]] [format %.4f [dict get $result vds_off_peak_v]] \
        [format %.3f [dict get $result rated_input_dbm]] [format %.3f [dict get $result compression_top_db]]
} -cleanup {
    removeDirectory known-power
} -result [list 0 24.000 [format %.4f [expr {1.8 * 10.0 ** (-9.0 / 20.0)}]] 21.000 1.750]

test post-power-other-order {the worst off device counts wherever it sits} -setup {
    set directory [makeDirectory swapped-power]
    write_power_run $directory $power_levels v(xdut.j) v(xdut.xcore.xtx_m2)
} -body {
    lassign [run_post power.tcl $directory] status output
    set result [figures $output]
    list $status [format %.4f [dict get $result vds_off_peak_v]] [format %.3f [dict get $result rated_input_dbm]]
} -cleanup {
    removeDirectory swapped-power
} -result [list 0 [format %.4f [expr {1.8 * 10.0 ** (-9.0 / 20.0)}]] 21.000]

test post-power-bound {a rated input beyond the top level is printed as a lower bound} -setup {
    set directory [makeDirectory bound-power]
    write_power_run $directory {0 12 16 20} v(xdut.xcore.xtx_m0) v(xdut.t2)
} -body {
    lassign [run_post power.tcl $directory] status output
    list $status [dict get [figures $output] rated_input_dbm] [string match "*rated_input_dbm is a lower bound*" $output]
} -cleanup {
    removeDirectory bound-power
} -result {0 20 1}

test post-power-missing-node {a run without the last trim switch fails} -setup {
    set directory [makeDirectory short-power]
    set saved $power_nodes
    set power_nodes [lrange $power_nodes 0 end-4]
    write_power_run $directory $power_levels v(xdut.j) v(xdut.t2)
    set power_nodes $saved
} -body {
    lassign [run_post power.tcl $directory] status output
    list $status [string match "power: *no column v(xdut.xcore.xtx_m2)*" $output]
} -cleanup {
    removeDirectory short-power
} -result {1 1}

# POWER CHARACTERISATION

# A characterisation run folder: the levels of a power run, the levels left
# out, and the stress level again at the fine step with the worst node's
# swing scaled by fine_scale
proc write_characterisation_run {directory levels left_out worst other fine_scale} {
    write_power_run $directory $levels $worst $other
    write_file [file join $directory power_left_out] "[join $left_out { }]\n"
    write_power_level [file join $directory power_fine] 12 $worst $other $fine_scale
    write_file [file join $directory power_fine_settings] "12 128\n"
}

proc run_characterisation {directory} {
    set command [list env SIGNOFF_DIR=$directory SIGNOFF_CORNER=ss_cold SIGNOFF_VDD=1.62 \
        [info nameofexecutable] [file join $::root benches power.tcl] characterisation]
    set status 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

set characterisation_levels {0 12 16 20 22 23 23.5 25}

test post-characterisation-known {bracketed P1dB and rated input, the device that sets it and the row} -setup {
    set directory [makeDirectory known-characterisation]
    write_characterisation_run $directory $characterisation_levels {21 24} v(xdut.xcore.xtx_h1) v(xdut.j) 1.01
} -body {
    lassign [run_characterisation $directory] status output
    set result [figures $output]
    set row [read_file [file join $directory power_characterisation]]
    list $status [format %.3f [dict get $result p1db_dbm]] [dict get $result p1db_below_dbm] [dict get $result p1db_above_dbm] \
        [format %.3f [dict get $result rated_input_dbm]] [dict get $result rated_below_dbm] [dict get $result rated_above_dbm] \
        [format %.4f [expr {[dict get $result vds_off_peak_fine_v] / [dict get $result vds_off_peak_v]}]] \
        [string match "*21 dBm is left out at ss_cold*" $output] \
        [dict get $row corner] [dict get $row p1db_between] [dict get $row rated_between] [dict get $row left_out] \
        [dict get $row limiting_device]
} -cleanup {
    removeDirectory known-characterisation
} -result {0 24.000 23.5 25 21.000 20 22 1.0100 1 ss_cold {23.5 25} {20 22} {21 24} {v(xdut.t2) to v(xdut.xcore.xtx_h1)}}

test post-characterisation-other-order {the device that sets the rated input wherever it sits} -setup {
    set directory [makeDirectory swapped-characterisation]
    write_characterisation_run $directory $characterisation_levels {} v(xdut.j) v(xdut.xcore.xtx_h1) 1.0
} -body {
    lassign [run_characterisation $directory] status output
    list $status [dict get [read_file [file join $directory power_characterisation]] limiting_device]
} -cleanup {
    removeDirectory swapped-characterisation
} -result {0 {v(xdut.j) to v(xdut.xcore.xrx_s1)}}

test post-characterisation-uncompressed {a P1dB beyond the top level fails} -setup {
    set directory [makeDirectory uncompressed-characterisation]
    write_characterisation_run $directory {0 12 16 20 22 23} {} v(xdut.j) v(xdut.t2) 1.0
} -body {
    lassign [run_characterisation $directory] status output
    list $status [string match "power: *P1dB is not bracketed*" $output]
} -cleanup {
    removeDirectory uncompressed-characterisation
} -result {1 1}

test post-characterisation-stopped {a P1dB above the top level stands as a bound when every level above it stops} -setup {
    set directory [makeDirectory stopped-characterisation]
    write_characterisation_run $directory {0 12 16 20 22 23} {23.5 25} v(xdut.j) v(xdut.t2) 1.0
} -body {
    lassign [run_characterisation $directory] status output
    set result [figures $output]
    set row [read_file [file join $directory power_characterisation]]
    list $status [dict get $result p1db_below_dbm] [dict exists $result p1db_above_dbm] [dict get $row p1db_between] \
        [string match "*P1dB is at least 23 dBm*" $output]
} -cleanup {
    removeDirectory stopped-characterisation
} -result {0 23 0 {23 {}} 1}

test post-characterisation-stopped-below {a level that stops below the top level does not excuse a P1dB beyond it} -setup {
    set directory [makeDirectory stopped-below-characterisation]
    write_characterisation_run $directory {0 12 16 20 22 23} {21} v(xdut.j) v(xdut.t2) 1.0
} -body {
    lassign [run_characterisation $directory] status output
    list $status [string match "power: *P1dB is not bracketed*" $output]
} -cleanup {
    removeDirectory stopped-below-characterisation
} -result {1 1}

test post-characterisation-unrated {a rated input beyond the top level fails} -setup {
    set directory [makeDirectory unrated-characterisation]
    write_characterisation_run $directory $characterisation_levels {} v(xdut.j) v(xdut.t2) 1.0
    foreach level $characterisation_levels {
        write_power_level [file join $directory power_$level] $level v(xdut.j) v(xdut.t2) 0.2
    }
} -body {
    lassign [run_characterisation $directory] status output
    list $status [string match "power: *lower bound*not bracketed*" $output]
} -cleanup {
    removeDirectory unrated-characterisation
} -result {1 1}

test post-characterisation-step {a swing that moves at the fine step fails} -setup {
    set directory [makeDirectory step-characterisation]
    write_characterisation_run $directory $characterisation_levels {} v(xdut.j) v(xdut.t2) 1.05
} -body {
    lassign [run_characterisation $directory] status output
    list $status [string match "power: *moves by 5.0% at 128 points a cycle*" $output]
} -cleanup {
    removeDirectory step-characterisation
} -result {1 1}

test post-characterisation-left-out-run {a level both run and left out fails} -setup {
    set directory [makeDirectory both-characterisation]
    write_characterisation_run $directory $characterisation_levels {23.5} v(xdut.j) v(xdut.t2) 1.0
} -body {
    lassign [run_characterisation $directory] status output
    list $status [string match "power: 23.5 dBm is both run and left out*" $output]
} -cleanup {
    removeDirectory both-characterisation
} -result {1 1}

test post-characterisation-no-fine {a run without the fine step fails} -setup {
    set directory [makeDirectory coarse-characterisation]
    write_characterisation_run $directory $characterisation_levels {} v(xdut.j) v(xdut.t2) 1.0
    file delete [file join $directory power_fine_settings]
} -body {
    lassign [run_characterisation $directory] status output
    list $status [string match "power: *power_fine_settings: no such file*" $output]
} -cleanup {
    removeDirectory coarse-characterisation
} -result {1 1}

test post-characterisation-garbled-left-out {a garbled list of levels left out fails} -setup {
    set directory [makeDirectory garbled-characterisation]
    write_characterisation_run $directory $characterisation_levels {23.75} v(xdut.j) v(xdut.t2) 1.0
    write_file [file join $directory power_left_out] "23.75 twenty-four\n"
} -body {
    lassign [run_characterisation $directory] status output
    list $status [string match "power: *not a level*" $output]
} -cleanup {
    removeDirectory garbled-characterisation
} -result {1 1}

# POWER TABLE

proc write_power_row {folder corner row} {
    set directory [file join $folder $corner spec power_characterisation $corner]
    file mkdir $directory
    write_file [file join $directory power_characterisation] $row\n
}

proc power_row {corner p1db rated} {
    dict create corner $corner p1db_dbm $p1db p1db_between {24.25 24.5} rated_input_dbm $rated \
        rated_between {23 23.25} limiting_device {v(xdut.t2) to v(xdut.xcore.xtx_h1)} left_out {23.75 24} \
        vds_off_peak_v 0.5473 vds_off_peak_fine_v 0.5471 fine_points 128
}

proc run_table {folder args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root benches power_table.tcl] $folder {*}$args 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status $output
}

test power-table-known {one row a corner, in the order given} -setup {
    set folder [makeDirectory table-known]
    write_power_row $folder tt [power_row tt 24.59 23.52]
    write_power_row $folder ss_cold [power_row ss_cold 24.37 23.10]
} -body {
    lassign [run_table $folder ss_cold tt] status output
    list $status [regexp -all {\* - (ss_cold|tt)} $output] \
        [regexp {\* - ss_cold\s+- 24.37 dBm\s+- 24.25 and 24.5 dBm\s+- 23.10 dBm\s+- 23 and 23.25 dBm\s+- 23.75, 24 dBm} $output] \
        [expr {[string first "- ss_cold" $output] < [string first "- tt" $output]}]
} -cleanup {
    removeDirectory table-known
} -result {0 4 1 1}

test power-table-bound {a P1dB that every higher level leaves unbracketed reads as a bound} -setup {
    set folder [makeDirectory table-bound]
    write_power_row $folder ss_cold [dict replace [power_row ss_cold 24.5 23.10] p1db_between {24.5 {}}]
} -body {
    lassign [run_table $folder ss_cold] status output
    list $status [regexp {\* - ss_cold\s+- at least 24.5 dBm\s+- above 24.5 dBm, every higher level stops\s+- 23.10 dBm} $output]
} -cleanup {
    removeDirectory table-bound
} -result {0 1}

test power-table-missing {a corner without a row fails} -setup {
    set folder [makeDirectory table-missing]
    write_power_row $folder tt [power_row tt 24.59 23.52]
} -body {
    lassign [run_table $folder tt ff_hot] status output
    list $status [string match "power_table: *ff_hot*no such file*" $output]
} -cleanup {
    removeDirectory table-missing
} -result {1 1}

test power-table-garbled {a row without its rated input fails} -setup {
    set folder [makeDirectory table-garbled]
    write_power_row $folder tt [dict remove [power_row tt 24.59 23.52] rated_input_dbm]
} -body {
    lassign [run_table $folder tt] status output
    list $status [string match "power_table: *no rated_input_dbm*" $output]
} -cleanup {
    removeDirectory table-garbled
} -result {1 1}

test power-table-wrong-corner {a row of another corner fails} -setup {
    set folder [makeDirectory table-wrong]
    write_power_row $folder tt [power_row ss_hot 24.68 23.09]
} -body {
    lassign [run_table $folder tt] status output
    list $status [string match "power_table: *a row of ss_hot, not tt*" $output]
} -cleanup {
    removeDirectory table-wrong
} -result {1 1}

# SEQUENCE BENCH

# A sequence run folder of 300 ns with TXRX falling at 60 ns and rising at
# 180 ns. The outputs' envelopes ramp between 0 and their on amplitudes, 0.088
# at TX and 0.022 at RX, so an output held against the other's amplitude
# gives another overlap. The lists first and second give, for each change of
# state, the arriving output's ramp and then the leaving output's, in ns from
# the edge.
proc write_sequence_run {directory first second} {
    set omega [expr {2.0 * $::pi * $::frequency}]
    set edges {60e-9 180e-9}
    set step [expr {$::period / 32}]
    set count [expr {int(round(300e-9 / $step))}]
    lassign $first first_rise_start first_rise_end first_fall_start first_fall_end
    lassign $second second_rise_start second_rise_end second_fall_start second_fall_end
    lassign $edges falling rising
    set tx [ramp $falling $first_fall_start 0.088 $first_fall_end 0.0]
    lappend tx {*}[ramp $rising $second_rise_start 0.0 $second_rise_end 0.088]
    set rx [ramp $falling $first_rise_start 0.0 $first_rise_end 0.022]
    lappend rx {*}[ramp $rising $second_fall_start 0.022 $second_fall_end 0.0]
    set control [list [list [expr {$falling - 0.5e-9}] 1.8] [list [expr {$falling + 0.5e-9}] 0.0] \
        [list [expr {$rising - 0.5e-9}] 0.0] [list [expr {$rising + 0.5e-9}] 1.8]]
    set lines [list " time v(source) v(tx) v(rx) v(txrx)"]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set phase [expr {$omega * $t}]
        lappend lines [format " %.12e %.9e %.9e %.9e %.9e" $t [expr {0.2 * sin($phase)}] \
            [expr {[envelope $tx $t] * sin($phase + 0.4)}] [expr {[envelope $rx $t] * sin($phase - 0.9)}] \
            [envelope $control $t]]
    }
    write_file [file join $directory sequence_tran] [join $lines \n]\n
    write_file [file join $directory sequence_ac_transmit] " frequency source tx rx\n 2.4e9 1.0 0.44 0.001\n"
    write_file [file join $directory sequence_ac_receive] " frequency source tx rx\n 2.4e9 1.0 0.001 0.11\n"
}

# At the first change of state RX passes its half 15 ns after the edge and
# TX 30 ns after it, a 15 ns overlap. At the second TX passes its half 15 ns
# after the edge and RX 20 ns after it, a 5 ns overlap.
set long_overlap {5 25 10 50}
set short_overlap {5 25 10 30}

test post-sequence-overlap-first {the longer overlap at the first change of state counts} -setup {
    set directory [makeDirectory overlap-first]
    write_sequence_run $directory $long_overlap $short_overlap
} -body {
    lassign [run_post sequence.tcl $directory] status output
    list $status [expr {abs([dict get [figures $output] overlap_ns] - 15.0) < 0.2}]
} -cleanup {
    removeDirectory overlap-first
} -result {0 1}

test post-sequence-overlap-second {the longer overlap at the second change of state counts} -setup {
    set directory [makeDirectory overlap-second]
    write_sequence_run $directory $short_overlap $long_overlap
} -body {
    lassign [run_post sequence.tcl $directory] status output
    list $status [expr {abs([dict get [figures $output] overlap_ns] - 15.0) < 0.2}]
} -cleanup {
    removeDirectory overlap-second
} -result {0 1}

# At the first change of state RX rises from 5 to 25 ns and TX falls from 0
# to 20 ns, so their shares cross at 0.375 (-8.52 dB) 12.5 ns after the
# edge. At the second TX rises from 10 to 30 ns and RX falls from 0 to 20 ns,
# so they cross at 0.25 (-12.04 dB). Neither reaches half. The shares are
# taken a cycle at a time, which may take up to 0.25 dB off a crossing.
foreach {name first second} {
    first {5 25 0 20} {10 30 0 20}
    second {10 30 0 20} {5 25 0 20}
} {
    test post-sequence-crossover-$name "no overlap, and the higher crossover at the $name change of state counts" -setup {
        set directory [makeDirectory crossover-$name]
        write_sequence_run $directory $first $second
    } -body {
        lassign [run_post sequence.tcl $directory] status output
        set result [figures $output]
        list $status [dict get $result overlap_ns] [expr {abs([dict get $result crossover_db] + 8.52) < 0.3}]
    } -cleanup {
        removeDirectory crossover-$name
    } -result {0 0 1}
}

test post-sequence-no-rx {sequence.tcl fails on a run without the RX output} -setup {
    set directory [makeDirectory short-sequence]
    write_sequence_run $directory $long_overlap $short_overlap
    set path [file join $directory sequence_tran]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write_file $path [regsub -all -line {^(\s+\S+\s+\S+\s+\S+)\s+\S+(\s+\S+)$} $text {\1\2}]
} -body {
    lassign [run_post sequence.tcl $directory] status output
    list $status [string match "sequence: *no column v(rx)*" $output]
} -cleanup {
    removeDirectory short-sequence
} -result {1 1}

# CAPACITANCE

test capacitance-known {1 pF at 1 GHz} -body {
    format %.4f [expr {[measure::capacitance 1e9 [expr {2 * acos(-1) * 1e9 * 1e-12}]] * 1e12}]
} -result 1.0000

test capacitance-frequency {the same susceptance at twice the frequency is half the capacitance} -body {
    format %.4f [expr {[measure::capacitance 2e9 [expr {2 * acos(-1) * 1e9 * 1e-12}]] * 1e12}]
} -result 0.5000

test capacitance-inductive {a negative susceptance fails} -body {
    measure::capacitance 1e9 -1e-3
} -returnCodes error -match glob -result {*inductive*}

test capacitance-garbled {a garbled value fails} -body {
    measure::capacitance 1e9 1.0x-3
} -returnCodes error -match glob -result {*not a finite number*}

test capacitance-zero-frequency {zero frequency fails} -body {
    measure::capacitance 0 1e-3
} -returnCodes error -match glob -result {*not positive*}

test post-jnode-missing {jnode.tcl fails without its netlist} -setup {
    set directory [makeDirectory empty-jnode]
} -body {
    set command [list env SIGNOFF_DIR=$directory SIGNOFF_HEADER=[file join $directory header.spice] \
        SIGNOFF_NETLIST=[file join $directory cells.spice] [info nameofexecutable] [file join $::root benches jnode.tcl]]
    set status [catch {exec {*}$command 2>@1} output]
    list $status [string match "jnode: *cells.spice: no such file*" $output]
} -cleanup {
    removeDirectory empty-jnode
} -result {1 1}

test post-jnode-unset {jnode.tcl fails without its environment} -body {
    lassign [run_post jnode.tcl [makeDirectory unset-jnode]] status output
    list $status [string match "jnode: SIGNOFF_HEADER is not set*" $output]
} -cleanup {
    removeDirectory unset-jnode
} -result {1 1}

cleanupTests
file delete -force $scratch
