source [file join [file dirname [file normalize [info script]]] measure.tcl]

# ESTIMATED WIRING AT J
set wiring 40e-15

proc main {} {
    global env wiring
    if {![info exists env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set table [measure::read_table [file join $env(SIGNOFF_DIR) jnode_susceptance]]
    set frequency [lindex [measure::column $table frequency] 0]
    foreach name {core code0 code7 bare tied receive} {
        set capacitance($name) [measure::capacitance $frequency [lindex [measure::column $table $name] 0]]
        measure::figure c_${name}_ff [expr {$capacitance($name) * 1e15}]
    }
    measure::figure c_j_ff [expr {($capacitance(core) + $capacitance(receive) + $wiring) * 1e15}]
}

if {[catch {main} message]} {
    puts stderr "jnode: $message"
    exit 1
}
