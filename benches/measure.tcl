package require Tcl 8.6

namespace eval ::measure {
    namespace export read_table column tone crossings segments settling_time overlap \
        gain_db available_dbm p1db rated_level peak_difference swing average maximum capacitance figure

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # A tone fit needs this many samples a cycle on average. The benches write
    # 25 to 40, so fewer means a truncated or thinned file.
    variable samples_per_cycle 8
}

# HELPERS

proc ::measure::Fail {kind message} {
    throw [list MEASURE $kind] $message
}

proc ::measure::IsNumber {text} {
    variable number_pattern
    regexp $number_pattern $text
}

# Convert with scan, because expr reads a leading zero as an octal integer.
proc ::measure::ToDouble {text} {
    scan $text %g
}

proc ::measure::CheckNumbers {what values} {
    if {![llength $values]} {
        Fail EMPTY "$what: no values"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            Fail NUMBER "$what: \"$value\" is not a finite number"
        }
    }
}

proc ::measure::CheckSeries {times values} {
    CheckNumbers times $times
    CheckNumbers values $values
    if {[llength $times] != [llength $values]} {
        Fail LENGTH "[llength $times] times against [llength $values] values"
    }
}

# Index range of the samples with from <= t <= to, in a rising time list
proc ::measure::Span {times from to} {
    if {$to <= $from} {
        Fail WINDOW "window from $from to $to is empty"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($last - $first)}]
    if {$from < $first - $slack || $to > $last + $slack} {
        Fail WINDOW "window from $from to $to lies outside the data, $first to $last"
    }
    set low [lsearch -sorted -real -bisect $times $from]
    if {$low < 0 || [lindex $times $low] < $from} {
        incr low
    }
    set high [lsearch -sorted -real -bisect $times $to]
    if {$high - $low < 1} {
        Fail WINDOW "window from $from to $to holds fewer than two samples"
    }
    list $low $high
}

# Trapezoid weight of each sample in a list of times
proc ::measure::Weights {times} {
    set count [llength $times]
    set weights {}
    for {set i 0} {$i < $count} {incr i} {
        set before [expr {$i > 0 ? [lindex $times $i] - [lindex $times $i-1] : 0.0}]
        set after [expr {$i < $count - 1 ? [lindex $times $i+1] - [lindex $times $i] : 0.0}]
        lappend weights [expr {0.5 * ($before + $after)}]
    }
    return $weights
}

# Gaussian elimination with partial pivoting on a square system
proc ::measure::Solve {matrix vector} {
    set size [llength $vector]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            Fail SINGULAR "tone fit has a singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        set head [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / $head}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# TABLES

# Read a file that ngspice wrdata wrote with wr_singlescale and wr_vecnames.
# The result is a dict with the column names under names and each column's
# values under columns. The first column must rise strictly.
proc ::measure::read_table {path} {
    if {![file isfile $path]} {
        Fail MISSING "$path: no such file"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    set names {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {![llength $names]} {
            foreach name $fields {
                if {[IsNumber $name]} {
                    Fail HEADER "$path:$line_number: first line holds numbers, need column names"
                }
            }
            if {[llength $fields] < 2} {
                Fail HEADER "$path:$line_number: need a scale and at least one column"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                Fail HEADER "$path:$line_number: a column name repeats"
            }
            set names $fields
            set data [lrepeat [llength $names] {}]
            continue
        }
        if {[llength $fields] != [llength $names]} {
            Fail ROW "$path:$line_number: [llength $fields] values, need [llength $names]"
        }
        set index 0
        foreach field $fields {
            if {![IsNumber $field]} {
                Fail NUMBER "$path:$line_number: \"$field\" is not a number"
            }
            lset data $index end+1 [ToDouble $field]
            incr index
        }
        set time [lindex $data 0 end]
        if {$rows > 0 && $time <= $previous} {
            Fail ORDER "$path:$line_number: [lindex $names 0] does not rise"
        }
        set previous $time
        incr rows
    }
    if {![llength $names]} {
        Fail EMPTY "$path: no data"
    }
    if {!$rows} {
        Fail EMPTY "$path: a header and no rows"
    }
    set columns [dict create]
    foreach name $names values $data {
        dict set columns $name $values
    }
    dict create names $names columns $columns
}

proc ::measure::column {table name} {
    if {![dict exists $table columns $name]} {
        Fail COLUMN "no column $name, have [join [dict get $table names] {, }]"
    }
    dict get $table columns $name
}

# TONES

# Amplitude of the tone at frequency over from to to. The fit takes an offset
# and a slope along with the tone, so that a slow control transient does not
# leak into the amplitude, and weights each sample by its share of time,
# because the simulator's steps are not even.
proc ::measure::tone {times values frequency from to} {
    CheckSeries $times $values
    CheckNumbers frequency [list $frequency]
    if {$frequency <= 0} {
        Fail FREQUENCY "frequency $frequency is not positive"
    }
    Fit $times $values $frequency $from $to
}

# Tone fit without the checks on the whole series, which settling_time makes once
proc ::measure::Fit {times values frequency from to} {
    variable samples_per_cycle
    lassign [Span $times $from $to] low high
    set cycles [expr {($to - $from) * $frequency}]
    if {$cycles < 1.0 - 1e-6} {
        Fail WINDOW "window from $from to $to is shorter than a cycle"
    }
    if {$high - $low + 1 < $samples_per_cycle * $cycles} {
        Fail SAMPLES "[expr {$high - $low + 1}] samples over [format %.3g $cycles] cycles"
    }
    set span_times [lrange $times $low $high]
    set span_values [lrange $values $low $high]
    set weights [Weights $span_times]
    set middle [expr {0.5 * ($from + $to)}]
    set half [expr {0.5 * ($to - $from)}]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    foreach t $span_times v $span_values w $weights {
        set basis [list 1.0 [expr {($t - $middle) / $half}] [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]]
        for {set i 0} {$i < 4} {incr i} {
            set bi [lindex $basis $i]
            lset vector $i [expr {[lindex $vector $i] + $w * $bi * $v}]
            for {set j 0} {$j < 4} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $w * $bi * [lindex $basis $j]}]
            }
        }
    }
    lassign [Solve $matrix $vector] offset slope cosine sine
    expr {hypot($cosine, $sine)}
}

# Gain from an open-circuit source amplitude, which sees half of itself at a
# matched port
proc ::measure::gain_db {port source} {
    CheckNumbers "port and source amplitudes" [list $port $source]
    if {$port <= 0 || $source <= 0} {
        Fail AMPLITUDE "amplitudes $port and $source must be positive"
    }
    expr {20.0 * log10($port / (0.5 * $source))}
}

# Available power in dBm of an open-circuit source amplitude behind a resistance
proc ::measure::available_dbm {amplitude {resistance 50.0}} {
    CheckNumbers "amplitude and resistance" [list $amplitude $resistance]
    if {$amplitude <= 0 || $resistance <= 0} {
        Fail AMPLITUDE "amplitude $amplitude and resistance $resistance must be positive"
    }
    expr {10.0 * log10($amplitude * $amplitude / (8.0 * $resistance) / 1e-3)}
}

# EDGES

# Each crossing of level as a pair of time and rise or fall, the time by
# linear interpolation
proc ::measure::crossings {times values level} {
    CheckSeries $times $values
    CheckNumbers level [list $level]
    set result {}
    set previous_time {}
    foreach t $times v $values {
        set above [expr {$v >= $level}]
        if {$previous_time ne {} && $above != $previous_above} {
            set at [expr {$previous_time + ($level - $previous_value) / ($v - $previous_value) * ($t - $previous_time)}]
            lappend result [list $at [expr {$above ? "rise" : "fall"}]]
        }
        set previous_time $t
        set previous_value $v
        set previous_above $above
    }
    return $result
}

# Split start to end at the control crossings. Each segment is a dict with
# from, to, state (high or low) and edge, the crossing that began it, or empty
# for the first segment. The states must alternate.
proc ::measure::segments {crossings start end} {
    CheckNumbers "start and end" [list $start $end]
    if {![llength $crossings]} {
        Fail EDGES "the control never crosses its mid level"
    }
    set result {}
    set from $start
    set edge {}
    set state [expr {[lindex $crossings 0 1] eq "fall" ? "high" : "low"}]
    foreach crossing $crossings {
        lassign $crossing at direction
        if {$direction ni {rise fall}} {
            Fail EDGES "crossing direction \"$direction\" is neither rise nor fall"
        }
        set next [expr {$direction eq "rise" ? "high" : "low"}]
        if {$next eq $state} {
            Fail EDGES "two ${direction}s in a row at $at"
        }
        if {$at <= $from || $at >= $end} {
            Fail EDGES "crossing at $at lies outside $from to $end"
        }
        lappend result [dict create from $from to $at state $state edge $edge]
        set from $at
        set edge $at
        set state $next
    }
    lappend result [dict create from $from to $end state $state edge $edge]
}

# Time from edge until the tone stays within tolerance_db of settled. The
# amplitude is taken cycle by cycle from the edge up to end, and the result is
# the end of the last cycle that lies outside the band.
proc ::measure::settling_time {times values frequency edge end settled tolerance_db} {
    CheckSeries $times $values
    CheckNumbers "frequency, edge, end, settled and tolerance" [list $frequency $edge $end $settled $tolerance_db]
    if {$frequency <= 0 || $settled <= 0 || $tolerance_db <= 0} {
        Fail AMPLITUDE "frequency $frequency, settled amplitude $settled and tolerance $tolerance_db must be positive"
    }
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($end - $edge) / $period + 1e-9))}]
    if {$count < 1} {
        Fail WINDOW "less than a cycle from $edge to $end"
    }
    set last_outside -1
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$edge + $k * $period}]
        set amplitude [Fit $times $values $frequency $from [expr {$from + $period}]]
        if {$amplitude <= 0 || abs(20.0 * log10($amplitude / $settled)) > $tolerance_db} {
            set last_outside $k
        }
    }
    expr {($last_outside + 1) * $period}
}

# Time during which both outputs carry the tone above fraction of their own
# settled on amplitudes. The amplitudes are taken cycle by cycle from edge up
# to end, as in settling_time, and the lower of the two shares is
# interpolated between the middles of the cycles. The result is a dict with
# time and peak, the highest share that both reach in the same cycle. An
# overlap in the first or the last cycle fails, because it runs past the
# window.
proc ::measure::overlap {times a b frequency edge end settled_a settled_b fraction} {
    CheckSeries $times $a
    CheckSeries $times $b
    CheckNumbers "frequency, edge, end, settled amplitudes and fraction" \
        [list $frequency $edge $end $settled_a $settled_b $fraction]
    if {$frequency <= 0 || $settled_a <= 0 || $settled_b <= 0} {
        Fail AMPLITUDE "frequency $frequency and settled amplitudes $settled_a and $settled_b must be positive"
    }
    if {$fraction <= 0 || $fraction >= 1} {
        Fail AMPLITUDE "fraction $fraction must lie between 0 and 1"
    }
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(($end - $edge) / $period + 1e-9))}]
    if {$count < 2} {
        Fail WINDOW "less than two cycles from $edge to $end"
    }
    set shares {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$edge + $k * $period}]
        set to [expr {$from + $period}]
        set share_a [expr {[Fit $times $a $frequency $from $to] / $settled_a}]
        set share_b [expr {[Fit $times $b $frequency $from $to] / $settled_b}]
        lappend shares [expr {min($share_a, $share_b)}]
    }
    if {[lindex $shares 0] > $fraction} {
        Fail OVERLAP "both outputs are above $fraction of their settled amplitudes in the first cycle after $edge"
    }
    if {[lindex $shares end] > $fraction} {
        Fail OVERLAP "both outputs are still above $fraction of their settled amplitudes in the last cycle before $end"
    }

    # TIME ABOVE
    set time 0.0
    foreach this [lrange $shares 0 end-1] next [lrange $shares 1 end] {
        set this [expr {$this - $fraction}]
        set next [expr {$next - $fraction}]
        if {$this > 0 && $next > 0} {
            set time [expr {$time + $period}]
        } elseif {$this > 0 || $next > 0} {
            set time [expr {$time + $period * max($this, $next) / abs($next - $this)}]
        }
    }
    dict create time $time peak [tcl::mathfunc::max {*}$shares]
}

# COMPRESSION

# Input level where the gain has fallen 1 dB below the gain at the lowest
# level, interpolated in dB. The result is a dict with dbm and compressed;
# without compression, dbm is the highest level and compressed is 0. With
# compression, below and above are the two levels that bracket it.
proc ::measure::p1db {levels gains} {
    CheckNumbers levels $levels
    CheckNumbers gains $gains
    if {[llength $levels] != [llength $gains]} {
        Fail LENGTH "[llength $levels] levels against [llength $gains] gains"
    }
    if {[llength $levels] < 2} {
        Fail EMPTY "need at least two levels"
    }
    set pairs [lsort -real -index 0 [lmap level $levels gain $gains {list $level $gain}]]
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        if {[lindex $pairs $i 0] == [lindex $pairs $i-1 0]} {
            Fail LEVELS "level [lindex $pairs $i 0] repeats"
        }
    }
    set target [expr {[lindex $pairs 0 1] - 1.0}]
    lassign [lindex $pairs 0] previous_level previous_gain
    foreach pair [lrange $pairs 1 end] {
        lassign $pair level gain
        if {$gain <= $target} {
            set dbm [expr {$previous_level + ($target - $previous_gain) / ($gain - $previous_gain) * ($level - $previous_level)}]
            return [dict create dbm $dbm compressed 1 below $previous_level above $level]
        }
        set previous_level $level
        set previous_gain $gain
    }
    dict create dbm $previous_level compressed 0
}

# Highest level at which a stress stays within limit, interpolated in dB of
# the stress between the last level within and the first beyond. The result
# is a dict with dbm and bound: none when interpolated, with below and above
# the two levels that bracket it, lower when no level goes beyond (dbm is then
# the highest level), upper when even the lowest level is beyond (dbm is then
# the lowest level).
proc ::measure::rated_level {levels stresses limit} {
    CheckNumbers levels $levels
    CheckNumbers stresses $stresses
    CheckNumbers limit [list $limit]
    if {[llength $levels] != [llength $stresses]} {
        Fail LENGTH "[llength $levels] levels against [llength $stresses] stresses"
    }
    if {![llength $levels]} {
        Fail EMPTY "no levels"
    }
    if {$limit <= 0} {
        Fail AMPLITUDE "limit $limit must be positive"
    }
    foreach stress $stresses {
        if {$stress <= 0} {
            Fail AMPLITUDE "stress $stress must be positive"
        }
    }
    set pairs [lsort -real -index 0 [lmap level $levels stress $stresses {list $level $stress}]]
    for {set i 1} {$i < [llength $pairs]} {incr i} {
        if {[lindex $pairs $i 0] == [lindex $pairs $i-1 0]} {
            Fail LEVELS "level [lindex $pairs $i 0] repeats"
        }
    }
    lassign [lindex $pairs 0] previous_level previous_stress
    if {$previous_stress > $limit} {
        return [dict create dbm $previous_level bound upper]
    }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair level stress
        if {$stress > $limit} {
            set rise [expr {20.0 * log10($stress / $previous_stress)}]
            set dbm [expr {$previous_level + 20.0 * log10($limit / $previous_stress) / $rise * ($level - $previous_level)}]
            return [dict create dbm $dbm bound none below $previous_level above $level]
        }
        set previous_level $level
        set previous_stress $stress
    }
    dict create dbm $previous_level bound lower
}

# WAVEFORMS

# Largest |a - b| over the samples from from to to
proc ::measure::peak_difference {times a b from to} {
    CheckSeries $times $a
    CheckSeries $times $b
    lassign [Span $times $from $to] low high
    set peak 0.0
    foreach x [lrange $a $low $high] y [lrange $b $low $high] {
        set peak [expr {max($peak, abs($x - $y))}]
    }
    return $peak
}

# Swing of a - b over from to to, as a dict: peak, the largest |a - b|; mean,
# its time average; and about_mean, the largest |a - b - mean|
proc ::measure::swing {times a b from to} {
    CheckSeries $times $a
    CheckSeries $times $b
    set difference [lmap x $a y $b {expr {$x - $y}}]
    set mean [average $times $difference $from $to]
    lassign [Span $times $from $to] low high
    set peak 0.0
    set about_mean 0.0
    foreach value [lrange $difference $low $high] {
        set peak [expr {max($peak, abs($value))}]
        set about_mean [expr {max($about_mean, abs($value - $mean))}]
    }
    dict create peak $peak mean $mean about_mean $about_mean
}

# Time average over from to to, by the trapezoid rule
proc ::measure::average {times values from to} {
    CheckSeries $times $values
    lassign [Span $times $from $to] low high
    set sum 0.0
    for {set i $low} {$i < $high} {incr i} {
        set sum [expr {$sum + 0.5 * ([lindex $values $i] + [lindex $values $i+1]) * ([lindex $times $i+1] - [lindex $times $i])}]
    }
    expr {$sum / ([lindex $times $high] - [lindex $times $low])}
}

proc ::measure::maximum {values} {
    CheckNumbers values $values
    tcl::mathfunc::max {*}$values
}

# RESULTS

# Capacitance of a node driven by 1 V AC, from the imaginary part of its
# admittance. An inductive node has no capacitance to give.
proc ::measure::capacitance {frequency susceptance} {
    CheckNumbers frequency [list $frequency]
    CheckNumbers susceptance [list $susceptance]
    if {$frequency <= 0} {
        Fail WINDOW "frequency $frequency is not positive"
    }
    if {$susceptance < 0} {
        Fail SIGN "susceptance $susceptance is inductive"
    }
    expr {$susceptance / (2 * acos(-1) * $frequency)}
}

proc ::measure::figure {name value} {
    CheckNumbers $name [list $value]
    puts [format "%s = %.6g" $name $value]
}
