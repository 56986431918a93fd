package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches sparams.tcl]
source [file join $root benches sweeps.tcl]

proc main {} {
    lassign [sweeps::run_settings] header netlist folder vdd temp

    # SIMULATE
    sweeps::simulate $folder $header $netlist $temp $vdd

    # TRIM AT 27 C AND 1.8 V
    set chosen [trim::choose [sweeps::convert [file join $folder trim]]]
    set code [dict get $chosen code]

    # FIGURES AT THIS CORNER
    sweeps::convert [file join $folder corner]
    set data {}
    foreach index [list $code 4] {
        foreach state {tx rx} {
            dict set data $index $state [trim::read_touchstone [file join $folder corner ${state}_code$index.s3p]]
        }
    }
    set trimmed [sparams::figures [dict get $data $code tx] [dict get $data $code rx]]
    set untrimmed [sparams::figures [dict get $data 4 tx] [dict get $data 4 rx]]

    puts "trim_code = $code"
    foreach name {il_max_db iso_min_db s11_max_db il_5ghz_db} {
        puts [format "%s = %.4f" $name [dict get $trimmed $name]]
    }
    puts [format "s11_code4_db = %.4f" [dict get $untrimmed s11_max_db]]
    puts [format "trim_s11_before_db = %.4f" [dict get $chosen s11_code4_db]]
    puts [format "trim_s11_after_db = %.4f" [dict get $chosen s11_trim_db]]
}

if {[catch main message]} {
    puts stderr "trim bench: $message"
    exit 1
}
