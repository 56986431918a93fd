package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases hierarchy]

# Keep scratch files out of the work tree, and out of tcltest's own folder,
# which would report them as left behind.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] hierarchy-test-[pid]]
file mkdir [file join $scratch tcltest]
configure -tmpdir [file join $scratch tcltest]

# NETLIST
# Magic's ext2spice with hierarchy off flattens a hierarchical extraction and
# names each node by its path, so the substrate of a subcell that reaches no
# tap in it or above it comes out as PATH/VSUBS. A device with a terminal
# there has a floating body or substrate.

proc substrate_of_subcell {node} {
    regexp -nocase {^.+/vsubs$} $node
}

# The element lines, each with continuation lines joined, as lists of
# fields without the trailing comment, and whether Magic marked it FLOATING
proc elements {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set result {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        set marked [regexp {\*\*FLOATING} $line]
        regsub {\s*[;$]?\s*\*\*.*$} $line {} line
        if {[catch {lrange $line 0 end} fields]} {
            error "unreadable line: $line"
        }
        lappend result [list $fields $marked]
    }
    return $result
}

# A device's name, model and terminals. A kit device is a subcircuit whose
# model is the last field before its parameters. Magic's own capacitors,
# resistors and diodes have two terminals.
proc device {fields} {
    set name [lindex $fields 0]
    switch -- [string toupper [string index $name 0]] {
        X - M {
            set model_index [llength $fields]
            for {set k 1} {$k < [llength $fields]} {incr k} {
                if {[string first = [lindex $fields $k]] >= 0} {
                    set model_index $k
                    break
                }
            }
            incr model_index -1
            set model [lindex $fields $model_index]
            set terminals [lrange $fields 1 [expr {$model_index - 1}]]
            set needed [expr {[regexp {fet} $model] ? 4 : 2}]
        }
        C - R - D {
            set model [string toupper [string index $name 0]]
            set terminals [lrange $fields 1 2]
            set needed 2
        }
        default {
            error "$name: not a device line"
        }
    }
    if {[llength $terminals] < $needed} {
        error "$name: [llength $terminals] terminals, $model needs $needed"
    }
    list $name $model $terminals
}

# Every device terminal on a floating substrate node, as name, terminal
# number (from 1) and node, and every device line that Magic marked FLOATING.
# Magic 8.3.629 also marks the node capacitors of nets that reach devices,
# such as the control lines and the island nets, so a capacitor is judged
# by its nodes alone.
proc floating_terminals {text} {
    set found {}
    set count 0
    foreach element [elements $text] {
        lassign $element fields marked
        lassign [device $fields] name model terminals
        incr count
        set k 0
        foreach node $terminals {
            incr k
            if {[substrate_of_subcell $node]} {
                lappend found [list $name $k $node]
            }
        }
        if {$marked && $model ne "C"} {
            lappend found [list $name marked FLOATING]
        }
    }
    if {$count == 0} {
        error "no devices in the netlist"
    }
    return $found
}

# The number of devices of each kit model
proc kit_devices {text} {
    set counts {}
    foreach element [elements $text] {
        lassign [device [lindex $element 0]] name model
        if {[string match sky130_* $model]} {
            dict incr counts $model
        }
    }
    return $counts
}

proc read_netlist {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case {name} {
    read_netlist [file join $::cases $name]
}

# The known case with its text replaced
proc variant {name map} {
    string map $map [case $name]
}

# MAGIC
# The core's hierarchical extraction, as an integrator runs it, without
# coupling capacitance, which takes a minute and changes no body. Magic
# exits 0 after an error in its script, so the script prints its own
# errors and a last line that says it finished.

proc magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $path]} {
        error "$path: no such file"
    }
    return $path
}

proc extract_hierarchy {gds cell folder} {
    set gds [file normalize $gds]
    if {![file readable $gds]} {
        error "$gds: no such file"
    }
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.ext *.spice magic.log] {
        file delete $old
    }
    set netlist ${cell}_hierarchy.spice
    set script [string map [list @GDS@ [list $gds] @CELL@ [list $cell] @NETLIST@ [list $netlist]] {
crashbackups stop
drc off
if {[catch {
    gds read @GDS@
    if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
        error "the layout holds no cell @CELL@"
    }
    load @CELL@
    extract no coupling
    extract all
    ext2spice hierarchy off
    ext2spice -o @NETLIST@
} problem]} {
    puts "Error: $problem"
} else {
    puts "HIERARCHY FINISHED"
}
quit -noprompt
}]
    set channel [open [file join $folder magic.tcl] w]
    puts $channel $script
    close $channel
    set rcfile [magicrc]
    set here [pwd]
    cd $folder
    try {
        catch {exec magic -dnull -noconsole -rcfile $rcfile magic.tcl < /dev/null > magic.log 2>@1}
    } finally {
        cd $here
    }
    set log [read_netlist [file join $folder magic.log]]
    if {[regexp -line {^Error: (.*)$} $log -> problem]} {
        error "magic: $problem"
    }
    if {![regexp -line {^HIERARCHY FINISHED$} $log]} {
        error "magic did not finish (see [file join $folder magic.log])"
    }
    read_netlist [file join $folder $netlist]
}

# PARSER

test hierarchy-1.1 {the floating body is found and the tied one is not} -body {
    floating_terminals [case core_hierarchy.spice]
} -result {{X0 4 xtx/txcore_shunt_0/sky130_fd_pr__nfet_01v8_ZS82A2_0/VSUBS}}

test hierarchy-1.2 {with the body tied to its island nothing is found} -body {
    floating_terminals [variant core_hierarchy.spice \
        {xtx/txcore_shunt_0/sky130_fd_pr__nfet_01v8_ZS82A2_0/VSUBS ph1}]
} -result {}

test hierarchy-1.3 {a body on a continuation line is read there} -body {
    floating_terminals [variant core_hierarchy.spice \
        {xtx/txcore_shunt_0/sky130_fd_pr__nfet_01v8_ZS82A2_0/VSUBS ph1 "+ ph2" "+ x1/VSUBS"}]
} -result {{X1 4 x1/VSUBS}}

test hierarchy-1.4 {a resistor's body and a capacitor on a subcell's substrate are found} -body {
    floating_terminals [variant core_hierarchy.spice \
        {xtx/txcore_shunt_0/sky130_fd_pr__nfet_01v8_ZS82A2_0/VSUBS ph1
         "j vss sky130" "j x2/sky130_fd_pr__res_high_po_0p35_0/VSUBS sky130"
         "ph2 vss 24" "ph2 x3/vsubs 24"}]
} -result {{X2 3 x2/sky130_fd_pr__res_high_po_0p35_0/VSUBS} {C0 2 x3/vsubs}}

test hierarchy-1.5 {a device line marked FLOATING is found, a capacitor's mark is not} -body {
    floating_terminals [variant core_hierarchy.spice \
        {xtx/txcore_shunt_0/sky130_fd_pr__nfet_01v8_ZS82A2_0/VSUBS ph1
         "l=120.03" "l=120.03 **FLOATING"}]
} -result {{X2 marked FLOATING}}

test hierarchy-1.6 {the core's own substrate is not a subcell's} -body {
    floating_terminals [variant core_hierarchy.spice \
        {xtx/txcore_shunt_0/sky130_fd_pr__nfet_01v8_ZS82A2_0/VSUBS VSUBS}]
} -result {}

test hierarchy-1.7 {kit devices are counted by model} -body {
    kit_devices [case core_hierarchy.spice]
} -result {sky130_fd_pr__nfet_01v8 2 sky130_fd_pr__res_high_po_0p35 1 sky130_fd_pr__cap_mim_m3_1 1}

test hierarchy-1.8 {a transistor with three terminals fails} -body {
    floating_terminals [variant core_hierarchy.spice {"+ ph2 " "+ "}]
} -returnCodes error -result {X1: 3 terminals, sky130_fd_pr__nfet_01v8 needs 4}

test hierarchy-1.9 {a netlist without devices fails} -body {
    floating_terminals "* SPICE3 file created from core.ext - technology: sky130A\n\n.end\n"
} -returnCodes error -result {no devices in the netlist}

test hierarchy-1.10 {a missing netlist fails} -body {
    read_netlist [file join $cases missing.spice]
} -returnCodes error -match glob -result {*missing.spice: no such file}

test hierarchy-1.11 {an unreadable line fails} -body {
    floating_terminals [variant core_hierarchy.spice {"X3 j" "X3 \{j"}]
} -returnCodes error -match glob -result {unreadable line: X3 \{j*}

# MAGIC

test hierarchy-2.1 {a missing layout fails} -body {
    extract_hierarchy [file join $scratch missing.gds] core [file join $scratch missing]
} -returnCodes error -match glob -result {*missing.gds: no such file}

test hierarchy-2.2 {a layout that Magic cannot read fails} -setup {
    set gds [file join $scratch garbled.gds]
    set channel [open $gds w]
    puts $channel "not a stream file"
    close $channel
} -body {
    extract_hierarchy $gds core [file join $scratch garbled]
} -returnCodes error -match glob -result {magic*}

# The built core: every kit device of each kind, and how many lie on a
# floating substrate node, with the first few
set core_gds [file join $root build layout core.gds]
set core_folder [file join $root build hierarchy]

test hierarchy-3.1 {the built core extracts hierarchically with every body tied} -setup {
    set netlist [extract_hierarchy $core_gds core $core_folder]
    set counts [kit_devices $netlist]
    puts "hierarchy: [join [lmap {model count} $counts {list $count $model}] {, }]"
} -body {
    set found [floating_terminals $netlist]
    list [lsort [dict keys $counts]] [llength $found] [lrange $found 0 4]
} -result {{sky130_fd_pr__cap_mim_m3_1 sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__res_high_po_0p35} 0 {}}

cleanupTests
file delete -force $scratch
