package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches netlist.tcl]
source [file join $root layout junctions.tcl]

# ESTIMATED WIRING AT J
# The top level's wire loads at J and at the on arm's inner end, which the
# on series cell joins to J (cwj with cwt1 or cwr1)
set wiring 10e-15

# The schematic of the whole core and every block that it uses
set schematic_files {cells/core.sp cells/txcore.sp cells/rxarm.sp cells/ctlbuf.sp cells/trimbank.sp cells/stack4.sp}

# Each block's body and well ports with the junction subcircuit that hangs
# on them, as the junction file's generator measures them
set junction_groups $::junctions::cells

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# COPIES
# One copy of a block with its own body and well nodes and the junctions of
# the groups given. With bare set the island junctions are left off, and
# with tied every deep n-well is vdd.
proc block {name cell nodes groups {junction_mode hung}} {
    global junction_groups
    set bodies {}
    set lines {}
    foreach subcircuit $groups {
        set body [lmap pin [dict get $junction_groups $subcircuit] {string cat ${name}_$pin}]
        if {$junction_mode eq "tied"} {
            lset body end vdd
        }
        lappend bodies {*}$body
        if {$junction_mode ne "bare"} {
            lappend lines "x${name}_$subcircuit $body 0 $subcircuit"
        }
    }
    join [concat [list "x$name $nodes $bodies $cell"] $lines] \n
}

proc bits {code} {
    lmap bit {0 1 2} {expr {($code >> $bit) & 1 ? "vdd" : "0"}}
}

# The whole core in the transmit state at a code, J driven with t1 tied to it
# and r1 held behind the receive arm's on shunt cell
proc transmit {name cell code {junction_mode hung}} {
    global junction_groups
    set nodes [list ${name}_j ${name}_j ${name}_t2 0 ${name}_r2 vdd {*}[bits $code] vdd 0 ${name}_ctx ${name}_crx]
    join [list [block $name $cell $nodes [dict keys $junction_groups] $junction_mode] "v$name ${name}_j 0 dc 0 ac 1"] \n
}

# The receive state, J driven with r1 tied to it and t1 held by a source,
# whose current is the coupling across the off transmit series cell
proc receive {name cell code} {
    global junction_groups
    set nodes [list ${name}_j ${name}_t1 ${name}_t2 ${name}_j ${name}_r2 0 {*}[bits $code] vdd 0 ${name}_ctx ${name}_crx]
    join [list [block $name $cell $nodes [dict keys $junction_groups]] \
        "v$name ${name}_j 0 dc 0 ac 1" "v${name}_t1 ${name}_t1 0 dc 0 ac 0"] \n
}

proc deck {header netlist schematic} {
    set lines [list "* J capacitance by contributor" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$schematic\"" \
        ".include \"$::root/cells/wells.sp\"" ".include \"$::root/cells/junctions.sp\""]
    lappend lines [transmit code4 core 4] [transmit code0 core 0] [transmit code7 core 7]
    lappend lines [transmit bare core 4 bare] [transmit tied core 4 tied]
    lappend lines [transmit schematic core_schematic 4] [transmit devices core_devices 4]
    lappend lines [receive receive core 4] [receive receive_schematic core_schematic 4]

    # Each arm alone on the schematic: the transmit core on at code 4, and
    # the receive arm off with its r1 behind the on shunt cell
    lappend lines [block txblock txcore [list txblock_j txblock_j txblock_t2 vdd 0 {*}[bits 4] vdd 0] \
        {junctions_series junctions_shunt junctions_trim0 junctions_trim1 junctions_trim2}]
    lappend lines "vtxblock txblock_j 0 dc 0 ac 1"
    lappend lines [block rxblock rxarm {rxblock_j 0 rxblock_r2 vdd 0 vdd 0} {junctions_rx_series junctions_rx_shunt}]
    lappend lines "vrxblock rxblock_j 0 dc 0 ac 1"

    lappend lines "vdd vdd 0 dc {vdd}" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "ac lin 1 2.4g 2.4g"
    set names {}
    foreach name {code4 code0 code7 bare tied schematic devices receive receive_schematic txblock rxblock} {
        lappend lines "let $name = -imag(i(v$name))"
        lappend names $name
    }
    foreach name {receive receive_schematic} {
        lappend lines "let ${name}_coupling = imag(i(v${name}_t1))"
        lappend names ${name}_coupling
    }
    lappend lines "wrdata jnode_susceptance $names" ".endc" ".end"
    join $lines \n
}

proc main {} {
    global root wiring schematic_files
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set folder [need SIGNOFF_DIR]

    # SCHEMATIC CORE BESIDE THE SUPPLIED ONE
    set supplied [netlist::subcircuits $netlist]
    if {"core" ni $supplied} {
        error "$netlist: no core"
    }
    set files [lmap file $schematic_files {file join $root $file}]
    set skip [lsearch -all -inline -not -exact $supplied core]
    set schematic [file join $folder core_schematic.sp]
    set channel [open $schematic w]
    puts $channel [netlist::renamed $files core core_schematic $skip]
    puts $channel [netlist::renamed [list $netlist] core core_devices $skip 1]
    close $channel

    # SIMULATE
    set channel [open [file join $folder jnode_run.sp] w]
    puts $channel [deck $header $netlist $schematic]
    close $channel
    if {[catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b jnode_run.sp > jnode_run.log 2>&1"} message]} {
        error "ngspice failed ($message), see [file join $folder jnode_run.log]"
    }
    set channel [open [file join $folder jnode_run.log] r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|aborted|no such vector|unknown subckt|unable to find definition} $line]} {
            error "ngspice: [string trim $line]"
        }
    }

    # CAPACITANCES
    set table [measure::read_table [file join $folder jnode_susceptance]]
    set frequency [lindex [measure::column $table frequency] 0]
    foreach name {code4 code0 code7 bare tied schematic devices receive receive_schematic txblock rxblock
                  receive_coupling receive_schematic_coupling} {
        set capacitance($name) [measure::capacitance $frequency [lindex [measure::column $table $name] 0]]
    }
    measure::figure c_j_ff [expr {($capacitance(code4) + $wiring) * 1e15}]
    measure::figure c_j_receive_ff [expr {($capacitance(receive) + $wiring) * 1e15}]
    measure::figure c_core_ff [expr {$capacitance(code4) * 1e15}]
    foreach name {code0 code7 bare tied} {
        measure::figure c_${name}_ff [expr {$capacitance($name) * 1e15}]
    }

    # SUPPLIED AGAINST SCHEMATIC
    # The supplied core less its plain capacitors must equal the schematic,
    # so that all that the extracted core adds at J is its drawn wiring.
    measure::figure c_core_schematic_ff [expr {$capacitance(schematic) * 1e15}]
    measure::figure c_core_devices_ff [expr {$capacitance(devices) * 1e15}]
    measure::figure c_core_wiring_ff [expr {($capacitance(code4) - $capacitance(devices)) * 1e15}]
    measure::figure c_core_unexplained_ff [expr {($capacitance(devices) - $capacitance(schematic)) * 1e15}]
    measure::figure c_transmit_block_ff [expr {$capacitance(txblock) * 1e15}]
    measure::figure c_receive_block_ff [expr {$capacitance(rxblock) * 1e15}]
    measure::figure c_j_t1_ff [expr {$capacitance(receive_coupling) * 1e15}]
    measure::figure c_j_t1_schematic_ff [expr {$capacitance(receive_schematic_coupling) * 1e15}]
}

if {[catch {main} message]} {
    puts stderr "jnode: $message"
    exit 1
}
