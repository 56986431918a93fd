package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches sparams.tcl]
source [file join $root trim trim.tcl]
source [file join $root benches stacks.tcl]

set frequency 2.4e9
set measured_cycles 20
set rated_vds 1.8
set size "640,400"
set font "Sans,11"

# HELPERS

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The figures that a bench printed, as a dict
proc printed {path} {
    set result {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} [read_text $path]] {
        dict set result $name $value
    }
    return $result
}

proc printed_figure {figures name path} {
    if {![dict exists $figures $name]} {
        error "$path: no $name"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        error "$path: $name = \"$value\" is not a number"
    }
    return $value
}

proc agree {what ours theirs tolerance} {
    if {abs($ours - $theirs) > $tolerance} {
        error "$what: [format %.6g $ours] from the waveforms against [format %.6g $theirs] printed by the bench"
    }
}

proc run_folder {runs bench corner} {
    set folder [file join $runs ${bench}_$corner spec $bench $corner]
    if {![file isdirectory $folder]} {
        error "$folder: no such run folder, run make plots"
    }
    return $folder
}

proc draw {work name script} {
    set path [write_text [file join $work $name.gp] $script]
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "gnuplot on $path: $message"
    }
}

proc header {png} {
    global size font
    return [join [list \
        "set terminal pngcairo size $size font \"$font\" noenhanced" \
        "set output \"$png\"" \
        "set grid lc rgb \"#d0d0d0\"" \
        "set border lw 1"] \n]\n
}

# S PARAMETERS

proc db {value} {
    lassign $value real imaginary
    expr {20.0 * log10(hypot($real, $imaginary))}
}

# One data file a corner, with frequency in GHz, then loss, match and
# isolation in transmit and then in receive state
proc sparameter_data {runs corner work} {
    set folder [run_folder $runs trim $corner]
    set log [file join $folder command.log]
    set figures [printed $log]
    set code [printed_figure $figures trim_code $log]
    set data {}
    foreach state {tx rx} {
        dict set data $state [trim::read_touchstone [file join $folder corner ${state}_code$code.s3p]]
    }
    set ours [sparams::figures [dict get $data tx] [dict get $data rx]]
    foreach name {il_max_db iso_min_db s11_max_db} {
        agree "$corner $name" [dict get $ours $name] [printed_figure $figures $name $log] 1e-3
    }

    set lines {}
    foreach frequency [lsort -real [dict keys [dict get $data tx]]] {
        set transmit [dict get $data tx $frequency]
        set receive [dict get $data rx $frequency]
        lappend lines [format "%.6f %.5f %.5f %.5f %.5f %.5f %.5f" [expr {$frequency / 1e9}] \
            [expr {-[db [lindex $transmit 3]]}] [db [lindex $transmit 0]] [expr {-[db [lindex $transmit 6]]}] \
            [expr {-[db [lindex $receive 6]]}] [db [lindex $receive 0]] [expr {-[db [lindex $receive 3]]}]]
    }
    write_text [file join $work sparameters_$corner.dat] [join $lines \n]\n
    return $code
}

proc sparameter_plot {work png codes column label limit range place} {
    set script [header $png]
    append script "set xlabel \"frequency (GHz)\"\n"
    append script "set ylabel \"$label\"\n"
    append script "set xrange \[0:5\]\nset yrange \[[join $range :]\]\n"
    append script "set key $place box opaque\n"
    append script "set arrow from 0,$limit to 5,$limit nohead dt 2 lw 2 lc rgb \"#808080\" front\n"
    append script "set label \"limit\" at 4.95,$limit right offset 0,0.7 front\n"
    set curves {}
    set colour {tt "#1f5fb4" ss_hot "#c0392b"}
    foreach corner {tt ss_hot} {
        set file [file join $work sparameters_$corner.dat]
        set code [dict get $codes $corner]
        lappend curves "\"$file\" using 1:$column with lines lw 2 lc rgb \"[dict get $colour $corner]\" title \"transmit, $corner, code $code\""
        lappend curves "\"$file\" using 1:[expr {$column + 3}] with lines lw 2 dt 3 lc rgb \"[dict get $colour $corner]\" title \"receive, $corner, code $code\""
    }
    append script "plot [join $curves {, }]\n"
    return $script
}

# SEQUENCE

proc sequence_data {runs work} {
    global frequency measured_cycles
    set folder [run_folder $runs sequence tt]
    set table [measure::read_table [file join $folder sequence_tran]]
    set times [measure::column $table time]
    set control [measure::column $table v(txrx)]
    set outputs [list [measure::column $table v(tx)] [measure::column $table v(rx)]]

    # Envelopes cycle by cycle, as the bench takes them. Each fit gets only
    # its own cycle's samples, since measure::tone checks every sample it is
    # given and the whole run would take minutes.
    set period [expr {1.0 / $frequency}]
    set count [expr {int(floor(([lindex $times end] - [lindex $times 0]) / $period + 1e-9))}]
    set last [expr {[llength $times] - 1}]
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {[lindex $times 0] + $k * $period}]
        set to [expr {$from + $period}]
        set low [expr {max(0, [lsearch -sorted -real -bisect $times $from])}]
        set high [expr {min($last, [lsearch -sorted -real -bisect $times $to] + 1)}]
        set row [format %.4f [expr {1e9 * ($from + 0.5 * $period)}]]
        foreach values $outputs {
            set amplitude [measure::tone [lrange $times $low $high] [lrange $values $low $high] $frequency $from $to]
            append row [format " %.4f" [expr {1e3 * $amplitude}]]
        }
        lappend lines $row
    }
    write_text [file join $work envelopes.dat] [join $lines \n]\n

    set lines {}
    set step [expr {max(1, [llength $times] / 3000)}]
    for {set i 0} {$i < [llength $times]} {incr i $step} {
        lappend lines [format "%.4f %.4f" [expr {1e9 * [lindex $times $i]}] [lindex $control $i]]
    }
    write_text [file join $work control.dat] [join $lines \n]\n

    # Half of the settled on amplitude, the level of the overlap figure
    set on [expr {1e3 * [measure::tone $times [lindex $outputs 0] $frequency [expr {[lindex $times end] - $measured_cycles * $period}] [lindex $times end]]}]
    return [expr {0.5 * $on}]
}

proc sequence_plot {work png half} {
    set envelopes [file join $work envelopes.dat]
    set control [file join $work control.dat]
    set script [header $png]
    append script "set multiplot\n"
    append script "set lmargin at screen 0.12\nset rmargin at screen 0.97\n"
    append script "set tmargin at screen 0.97\nset bmargin at screen 0.40\n"
    append script "set xrange \[0:1500\]\nset format x \"\"\n"
    append script "set ylabel \"tone amplitude (mV)\"\n"
    append script "set yrange \[0:125\]\n"
    append script "set key center top horizontal\n"
    append script "plot \"$envelopes\" using 1:2 with lines lw 2 lc rgb \"#1f5fb4\" title \"TX\", "
    append script "\"$envelopes\" using 1:3 with lines lw 2 lc rgb \"#c0392b\" title \"RX\", "
    append script "[format %.3f $half] with lines dt 2 lw 1 lc rgb \"#808080\" title \"half of the on amplitude\"\n"
    append script "set tmargin at screen 0.36\nset bmargin at screen 0.15\n"
    append script "set format x \"%g\"\nset xlabel \"time (ns)\"\n"
    append script "unset key\nset ylabel \"TXRX (V)\"\nset yrange \[-0.2:2.2\]\nset ytics 0,1,2\n"
    append script "plot \"$control\" using 1:2 with lines lw 2 lc rgb \"#404040\" notitle\n"
    append script "unset multiplot\n"
    return $script
}

# POWER

proc node {table name} {
    if {$name eq "0"} {
        return [lrepeat [llength [measure::column $table time]] 0.0]
    }
    measure::column $table $name
}

proc power_data {runs work} {
    global frequency measured_cycles chains
    set folder [run_folder $runs power tt]
    set log [file join $folder post.log]
    set figures [printed $log]
    set levels [regexp -all -inline {\S+} [read_text [file join $folder power_levels]]]
    if {![llength $levels]} {
        error "[file join $folder power_levels]: no levels"
    }
    set period [expr {1.0 / $frequency}]
    set lines {}
    set gains {}
    foreach level $levels {
        set table [measure::read_table [file join $folder power_$level]]
        set times [measure::column $table time]
        set to [lindex $times end]
        set from [expr {$to - $measured_cycles * $period}]
        set source [measure::tone $times [measure::column $table v(source)] $frequency $from $to]
        set output [measure::tone $times [measure::column $table v(ant)] $frequency $from $to]
        set input_dbm [measure::available_dbm $source]
        agree "power level $level dBm" $input_dbm $level 0.01
        set output_dbm [expr {10.0 * log10($output * $output / (2.0 * 50.0) / 1e-3)}]
        set gain [measure::gain_db $output $source]
        lappend gains $gain
        set peaks {}
        foreach chain $chains {
            foreach top [lrange $chain 0 end-1] bottom [lrange $chain 1 end] {
                lappend peaks [measure::peak_difference $times [node $table $top] [node $table $bottom] $from $to]
            }
        }
        set stress [measure::maximum $peaks]
        if {$level == 12} {
            agree "worst off device at 12 dBm" $stress [printed_figure $figures vds_off_peak_v $log] 1e-5
        }
        lappend lines [format "%s %.4f %.4f %.4f" $level $output_dbm $gain $stress]
    }
    agree "gain drop to the top level" [expr {[lindex $gains 0] - [lindex $gains end]}] \
        [printed_figure $figures compression_top_db $log] 1e-5
    write_text [file join $work power.dat] [join $lines \n]\n
    list [printed_figure $figures rated_input_dbm $log] [lindex $gains 0] [lindex $levels end]
}

proc compression_plot {work png small_signal} {
    set data [file join $work power.dat]
    set compressed [expr {$small_signal - 1.0}]
    set script [header $png]
    append script "unset key\n"
    append script "set multiplot layout 1,2\n"
    append script "set xlabel \"available input power (dBm)\"\n"
    append script "set xrange \[-1:25\]\nset xtics 0,4,24\n"
    append script "set ylabel \"output power at ANT (dBm)\"\n"
    append script "plot \"$data\" using 1:2 with linespoints lw 2 pt 7 lc rgb \"#1f5fb4\"\n"
    append script "set ylabel \"gain (dB)\"\nset yrange \[[expr {$small_signal - 1.4}]:[expr {$small_signal + 0.6}]\]\n"
    append script "set arrow from -1,$compressed to 25,$compressed nohead dt 2 lw 2 lc rgb \"#808080\"\n"
    append script "set label \"1 dB compression\" at 0,$compressed offset 0,0.7\n"
    append script "plot \"$data\" using 1:3 with linespoints lw 2 pt 7 lc rgb \"#1f5fb4\"\n"
    append script "unset multiplot\n"
    return $script
}

# A rated input at the top level is a lower bound, since every level was
# within the rating
proc stress_plot {work png rated top} {
    global rated_vds
    set data [file join $work power.dat]
    set script [header $png]
    append script "set xlabel \"available input power (dBm)\"\n"
    append script "set xrange \[-1:25\]\nset xtics 0,4,24\n"
    append script "set ylabel \"worst off device, peak drain-source (V)\"\n"
    append script "set yrange \[0:2.5\]\n"
    append script "unset key\n"
    append script "set arrow from -1,$rated_vds to 25,$rated_vds nohead dt 2 lw 2 lc rgb \"#808080\"\n"
    append script "set arrow from $rated,0 to $rated,$rated_vds nohead dt 3 lw 1 lc rgb \"#808080\"\n"
    append script "set label \"rating $rated_vds V\" at 0,[expr {$rated_vds + 0.1}]\n"
    set bound [expr {$rated >= $top ? "at least " : ""}]
    append script "set label \"rated input $bound[format %.1f $rated] dBm\" at [expr {$rated - 0.5}],0.25 right\n"
    append script "plot \"$data\" using 1:4 with linespoints lw 2 pt 7 lc rgb \"#c0392b\" notitle\n"
    return $script
}

# MAIN

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh doc/plots.tcl RUNS DOC"
    }
    lassign $arguments runs doc
    if {[catch {exec gnuplot --version} message]} {
        error "gnuplot does not run: $message"
    }
    set work [file join $runs plots]
    file mkdir $work

    set codes {}
    foreach corner {tt ss_hot} {
        dict set codes $corner [sparameter_data $runs $corner $work]
    }
    set half [sequence_data $runs $work]
    lassign [power_data $runs $work] rated small_signal top

    set outputs {}
    foreach {name script} [list \
        loss [sparameter_plot $work [file join $doc loss.png] $codes 2 "insertion loss (dB)" 2.5 {0.8 2.8} "right bottom"] \
        match [sparameter_plot $work [file join $doc match.png] $codes 3 "S11 at ANT (dB)" -10 {-26 -6} "left bottom"] \
        isolation [sparameter_plot $work [file join $doc isolation.png] $codes 4 "isolation (dB)" 25 {20 75} "right top"] \
        sequence [sequence_plot $work [file join $doc sequence.png] $half] \
        compression [compression_plot $work [file join $doc compression.png] $small_signal] \
        stress [stress_plot $work [file join $doc stress.png] $rated $top]] {
        set png [file join $doc $name.png]
        file delete $png
        draw $work $name $script
        if {![file isfile $png] || [file size $png] == 0} {
            error "gnuplot wrote no $png"
        }
        puts "wrote $png, [file size $png] bytes"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "plots: $message"
    exit 1
}
