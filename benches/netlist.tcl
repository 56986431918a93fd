package require Tcl 8.6

namespace eval ::netlist {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

proc ::netlist::Fail {kind message} {
    throw [list NETLIST $kind] $message
}

# A SPICE number with an optional scale suffix. Letters after the scale, or
# letters that name no scale, are units and change nothing.
proc ::netlist::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        Fail NUMBER "\"$text\" is not a SPICE number"
    }
    set suffix [string tolower $suffix]
    foreach {name factor} $scales {
        if {[string match $name* $suffix]} {
            return [expr {[scan $number %g] * $factor}]
        }
    }
    scan $number %g
}

# Lines of a SPICE file with continuations joined and comments dropped
proc ::netlist::Lines {path} {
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

# Sum of the plain capacitors on node inside subcircuit cell. A capacitor
# from the node to itself is an error, since it would count twice.
proc ::netlist::node_capacitance {path cell node} {
    set inside 0
    set found 0
    set total 0.0
    foreach line [Lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] $cell]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $head 0] ne "c"} {
            continue
        }
        if {[llength $fields] < 4} {
            Fail SYNTAX "$path: capacitor \"$line\" has no value"
        }
        lassign $fields name plus minus text
        set plus [string tolower $plus]
        set minus [string tolower $minus]
        set node [string tolower $node]
        if {$plus ne $node && $minus ne $node} {
            continue
        }
        if {$plus eq $minus} {
            Fail SYNTAX "$path: capacitor $name joins $node to itself"
        }
        set total [expr {$total + [value [string trimleft $text =]]}]
    }
    if {!$found} {
        Fail CELL "$path: no subcircuit $cell"
    }
    return $total
}

# Names of the subcircuits that a file defines
proc ::netlist::subcircuits {path} {
    set names {}
    foreach line [Lines $path] {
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
# that the cell needs.
proc ::netlist::renamed {files cell name skip} {
    set cell [string tolower $cell]
    set skip [string tolower $skip]
    set result {}
    set seen {}
    foreach path $files {
        set keep 1
        foreach line [Lines $path] {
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
