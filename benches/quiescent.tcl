source [file join [file dirname [file normalize [info script]]] measure.tcl]

set pins {v(txrx) v(trim0) v(trim1) v(trim2)}
set average_time 200e-9

# The average ends this long before the next edge, so that none of the edge's
# gate charge gets in
set guard_time 10e-9

# Edges on several pins closer than this make one boundary
set merge_time 10e-9

# Segment states as TXRX and the trim code, in run order
set expected {{1 0} {0 0} {0 7} {1 7}}

proc main {} {
    global env pins average_time guard_time merge_time expected
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set level [expr {0.5 * $env(SIGNOFF_VDD)}]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) quiescent]]
    set times [measure::column $table time]
    set current [measure::column $table i(vdd)]

    # SEGMENTS
    set edges {}
    foreach pin $pins {
        foreach crossing [measure::crossings $times [measure::column $table $pin] $level] {
            lappend edges [lindex $crossing 0]
        }
    }
    set boundaries {}
    foreach edge [lsort -real $edges] {
        if {![llength $boundaries] || $edge - [lindex $boundaries end] > $merge_time} {
            lappend boundaries $edge
        }
    }
    lappend boundaries [lindex $times end]

    # CURRENT
    set states {}
    set currents {}
    foreach boundary $boundaries {
        set to [expr {$boundary - $guard_time}]
        set from [expr {$to - $average_time}]
        set bits [lmap pin $pins {
            expr {[measure::average $times [measure::column $table $pin] $from $to] > $level}
        }]
        lassign $bits txrx trim0 trim1 trim2
        lappend states [list $txrx [expr {4 * $trim2 + 2 * $trim1 + $trim0}]]
        # The source's current flows into its positive node, so the draw is its negative.
        lappend currents [expr {-1e6 * [measure::average $times $current $from $to]}]
    }
    if {$states ne $expected} {
        error "segments give TXRX and code [join $states {, }], need [join $expected {, }]"
    }
    measure::figure iq_max_ua [measure::maximum $currents]
}

if {[catch {main} message]} {
    puts stderr "quiescent: $message"
    exit 1
}
