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
    # The specification's isolation floor and insertion-loss limit
    variable floor_db 25.0
    variable loss_limit_db 2.5
    variable inductance_step 1e-12
    variable resistance_step 0.01

    variable names {trim_code il_max_db iso_min_db s11_max_db il_5ghz_db s11_code4_db trim_s11_before_db trim_s11_after_db}
    variable runs 0
    variable cache [dict create l {} r {}]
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

    sweeps::figures $case
}

proc ::ground::case_name {kind value} {
    format "%s_%s" $kind [format %.6g $value]
}

# Figures with kind (l or r) of value added at every pin, run once for each value
proc ::ground::figures_at {folder estimates kind value} {
    variable cache
    if {![dict exists $cache $kind $value]} {
        if {$kind eq "l"} {
            set chain [chains $estimates $value 0]
        } else {
            set chain [chains $estimates 0 $value]
        }
        dict set cache $kind $value [run_case $folder [case_name $kind $value] $chain]
    }
    dict get $cache $kind $value
}

# A figure with its sign, so that the search keeps it at or above a floor
proc ::ground::signed {folder estimates kind name sign value} {
    expr {$sign * [dict get [figures_at $folder $estimates $kind $value] $name]}
}

proc ::ground::known {kind name sign} {
    variable cache
    set pairs {}
    dict for {value figures} [dict get $cache $kind] {
        lappend pairs [list $value [expr {$sign * [dict get $figures $name]}]]
    }
    return $pairs
}

proc ::ground::search {folder estimates kind name sign floor step} {
    grounds::largest [list ground::signed $folder $estimates $kind $name $sign] $floor \
        [known $kind $name $sign] $step
}

# Round down to the step, so that no limit lies above the last value that passed
proc ::ground::rounded {value step} {
    expr {floor($value / $step + 1e-9) * $step}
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
    variable cache
    variable loss_limit_db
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
    foreach henries $inductances {
        lappend sweep [format "%.0f pH" [expr {$henries * 1e12}]] [figures_at $folder $estimates l $henries]
    }
    if {![dict exists $cache l 0]} {
        error "the inductance sweep has no zero"
    }
    set estimated [dict get $cache l 0]
    dict set cache r 0 $estimated
    foreach ohms $resistances {
        if {$ohms != 0} {
            lappend sweep [format "%g ohm" $ohms] [figures_at $folder $estimates r $ohms]
        }
    }
    foreach name {trim_code il_max_db iso_min_db s11_max_db} {
        set format [expr {$name eq "trim_code" ? "%s = %d" : "%s = %.4f"}]
        puts [format $format estimate_$name [dict get $estimated $name]]
    }

    # LARGEST VALUES FOR ISOLATION AND LOSS
    # Loss rises with either, so it is searched only where it passes its limit
    # at the largest value that keeps the isolation.
    set searches {}
    set limits [dict create]
    foreach {kind step unit scale format} [list l $inductance_step ph 1e12 %.0f r $resistance_step ohm 1 %.2f] {
        set result [search $folder $estimates $kind iso_min_db 1 $floor_db $step]
        lappend searches $kind isolation $result
        set limit [rounded [dict get $result value] $step]
        puts [format "${kind}_iso_max_$unit = $format" [expr {$limit * $scale}]]
        set loss [dict get [figures_at $folder $estimates $kind [dict get $result value]] il_max_db]
        if {$loss > $loss_limit_db} {
            set result [search $folder $estimates $kind il_max_db -1 [expr {-$loss_limit_db}] $step]
            lappend searches $kind loss $result
            set limit [expr {min($limit, [rounded [dict get $result value] $step])}]
            puts [format "${kind}_loss_max_$unit = $format" [expr {[rounded [dict get $result value] $step] * $scale}]]
        }
        dict set limits $kind $limit
        puts [format "${kind}_max_$unit = $format" [expr {$limit * $scale}]]
    }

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
    foreach {kind row result} $searches {
        set unit [expr {$kind eq "l" ? "pH" : "ohm"}]
        set scale [expr {$kind eq "l" ? 1e12 : 1}]
        foreach pair [dict get $result measured] {
            set value [lindex $pair 0]
            set figures [dict get $cache $kind $value]
            lappend searched [format "   * - %s\n     - %.4g %s\n     - %.3f\n     - %.4f" $row \
                [expr {$value * $scale}] $unit [dict get $figures iso_min_db] [dict get $figures il_max_db]]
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
        [format "Search for %g dB of isolation and %g dB of loss" $floor_db $loss_limit_db] "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - Search\n     - Added at every pin\n     - Isolation, dB\n     - Loss, dB" \
        {*}$searched "" \
        [format "Largest inductance %.0f pH (step %.0f pH), largest resistance %.2f ohm (step %.2f ohm)." \
            [expr {[dict get $limits l] * 1e12}] [expr {$inductance_step * 1e12}] \
            [dict get $limits r] $resistance_step] \
        [format "%d ngspice runs of 16 sweeps of 50 points in %.0f s." $runs \
            [expr {([clock milliseconds] - $started) / 1000.0}]]] \n]
    set channel [open [file join $folder ground.rst] w]
    puts $channel $text
    close $channel
    puts "ngspice_runs = $runs"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch ground::main message]} {
        puts stderr "ground bench: $message"
        exit 1
    }
}
