package require Tcl 8.6

namespace eval ::sparams {
    variable band {0.1e9 5e9}
    variable names {s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3}
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::sparams::Fail {message} {
    throw {SPARAMS} $message
}

proc ::sparams::Near {a b} {
    expr {abs($a - $b) <= 1e-6 * abs($b)}
}

proc ::sparams::Db {value} {
    lassign $value real imaginary
    set magnitude [expr {hypot($real, $imaginary)}]
    if {$magnitude <= 0} {
        Fail "zero magnitude"
    }
    expr {20.0 * log10($magnitude)}
}

# NGSPICE WRDATA

# ngspice writes a complex vector as two columns under the same name, after
# one frequency column when wr_singlescale is set.
proc ::sparams::from_wrdata {path} {
    variable names
    variable number_pattern

    if {[catch {open $path r} channel]} {
        Fail "$path: cannot open: $channel"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set expected [list frequency]
    foreach name $names {
        lappend expected $name $name
    }
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne $expected} {
        Fail "$path: header is not frequency and the nine S parameters"
    }
    if {[llength $lines] < 2} {
        Fail "$path: no data"
    }
    set data [dict create]
    set previous {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 19} {
            Fail "$path:$number: [llength $values] values, need 19"
        }
        foreach value $values {
            if {![regexp $number_pattern $value]} {
                Fail "$path:$number: bad number \"$value\""
            }
        }
        set frequency [scan [lindex $values 0] %g]
        if {$previous ne {} && $frequency <= $previous} {
            Fail "$path:$number: frequency does not increase"
        }
        set previous $frequency
        set matrix {}
        foreach {real imaginary} [lrange $values 1 end] {
            lappend matrix [list [scan $real %g] [scan $imaginary %g]]
        }
        dict set data $frequency $matrix
    }
    return $data
}

# TOUCHSTONE

proc ::sparams::write_touchstone {data path} {
    set channel [open $path w]
    puts $channel "# Hz S RI R 50"
    dict for {frequency matrix} $data {
        foreach row {0 3 6} {
            set line [expr {$row ? "" : [format %.10e $frequency]}]
            foreach value [lrange $matrix $row [expr {$row + 2}]] {
                lassign $value real imaginary
                append line [format " %.10e %.10e" $real $imaginary]
            }
            puts $channel [string trimleft $line]
        }
    }
    close $channel
}

# FIGURES

# Port 1 is ANT, 2 is TX and 3 is RX, so the on port is 2 in transmit and 3 in
# receive, and the other throw is the off port.
proc ::sparams::figures {transmit receive} {
    variable band

    lassign $band low high
    set loss {}
    set isolation {}
    set match {}
    set loss_high {}
    foreach {data on off} [list $transmit 3 6 $receive 6 3] {
        set frequencies [lsort -real [dict keys $data]]
        if {![llength $frequencies] || ![Near [lindex $frequencies 0] $low] || ![Near [lindex $frequencies end] $high]} {
            Fail [format "the sweep does not run from %g to %g GHz" [expr {$low / 1e9}] [expr {$high / 1e9}]]
        }
        foreach frequency $frequencies {
            set matrix [dict get $data $frequency]
            lappend loss [expr {-[Db [lindex $matrix $on]]}]
            lappend isolation [expr {-[Db [lindex $matrix $off]]}]
            lappend match [Db [lindex $matrix 0]]
        }
        lappend loss_high [expr {-[Db [lindex [dict get $data [lindex $frequencies end]] $on]]}]
    }
    dict create \
        il_max_db [tcl::mathfunc::max {*}$loss] \
        iso_min_db [tcl::mathfunc::min {*}$isolation] \
        s11_max_db [tcl::mathfunc::max {*}$match] \
        il_5ghz_db [tcl::mathfunc::max {*}$loss_high]
}
