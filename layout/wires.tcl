package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] extract.tcl]

namespace eval ::wires {}

proc ::wires::Fail {kind message} {
    throw [list WIRES $kind] $message
}

# MAGIC

proc ::wires::run_resistance {gds cell folder nets} {
    set gds [file normalize $gds]
    if {![file readable $gds]} {
        Fail MISSING "$gds: no such file"
    }
    set rcfile [::extract::magicrc]
    set flat ${cell}_flat
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.ext magic.log] {
        file delete $old
    }
    set include [join [lmap net $nets {list extresist include $net}] \n]
    set script [string map [list @GDS@ [list $gds] @CELL@ [list $cell] @FLAT@ [list $flat] @INCLUDE@ $include] {
crashbackups stop
if {[catch {
    drc off
    gds read @GDS@
    load @CELL@
    select top cell
    expand
    flatten @FLAT@
    load @FLAT@
    select top cell
    port makeall
    extresist threshold 0
@INCLUDE@
    extract do local
    extract do resistance
    extract all
} problem]} {
    puts "Error: $problem"
} else {
    puts "SCRIPT FINISHED"
}
quit -noprompt
}]
    set channel [open [file join $folder magic.tcl] w]
    puts -nonewline $channel $script
    close $channel
    set here [pwd]
    cd $folder
    try {
        catch {exec magic -dnull -noconsole -rcfile $rcfile magic.tcl < /dev/null > magic.log 2>@1}
    } finally {
        cd $here
    }
    # Magic gives no network for a net without a port or a driving device,
    # and it has crashed on small layouts, so the count decides.
    set log [::extract::ReadFile [file join $folder magic.log]]
    if {[regexp -line {^Error: (.*)$} $log -> problem]} {
        Fail MAGIC "magic: $problem (see [file join $folder magic.log])"
    }
    if {![regexp -line {^SCRIPT FINISHED$} $log]
        || ![regexp -line {^Nets output: (\d+)} $log -> output] || $output != [llength $nets]} {
        Fail MAGIC "magic did not write the network of every listed net (see [file join $folder magic.log])"
    }
    file join $folder $flat.res.ext
}

# Resistors and terminals of Magic's .res.ext file. A device line gives its
# substrate, then its gate or top plate, then its terminals, quoted.
proc ::wires::read_resistance {path} {
    set resistors {}
    set devices {}
    set line_number 0
    foreach line [split [::extract::ReadFile $path] \n] {
        incr line_number
        set where "$path:$line_number"
        if {[catch {lrange $line 0 end} fields]} {
            Fail GARBLED "$where: unreadable line"
        }
        switch -- [lindex $fields 0] {
            resist {
                if {[llength $fields] != 4} {
                    Fail GARBLED "$where: resist needs two nodes and a value"
                }
                lappend resistors [list {*}[lrange $fields 1 2] [::extract::Number $where [lindex $fields 3]]]
            }
            device {
                set names [regexp -all -inline {"[^"]*"} $line]
                if {[llength $names] < 3} {
                    Fail GARBLED "$where: a device needs a substrate, a gate and a terminal"
                }
                lappend devices [list [lindex $fields 2] {*}[lmap name $names {string trim $name \"}]]
            }
            rnode - scale - "" {}
            default {
                Fail GARBLED "$where: unknown record [lindex $fields 0]"
            }
        }
    }
    if {![llength $resistors]} {
        Fail GARBLED "$path: no resistors"
    }
    dict create resistors $resistors devices $devices
}

proc ::wires::OnNet {node net} {
    expr {$node eq $net || [string match $net.* $node]}
}

# DC SOLVE
# Power in the network with the port at 0 V and each source drawing its
# weight in amperes out of its node

proc ::wires::solve_network {resistors port sources folder label} {
    set index [dict create $port n0]
    set lines [list "* $label" "vport n0 0 dc 0"]
    foreach resistor $resistors {
        lassign $resistor a b value
        foreach node [list $a $b] {
            if {![dict exists $index $node]} {
                dict set index $node n[dict size $index]
            }
        }
        lappend lines "r[llength $lines] [dict get $index $a] [dict get $index $b] $value"
    }
    set probes {}
    dict for {node weight} $sources {
        if {![dict exists $index $node]} {
            Fail NETWORK "$label: $node is not on the network"
        }
        lappend lines "i[llength $lines] [dict get $index $node] 0 dc $weight"
        lappend probes v([dict get $index $node])
    }
    set out [file normalize [file join $folder $label.out]]
    file delete $out
    lappend lines .control "set num_threads=1" op "print [join [lsort -unique $probes]] > $out" .endc .end
    set deck [file join $folder $label.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} log] || ![file exists $out]} {
        Fail NGSPICE "$label: ngspice did not solve the network (see $deck)"
    }
    set volts [dict create]
    foreach {- name value} [regexp -all -inline {v\((n\d+)\)\s*=\s*(\S+)} [::extract::ReadFile $out]] {
        dict set volts $name $value
    }
    set power 0.0
    dict for {node weight} $sources {
        set name [dict get $index $node]
        if {![dict exists $volts $name] || ![string is double -strict [dict get $volts $name]]} {
            Fail NGSPICE "$label: ngspice gave no voltage at $node"
        }
        set power [expr {$power - $weight * [dict get $volts $name]}]
    }
    return $power
}

# SERIES RESISTANCE
# Of each transistor on the net, keyed by Magic's name of its gate. Every
# finger of a device draws an equal share, since its channel is far above the
# wiring, and the net reduces to the one resistor that dissipates as much at
# that share. A net between two devices becomes two resistors from its label
# that add up to the resistance from one device to the other. Returns the
# arms and, for such a net, the link.

proc ::wires::net_resistance {network net folder} {
    set resistors {}
    foreach resistor [dict get $network resistors] {
        if {[OnNet [lindex $resistor 0] $net] && [OnNet [lindex $resistor 1] $net]} {
            lappend resistors $resistor
        }
    }
    set fingers [dict create]
    foreach device [dict get $network devices] {
        if {[::extract::DeviceKind [lindex $device 0]] ne "mos"} {
            continue
        }
        set gate [lindex $device 2]
        foreach terminal [lrange $device 3 end] {
            if {[OnNet $terminal $net]} {
                dict lappend fingers $gate $terminal
            }
        }
    }
    if {![llength $resistors] || ![dict size $fingers]} {
        Fail NETWORK "$net: Magic gave no network with transistors on it"
    }
    if {[dict size $fingers] > 2} {
        Fail NETWORK "$net: [dict size $fingers] transistors, and only one or two are handled"
    }
    set shares [dict create]
    set arms [dict create]
    dict for {gate terminals} $fingers {
        set sources [dict create]
        foreach terminal $terminals {
            set old [expr {[dict exists $sources $terminal] ? [dict get $sources $terminal] : 0.0}]
            dict set sources $terminal [expr {$old + 1.0 / [llength $terminals]}]
        }
        dict set shares $gate $sources
        dict set arms $gate [solve_network $resistors $net $sources $folder [::extract::legal_name ${net}_$gate]]
    }
    set link ""
    if {[dict size $fingers] == 2} {
        lassign [dict keys $shares] first second
        set sources [dict map {node weight} [dict get $shares $first] {expr {-$weight}}]
        dict for {node weight} [dict get $shares $second] {
            set old [expr {[dict exists $sources $node] ? [dict get $sources $node] : 0.0}]
            dict set sources $node [expr {$old + $weight}]
        }
        set link [solve_network $resistors $net $sources $folder [::extract::legal_name ${net}_link]]
        set scale [expr {$link / ([dict get $arms $first] + [dict get $arms $second])}]
        set arms [dict map {gate ohms} $arms {expr {$ohms * $scale}}]
    }
    list $arms $link
}

# SPLIT NETLIST
# A copy of the project's netlist in which each measured transistor's
# terminal sits behind its resistor. The netlist names a gate as
# layout/extract.tcl does, Magic's name made legal.

proc ::wires::split_netlist {text resistances {scale 1.0}} {
    set wanted [dict create]
    dict for {net arms} $resistances {
        dict for {gate ohms} $arms {
            dict set wanted $net [::extract::legal_name $gate] [expr {$ohms * $scale}]
        }
    }
    set used [dict create]
    set lines {}
    set wires {}
    foreach line [split [string trimright $text \n] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase xm* [lindex $fields 0]]} {
            set name [lindex $fields 0]
            set gate [lindex $fields 2]
            foreach index {1 3} {
                set net [lindex $fields $index]
                if {![dict exists $wanted $net $gate]} {
                    continue
                }
                if {[dict exists $used $net $gate]} {
                    Fail NETLIST "[dict get $used $net $gate] and $name share the gate $gate on $net"
                }
                dict set used $net $gate $name
                lset fields $index ${net}_$name
                lappend wires "rw[expr {[llength $wires] + 1}] $net ${net}_$name [::extract::Short [dict get $wanted $net $gate]]"
            }
            set line [join $fields]
        }
        if {[string match -nocase .ends* $line]} {
            lappend lines {*}$wires
        }
        lappend lines $line
    }
    dict for {net arms} $wanted {
        dict for {gate ohms} $arms {
            if {![dict exists $used $net $gate]} {
                Fail NETLIST "no transistor on $net has the gate $gate"
            }
        }
    }
    if {[lsearch -glob -nocase $lines .ends*] < 0} {
        Fail NETLIST "the netlist has no .ends line"
    }
    return "[join $lines \n]\n"
}

# COMMAND

proc ::wires::main {arguments} {
    set usage "usage: tclsh layout/wires.tcl \[-scale FACTOR\] GDS CELL NETLIST OUTPUT NET ..."
    set scale 1.0
    if {[lindex $arguments 0] eq "-scale"} {
        set arguments [lassign $arguments - scale]
        if {![string is double -strict $scale] || $scale <= 0} {
            Fail USAGE $usage
        }
    }
    if {[llength $arguments] < 5} {
        Fail USAGE $usage
    }
    set nets [lassign $arguments gds cell netlist output]
    set folder [file join [file rootname $output].magic resistance]
    set network [read_resistance [run_resistance $gds $cell $folder $nets]]
    set resistances [dict create]
    foreach net $nets {
        lassign [net_resistance $network $net $folder] arms link
        dict set resistances $net $arms
        dict for {gate ohms} $arms {
            puts [format "%s %s %.4f ohm" $net $gate $ohms]
        }
        if {$link ne ""} {
            puts [format "%s link %.4f ohm" $net $link]
        }
    }
    set text [split_netlist [::extract::ReadFile $netlist] $resistances $scale]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
    puts "wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::wires::main $argv} message]} {
        puts stderr "wires: $message"
        exit 1
    }
    exit 0
}
