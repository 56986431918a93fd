package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root trim trim.tcl]
source [file join $root benches sparams.tcl]
source [file join $root benches sweeps.tcl]
source [file join $root benches admittance.tcl]
source [file join $root benches measure.tcl]
source [file join $root layout junctions.tcl]

namespace eval ::model {
    variable root $::root
    variable frequency 2.4e9
    variable f_q 5e9
    variable omega [expr {2 * acos(-1) * $frequency}]
    variable point "lin 1 $frequency $frequency"
    variable ports {j t1 t2 r1 r2}
    variable series {{j t1} {j r1}}

    # The supplied core's ports before its body and well nodes, and the
    # junction groups that hang on those, in port order, as the junction
    # file's generator measures them
    variable core_ports {j t1 t2 r1 r2 txrx trim0 trim1 trim2 vdd vss ctx crx}
    variable junctions $::junctions::cells

    # Copies of the core by ctx, crx, trim code and driven ports
    variable blocks {
        all_on {vdd vdd 0 {j t1 t2 r1 r2}}
        all_off {0 0 0 {j t1 t2 r1 r2}}
        ctx_on {vdd 0 0 j}
        crx_on {0 vdd 0 j}
        code1 {0 0 1 j}
        code2 {0 0 2 j}
        code4 {0 0 4 j}
    }

    # Every parameter of the ladder that the bench measures, in card order
    variable card_names {
        l_ant l_tx1 l_tx2 l_rx1 l_rx2 q f_q
        g_series_tx_on c_series_tx_on g_series_tx_off c_series_tx_off
        g_series_rx_on c_series_rx_on g_series_rx_off c_series_rx_off
        g_j_off c_j_off g_j_tx_step c_j_tx_step g_j_rx_step c_j_rx_step
        g_t1_on c_t1_on g_t1_off c_t1_off
        g_t2_on c_t2_on g_t2_off c_t2_off
        g_r1_on c_r1_on g_r1_off c_r1_off
        g_r2_on c_r2_on g_r2_off c_r2_off
        g_wire_j c_wire_j c_wire_t1 c_wire_t2 c_wire_r1 c_wire_r2
        g_trim0 c_trim0 g_trim1 c_trim1 g_trim2 c_trim2
    }
}

# SUPPLIED CORE

# The copies are wired by position, so the supplied core must have exactly
# these ports in this order.
proc ::model::check_core {path} {
    variable core_ports
    variable junctions
    set expected [concat $core_ports {*}[dict values $junctions]]
    foreach line [netlist::lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt] && [string equal -nocase [lindex $fields 1] core]} {
            set ports [string tolower [lsearch -all -inline -not [lrange $fields 2 end] *=*]]
            if {$ports ne $expected} {
                error "$path: the core's ports are \"$ports\", need \"$expected\""
            }
            return
        }
    }
    error "$path: no core"
}

# BLOCK DECK

# One copy of the whole core with its island junctions, ports held by
# sources vBLOCK_DRIVE_PORT, 1 V AC at the driven port. ctx and crx are tied
# to vdd or ground, which overpower the core's own buffer pair. The pair then
# draws some DC current, which is harmless at one .ac point but makes this a
# bench-only arrangement. TXRX stays low, since the two lines no longer
# follow it.
proc ::model::copy {block drive ctx crx code} {
    variable ports
    variable junctions
    set copy ${block}_$drive
    set bits [lmap bit {0 1 2} {expr {($code >> $bit) & 1 ? "vdd" : "0"}}]
    set bodies {}
    set groups {}
    dict for {group pins} $junctions {
        set body [lmap pin $pins {string cat ${copy}_$pin}]
        lappend bodies {*}$body
        lappend groups "x${copy}_$group [join $body] 0 $group"
    }
    set nodes [lmap port $ports {string cat ${copy}_$port}]
    set lines [list "x$copy [join $nodes] 0 [join $bits] vdd 0 $ctx $crx [join $bodies] core"]
    lappend lines {*}$groups {*}[sources $block $drive]
    join $lines \n
}

proc ::model::sources {block drive} {
    variable ports
    lmap port $ports {
        format "v%s_%s_%s %s_%s_%s 0 dc 0 ac %d" $block $drive $port $block $drive $port [expr {$port eq $drive}]
    }
}

proc ::model::blocks_deck {header netlist top} {
    variable root
    variable ports
    variable blocks
    variable point
    set lines [list "* blocks of the switch alone" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$root/cells/urbswt.sp\""]
    set currents {}

    # CORE
    # Each cell's two controls are held equal, all on or all off, so the
    # ladder alone holds the design's wiring of controls to cells, and a cell
    # tied to the wrong control shows up as a disagreement between the
    # ladder and the transistors. The copies with one line high give J's
    # steps, and the trim copies the trim branches.
    dict for {block setting} $blocks {
        lassign $setting ctx crx code drives
        foreach drive $drives {
            lappend lines [copy $block $drive $ctx $crx $code]
            lappend currents {*}[lmap port $ports {string cat v${block}_${drive}_$port}]
        }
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

proc ::model::element_values {result name element} {
    dict set result g_$name [dict get $element g]
    dict set result c_$name [dict get $element c]
}

# The ladder's parameters and, apart, what the ladder leaves out: the
# couplings between ports that it does not join, by state, and the part of
# J's load with both lines high that the base and the two steps miss
proc ::model::parameters {data top} {
    variable omega
    variable f_q
    variable ports
    variable series
    set result [dict create]
    set left_out [dict create]

    # SERIES CELLS, LOADS AND COUPLINGS
    # All on gives every value with the cell's own control high, all off
    # every value with it low.
    foreach state {on off} {
        set matrix($state) [admittance::matrix $data all_$state $ports]
        set network [admittance::network $matrix($state) $omega $ports $series]
        foreach {side inner} {tx t1 rx r1} {
            set result [element_values $result series_${side}_$state [dict get $network series_j_$inner]]
        }
        foreach node {t1 t2 r1 r2} {
            set result [element_values $result ${node}_$state [dict get $network load_$node]]
        }
        foreach key [dict keys $network coupling_*] {
            dict set left_out ${key}_$state [dict get $network $key]
        }
    }

    # J
    # The base is J's row sum with every cell off. Each step and each trim
    # branch is J's load in its copy less that in the all-off copy, both
    # from the copies driven at J.
    set base {0.0 0.0}
    foreach value [lindex $matrix(off) 0] {
        set base [admittance::Add $base $value]
    }
    set result [element_values $result j_off [admittance::element $base $omega]]
    set off [admittance::load $data all_off j $ports]
    foreach {name block} {j_tx_step ctx_on j_rx_step crx_on trim0 code1 trim1 code2 trim2 code4} {
        set step($name) [admittance::Subtract [admittance::load $data $block j $ports] $off]
        set result [element_values $result $name [admittance::element $step($name) $omega]]
    }
    set overlap [admittance::Subtract [admittance::load $data all_on j $ports] $base]
    set overlap [admittance::Subtract $overlap [admittance::Add $step(j_tx_step) $step(j_rx_step)]]
    dict set left_out j_overlap [admittance::element $overlap $omega]

    # LINE INDUCTORS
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

    # LOADS OF THE TOP LEVEL
    foreach node $ports {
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
    list $result $left_out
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
    check_core $netlist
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
    lassign [parameters $data $top] values left_out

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
    measure::figure c_j_tx_ff [expr {($c_j_off + $c_j_tx_step + $c_t1_on + $c_series_rx_off + $c_wire_j + $trim) * 1e15}]
    measure::figure c_j_rx_ff [expr {($c_j_off + $c_j_rx_step + $c_r1_on + $c_series_tx_off + $c_wire_j + $trim) * 1e15}]
    foreach bit {0 1 2} {
        measure::figure c_trim${bit}_ff [expr {[set c_trim$bit] * 1e15}]
    }
    foreach name {l_ant l_tx1 l_tx2 l_rx1 l_rx2} {
        measure::figure ${name}_nh [expr {[set $name] * 1e9}]
    }
    measure::figure q $q

    # LEFT OUT OF THE LADDER
    # Each admittance as a capacitance, so that a conductance shows too.
    # j_overlap is J's load with both lines high less the base and both
    # steps, which is near zero when each arm loads J on its own.
    dict for {name element} $left_out {
        measure::figure ${name}_ff [expr {hypot([dict get $element g], $omega * [dict get $element c]) / $omega * 1e15}]
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0] && [catch model::main message]} {
    puts stderr "model bench: $message"
    exit 1
}
