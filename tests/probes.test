package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases probes]

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Nodes of a subcircuit: its ports and every node of its element lines
proc nodes {path cell} {
    set inside 0
    set found [dict create]
    set text [string map {"\n+" " "} [read_text $path]]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set word [string tolower [lindex $fields 0]]
        if {$word eq ".subckt" && [string tolower [lindex $fields 1]] eq $cell} {
            set inside 1
            foreach port [lrange $fields 2 end] {
                if {[string first = $port] < 0} {
                    dict set found [string tolower $port] 1
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$word eq ".ends"} {
            break
        }
        switch -glob -- $word {
            x* {
                set last [lsearch -glob $fields *=*]
                set last [expr {$last < 0 ? [llength $fields] - 1 : $last - 1}]
                set nodes [lrange $fields 1 $last-1]
            }
            [rcl]* {
                set nodes [lrange $fields 1 2]
            }
            default {
                set nodes {}
            }
        }
        foreach node $nodes {
            dict set found [string tolower $node] 1
        }
    }
    if {![dict size $found]} {
        error "$path: no subcircuit $cell"
    }
    return $found
}

# Probes of the benches that name no node of the top level or of the core
proc missing {benches top core} {
    set levels [dict create xdut [nodes $top urbswt] xdut.xcore [nodes $core core]]
    set missing {}
    set count 0
    foreach bench $benches {
        foreach {- path} [regexp -all -inline {\m(xdut(?:\.[A-Za-z0-9_]+)+)} [read_text $bench]] {
            set parts [split $path .]
            set level [join [lrange $parts 0 end-1] .]
            set node [string tolower [lindex $parts end]]
            incr count
            if {![dict exists $levels $level] || ![dict exists [dict get $levels $level] $node]} {
                lappend missing $path
            }
        }
    }
    if {!$count} {
        error "no probes in [join $benches {, }]"
    }
    lsort -unique $missing
}

test probes-1.1 {a probe of a node that the netlist lacks is found, at either level} -body {
    missing [list [file join $cases bench.sp]] [file join $cases urbswt.sp] [file join $cases core.spice]
} -result {xdut.lost xdut.xcore.gone}

test probes-1.2 {a missing netlist fails} -body {
    missing [list [file join $cases bench.sp]] [file join $cases urbswt.sp] [file join $cases none.spice]
} -returnCodes error -match glob -result {*none.spice: no such file}

test probes-1.3 {benches without probes fail} -body {
    missing [list [file join $cases core.spice]] [file join $cases urbswt.sp] [file join $cases core.spice]
} -returnCodes error -match glob -result {no probes in *}

test probes-2.1 {every probe of the benches names a node of the built whole core or of the top level} -body {
    set benches [glob -directory [file join $root benches] *.sp *.tcl]
    missing $benches [file join $root cells urbswt.sp] [file join $root build layout core.spice]
} -result {}

cleanupTests
