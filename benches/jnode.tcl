package require Tcl 8.6

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches measure.tcl]
source [file join $root benches netlist.tcl]

# ESTIMATED WIRING AT J
# J's wiring outside the core, to the receive arm and the antenna inductor
set wiring 20e-15

set schematic_files {cells/txcore.sp cells/trimbank.sp cells/stack4.sp}

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

# The bench deck with the run's includes in place of its own
proc deck {header netlist schematic} {
    global root
    set channel [open [file join $root benches jnode.sp] r]
    set text [read $channel]
    close $channel
    set includes [join [list \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        ".include \"$schematic\"" \
        ".include \"$root/cells/urbswt.sp\""] \n]
    set count [regsub -line {^\.include cells/urbswt\.sp$} $text $includes text]
    if {$count != 1} {
        error "benches/jnode.sp: need exactly one .include of cells/urbswt.sp"
    }
    return $text
}

proc main {} {
    global root wiring schematic_files
    set header [need SIGNOFF_HEADER]
    set netlist [need SIGNOFF_NETLIST]
    set folder [need SIGNOFF_DIR]

    # SCHEMATIC CORE BESIDE THE SUPPLIED ONE
    set supplied [netlist::subcircuits $netlist]
    if {"txcore" ni $supplied} {
        error "$netlist: no txcore"
    }
    set files [lmap file $schematic_files {file join $root $file}]
    set skip [lsearch -all -inline -not -exact $supplied txcore]
    set schematic [file join $folder txcore_schematic.sp]
    set channel [open $schematic w]
    puts $channel [netlist::renamed $files txcore txcore_schematic $skip]
    puts $channel [netlist::renamed [list $netlist] txcore txcore_devices $skip 1]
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
        if {[regexp -nocase {^\s*(error|fatal)\b|aborted|no such vector} $line]} {
            error "ngspice: [string trim $line]"
        }
    }

    # CAPACITANCES
    set table [measure::read_table [file join $folder jnode_susceptance]]
    set frequency [lindex [measure::column $table frequency] 0]
    foreach name {core code0 code7 bare tied receive schematic devices coupling coupling_schematic} {
        set capacitance($name) [measure::capacitance $frequency [lindex [measure::column $table $name] 0]]
    }
    foreach name {core code0 code7 bare tied receive} {
        measure::figure c_${name}_ff [expr {$capacitance($name) * 1e15}]
    }
    measure::figure c_j_ff [expr {($capacitance(core) + $capacitance(receive) + $wiring) * 1e15}]

    # SUPPLIED AGAINST SCHEMATIC
    # The supplied core less its plain capacitors must equal the schematic,
    # so that all that the extracted core adds at J is its drawn wiring.
    measure::figure c_core_schematic_ff [expr {$capacitance(schematic) * 1e15}]
    measure::figure c_core_devices_ff [expr {$capacitance(devices) * 1e15}]
    measure::figure c_core_wiring_ff [expr {($capacitance(core) - $capacitance(devices)) * 1e15}]
    measure::figure c_core_unexplained_ff [expr {($capacitance(devices) - $capacitance(schematic)) * 1e15}]
    measure::figure c_j_t1_ff [expr {$capacitance(coupling) * 1e15}]
    measure::figure c_j_t1_schematic_ff [expr {$capacitance(coupling_schematic) * 1e15}]
}

if {[catch {main} message]} {
    puts stderr "jnode: $message"
    exit 1
}
