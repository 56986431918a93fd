package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches sparams.tcl]
source [file join $root benches sweeps.tcl]
source [file join $root benches admittance.tcl]
source [file join $root benches measure.tcl]

namespace eval ::model {
    variable root $::root
    variable frequency 2.4e9
    variable f_q 5e9
    variable omega [expr {2 * acos(-1) * $frequency}]
    variable point "lin 1 $frequency $frequency"
    variable transmit_ports {j t1 t2}
    variable receive_ports {j r1 r2}

    # Every parameter of the ladder that the bench measures, in card order
    variable card_names {
        l_ant l_tx1 l_tx2 l_rx1 l_rx2 q f_q
        g_series_tx_on c_series_tx_on g_series_tx_off c_series_tx_off
        g_series_rx_on c_series_rx_on g_series_rx_off c_series_rx_off
        g_j_tx_on c_j_tx_on g_j_tx_off c_j_tx_off
        g_t1_on c_t1_on g_t1_off c_t1_off
        g_t2_on c_t2_on g_t2_off c_t2_off
        g_j_rx_on c_j_rx_on g_j_rx_off c_j_rx_off
        g_r1_on c_r1_on g_r1_off c_r1_off
        g_r2_on c_r2_on g_r2_off c_r2_off
        g_wire_j c_wire_j c_wire_r1 c_wire_r2
        g_trim0 c_trim0 g_trim1 c_trim1 g_trim2 c_trim2
    }
}

# BLOCK DECK

# One copy of the transmit core with its island junctions, ports held by
# sources vBLOCK_DRIVE_PORT, 1 V AC at the driven port
proc ::model::transmit_copy {block drive control code} {
    variable transmit_ports
    set copy ${block}_$drive
    set bits [lmap bit {0 1 2} {expr {($code >> $bit) & 1 ? "vdd" : "0"}}]
    set groups {series shunt trim0 trim1 trim2}
    set pins {}
    foreach group $groups {
        lappend pins {*}[lmap pin {b1 b2 b3 b4 well} {string cat ${copy}_${group}_$pin}]
    }
    set lines [list "x$copy [lmap port $transmit_ports {string cat ${copy}_$port}] $control $control $bits vdd 0 $pins txcore"]
    foreach group $groups {
        set body [lmap pin {b1 b2 b3 b4 well} {string cat ${copy}_${group}_$pin}]
        lappend lines "x${copy}_$group $body 0 junctions_$group"
    }
    lappend lines {*}[sources $block $drive $transmit_ports]
    join [lmap line $lines {join $line}] \n
}

proc ::model::receive_copy {block drive control} {
    variable receive_ports
    set copy ${block}_$drive
    set pins {}
    foreach group {series shunt} {
        lappend pins {*}[lmap pin {b1 b2 b3 b4 well} {string cat ${copy}_${group}_$pin}]
    }
    set lines [list "x$copy [lmap port $receive_ports {string cat ${copy}_$port}] $control $control vdd 0 $pins rxarm"]
    foreach group {series shunt} {
        set body [lmap pin {b1 b2 b3 b4 well} {string cat ${copy}_${group}_$pin}]
        lappend lines "x${copy}_$group $body 0 junctions_$group"
    }
    lappend lines {*}[sources $block $drive $receive_ports]
    join [lmap line $lines {join $line}] \n
}

proc ::model::sources {block drive ports} {
    lmap port $ports {
        format "v%s_%s_%s %s_%s_%s 0 dc 0 ac %d" $block $drive $port $block $drive $port [expr {$port eq $drive}]
    }
}

proc ::model::blocks_deck {header netlist top} {
    variable root
    variable transmit_ports
    variable receive_ports
    variable point
    set lines [list "* blocks of the switch alone" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$root/cells/urbswt.sp\""]
    set currents {}

    # TRANSMIT CORE AND RECEIVE ARM
    # Each cell is driven by its own control line with both lines equal, so
    # the ladder alone holds the design's wiring of controls to cells, and a
    # cell tied to the wrong control shows up as a disagreement between the
    # ladder and the transistors.
    foreach {state control} {on vdd off 0} {
        foreach drive $transmit_ports {
            lappend lines [transmit_copy tx_$state $drive $control 0]
            lappend currents {*}[lmap port $transmit_ports {string cat vtx_${state}_${drive}_$port}]
        }
        foreach drive $receive_ports {
            lappend lines [receive_copy rx_$state $drive $control]
            lappend currents {*}[lmap port $receive_ports {string cat vrx_${state}_${drive}_$port}]
        }
    }

    # TRIM STEPS
    foreach code {1 2 4} {
        lappend lines [transmit_copy tx_code$code j 0 $code]
        lappend currents {*}[lmap port $transmit_ports {string cat vtx_code${code}_j_$port}]
    }

    # LINE INDUCTORS AND LOADS OF THE TOP LEVEL
    dict for {name value} [dict get $top parameters] {
        lappend lines ".param $name=$value"
    }
    dict for {name line} [dict get $top inductors] {
        lassign [admittance::nodes $line] first second
        lappend lines [admittance::renamed $line alone [dict create $first ${name}_a $second ${name}_b]]
        lappend lines "v$name ${name}_a 0 dc 0 ac 1" "v${name}_b ${name}_b 0 dc 0 ac 0"
        lappend currents v$name
    }
    dict for {node group} [dict get $top loads] {
        foreach line $group {
            lappend lines [admittance::renamed $line wire [dict create $node wire_$node vss 0]]
        }
        lappend lines "vwire_$node wire_$node 0 dc 0 ac 1"
        lappend currents vwire_$node
    }

    lappend lines "vdd vdd 0 dc {vdd}" ".control" "set num_threads=1" "set wr_singlescale" \
        "set wr_vecnames" "ac $point" \
        "wrdata blocks.txt [lmap name $currents {string cat $name #branch}]" ".endc" ".end"
    join $lines \n
}

# PARAMETERS

proc ::model::parameters {data top} {
    variable omega
    variable f_q
    variable transmit_ports
    variable receive_ports
    set result [dict create]
    set couplings [dict create]
    foreach {block ports arm} [list tx $transmit_ports {tx t1 t2} rx $receive_ports {rx r1 r2}] {
        lassign $arm side inner shunt
        foreach state {on off} {
            set pi [admittance::three_port [admittance::matrix $data ${block}_$state $ports] $omega $ports]
            foreach {name key} [list series_$side series j_$side load_j $inner load_$inner $shunt load_$shunt] {
                dict set result g_${name}_$state [dict get $pi $key g]
                dict set result c_${name}_$state [dict get $pi $key c]
            }
            foreach key [dict keys $pi coupling_*] {
                dict set couplings ${key}_$state [dict get $pi $key]
            }
        }
    }
    set base [admittance::load $data tx_off j $transmit_ports]
    foreach bit {0 1 2} {
        set step [admittance::load $data tx_code[expr {1 << $bit}] j $transmit_ports]
        lassign $step real imaginary
        lassign $base base_real base_imaginary
        set element [admittance::element [list [expr {$real - $base_real}] [expr {$imaginary - $base_imaginary}]] $omega]
        dict set result g_trim$bit [dict get $element g]
        dict set result c_trim$bit [dict get $element c]
    }
    set quality {}
    foreach name [dict keys [dict get $top inductors]] {
        set inductor [admittance::inductor [admittance::driven $data v$name] $omega $f_q]
        dict set result $name [dict get $inductor l]
        lappend quality [dict get $inductor q]
    }
    set q [expr {[tcl::mathop::+ {*}$quality] / [llength $quality]}]
    foreach value $quality {
        if {abs($value - $q) > 1e-4 * $q} {
            error "the line inductors' Q differ ([join $quality {, }]), and the ladder has one Q"
        }
    }
    dict set result q $q
    dict set result f_q $f_q
    foreach node {j r1 r2} {
        set wire {g 0.0 c 0.0}
        if {[dict exists $top loads $node]} {
            set wire [admittance::element [admittance::driven $data vwire_$node] $omega]
        }
        if {$node eq "j"} {
            dict set result g_wire_j [dict get $wire g]
        } elseif {abs([dict get $wire g]) > 1e-9} {
            error "the top level's load at $node conducts [dict get $wire g] S, which the ladder cannot carry"
        }
        dict set result c_wire_$node [dict get $wire c]
    }
    list $result $couplings
}

# LADDER DECK

proc ::model::ladder_deck {vdd code} {
    variable point
    set control [list "set num_threads=1" "set wr_singlescale" "set wr_vecnames"]
    lappend control {*}[sweeps::states ladder $code $vdd "sp $point"]
    join [list "* ladder at the trim code" \
        ".include \"ladder.sp\"" \
        "nswitch ant tx rx txrx trim0 trim1 trim2 vdd 0 ladder" \
        {*}[sweeps::fixture $vdd] \
        ".control" {*}$control ".endc" ".end"] \n
}

# Transmit S21 and receive S31 at the point, as insertion loss by state
proc ::model::losses {folder code} {
    variable frequency
    set result [dict create]
    foreach {state index} {tx 3 rx 6} {
        set data [sparams::from_wrdata [file join $folder ${state}_code$code.txt]]
        dict set result $state [admittance::insertion_loss [lindex [admittance::at $data $frequency] $index]]
    }
    return $result
}

proc ::model::main {} {
    variable root
    variable card_names
    variable frequency
    variable omega
    lassign [sweeps::run_settings] header netlist folder vdd temp

    # TRIM AND TRANSISTOR SWITCH
    sweeps::simulate $folder $header $netlist $temp $vdd
    set code [dict get [trim::choose [sweeps::convert [file join $folder trim]]] code]
    set transistors [losses [file join $folder corner] $code]

    # BLOCKS
    set top [admittance::subcircuit [file join $root cells urbswt.sp] urbswt]
    dict set top inductors [admittance::inductors [dict get $top elements]]
    dict set top loads [admittance::loads [dict get $top elements]]
    file delete -force [file join $folder blocks.txt]
    set channel [open [file join $folder blocks.sp] w]
    puts $channel [blocks_deck $header $netlist $top]
    close $channel
    sweeps::run $folder blocks
    set data [admittance::read_vectors [file join $folder blocks.txt]]
    if {abs([dict get $data frequency] - $frequency) > 1e-6 * $frequency} {
        error "the block runs are at [dict get $data frequency] Hz"
    }
    lassign [parameters $data $top] values couplings

    # CARD
    set card [file join $folder ladder.sp]
    set ordered [dict create]
    foreach name $card_names {
        dict set ordered $name [dict get $values $name]
    }
    set channel [open $card w]
    puts $channel [admittance::card ladder urbswt_ladder $ordered]
    close $channel
    set values [admittance::read_card $card ladder urbswt_ladder $card_names]

    # LADDER
    file delete -force [file join $folder ladder]
    file mkdir [file join $folder ladder]
    set channel [open [file join $folder ladder_run.sp] w]
    puts $channel [ladder_deck $vdd $code]
    close $channel
    sweeps::run $folder ladder_run
    set model [losses [file join $folder ladder] $code]

    # FIGURES
    puts "trim_code = $code"
    measure::figure il_error_db [admittance::il_error $model $transistors]
    foreach state {tx rx} {
        measure::figure il_model_${state}_db [dict get $model $state]
        measure::figure il_transistor_${state}_db [dict get $transistors $state]
    }
    dict with values {}
    foreach side {tx rx} {
        measure::figure ron_series_${side}_ohm [expr {1.0 / [set g_series_${side}_on]}]
        measure::figure coff_series_${side}_ff [expr {[set c_series_${side}_off] * 1e15}]
        measure::figure goff_series_${side}_us [expr {[set g_series_${side}_off] * 1e6}]
    }
    measure::figure ron_shunt_tx_ohm [expr {1.0 / $g_t2_on}]
    measure::figure c_t2_off_ff [expr {$c_t2_off * 1e15}]
    measure::figure ron_shunt_rx_ohm [expr {1.0 / $g_r2_on}]
    measure::figure c_r2_off_ff [expr {$c_r2_off * 1e15}]

    # J AS ONE NODE
    # As in the jnode bench: the on arm's inner end joins J, and the off
    # arm's inner end sits near VSS, so its series cell loads J.
    set trim 0.0
    foreach bit {0 1 2} {
        if {($code >> $bit) & 1} {
            set trim [expr {$trim + [set c_trim$bit]}]
        }
    }
    measure::figure c_j_tx_ff [expr {($c_j_tx_on + $c_t1_on + $c_j_rx_off + $c_series_rx_off + $c_wire_j + $trim) * 1e15}]
    measure::figure c_j_rx_ff [expr {($c_j_rx_on + $c_r1_on + $c_j_tx_off + $c_series_tx_off + $c_wire_j + $trim) * 1e15}]
    foreach bit {0 1 2} {
        measure::figure c_trim${bit}_ff [expr {[set c_trim$bit] * 1e15}]
    }
    foreach name {l_ant l_tx1 l_tx2 l_rx1 l_rx2} {
        measure::figure ${name}_nh [expr {[set $name] * 1e9}]
    }
    measure::figure q $q

    # LEFT OUT OF THE LADDER
    # Each coupling's admittance as a capacitance, so that a conductance shows too
    dict for {name element} $couplings {
        measure::figure ${name}_ff [expr {hypot([dict get $element g], $omega * [dict get $element c]) / $omega * 1e15}]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0] && [catch model::main message]} {
    puts stderr "model bench: $message"
    exit 1
}
