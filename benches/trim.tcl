package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches sparams.tcl]
source [file join $root benches sweeps.tcl]

proc main {} {
    lassign [sweeps::run_settings] header netlist folder vdd temp

    # SIMULATE
    sweeps::simulate $folder $header $netlist $temp $vdd

    # TRIM AT 27 C AND 1.8 V, FIGURES AT THIS CORNER
    set figures [sweeps::figures $folder]
    puts "trim_code = [dict get $figures trim_code]"
    foreach name {il_max_db iso_min_db s11_max_db il_5ghz_db s11_code4_db trim_s11_before_db trim_s11_after_db} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[catch main message]} {
    puts stderr "trim bench: $message"
    exit 1
}
