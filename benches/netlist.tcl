package require Tcl 8.6

namespace eval ::netlist {}

proc ::netlist::Fail {kind message} {
    throw [list NETLIST $kind] $message
}

# Lines of a SPICE file with continuations joined and comments dropped
proc ::netlist::lines {path} {
    if {![file isfile $path]} {
        Fail MISSING "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                Fail SYNTAX "$path: continuation before any line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Names of the subcircuits that a file defines
proc ::netlist::subcircuits {path} {
    set names {}
    foreach line [lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]} {
            if {[llength $fields] < 2} {
                Fail SYNTAX "$path: .subckt without a name"
            }
            lappend names [string tolower [lindex $fields 1]]
        }
    }
    return $names
}

# The subcircuits of files, with cell renamed to name and every subcircuit in
# skip left out. Include lines are dropped, so files must list every file
# that the cell needs. With bare set, the plain capacitors go too, which
# leaves an extracted cell's devices without its wiring.
proc ::netlist::renamed {files cell name skip {bare 0}} {
    set cell [string tolower $cell]
    set skip [string tolower $skip]
    set result {}
    set seen {}
    foreach path $files {
        set keep 1
        foreach line [lines $path] {
            set fields [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $fields 0]]
            if {$head eq ".include"} {
                continue
            }
            if {$head eq ".subckt"} {
                set subcircuit [string tolower [lindex $fields 1]]
                set keep [expr {$subcircuit ni $skip && $subcircuit ni $seen}]
                lappend seen $subcircuit
                if {$subcircuit eq $cell} {
                    set line [lreplace $fields 1 1 $name]
                }
            }
            if {$bare && [string index $head 0] eq "c"} {
                continue
            }
            if {$keep} {
                if {$head eq ".ends" && [string equal -nocase [lindex $fields 1] $cell]} {
                    set line ".ends $name"
                }
                lappend result [join $line]
            }
            if {$head eq ".ends"} {
                set keep 1
            }
        }
    }
    if {$cell ni $seen} {
        Fail CELL "no subcircuit $cell in [join $files {, }]"
    }
    join $result \n
}
