package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches sparams.tcl]
source [file join $root benches sweeps.tcl]
source [file join $root benches grounds.tcl]

namespace eval ::ground {
    variable root $::root
    variable pins_file [file join $root build layout core.vss_pins]
    variable pinned_file [file join $root build layout core_pins.spice]
    variable urbswt_file [file join $root cells urbswt.sp]

    # Added at every pin, in henries and ohms, beside the estimate
    variable inductances {0 20e-12 50e-12 100e-12 200e-12}
    variable resistances {0 0.25 0.5 1 2}
    variable floor_db 25.0
    variable inductance_step 1e-12
    variable resistance_step 0.01

    variable names {trim_code il_max_db iso_min_db s11_max_db il_5ghz_db s11_code4_db trim_s11_before_db trim_s11_after_db}
    variable runs 0
}

proc ::ground::technology {} {
    set kit [sweeps::need PDK_ROOT]
    file join $kit sky130A libs.tech magic sky130A.tech
}

# CASES

# A case is a name and a chain of elements for each pin: the estimate inside
# the core, then what the integrator adds.
proc ::ground::chains {estimates inductance resistance {only {}}} {
    set chains [dict create]
    dict for {pin estimate} $estimates {
        set chain [list [list l [dict get $estimate henries] \
            "Magic extracts no inductance, so the longest return, [dict get $estimate return], is estimated from its drawn path"]]
        if {$only eq "" || $only eq $pin} {
            lappend chain [list l $inductance "added ground inductance"] [list r $resistance "added ground resistance"]
        }
        dict set chains $pin $chain
    }
    return $chains
}

proc ::ground::deck {header top temp vdd} {
    variable pinned_file
    variable urbswt_file
    set lines [split [sweeps::deck $header $pinned_file $temp $vdd] \n]
    set include [lsearch -all -exact $lines ".include \"$urbswt_file\""]
    set instance [lsearch -all -regexp $lines {^xdut .* urbswt$}]
    if {[llength $include] != 1 || [llength $instance] != 1} {
        error "the trim sweeps' deck no longer includes the top level once and places it once"
    }
    lset lines $instance "[lindex $lines $instance]_ground"
    join [linsert $lines [expr {[lindex $include 0] + 1}] ".include \"$top\""] \n
}

# The trim bench's figures for one case, run in folder/name
proc ::ground::run_case {folder name chains} {
    variable schematic
    variable pinned
    variable mapping
    variable names
    variable runs
    variable urbswt_file
    lassign [sweeps::run_settings] header netlist run vdd temp

    set case [file join $folder $name]
    file delete -force $case
    foreach label {trim corner} {
        file mkdir [file join $case $label]
    }
    set top [file join $case top.sp]
    set channel [open $top w]
    puts $channel [grounds::top_level $urbswt_file $schematic $pinned $mapping $chains]
    close $channel
    set channel [open [file join $case trim.sp] w]
    puts $channel [deck $header $top $temp $vdd]
    close $channel
    sweeps::run $case trim
    incr runs

    # TRIM AT 27 C AND 1.8 V
    set chosen [trim::choose [sweeps::convert [file join $case trim]]]
    set code [dict get $chosen code]

    # FIGURES AT THIS CORNER
    sweeps::convert [file join $case corner]
    set data {}
    foreach index [list $code 4] {
        foreach state {tx rx} {
            dict set data $index $state [trim::read_touchstone [file join $case corner ${state}_code$index.s3p]]
        }
    }
    set trimmed [sparams::figures [dict get $data $code tx] [dict get $data $code rx]]
    set untrimmed [sparams::figures [dict get $data 4 tx] [dict get $data 4 rx]]
    set figures [dict create trim_code $code]
    foreach figure {il_max_db iso_min_db s11_max_db il_5ghz_db} {
        dict set figures $figure [dict get $trimmed $figure]
    }
    dict set figures s11_code4_db [dict get $untrimmed s11_max_db]
    dict set figures trim_s11_before_db [dict get $chosen s11_code4_db]
    dict set figures trim_s11_after_db [dict get $chosen s11_trim_db]
    return $figures
}

proc ::ground::case_name {kind value} {
    format "%s_%s" $kind [format %.6g $value]
}

proc ::ground::isolation {folder estimates kind value} {
    set name [case_name $kind $value]
    if {$kind eq "l"} {
        set figures [run_case $folder $name [chains $estimates $value 0]]
    } else {
        set figures [run_case $folder $name [chains $estimates 0 $value]]
    }
    dict get $figures iso_min_db
}

# REPORT

proc ::ground::row {label figures} {
    format "   * - %s\n     - %.2f\n     - %.3f\n     - %.2f\n     - %d" $label \
        [dict get $figures iso_min_db] [dict get $figures il_max_db] \
        [dict get $figures s11_max_db] [dict get $figures trim_code]
}

proc ::ground::table {title rows} {
    set lines [list $title "" ".. list-table::" "   :header-rows: 1" "" \
        "   * - Case\n     - Isolation, dB\n     - Loss, dB\n     - S11 after trim, dB\n     - Trim code"]
    foreach {label figures} $rows {
        lappend lines [row $label $figures]
    }
    join $lines \n
}

proc ::ground::main {} {
    variable pins_file
    variable pinned_file
    variable schematic
    variable pinned
    variable mapping
    variable inductances
    variable resistances
    variable floor_db
    variable inductance_step
    variable resistance_step
    variable names
    variable runs
    lassign [sweeps::run_settings] header netlist folder vdd temp
    set started [clock milliseconds]

    # PINS AND PORTS
    set pins [grounds::read_pins $pins_file]
    set schematic [grounds::subckt_ports $netlist core]
    grounds::check_same $netlist $pinned_file core
    set pinned [grounds::subckt_ports $pinned_file core]
    set mapping [grounds::pin_ports $pins $schematic $pinned]

    # ESTIMATES
    set metals [grounds::read_metals [technology]]
    set estimates [dict create]
    set report {}
    foreach pin $pins {
        set name [dict get $pin name]
        set estimate [grounds::pin_estimate $metals $pin]
        dict set estimates $name $estimate
        puts [format "estimate_%s_ph = %.1f" $name [expr {[dict get $estimate henries] * 1e12}]]
        lappend report [format "   * - %s\n     - %s\n     - %s\n     - %.1f" $name [dict get $mapping $name] \
            [join [lmap return [dict get $pin returns] {dict get $return name}] {, }] \
            [expr {[dict get $estimate henries] * 1e12}]]
    }

    # ZERO CASE
    set zero [run_case $folder zero {}]
    foreach name $names {
        set format [expr {$name eq "trim_code" ? "%s = %d" : "%s = %.4f"}]
        puts [format $format zero_$name [dict get $zero $name]]
    }

    # SWEEPS WITH THE ESTIMATE IN
    set sweep {}
    set known_inductance {}
    foreach henries $inductances {
        set figures [run_case $folder [case_name l $henries] [chains $estimates $henries 0]]
        lappend sweep [format "%.0f pH" [expr {$henries * 1e12}]] $figures
        lappend known_inductance [list $henries [dict get $figures iso_min_db]]
        if {$henries == 0} {
            set estimated $figures
        }
    }
    if {![info exists estimated]} {
        error "the inductance sweep has no zero"
    }
    set known_resistance [list [list 0 [dict get $estimated iso_min_db]]]
    foreach ohms $resistances {
        if {$ohms == 0} {
            continue
        }
        set figures [run_case $folder [case_name r $ohms] [chains $estimates 0 $ohms]]
        lappend sweep [format "%g ohm" $ohms] $figures
        lappend known_resistance [list $ohms [dict get $figures iso_min_db]]
    }
    foreach name {trim_code il_max_db iso_min_db s11_max_db} {
        set format [expr {$name eq "trim_code" ? "%s = %d" : "%s = %.4f"}]
        puts [format $format estimate_$name [dict get $estimated $name]]
    }

    # LARGEST VALUES FOR THE FLOOR
    set inductance [grounds::largest [list ground::isolation $folder $estimates l] $floor_db \
        $known_inductance $inductance_step]
    set resistance [grounds::largest [list ground::isolation $folder $estimates r] $floor_db \
        $known_resistance $resistance_step]
    # Round down to the step, so that no limit lies above the last value that passed
    set l_max [expr {floor([dict get $inductance value] / $inductance_step + 1e-9) * $inductance_step}]
    set r_max [expr {floor([dict get $resistance value] / $resistance_step + 1e-9) * $resistance_step}]
    puts [format "l_max_ph = %.0f" [expr {$l_max * 1e12}]]
    puts [format "r_max_ohm = %.2f" $r_max]

    # RIGHT-EDGE PIN ONLY
    set edge [dict get [lindex $pins 0] name]
    set henries [lindex $inductances end]
    set ohms [lindex $resistances end]
    set alone [list \
        [format "%.0f pH at %s only" [expr {$henries * 1e12}] $edge] \
        [run_case $folder edge_l [chains $estimates $henries 0 $edge]] \
        [format "%g ohm at %s only" $ohms $edge] \
        [run_case $folder edge_r [chains $estimates 0 $ohms $edge]]]
    foreach kind {l r} {label figures} $alone {
        puts [format "edge_%s_iso_min_db = %.4f" $kind [dict get $figures iso_min_db]]
    }

    # TABLES
    set searched {}
    foreach {label result unit scale format} [list inductance $inductance pH 1e12 %.1f \
        resistance $resistance ohm 1 %.4f] {
        foreach pair [dict get $result measured] {
            lassign $pair value figure
            lappend searched [format "   * - %s\n     - $format %s\n     - %.2f" $label \
                [expr {$value * $scale}] $unit $figure]
        }
    }
    set text [join [list \
        "Estimated return inductance inside the core" "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - Pin\n     - Core port\n     - Returns\n     - Estimate, pH" \
        {*}$report "" \
        [table "Ideal pins, no estimate" [list zero $zero]] "" \
        [table "Added at every pin, with the estimate" $sweep] "" \
        [table "Added at the right-edge pin only, with the estimate" $alone] "" \
        "Search for [format %g $floor_db] dB of isolation" "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - Added\n     - Value\n     - Isolation, dB" \
        {*}$searched "" \
        [format "Largest inductance %.0f pH (step %.0f pH), largest resistance %.2f ohm (step %.2f ohm)." \
            [expr {$l_max * 1e12}] [expr {$inductance_step * 1e12}] $r_max $resistance_step] \
        [format "%d ngspice runs of 16 sweeps of 50 points in %.0f s." $runs \
            [expr {([clock milliseconds] - $started) / 1000.0}]]] \n]
    set channel [open [file join $folder ground.rst] w]
    puts $channel $text
    close $channel
    puts "ngspice_runs = $runs"
}

if {[catch ground::main message]} {
    puts stderr "ground bench: $message"
    exit 1
}
