package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::grounds {
    # mu0 / (2 pi) in henries a micrometre
    variable henries_per_um 2e-13
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc ::grounds::Fail {kind message} {
    throw [list GROUNDS $kind] $message
}

proc ::grounds::Number {where text} {
    variable number_pattern
    if {![regexp $number_pattern $text]} {
        Fail GARBLED "$where: bad number \"$text\""
    }
    scan $text %g
}

proc ::grounds::ReadFile {path} {
    if {![file isfile $path]} {
        Fail MISSING "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# PIN LIST

# The vss pins of core.vss_pins in order, each a dict with its name and its
# returns, each return a name and a path of {layer length width} segments
proc ::grounds::read_pins {path} {
    set pins {}
    set names {}
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set where "$path:$line_number"
        if {[catch {dict size $line}] || ![dict exists $line name] || ![dict exists $line returns]} {
            Fail GARBLED "$where: a pin needs a name and its returns"
        }
        set name [dict get $line name]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            Fail GARBLED "$where: bad pin name \"$name\""
        }
        if {$name in $names} {
            Fail GARBLED "$where: pin $name listed twice"
        }
        lappend names $name
        set returns {}
        foreach return [dict get $line returns] {
            if {[catch {dict size $return}] || ![dict exists $return name] || ![dict exists $return path]} {
                Fail GARBLED "$where: pin $name: a return needs a name and a path"
            }
            set path_segments {}
            foreach segment [dict get $return path] {
                if {[llength $segment] != 3} {
                    Fail GARBLED "$where: pin $name: segment \"$segment\" is not {layer length width}"
                }
                lassign $segment layer length width
                set length [Number $where $length]
                set width [Number $where $width]
                if {$length <= 0 || $width <= 0} {
                    Fail GARBLED "$where: pin $name: segment \"$segment\" is not positive"
                }
                lappend path_segments [list $layer $length $width]
            }
            if {![llength $path_segments]} {
                Fail GARBLED "$where: pin $name: return [dict get $return name] has no path"
            }
            lappend returns [dict create name [dict get $return name] path $path_segments]
        }
        if {![llength $returns]} {
            Fail GARBLED "$where: pin $name carries no return"
        }
        lappend pins [dict create name $name returns $returns]
    }
    if {![llength $pins]} {
        Fail GARBLED "$path: no pins"
    }
    return $pins
}

# METAL

# Each metal's bottom and thickness in um from the height lines of Magic's
# technology file, under the names that core.vss_pins uses
proc ::grounds::read_metals {path} {
    set metals [dict create]
    foreach line [split [ReadFile $path] \n] {
        if {[regexp {^\s*height\s+allm([1-5])\s+(\S+)\s+(\S+)\s*$} $line -> level bottom thickness]} {
            dict set metals metal$level [list [Number $path $bottom] [Number $path $thickness]]
        }
    }
    if {![dict size $metals]} {
        Fail GARBLED "$path: no metal heights"
    }
    return $metals
}

# A strap drawn on several joined metals (metal4+metal5) counts as one bar
# from the lowest metal's bottom to the highest metal's top.
proc ::grounds::thickness {metals layer} {
    set bottom {}
    set top {}
    foreach metal [split $layer +] {
        if {![dict exists $metals $metal]} {
            Fail LAYER "no height for layer \"$metal\""
        }
        lassign [dict get $metals $metal] low thick
        set high [expr {$low + $thick}]
        if {$bottom eq "" || $low < $bottom} {
            set bottom $low
        }
        if {$top eq "" || $high > $top} {
            set top $high
        }
    }
    expr {$top - $bottom}
}

# INDUCTANCE ESTIMATE

# Partial self-inductance in henries of a straight bar, length, width and
# thickness in um: L = mu0 l / (2 pi) (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l))
# (Greenhouse, Design of Planar Rectangular Microelectronic Inductors, the
# self-inductance of a straight conductor of rectangular section).
proc ::grounds::strap_inductance {length width thickness} {
    variable henries_per_um
    if {$length <= 0 || $width <= 0 || $thickness <= 0} {
        Fail GARBLED "strap $length by $width by $thickness um is not positive"
    }
    set section [expr {$width + $thickness}]
    expr {$henries_per_um * $length * (log(2.0 * $length / $section) + 0.5 + $section / (3.0 * $length))}
}

# A return's segments in series. Segments at right angles share no flux, and
# the mutual inductance of segments in line is left out.
proc ::grounds::path_inductance {metals path} {
    set total 0.0
    foreach segment $path {
        lassign $segment layer length width
        set total [expr {$total + [strap_inductance $length $width [thickness $metals $layer]]}]
    }
    return $total
}

# The pin's estimate is its longest return's inductance, since one inductor
# at the pin stands for every return that it carries.
proc ::grounds::pin_estimate {metals pin} {
    set worst {}
    foreach return [dict get $pin returns] {
        set henries [path_inductance $metals [dict get $return path]]
        if {$worst eq "" || $henries > [dict get $worst henries]} {
            set worst [dict create return [dict get $return name] henries $henries]
        }
    }
    return $worst
}

# PORTS

proc ::grounds::subckt_ports {path cell} {
    foreach line [netlist::lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt]
            && [string equal -nocase [lindex $fields 1] $cell]} {
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend ports [string tolower $field]
            }
            return $ports
        }
    }
    Fail CELL "$path: no subcircuit $cell"
}

# The device and capacitor lines of cell in a netlist, sorted
proc ::grounds::devices {path cell} {
    set inside 0
    set found 0
    set lines {}
    foreach line [netlist::lines $path] {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] $cell]
            incr found $inside
        } elseif {$head eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $head 0] in {x c}} {
            lappend lines [join $fields]
        }
    }
    if {!$found} {
        Fail CELL "$path: no subcircuit $cell"
    }
    lsort $lines
}

# The pinned core must be the configured core with its vss wiring kept apart:
# the same devices and the same wiring capacitors, line for line.
proc ::grounds::check_same {configured pinned cell} {
    set configured_lines [devices $configured $cell]
    set pinned_lines [devices $pinned $cell]
    if {$configured_lines ne $pinned_lines} {
        set only_configured {}
        foreach line $configured_lines {
            if {$line ni $pinned_lines} {
                lappend only_configured $line
            }
        }
        set only_pinned {}
        foreach line $pinned_lines {
            if {$line ni $configured_lines} {
                lappend only_pinned $line
            }
        }
        Fail STALE "the pinned core $pinned is not the configured core $configured:\
            [llength $only_configured] device or capacitor lines only in the configured one,\
            [llength $only_pinned] only in the pinned one"
    }
    llength $configured_lines
}

# Each pin with the core port that it reaches. The pinned netlist keeps the
# schematic's ports, the first pin under the name vss, and then one port for
# each other pin.
proc ::grounds::pin_ports {pins schematic pinned} {
    set count [llength $schematic]
    if {[lrange $pinned 0 [expr {$count - 1}]] ne $schematic} {
        Fail PORTS "the pinned core's ports do not begin with the schematic's"
    }
    if {"vss" ni $schematic} {
        Fail PORTS "the schematic has no vss port"
    }
    set extra [lrange $pinned $count end]
    set others [lmap pin [lrange $pins 1 end] {string tolower [dict get $pin name]}]
    if {[lsort $extra] ne [lsort $others]} {
        Fail PORTS "the pinned core's extra ports ([join $extra {, }]) are not the pin list's\
            ([join $others {, }]) after its first pin"
    }
    set mapping [list [dict get [lindex $pins 0] name] vss]
    foreach pin [lrange $pins 1 end] {
        lappend mapping [dict get $pin name] [string tolower [dict get $pin name]]
    }
    return $mapping
}

# TOP LEVEL

# The switch's top level as urbswt_ground, with the core's vss pins apart and
# each pin reaching vss through its chain of {kind value comment} elements in
# chains. A pin without a chain, or with every element zero, is tied to vss.
proc ::grounds::top_level {urbswt schematic pinned mapping chains} {
    set skip [lsearch -all -inline -not -exact [netlist::subcircuits $urbswt] urbswt]
    set lines [split [netlist::renamed [list $urbswt] urbswt urbswt_ground $skip] \n]
    set cores [lsearch -all -regexp $lines {(?i)^x\S*(\s+\S+)+\s+core(\s|$)}]
    if {[llength $cores] != 1} {
        Fail TOP "$urbswt: [llength $cores] instances of core, need one"
    }
    set index [lindex $cores 0]
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    set at [lsearch -exact -nocase $fields core]
    set nodes [lrange $fields 1 [expr {$at - 1}]]
    if {[llength $nodes] != [llength $schematic]} {
        Fail TOP "$urbswt: core has [llength $nodes] nodes against the schematic's [llength $schematic] ports"
    }
    set vss [lsearch -exact $schematic vss]
    if {[lindex $nodes $vss] ne "vss"} {
        Fail TOP "$urbswt: core's vss port is on [lindex $nodes $vss]"
    }

    set elements {}
    set pin_nodes [dict create]
    dict for {pin port} $mapping {
        set node vss
        set chain {}
        if {[dict exists $chains $pin]} {
            set chain [lmap element [dict get $chains $pin] {
                if {[lindex $element 1] == 0} continue
                set element
            }]
        }
        if {[llength $chain]} {
            set node pin_$pin
            set from $node
            set number 0
            foreach element $chain {
                lassign $element kind value comment
                incr number
                set to [expr {$number == [llength $chain] ? "vss" : "${node}_$number"}]
                if {$comment ne ""} {
                    lappend elements "* $comment"
                }
                lappend elements [format "%s%s_%d %s %s %.6g" $kind $pin $number $from $to $value]
                set from $to
            }
        }
        dict set pin_nodes $port $node
    }
    set nodes [lreplace $nodes $vss $vss [dict get $pin_nodes vss]]
    foreach port [lrange $pinned [llength $schematic] end] {
        lappend nodes [dict get $pin_nodes $port]
    }
    lset lines $index [join [concat [lindex $fields 0] $nodes [lrange $fields $at end]]]

    set ends [lsearch -regexp $lines {(?i)^\.ends\s+urbswt_ground}]
    set grounds [list "* PIN GROUNDS"]
    lappend grounds {*}$elements
    join [linsert $lines $ends {*}$grounds] \n
}

# SEARCH

# The largest value that keeps figure at or above floor, to within step, by
# bisection. known holds {value figure} pairs already measured; the search
# starts between the largest value below which every known one passes and the
# next known value, and doubles past the largest known value at most
# doublings times while it still passes. measure is a command prefix that
# gives the figure at a value. The result holds the value, the failing value
# above it and every measured {value figure} pair.
proc ::grounds::largest {measure floor known step {doublings 4}} {
    if {$step <= 0} {
        Fail GARBLED "step $step is not positive"
    }
    set known [lsort -real -index 0 $known]
    if {![llength $known]} {
        Fail GARBLED "no known values"
    }
    lassign [lindex $known 0] low figure
    if {$figure < $floor} {
        Fail FLOOR "below $floor already at $low"
    }
    set high {}
    foreach pair [lrange $known 1 end] {
        lassign $pair value figure
        if {$figure < $floor} {
            set high $value
            break
        }
        set low $value
    }
    set measured {}
    set count 0
    while {$high eq ""} {
        if {[incr count] > $doublings} {
            Fail CEILING "still at $floor or above at $low"
        }
        set value [expr {$low > 0 ? 2.0 * $low : $step}]
        set figure [{*}$measure $value]
        lappend measured [list $value $figure]
        if {$figure < $floor} {
            set high $value
        } else {
            set low $value
        }
    }
    while {$high - $low > $step} {
        set value [expr {($low + $high) / 2.0}]
        set figure [{*}$measure $value]
        lappend measured [list $value $figure]
        if {$figure >= $floor} {
            set low $value
        } else {
            set high $value
        }
    }
    dict create value $low failing $high measured $measured
}
