package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] network.tcl]

namespace eval ::extract {
    namespace export read_ext read_technology read_netlist read_ports net_names \
        rewrite run_magic

    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    variable suffixes {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    variable mos_pattern {^sky130_fd_pr__[np]fet_}

    # Magic writes the .ext length scale so that lscale times 1e-8 is its grid
    # step in the extract style's length unit, which the kit's default style
    # sets to microns. The manual's centimicrons do not hold for this
    # technology, so run_magic checks the step against cif scale out.
    variable length_unit 1e-8

    # A well plate larger than the capacitor that holds it by more than this
    # share means that the rule below no longer matches Magic's extraction.
    variable plate_tolerance 1e-6

    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# HELPERS

proc ::extract::Fail {kind message} {
    throw [list EXTRACT $kind] $message
}

proc ::extract::ReadFile {path} {
    if {![file isfile $path] || ![file readable $path]} {
        Fail MISSING "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Convert with scan, because expr reads a leading zero as an octal integer.
proc ::extract::Number {where text} {
    variable number_pattern
    if {![regexp "$number_pattern\$" $text]} {
        Fail NUMBER "$where: \"$text\" is not a number"
    }
    scan $text %g
}

# A SPICE value, with its scale suffix
proc ::extract::SpiceNumber {where text} {
    variable number_pattern
    variable suffixes
    set lower [string tolower $text]
    if {![regexp $number_pattern $lower mantissa]} {
        Fail NUMBER "$where: \"$text\" is not a number"
    }
    set rest [string range $lower [string length $mantissa] end]
    set value [scan $mantissa %g]
    if {$rest eq ""} {
        return $value
    }
    foreach {suffix scale} $suffixes {
        if {[string match $suffix* $rest] && [regexp {^[a-z]*$} $rest]} {
            return [expr {$value * $scale}]
        }
    }
    Fail NUMBER "$where: \"$text\" is not a number"
}

proc ::extract::Short {value} {
    format %.6g $value
}

# Lines of a SPICE file with their continuations joined, each with its line number
proc ::extract::SpiceLines {path} {
    set lines {}
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                Fail GARBLED "$path:$line_number: continuation without a line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $line_number $line]
    }
    return $lines
}

# MAGIC'S .EXT FILE

proc ::extract::read_ext {path} {
    variable length_unit
    set unit {}
    set classes {}
    set nodes [dict create]
    set substrate {}
    set equivalents {}
    set capacitors {}
    set joined {}
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
        incr line_number
        set where "$path:$line_number"
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {lrange $line 0 end} fields]} {
            Fail GARBLED "$where: unreadable line"
        }
        set keyword [lindex $fields 0]
        switch -- $keyword {
            scale {
                if {[llength $fields] != 4} {
                    Fail GARBLED "$where: scale needs three values"
                }
                set unit [expr {[Number $where [lindex $fields 3]] * $length_unit}]
            }
            resistclasses {
                set classes [lrange $fields 1 end]
                foreach value $classes {
                    Number $where $value
                }
            }
            node - substrate {
                if {![llength $classes]} {
                    Fail GARBLED "$where: $keyword before resistclasses"
                }
                if {[llength $fields] != 7 + 2 * [llength $classes]} {
                    Fail GARBLED "$where: $keyword needs 6 fields and an area and a perimeter for each of [llength $classes] resistance classes"
                }
                set name [lindex $fields 1]
                set capacitance [Number $where [lindex $fields 3]]
                set areas {}
                set perimeters {}
                foreach {area perimeter} [lrange $fields 7 end] {
                    lappend areas [Number $where $area]
                    lappend perimeters [Number $where $perimeter]
                }
                # Magic gives each piece of a net its own record, and ext2spice
                # joins pieces that carry the same label.
                if {[dict exists $nodes $name]} {
                    set old [dict get $nodes $name]
                    set capacitance [expr {$capacitance + [dict get $old capacitance]}]
                    set areas [lmap a $areas b [dict get $old areas] {expr {$a + $b}}]
                    set perimeters [lmap a $perimeters b [dict get $old perimeters] {expr {$a + $b}}]
                    lappend joined $name
                }
                dict set nodes $name [dict create \
                    capacitance $capacitance areas $areas perimeters $perimeters]
                if {$keyword eq "substrate"} {
                    set substrate $name
                }
            }
            equiv {
                if {[llength $fields] != 3} {
                    Fail GARBLED "$where: equiv needs two names"
                }
                lappend equivalents [lrange $fields 1 2]
            }
            cap {
                if {[llength $fields] != 4} {
                    Fail GARBLED "$where: cap needs two names and a value"
                }
                lappend capacitors [list {*}[lrange $fields 1 2] [Number $where [lindex $fields 3]] $where]
            }
            use - merge {
                Fail NOT_FLAT "$where: the extraction is hierarchical, and a flat one is needed"
            }
        }
    }
    if {$unit eq ""} {
        Fail GARBLED "$path: no scale line"
    }
    if {![dict size $nodes]} {
        Fail GARBLED "$path: no node records"
    }

    # ALIASES
    # Magic names each node once with node or substrate and gives its other
    # labels in equiv lines, so every name leads to exactly one record.
    set parent [dict create]
    foreach name [dict keys $nodes] {
        dict set parent $name $name
    }
    foreach pair $equivalents {
        foreach name $pair {
            if {![dict exists $parent $name]} {
                dict set parent $name $name
            }
        }
        set first [Root $parent [lindex $pair 0]]
        set second [Root $parent [lindex $pair 1]]
        if {$first eq $second} {
            continue
        }
        if {[dict exists $nodes $first] && [dict exists $nodes $second]} {
            Fail GARBLED "$path: equiv joins the node records $first and $second"
        }
        if {[dict exists $nodes $second]} {
            dict set parent $first $second
        } else {
            dict set parent $second $first
        }
    }
    set record_of [dict create]
    set aliases [dict create]
    foreach name [dict keys $parent] {
        set record [Root $parent $name]
        if {![dict exists $nodes $record]} {
            Fail GARBLED "$path: the name $name leads to no node record"
        }
        dict set record_of $name $record
        dict lappend aliases $record $name
    }

    set resolved {}
    foreach capacitor $capacitors {
        lassign $capacitor first second value where
        foreach name [list $first $second] {
            if {![dict exists $record_of $name]} {
                Fail GARBLED "$where: cap names $name, which no node record defines"
            }
        }
        lappend resolved [list [dict get $record_of $first] [dict get $record_of $second] $value]
    }
    dict create path $path unit $unit classes $classes nodes $nodes substrate $substrate \
        record_of $record_of aliases $aliases capacitors $resolved joined [lsort -unique $joined]
}

proc ::extract::Root {parent name} {
    while {[dict get $parent $name] ne $name} {
        set name [dict get $parent $name]
    }
    return $name
}

# Area in um2 and perimeter in um of one resistance class of a node record
proc ::extract::class_area {ext record class} {
    set unit [dict get $ext unit]
    expr {[lindex [dict get $ext nodes $record areas] $class] * $unit * $unit}
}

proc ::extract::class_perimeter {ext record class} {
    expr {[lindex [dict get $ext nodes $record perimeters] $class] * [dict get $ext unit]}
}

# THE KIT'S TECHNOLOGY FILE

# Resistance classes and well plates of the default variant of the first
# extract style, the one that Magic loads from the kit's magicrc
proc ::extract::read_technology {path} {
    set section 0
    set styles 0
    set active 1
    set classes {}
    set plates [dict create]
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {![llength $fields]} {
            continue
        }
        if {!$section} {
            set section [expr {$fields eq "extract"}]
            continue
        }
        switch -- [lindex $fields 0] {
            end {
                break
            }
            style {
                if {[incr styles] > 1} {
                    break
                }
                set active 1
            }
            variants {
                set names [split [join [lrange $fields 1 end] ""] ,]
                set active [expr {$names eq "*" || "()" in $names}]
            }
            resist {
                if {$active && [llength $fields] >= 3 && [lindex $fields 2] ne "None"} {
                    lappend classes [lrange $fields 1 2]
                }
            }
            defaultareacap {
                if {$active && [lrange $fields 1 2] eq {dnwell dwell} && [llength $fields] == 4} {
                    dict set plates dnwell [Number "$path:$line_number" [lindex $fields 3]]
                }
            }
            defaultoverlap {
                if {$active && [lrange $fields 1 4] eq {pwell well dnwell dwell} && [llength $fields] == 6} {
                    dict set plates pwell [Number "$path:$line_number" [lindex $fields 5]]
                }
            }
        }
    }
    if {!$section} {
        Fail TECHNOLOGY "$path: no extract section"
    }
    set found [dict create]
    foreach {key layer plane} {pwell pwell well dnwell dnwell dwell} {
        set index -1
        for {set i 0} {$i < [llength $classes]} {incr i} {
            lassign [lindex $classes $i] types
            if {[regexp {^\(?([^()/]+)\)?/(\w+)$} $types -> names on] && $on eq $plane
                && $layer in [split $names ,]} {
                set index $i
                break
            }
        }
        if {$index < 0} {
            Fail TECHNOLOGY "$path: no resistance class for $layer on plane $plane"
        }
        if {![dict exists $plates $key]} {
            Fail TECHNOLOGY "$path: no $key plate capacitance"
        }
        dict set found ${key}_class $index
        dict set found ${key}_sheet [lindex $classes $index 1]
        dict set found ${key}_plate [dict get $plates $key]
    }
    dict set found classes [llength $classes]
    return $found
}

# The technology must be the one that wrote the extraction.
proc ::extract::CheckTechnology {ext technology} {
    set path [dict get $ext path]
    if {[llength [dict get $ext classes]] != [dict get $technology classes]} {
        Fail TECHNOLOGY "$path: [llength [dict get $ext classes]] resistance classes against [dict get $technology classes] in the technology file"
    }
    foreach key {pwell dnwell} {
        set sheet [lindex [dict get $ext classes] [dict get $technology ${key}_class]]
        if {$sheet != [dict get $technology ${key}_sheet]} {
            Fail TECHNOLOGY "$path: the $key class has $sheet mohm a square against [dict get $technology ${key}_sheet] in the technology file"
        }
    }
}

# Islands have p-well area and are not the substrate. Wells have deep n-well area.
proc ::extract::is_island {ext technology record} {
    expr {$record ne [dict get $ext substrate]
          && [lindex [dict get $ext nodes $record areas] [dict get $technology pwell_class]] > 0}
}

proc ::extract::is_well {ext technology record} {
    expr {[lindex [dict get $ext nodes $record areas] [dict get $technology dnwell_class]] > 0}
}

# MAGIC'S NETLIST

# Resistor lines are read only where they are expected, in Magic's netlist
# with its wiring networks.
proc ::extract::read_netlist {path {with_resistors 0}} {
    set devices {}
    set capacitors {}
    set resistors {}
    foreach entry [SpiceLines $path] {
        lassign $entry line_number line
        set where "$path:$line_number"
        set line [string trim [lindex [split $line \$] 0]]
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index $line 0]]
        switch -- $kind {
            . {
                continue
            }
            x {
                set first [lsearch -glob $fields *=*]
                if {$first < 0} {
                    set first [llength $fields]
                }
                if {$first < 4} {
                    Fail GARBLED "$where: a device needs two nodes and a model"
                }
                set parameters [dict create]
                foreach field [lrange $fields $first end] {
                    if {![regexp {^([^=]+)=(.+)$} $field -> key value]} {
                        Fail GARBLED "$where: \"$field\" is not a parameter"
                    }
                    dict set parameters [string tolower $key] $value
                }
                lappend devices [dict create where $where \
                    nodes [lrange $fields 1 $first-2] \
                    model [lindex $fields $first-1] \
                    parameters $parameters]
            }
            c {
                if {[llength $fields] != 4} {
                    Fail GARBLED "$where: a capacitor needs two nodes and a value"
                }
                lappend capacitors [list {*}[lrange $fields 1 2] [SpiceNumber $where [lindex $fields 3]] $where]
            }
            r {
                if {!$with_resistors} {
                    Fail GARBLED "$where: Magic wrote an element that the extraction does not handle: $line"
                }
                if {[llength $fields] != 4} {
                    Fail GARBLED "$where: a resistor needs two nodes and a value"
                }
                lappend resistors [list {*}[lrange $fields 1 2] [SpiceNumber $where [lindex $fields 3]]]
            }
            default {
                Fail GARBLED "$where: Magic wrote an element that the extraction does not handle: $line"
            }
        }
    }
    if {![llength $devices] && ![llength $capacitors]} {
        Fail GARBLED "$path: no devices and no capacitors"
    }
    dict create path $path devices $devices capacitors $capacitors resistors $resistors
}

# THE SCHEMATIC'S PORTS

proc ::extract::read_ports {path cell} {
    foreach entry [SpiceLines $path] {
        lassign $entry line_number line
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields 0]] eq ".subckt"
            && [string tolower [lindex $fields 1]] eq [string tolower $cell]} {
            set ports {}
            foreach field [lrange $fields 2 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend ports $field
            }
            if {![llength $ports]} {
                Fail PORTS "$path:$line_number: .subckt $cell has no ports"
            }
            return $ports
        }
    }
    Fail PORTS "$path: no .subckt $cell"
}

# NET NAMES

proc ::extract::IsGenerated {name} {
    string match *# $name
}

# Magic's flatten writes a label of a subcell as x1/n or x1.n, and x1/x2.n one
# level deeper.
proc ::extract::Depth {name} {
    llength [split $name /.]
}

proc ::extract::legal_name {name} {
    regsub -all {[^A-Za-z0-9_]+} $name _ word
    set word [string trim $word _]
    if {$word eq ""} {
        set word net
    }
    return $word
}

# Final name of each record: a port's spelling in the schematic, else a label
# of the top cell, else the shallowest label of a subcell as x1_n, else Magic's
# generated name made legal. Names stay unique without regard to case, as in
# ngspice, which also reserves 0 and gnd for ground.
proc ::extract::net_names {ext ports} {
    set port_of [dict create]
    foreach port $ports {
        dict set port_of [string tolower $port] $port
    }
    set chosen [dict create]
    set missing $ports
    set notes {}
    foreach record [lsort [dict keys [dict get $ext nodes]]] {
        set names [lsort -dictionary [dict get $ext aliases $record]]
        set top {}
        set labels {}
        foreach name $names {
            if {[IsGenerated $name]} {
                continue
            }
            if {[Depth $name] == 1} {
                lappend top $name
            } else {
                lappend labels $name
            }
        }
        set found {}
        foreach name $top {
            if {[dict exists $port_of [string tolower $name]]} {
                lappend found [dict get $port_of [string tolower $name]]
            }
        }
        set found [lsort -unique $found]
        if {[llength $found] > 1} {
            Fail PORTS "[dict get $ext path]: the ports [join $found { and }] are one net"
        }
        if {[llength $found]} {
            set port [lindex [lmap port $ports {expr {$port in $found ? $port : [continue]}}] 0]
            dict set chosen $record [list 0 $port]
            set missing [lsearch -all -inline -not -exact $missing $port]
        } elseif {[llength $top]} {
            dict set chosen $record [list 1 [legal_name [lindex $top 0]]]
        } elseif {[llength $labels]} {
            set best [lindex [lsort -command ::extract::CompareLabels $labels] 0]
            dict set chosen $record [list 2 [legal_name $best]]
        } else {
            dict set chosen $record [list 3 [legal_name $record]]
        }
    }
    if {[llength $missing]} {
        Fail PORTS "[dict get $ext path]: no net is labelled [join $missing {, }]"
    }

    foreach name [expr {[dict exists $ext joined] ? [dict get $ext joined] : {}}] {
        lappend notes "pieces labelled $name that the layout does not connect are joined by their label"
    }

    set taken {0 gnd}
    set result [dict create]
    foreach rank {0 1 2 3} {
        foreach record [lsort [dict keys $chosen]] {
            lassign [dict get $chosen $record] level word
            if {$level != $rank} {
                continue
            }
            if {$rank == 0 && [string tolower $word] in $taken} {
                Fail PORTS "[dict get $ext path]: the port $word labels two nets that the layout does not connect"
            }
            while {[string tolower $word] in $taken} {
                append word _
            }
            lappend taken [string tolower $word]
            dict set result $record $word
        }
    }
    dict create names $result notes $notes
}

proc ::extract::CompareLabels {a b} {
    set order [expr {[Depth $a] - [Depth $b]}]
    if {$order == 0} {
        set order [expr {[string length $a] - [string length $b]}]
    }
    if {$order == 0} {
        set order [string compare $a $b]
    }
    return $order
}

# The record of a name in Magic's netlist. ext2spice calls an unlabelled
# substrate VSUBS.
proc ::extract::RecordOf {ext name where} {
    if {[dict exists $ext record_of $name]} {
        return [dict get $ext record_of $name]
    }
    if {[string toupper $name] eq "VSUBS" && [dict get $ext substrate] ne ""} {
        return [dict get $ext substrate]
    }
    Fail NAMES "$where: net $name is in no node record of [dict get $ext path]"
}

# DEVICES

proc ::extract::DeviceKind {model} {
    variable mos_pattern
    if {[regexp $mos_pattern $model]} {
        return mos
    }
    if {[string match sky130_fd_pr__res_* $model]} {
        return resistor
    }
    if {[string match sky130_fd_pr__cap_* $model]} {
        return capacitor
    }
    return other
}

# Fingers with the same model, gate, body, length and finger width between the
# same two nets become one device with the summed width, finger count and
# junction geometry. Each finger's drain and source areas join the net that
# they touch.
proc ::extract::merge_devices {devices} {
    set merged {}
    set group_of [dict create]
    foreach device $devices {
        set where [dict get $device where]
        set model [dict get $device model]
        set parameters [dict get $device parameters]
        if {[DeviceKind $model] ne "mos"} {
            lappend merged $device
            continue
        }
        if {[llength [dict get $device nodes]] != 4} {
            Fail GARBLED "$where: $model needs four nodes"
        }
        foreach key {w l ad as pd ps} {
            if {![dict exists $parameters $key]} {
                Fail GARBLED "$where: $model has no $key"
            }
            set value($key) [SpiceNumber $where [dict get $parameters $key]]
        }
        if {[dict exists $parameters nf]} {
            Fail GARBLED "$where: Magic wrote nf, which the merge does not expect"
        }
        if {[dict exists $parameters m] && [SpiceNumber $where [dict get $parameters m]] != 1} {
            Fail GARBLED "$where: Magic wrote m=[dict get $parameters m], which the merge does not expect"
        }
        set others [dict remove $parameters w l ad as pd ps m]
        lassign [dict get $device nodes] drain gate source body
        set key [list $model $gate $body [lsort [list $drain $source]] \
            [Short $value(l)] [Short $value(w)] [lsort -stride 2 -index 0 $others]]
        if {![dict exists $group_of $key]} {
            dict set group_of $key [llength $merged]
            lappend merged [dict create where $where model $model kind finger \
                nodes [list $drain $gate $source $body] l $value(l) finger_w $value(w) \
                others $others nf 0 w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set index [dict get $group_of $key]
        set group [lindex $merged $index]
        set order {0 1 2 3}
        if {$drain ne [lindex [dict get $group nodes] 0]} {
            lassign [list $value(as) $value(ps) $value(ad) $value(pd)] value(ad) value(pd) value(as) value(ps)
            set order {2 1 0 3}
        }
        # Each finger, by its place in Magic's netlist and its own terminal,
        # under the group's terminal
        if {[dict exists $device index]} {
            foreach position {0 1 2 3} own $order {
                set known [expr {[dict exists $group fingers $position] ? [dict get $group fingers $position] : {}}]
                dict set group fingers $position [linsert $known end [list [dict get $device index] $own]]
            }
        }
        dict incr group nf
        foreach name {w ad as pd ps} {
            dict set group $name [expr {[dict get $group $name] + $value($name)}]
        }
        lset merged $index $group
    }
    return $merged
}

# A merged device is written as one finger repeated, with m and mult the
# finger count and each junction the group's mean. The kit's nfet has fixed
# body resistors for each instance, so a single instance with nf fingers
# would put every finger's junctions behind one body network. mult keeps the
# mismatch of the whole device, which m alone would give at one finger's.
proc ::extract::DeviceLine {device name} {
    set nodes [join [dict get $device nodes]]
    set model [dict get $device model]
    if {[dict exists $device kind] && [dict get $device kind] eq "finger"} {
        set count [dict get $device nf]
        set text "$name $nodes $model l=[Short [dict get $device l]] w=[Short [dict get $device finger_w]] nf=1 m=$count mult=$count"
        foreach key {ad as pd ps} {
            append text " $key=[Short [expr {[dict get $device $key] / $count}]]"
        }
        dict for {key value} [dict get $device others] {
            append text " $key=$value"
        }
        return $text
    }
    set text "$name $nodes $model"
    dict for {key value} [dict get $device parameters] {
        append text " $key=$value"
    }
    return $text
}

# CAPACITORS

# WELL PLATE RULE
# Magic writes the p-well to deep n-well plate as part of the capacitor between
# an island (a node other than the substrate with area in the p-well class) and
# the well (a node with area in the deep n-well class) that holds it, and the
# deep n-well to substrate plate as part of the capacitor between that well and
# the substrate. The kit's diodes replace exactly the plates, so we subtract
# the technology's plate capacitance times the island's p-well area, or the
# well's deep n-well area, from those two capacitors and keep the rest, which
# is wiring and the n-well ring's overhang past the deep n-well.
proc ::extract::split_capacitors {ext technology capacitors} {
    variable plate_tolerance
    set sums [dict create]
    set magic 0.0
    foreach capacitor $capacitors {
        lassign $capacitor first second farads where
        set a [RecordOf $ext $first $where]
        set b [RecordOf $ext $second $where]
        set magic [expr {$magic + $farads}]
        if {$a eq $b} {
            continue
        }
        set pair [lsort [list $a $b]]
        dict set sums $pair [expr {([dict exists $sums $pair] ? [dict get $sums $pair] : 0.0) + $farads}]
    }

    set substrate [dict get $ext substrate]
    set island_plates 0.0
    set well_plates 0.0
    set holder [dict create]
    set kept [dict create]
    dict for {pair farads} $sums {
        lassign $pair a b
        set plate 0.0
        set kind ""
        foreach {island well} [list $a $b $b $a] {
            if {[is_island $ext $technology $island] && [is_well $ext $technology $well]} {
                set plate [expr {[dict get $technology pwell_plate] * 1e-18
                                 * [class_area $ext $island [dict get $technology pwell_class]]}]
                set kind island
                if {$farads >= $plate * (1 - $plate_tolerance)} {
                    dict lappend holder $island $well
                } else {
                    set plate 0.0
                }
                break
            }
            if {$island eq $substrate && [is_well $ext $technology $well]} {
                set plate [expr {[dict get $technology dnwell_plate] * 1e-18
                                 * [class_area $ext $well [dict get $technology dnwell_class]]}]
                set kind well
                if {$farads < $plate * (1 - $plate_tolerance)} {
                    Fail PLATE "[dict get $ext path]: $well has [Femto $farads] fF to the substrate, under its deep n-well plate of [Femto $plate] fF"
                }
                break
            }
        }
        if {$kind eq "island"} {
            set island_plates [expr {$island_plates + $plate}]
        } elseif {$kind eq "well"} {
            set well_plates [expr {$well_plates + $plate}]
        }
        set rest [expr {max(0.0, $farads - $plate)}]
        if {$rest > 0} {
            dict set kept $pair $rest
        }
    }

    # Every well has its plate to the substrate. An island whose capacitor to
    # a well falls short of its plate lies in another well, so it must have
    # exactly one that holds it.
    foreach record [dict keys [dict get $ext nodes]] {
        if {[is_well $ext $technology $record]
            && ![dict exists $sums [lsort [list $record $substrate]]]} {
            Fail PLATE "[dict get $ext path]: $record has no capacitor to the substrate"
        }
    }
    dict for {pair farads} $sums {
        foreach {island well} [list {*}$pair [lindex $pair 1] [lindex $pair 0]] {
            if {[is_island $ext $technology $island] && [is_well $ext $technology $well]
                && ![dict exists $holder $island]} {
                Fail PLATE "[dict get $ext path]: island $island has [Femto $farads] fF to $well, under its p-well plate of [Femto [expr {[dict get $technology pwell_plate] * 1e-18 * [class_area $ext $island [dict get $technology pwell_class]]}]] fF, and no well holds it"
            }
        }
    }
    dict for {island wells} $holder {
        if {[llength $wells] > 1} {
            Fail PLATE "[dict get $ext path]: island $island couples to [join $wells { and }] by more than its plate each, so its well is unknown"
        }
    }
    dict create kept $kept magic $magic island_plates $island_plates well_plates $well_plates
}

proc ::extract::Femto {farads} {
    format %.4g [expr {$farads * 1e15}]
}

# REWRITE

# The project's netlist of one cell from Magic's flat .ext and netlist.
# wiring, where given, holds Magic's netlist with the networks of the wired
# nets (devices and resistors, see read_wiring), whose devices then stand in
# for those of netlist, and the classes of the resistors' shares. scales
# gives each capacitor, by the pair of its nets' records, its value at the
# corners of high and low capacitance as a share of the nominal one.
proc ::extract::rewrite {ext technology netlist ports cell {source ""} {wiring {}} {scales {}}} {
    CheckTechnology $ext $technology
    set naming [net_names $ext $ports]
    set names [dict get $naming names]
    set notes [dict get $naming notes]

    set found [expr {[dict size $wiring] ? [dict get $wiring run devices] : [dict get $netlist devices]}]
    set aliases [expr {[dict exists $wiring run renamed] ? [dict get $wiring run renamed] : {}}]
    set devices {}
    foreach device $found {
        set renamed {}
        foreach node [dict get $device nodes] {
            if {[dict exists $aliases $node]} {
                set node [dict get $aliases $node]
            }
            lappend renamed [dict get $names [RecordOf $ext $node [dict get $device where]]]
        }
        dict set device nodes $renamed
        lappend devices $device
    }
    set merged [merge_devices $devices]
    set split [split_capacitors $ext $technology [dict get $netlist capacitors]]

    # Device names
    set count [dict create]
    set named {}
    foreach device $merged {
        set prefix [dict get {mos xm resistor xr capacitor xc other xd} [DeviceKind [dict get $device model]]]
        dict incr count $prefix
        dict set device name $prefix[dict get $count $prefix]
        lappend named $device
    }

    set wires {}
    if {[dict size $wiring]} {
        set summaries [expr {[dict exists $wiring run shares] ? {} : [Summaries $named $wiring]}]
        lassign [wire $named [dict get $wiring run] $summaries [dict get $wiring factors] $names $ext] \
            named wires wiring_notes shares
        lappend notes {*}$wiring_notes
    }

    # NETLIST TEXT
    set lines {}
    if {$source ne ""} {
        lappend lines "* $cell, extracted from $source by layout/extract.tcl. Generated: do not edit."
    }
    set line ".subckt $cell"
    if {[dict exists $wiring run pins]} {
        dict for {net pins} [dict get $wiring run pins] {
            lappend ports {*}[lmap pin $pins {legal_name $pin}]
        }
    }
    foreach port $ports {
        if {[string length "$line $port"] > 78} {
            lappend lines $line
            set line "+"
        }
        append line " $port"
    }
    lappend lines $line
    foreach device $named {
        lappend lines [DeviceLine $device [dict get $device name]]
    }
    if {[llength $wires]} {
        lappend lines {*}[WiringLines $wires [dict get $wiring classes]]
    }
    set kept_total 0.0
    set number 0
    # Magic's order of the coupling pairs changes from run to run, so the
    # capacitors are written in the order of their nets' names.
    set pairs {}
    dict for {pair farads} [dict get $split kept] {
        lassign $pair a b
        lappend pairs [list [dict get $names $a] [dict get $names $b] $farads \
            [expr {[dict exists $scales $pair] ? [dict get $scales $pair] : {}}]]
    }
    foreach pair [lsort -index 0 [lsort -index 1 $pairs]] {
        lassign $pair a b farads scale
        set line "c[incr number] $a $b [Short [expr {$farads * 1e15}]]f"
        if {[llength $scale]} {
            append line " scale=[CapacitanceScale {*}$scale]"
        }
        lappend lines $line
        set kept_total [expr {$kept_total + $farads}]
    }
    lappend lines ".ends $cell"

    dict create text "[join $lines \n]\n" \
        devices_magic [llength $devices] devices [llength $merged] \
        magic [dict get $split magic] kept $kept_total \
        island_plates [dict get $split island_plates] well_plates [dict get $split well_plates] \
        notes $notes names $names wires [llength $wires] \
        shares [expr {[info exists shares] ? $shares : {}}]
}

proc ::extract::report {result} {
    set lines {}
    lappend lines "devices: [dict get $result devices_magic] from Magic, [dict get $result devices] after merging"
    set magic [dict get $result magic]
    set kept [dict get $result kept]
    lappend lines [format "capacitance: %.2f fF from Magic, %.2f fF kept (%.1f%%)" \
        [expr {$magic * 1e15}] [expr {$kept * 1e15}] [expr {$magic > 0 ? 100 * $kept / $magic : 0}]]
    lappend lines [format "dropped well plates: %.2f fF island to deep n-well, %.2f fF deep n-well to substrate" \
        [expr {[dict get $result island_plates] * 1e15}] [expr {[dict get $result well_plates] * 1e15}]]
    if {[dict exists $result wires] && [dict get $result wires]} {
        lappend lines "wiring resistance: [dict get $result wires] resistors"
    }
    foreach note [dict get $result notes] {
        lappend lines "warning: $note"
    }
    join $lines \n
}

# MAGIC

proc ::extract::magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        Fail MAGIC "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file readable $path]} {
        Fail MAGIC "$path: no such file"
    }
    return $path
}

proc ::extract::default_technology {} {
    file join [file dirname [magicrc]] sky130A.tech
}

# Extract the cell flat with capacitance, as sign-off does, into folder.
# Returns the paths of the .ext file and Magic's netlist.
# style, where given, is a variant of the extraction style, such as
# ngspice(hrhc) for the kit's largest wiring capacitance.
proc ::extract::run_magic {gds cell folder {style ""}} {
    set log [FinishMagic [start_magic $gds $cell $folder $style]]
    CaughtMagic $folder $cell $log
}

proc ::extract::start_magic {gds cell folder {style ""}} {
    set gds [MagicFolder $gds $folder {*.ext *.spice magic.log}]
    set flat ${cell}_flat
    set choose [expr {$style eq "" ? "" : [list extract style $style]}]
    set body [string map [list @GDS@ [list $gds] @CELL@ [list $cell] @FLAT@ [list $flat] @STYLE@ $choose] {
    drc off
    gds read @GDS@
    if {[lsearch -exact [cellname list allcells] @CELL@] < 0} {
        error "the layout holds no cell @CELL@"
    }
    if {[lsearch -exact [cellname list allcells] @FLAT@] >= 0} {
        error "the layout already holds a cell @FLAT@"
    }
    load @CELL@
    select top cell
    expand
    flatten @FLAT@
    load @FLAT@
    @STYLE@
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice -o @FLAT@.spice
    puts "UNIT [cif scale out]"
}]
    StartMagic $folder $body
}

proc ::extract::CaughtMagic {folder cell log} {
    set flat ${cell}_flat
    if {![regexp -line {^SCRIPT FINISHED$} $log] || ![regexp -line {^UNIT (\S+)$} $log -> unit]} {
        Fail MAGIC "magic stopped early (see [file join $folder magic.log])"
    }
    set ext [file join $folder $flat.ext]
    set spice [file join $folder $flat.spice]
    foreach path [list $ext $spice] {
        if {![file exists $path]} {
            Fail MAGIC "magic wrote no $path"
        }
    }
    dict create ext $ext spice $spice unit $unit
}

proc ::extract::CheckUnit {ext unit} {
    if {abs([dict get $ext unit] - $unit) > 1e-6 * $unit} {
        Fail MAGIC "[dict get $ext path]: its scale gives a grid of [dict get $ext unit] um, and Magic's cif scale $unit um"
    }
}

# The GDS's full path, once it is readable and the folder holds none of the
# files that an earlier run left
proc ::extract::MagicFolder {gds folder patterns} {
    set gds [file normalize $gds]
    if {![file readable $gds]} {
        Fail MISSING "$gds: no such file"
    }
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder {*}$patterns] {
        file delete $old
    }
    return $gds
}

# Run the body of a Magic script in a folder and return its log. Magic exits 0
# after an error in its script, so the script prints its own errors, and a
# body that ran to its end prints SCRIPT FINISHED.
proc ::extract::RunMagic {folder body} {
    FinishMagic [StartMagic $folder $body]
}

# Starts Magic on the body in the background, so that several runs can share
# the machine, and returns what FinishMagic needs to wait for it.
proc ::extract::StartMagic {folder body} {
    set rcfile [magicrc]
    set script "crashbackups stop\nif {\[catch {\n$body} problem\]} {\n"
    append script "    puts \"Error: \$problem\"\n} else {\n    puts \"SCRIPT FINISHED\"\n}\nquit -noprompt\n"
    set folder [file normalize $folder]
    set channel [open [file join $folder magic.tcl] w]
    puts -nonewline $channel $script
    close $channel
    set command [list sh -c "cd \"\$1\" && exec magic -dnull -noconsole -rcfile \"\$2\" magic.tcl < /dev/null > magic.log 2>&1" \
        magic $folder $rcfile]
    list $folder [open |$command r]
}

proc ::extract::FinishMagic {started} {
    lassign $started folder channel
    read $channel
    catch {close $channel}
    set log [ReadFile [file join $folder magic.log]]
    if {[regexp -line {^Error: (.*)$} $log -> problem]} {
        Fail MAGIC "magic: $problem (see [file join $folder magic.log])"
    }
    return $log
}

# WIRING NETWORKS
# Magic's extresist writes each wired net as a network from its label to a
# node in each finger's diffusion, and ext2spice puts the devices on those
# nodes. Each resistor's share of each class of sheet and contact
# resistance comes from runs whose technology doubles one class.

# Class of wiring, the types of Magic's resist or contact lines that it
# scales, the kit's corner parameter and its temperature coefficients. The
# kit's typical value of each parameter is read from its typical r+c file.
# Metal 1 and 2, metal 3 and 4, and via 2 and 3 share their parameters'
# values at every corner, so each pair is one class with the lower layer's
# coefficients. The wells and the substrate, which a net such as vss
# reaches through its taps, have no r+c parameter and keep their nominal
# resistance as the share that no class explains.
variable ::extract::classes {
    li    {resist (allli)/locali}              rl1    tc1rl1 tc2rl1
    m12   {resist (allm1)/metal1 resist (allm2)/metal2} rm1 tc1sky130_fd_pr__res_generic_m1 tc2sky130_fd_pr__res_generic_m1
    m34   {resist (allm3)/metal3 resist (allm4)/metal4} rm3 tc1sky130_fd_pr__res_generic_m3 tc2sky130_fd_pr__res_generic_m3
    m5    {resist (allm5)/metal5}              rm5    tc1sky130_fd_pr__res_generic_m5 tc2sky130_fd_pr__res_generic_m5
    ndiff {resist (*ndiff,nsd)/active}         rdn    tc1rsn tc2rsn
    pdiff {resist (*pdiff,*psd)/active}        rdp    tc1rsp tc2rsp
    ndc   {contact ndc,nsc contact ndic,ndilvtc,nndic} rcn tc1rcn tc2rcn
    pdc   {contact pdc,psc contact pdic,pdilvtc,pdihvtc} rcp tc1rcp tc2rcp
    mcon  {contact mcon}                       rcl1   tc1rcl1 tc2rcl1
    via   {contact m2c}                        rcvia  tc1rvia tc2rvia
    via23 {contact m3c contact via3 contact mimcc} rcvia2 tc1rvia2 tc2rvia2
    via4  {contact via4 contact mim2cc}        rcvia4 tc1rvia4 tc2rvia4
}

# The factor on one class in its run. Magic's networks keep their shape
# for a small step, and a factor of 2 on the local interconnect or the
# contacts gave another network.
variable ::extract::class_factor 1.1

# The kit's files of typical r+c parameters and of resistor models
proc ::extract::kit_file {args} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        Fail KIT "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined {*}$args]
    if {![file readable $path]} {
        Fail KIT "$path: no such file"
    }
    return $path
}

# Values of .param assignments in a SPICE file, plain numbers only
proc ::extract::kit_parameters {path} {
    set values [dict create]
    foreach entry [SpiceLines $path] {
        lassign $entry line_number line
        regsub {^\.param\s+} $line {} line
        foreach {- name value} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?=\s|$)} $line] {
            dict set values [string tolower $name] [Number "$path:$line_number" $value]
        }
    }
    return $values
}

# Each class with its parameter, the typical value and its coefficients
proc ::extract::class_table {typical models} {
    variable classes
    set typical [kit_parameters $typical]
    set models [kit_parameters $models]
    set table {}
    foreach {name types parameter tc1 tc2} $classes {
        foreach {key from} [list $parameter $typical $tc1 $models $tc2 $models] {
            if {![dict exists $from [string tolower $key]]} {
                Fail KIT "the kit gives no $key for the wiring class $name"
            }
        }
        lappend table [dict create name $name types $types parameter $parameter \
            typical [dict get $typical [string tolower $parameter]] \
            tc1 [dict get $models [string tolower $tc1]] tc2 [dict get $models [string tolower $tc2]]]
    }
    return $table
}

# A copy of the technology with one class's values in the default extract
# style times factor, rounded to Magic's whole milliohms. Only the variants
# that Magic loads by default change. Returns the factor that the rounding
# leaves, which must be the same for every line of the class.
proc ::extract::scaled_technology {source target types factor} {
    set applied {}
    set section 0
    set styles 0
    set active 1
    set changed 0
    set out {}
    foreach line [split [ReadFile $source] \n] {
        set fields [regexp -all -inline {\S+} [lindex [split $line #] 0]]
        if {!$section} {
            set section [expr {$fields eq "extract"}]
        } elseif {[lindex $fields 0] eq "end"} {
            set section 0
        } elseif {[lindex $fields 0] eq "style"} {
            incr styles
            set active 1
        } elseif {[lindex $fields 0] eq "variants"} {
            set names [split [join [lrange $fields 1 end] ""] ,]
            set active [expr {$names eq "*" || "()" in $names}]
        } elseif {$styles == 1 && $active && [llength $fields] >= 3} {
            foreach {keyword type} $types {
                if {[lindex $fields 0] eq $keyword && [lindex $fields 1] eq $type} {
                    set value [Number "$source: $keyword $type" [lindex $fields 2]]
                    set scaled [expr {round($value * $factor)}]
                    if {$value <= 0 || $scaled == $value} {
                        Fail TECHNOLOGY "$source: $keyword $type has $value milliohms, which a factor of $factor does not move"
                    }
                    lappend applied [expr {double($scaled) / $value}]
                    set line " [string trim "[lrange $fields 0 1] $scaled [lrange $fields 3 end]"]"
                    incr changed
                }
            }
        }
        lappend out $line
    }
    if {$changed != [llength $types] / 2} {
        Fail TECHNOLOGY "$source: found $changed of the [expr {[llength $types] / 2}] lines of [join $types { }]"
    }
    foreach value $applied {
        if {abs($value - [lindex $applied 0]) > 1e-9} {
            Fail TECHNOLOGY "$source: the lines of [join $types { }] round to different factors"
        }
    }
    set channel [open $target w]
    puts -nonewline $channel [join $out \n]
    close $channel
    lindex $applied 0
}

# Starts Magic's extraction of the wired nets' networks into folder, with
# the technology file given or the kit's, and returns what finish_network
# needs.
# renames, where given, holds a rectangle in um and a new text for the one
# label in it, so that pins of one net that Magic would join by their name
# stay apart.
proc ::extract::start_network {gds cell folder nets {technology ""} {renames {}}} {
    set gds [MagicFolder $gds $folder {*.ext *.res.ext *.spice magic.log}]
    set flat ${cell}_flat
    set load [expr {$technology eq "" ? "" : [list tech load [file rootname [file normalize $technology]] -noprompt]}]
    set include [join [lmap net $nets {list extresist include $net}] \n]
    set body [string map [list @GDS@ [list $gds] @CELL@ [list $cell] @FLAT@ [list $flat] \
        @NETS@ [list $nets] @INCLUDE@ $include @LOAD@ $load @RENAMES@ [list $renames]] {
    @LOAD@
    drc off
    gds read @GDS@
    load @CELL@
    select top cell
    expand
    flatten @FLAT@
    load @FLAT@
    units microns
    foreach {rectangle text} @RENAMES@ {
        box {*}$rectangle
        select clear
        select area label
        set found [lsearch -all -inline -not [lindex [what -list] 1] {}]
        if {[llength $found] != 1} {
            error "[llength $found] labels under the pin $text"
        }
        setlabel text $text
    }
    select clear
    select top cell
    # Only the listed nets become ports: with every label a port, Magic
    # 8.3.629 crashed on the whole core, whose subcells' labels repeat its
    # own. findlabel returns nothing either way, so a box left where it was
    # set means that the label is missing.
    units internal
    foreach net @NETS@ {
        box values -1 -1 -1 -1
        findlabel $net
        if {[box values] eq {-1 -1 -1 -1}} {
            error "no label $net"
        }
        port make
    }
    extresist threshold 0
@INCLUDE@
    extract do local
    extract do resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge none
    ext2spice extresist on
    ext2spice -o @FLAT@_wired.spice
}]
    list [StartMagic $folder $body] [file join $folder ${flat}_wired.spice] [file join $folder $flat.res.ext] [llength $nets]
}

# Returns the paths of Magic's netlist and of its .res.ext file
proc ::extract::finish_network {started} {
    lassign $started magic path networks count
    set log [FinishMagic $magic]
    if {![regexp -line {^SCRIPT FINISHED$} $log]
        || ![regexp -line {^Nets output: (\d+)} $log -> output] || $output != $count
        || ![file exists $path] || ![file exists $networks]} {
        Fail MAGIC "magic did not write the network of every listed net (see [file join [lindex $magic 0] magic.log])"
    }
    list $path $networks
}

# The resistors of Magic's .res.ext file. Its nodes keep a subcell's label
# apart from the net's port, where ext2spice writes both under the net's
# name and so shorts the wiring between them.
proc ::extract::read_networks {path} {
    set resistors {}
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
        incr line_number
        if {[string match "resist *" $line]} {
            if {[catch {lrange $line 0 end} fields] || [llength $fields] != 4} {
                Fail GARBLED "$path:$line_number: resist needs two nodes and a value"
            }
            lappend resistors [list {*}[lrange $fields 1 2] [Number "$path:$line_number" [lindex $fields 3]]]
        }
    }
    if {![llength $resistors]} {
        Fail GARBLED "$path: no resistors"
    }
    return $resistors
}

# The wired net of a node of Magic's netlist, or "" for another net. A
# network's node is its net's label or the label with .t or .n and a number.
proc ::extract::WiredNet {name nets} {
    if {[dict exists $nets $name]} {
        return $name
    }
    if {[regexp {^(.*)\.[tn]\d+$} $name -> net] && [dict exists $nets $net]} {
        return $net
    }
    return ""
}

# Magic's netlist with the wired nets' networks: each device with its place
# in the netlist, its nets and its node on each wired net, and the
# resistors of the networks file.
proc ::extract::read_wiring {path networks nets} {
    set wired [dict create]
    foreach net $nets {
        dict set wired $net 1
    }
    set netlist [read_netlist $path 1]
    set devices {}
    set index 0
    foreach device [dict get $netlist devices] {
        set nodes {}
        set wires {}
        foreach node [dict get $device nodes] {
            set net [WiredNet $node $wired]
            lappend nodes [expr {$net eq "" ? $node : $net}]
            lappend wires [expr {$net eq "" ? "" : $node}]
        }
        dict set device nodes $nodes
        dict set device wired $wires
        dict set device index $index
        lappend devices $device
        incr index
    }
    dict create path $path devices $devices resistors [read_networks $networks]
}

# The terminals of the merged and named devices on each wired net in one
# run of Magic, as a dict of net to a list of terminals. A terminal is its
# device's name and position, its nodes in the run (one a finger), and
# whether it carries RF current (transistors and capacitors do).
proc ::extract::Terminals {devices run nets} {
    set found [dict get $run devices]
    set terminals [dict create]
    set ties [dict create]
    foreach device $devices {
        set name [dict get $device name]
        set kind [DeviceKind [dict get $device model]]
        set rf [expr {$kind in {mos capacitor}}]
        set body [dict get {mos 3 resistor 2 capacitor -1 other -1} $kind]
        if {[dict exists $device fingers]} {
            dict for {position fingers} [dict get $device fingers] {
                set nodes {}
                foreach finger $fingers {
                    lassign $finger index own
                    set node [lindex [dict get [lindex $found $index] wired] $own]
                    if {$node ne ""} {
                        lappend nodes $node
                    }
                }
                if {[llength $nodes] && [llength $nodes] != [llength $fingers]} {
                    Fail WIRING "[dict get $run path]: $name has fingers on and off a wired net"
                }
                if {![llength $nodes]} {
                    continue
                }
                set net [WiredNet [lindex $nodes 0] $nets]
                if {$position == $body} {
                    dict lappend ties $net [list $name $position]
                } else {
                    dict lappend terminals $net [list $name $position $nodes $rf]
                }
            }
        } else {
            set position 0
            foreach node [dict get [lindex $found [dict get $device index]] wired] {
                if {$node ne ""} {
                    set net [WiredNet $node $nets]
                    if {$position == $body} {
                        dict lappend ties $net [list $name $position]
                    } else {
                        dict lappend terminals $net [list $name $position [list $node] $rf]
                    }
                }
                incr position
            }
        }
    }
    list $terminals $ties
}

# One wired net of one run, reduced. Each terminal on one node keeps it,
# and each device's fingers meet on a node of their own behind its cut.
# Every other node goes where that adds no links. Returns the reduced
# network, the node of each terminal by its key (device, position), the
# private resistance and cut of each finger group, and the resistance from
# each RF terminal to the label with the others open.
proc ::extract::ReduceNet {graph net terminals} {
    if {![dict exists $graph $net]} {
        Fail WIRING "$net: Magic gave no network from its label"
    }
    set local [dict create]
    foreach node [::network::component $graph $net] {
        dict set local $node [dict get $graph $node]
    }
    # Chains and dead ends go first, which leaves each region small
    set ends [list $net]
    foreach terminal $terminals {
        lappend ends {*}[lindex $terminal 2]
    }
    ::network::chains local $ends

    set nodes [dict create]
    set kept [dict create $net 1]
    set groups {}
    foreach terminal $terminals {
        lassign $terminal name position fingers
        foreach finger $fingers {
            if {![dict exists $local $finger]} {
                Fail WIRING "$net: the node $finger of $name is not on the network from its label"
            }
        }
        if {[llength [lsort -unique $fingers]] == 1} {
            dict set nodes [list $name $position] [lindex $fingers 0]
            dict set kept [lindex $fingers 0] 1
        } else {
            lappend groups $terminal
        }
    }
    set private [dict create]
    set cuts [dict create]
    foreach group $groups {
        lassign $group name position fingers
        set own [dict create]
        foreach finger $fingers {
            dict set own $finger 1
        }
        set sinks {}
        foreach node [dict keys $kept] {
            if {![dict exists $own $node]} {
                lappend sinks $node
            }
        }
        foreach other $groups {
            foreach finger [lindex $other 2] {
                if {![dict exists $own $finger]} {
                    lappend sinks $finger
                }
            }
        }
        set node "@$name.$position"
        lassign [::network::aggregate local $fingers $node $sinks] ohms crossing
        dict set nodes [list $name $position] $node
        dict set private [list $name $position] $ohms
        dict set cuts [list $name $position] $crossing
        dict set kept $node 1
        foreach c $crossing {
            dict set kept $c 1
        }
    }
    ::network::eliminate local [dict keys $kept]

    # Each RF terminal's resistance to the label, all columns in one solve
    set currents [dict create]
    set rf {}
    set region [lsearch -all -inline -not -exact [dict keys $local] $net]
    foreach terminal $terminals {
        lassign $terminal name position fingers carries
        if {$carries} {
            lappend rf [list $name $position]
        }
    }
    set columns [llength $rf]
    set k 0
    foreach key $rf {
        set node [dict get $nodes $key]
        if {$node ne $net} {
            set column [expr {[dict exists $currents $node] ? [dict get $currents $node] : [lrepeat $columns 0.0]}]
            lset column $k 1.0
            dict set currents $node $column
        }
        incr k
    }
    set seen [dict create]
    if {$columns && [llength $region]} {
        set voltages [::network::solve $local $region $currents $columns]
        set k 0
        foreach key $rf {
            set node [dict get $nodes $key]
            dict set seen $key [expr {$node eq $net ? 0.0 : [lindex [dict get $voltages $node] $k]}]
            incr k
        }
    }
    dict create graph $local nodes $nodes private $private cuts $cuts seen $seen
}

# The networks of the wired nets, with each device's fingers on one node.
# runs holds Magic's netlists with the networks, as drawn and then with
# one class of wiring scaled in each. Returns the devices with their
# terminals moved onto the networks' nodes, the resistors (two nodes, ohms,
# shares of the classes and of no class) and notes.
# Each wired net of a run with one class scaled, reduced to what the shares
# need: the private resistance of each finger group and the resistance that
# each RF terminal sees.
proc ::extract::summary {devices run} {
    set nets [dict create]
    foreach net [dict get $run nets] {
        dict set nets $net 1
    }
    lassign [Terminals $devices $run $nets] terminals
    set graph [Graph [dict get $run resistors]]
    set result [dict create]
    foreach net [dict keys $nets] {
        set own [expr {[dict exists $terminals $net] ? [dict get $terminals $net] : {}}]
        set reduced [ReduceNet $graph $net $own]
        dict set result $net [dict create private [dict get $reduced private] seen [dict get $reduced seen]]
    }
    return $result
}

proc ::extract::Graph {resistors} {
    set graph [dict create]
    foreach resistor $resistors {
        lassign $resistor a b ohms
        ::network::connect graph $a $b [list [expr {1.0 / $ohms}]]
    }
    return $graph
}

# The networks of the wired nets, with each device's fingers on one node.
# run holds Magic's netlist with the networks as drawn, and summaries the
# same nets reduced in the runs with one class of wiring scaled by its
# factor. Returns the devices with their terminals moved onto the
# networks' nodes, the resistors (two nodes, ohms, shares of the classes
# and of no class) and notes.
proc ::extract::wire {devices run summaries factors names ext} {
    set nets [dict create]
    foreach net [dict get $run nets] {
        dict set nets $net 1
    }
    lassign [Terminals $devices $run $nets] terminals ties
    set graph [Graph [dict get $run resistors]]
    set taken [dict create]
    foreach name [dict values $names] {
        dict set taken [string tolower $name] 1
    }
    set position_of [dict create]
    set index 0
    foreach device $devices {
        dict set position_of [dict get $device name] $index
        incr index
    }

    set wires {}
    set notes {}
    set all_shares [dict create]
    foreach net [dict keys $nets] {
        # A run with a net's pins apart names the net after its first pin,
        # and the net keeps its own name in the ext, the summaries and the
        # shares.
        set known [expr {[dict exists $run renamed $net] ? [dict get $run renamed $net] : $net}]
        set final [dict get $names [RecordOf $ext $known "wiring of $net"]]
        set own [expr {[dict exists $terminals $net] ? [dict get $terminals $net] : {}}]
        set pins [expr {[dict exists $run pins $net] ? [dict get $run pins $net] : {}}]
        foreach pin $pins {
            lappend own [list $pin 0 [list $pin] 0]
        }
        set result [ReduceNet $graph $net $own]
        if {[dict exists $run shares $known]} {
            lassign [dict get $run shares $known] group_shares net_shares
        } else {
            lassign [Shares $result $summaries $known $factors] group_shares net_shares
        }
        dict set all_shares $known [list $group_shares $net_shares]

        # Names. The label takes the net's name, each pin its own and each
        # terminal its device's.
        set claimed [dict create $net $final]
        foreach pin $pins {
            dict set claimed $pin [Unique [legal_name $pin] taken]
        }
        set uses [dict create]
        dict for {key node} [dict get $result nodes] {
            dict lappend uses [lindex $key 0] [lindex $key 1]
        }
        dict for {key node} [dict get $result nodes] {
            lassign $key name position
            if {$name in $pins} {
                continue
            }
            if {![dict exists $claimed $node]} {
                set wanted ${final}_$name
                if {[llength [dict get $uses $name]] > 1} {
                    append wanted _[lindex {d g s b} $position]
                }
                dict set claimed $node [Unique $wanted taken]
            }
            set index [dict get $position_of $name]
            lset devices $index [MoveTerminal [lindex $devices $index] $position [dict get $claimed $node]]
        }
        # A body or a resistor's third terminal meets the net through the
        # substrate and its taps, which are no wiring, so it sits on the label.
        foreach tie [expr {[dict exists $ties $net] ? [dict get $ties $net] : {}}] {
            lassign $tie name position
            set index [dict get $position_of $name]
            lset devices $index [MoveTerminal [lindex $devices $index] $position $final]
        }
        set inner 0
        set network [dict get $result graph]
        foreach node [lsort -dictionary [dict keys $network]] {
            if {![dict exists $claimed $node]} {
                dict set claimed $node [Unique ${final}_n[incr inner] taken]
            }
        }

        # Resistors, a group's own with its shares and the rest with the net's
        set owner [dict create]
        dict for {key node} [dict get $result nodes] {
            if {[dict exists $group_shares $key]} {
                dict set owner $node $key
            }
        }
        set lines {}
        dict for {a links} $network {
            dict for {b conductance} $links {
                if {[string compare $a $b] >= 0} {
                    continue
                }
                set g [lindex $conductance 0]
                if {abs($g) < 1e-12} {
                    continue
                }
                if {$g < 0} {
                    lappend notes "$net: a negative wiring conductance of [format %.3g $g] S between [dict get $claimed $a] and [dict get $claimed $b]"
                }
                set shares $net_shares
                foreach node [list $a $b] {
                    if {[dict exists $owner $node]} {
                        set shares [dict get $group_shares [dict get $owner $node]]
                    }
                }
                lappend lines [list [dict get $claimed $a] [dict get $claimed $b] [expr {1.0 / $g}] $shares]
            }
        }
        lappend wires {*}[lsort -index 0 [lsort -index 1 $lines]]
    }
    list $devices $wires $notes $all_shares
}

# Shares of the classes in each group's private resistance, and in the
# shared wiring as the RF terminals see it, from the net's reduction as
# drawn and its summaries in the scaled runs
proc ::extract::Shares {result summaries net factors} {
    set others {}
    foreach summary $summaries {
        if {![dict exists $summary $net]} {
            Fail WIRING "$net: a scaled run gave no summary"
        }
        lappend others [dict get $summary $net]
    }
    set group_shares [dict create]
    dict for {key ohms} [dict get $result private] {
        set parts {}
        foreach other $others factor $factors {
            lappend parts [expr {([dict get $other private $key] / $ohms - 1.0) / ($factor - 1.0)}]
        }
        dict set group_shares $key [Rest $parts]
    }
    # Each RF terminal's shared wiring counts by its conductance to the
    # label, so that the paths that carry the current set the net's mix
    # and a small device reached through the taps does not.
    set weights 0.0
    set parts [lrepeat [llength $others] 0.0]
    dict for {key ohms} [dict get $result seen] {
        set own [expr {[dict exists $result private $key] ? [dict get $result private $key] : 0.0}]
        set shared [expr {$ohms - $own}]
        if {$shared <= 1e-9} {
            continue
        }
        set weight [expr {1.0 / $ohms}]
        set weights [expr {$weights + $weight}]
        set k 0
        foreach other $others factor $factors {
            set theirs [expr {[dict exists $other private $key] ? [dict get $other private $key] : 0.0}]
            set change [expr {(([dict get $other seen $key] - $theirs) / $shared - 1.0) / ($factor - 1.0)}]
            lset parts $k [expr {[lindex $parts $k] + $weight * $change}]
            incr k
        }
    }
    if {$weights > 0} {
        set net_shares [Rest [lmap part $parts {expr {$part / $weights}}]]
    } elseif {[dict size $group_shares]} {
        set net_shares [lindex [dict values $group_shares] 0]
    } else {
        set net_shares [Rest [lrepeat [llength $others] 0.0]]
    }
    list $group_shares $net_shares
}

# Magic's own networks written out with a device for each finger, at the
# nominal metal, for comparison with the reduced netlist. Each network node
# takes a legal name after its net, and each label the final name of its
# net.
proc ::extract::full_text {result run names ext cell ports} {
    set nets [dict create]
    foreach net [dict get $run nets] {
        dict set nets $net 1
    }
    set rename [dict create]
    foreach net [dict keys $nets] {
        dict set rename $net [dict get $names [RecordOf $ext $net "wiring of $net"]]
    }
    set lines [list "* $cell with Magic's wiring networks, one device a finger, nominal metal. Generated: do not edit."]
    lappend lines ".subckt $cell [join $ports]"
    set count 0
    foreach device [dict get $run devices] {
        set nodes {}
        foreach node [dict get $device nodes] wire [dict get $device wired] {
            if {$wire ne ""} {
                lappend nodes [expr {[dict exists $rename $wire] ? [dict get $rename $wire] : "w_[legal_name $wire]"}]
            } else {
                lappend nodes [dict get $names [RecordOf $ext $node [dict get $device where]]]
            }
        }
        dict set device nodes $nodes
        dict set device parameters [dict remove [dict get $device parameters] nf]
        lappend lines [DeviceLine $device xf[incr count]]
    }
    set count 0
    foreach resistor [dict get $run resistors] {
        lassign $resistor a b ohms
        if {[WiredNet $a $nets] eq "" && [WiredNet $b $nets] eq ""} {
            continue
        }
        set pair {}
        foreach node [list $a $b] {
            lappend pair [expr {[dict exists $rename $node] ? [dict get $rename $node] : "w_[legal_name $node]"}]
        }
        lappend lines "rf[incr count] [join $pair] [Short $ohms]"
    }
    foreach line [split [dict get $result text] \n] {
        if {[string match {c[0-9]*} $line]} {
            lappend lines [regsub { scale=.*$} $line {}]
        }
    }
    lappend lines ".ends $cell"
    return "[join $lines \n]\n"
}

# Shares with the part that no class explains added at the end
proc ::extract::Rest {parts} {
    set total 0.0
    foreach part $parts {
        set total [expr {$total + $part}]
    }
    linsert $parts end [expr {1.0 - $total}]
}

# The summaries of the scaled runs, each reduced by its own tclsh so that
# they share the machine
proc ::extract::Summaries {devices wiring} {
    set run [dict get $wiring run]
    set spec [file join [dict get $wiring folder] terminals.tcl]
    set kept {}
    foreach device $devices {
        lappend kept [dict filter $device key name model fingers index]
    }
    set magic {}
    foreach device [dict get $run devices] {
        lappend magic [dict filter $device key model nodes parameters where]
    }
    set channel [open $spec w]
    puts $channel [list [dict get $run nets] $kept $magic [dict get $run path]]
    close $channel
    set jobs {}
    set k 0
    foreach paths [dict get $wiring scaled] {
        set out [file join [dict get $wiring folder] summary[incr k].tcl]
        file delete $out
        lappend jobs [list [list StartSummary $spec {*}$paths $out] FinishSummary]
    }
    Batch $jobs [parallel]
}

proc ::extract::StartSummary {spec netlist networks out} {
    variable root
    set command [list [info nameofexecutable] [file join $root layout extract.tcl] summary $spec $netlist $networks $out]
    list [open |[concat $command [list 2>@1]] r] $out
}

proc ::extract::FinishSummary {started} {
    lassign $started channel out
    set log [read $channel]
    if {[catch {close $channel}] || ![file exists $out]} {
        Fail WIRING "the summary of a scaled run failed: [string trim $log]"
    }
    ReadFile $out
}

proc ::extract::summary_main {spec netlist networks out} {
    lassign [ReadFile $spec] nets devices magic path
    set run [dict replace [read_wiring $netlist $networks $nets] nets $nets]
    CheckSameDevices [dict create path $path devices $magic] $run
    set channel [open $out.part w]
    puts $channel [summary $devices $run]
    close $channel
    file rename -force $out.part $out
}

# A run with a class scaled must hold the same devices as the run as drawn
proc ::extract::CheckSameDevices {base run} {
    set ours [dict get $base devices]
    set theirs [dict get $run devices]
    if {[llength $ours] != [llength $theirs]} {
        Fail GARBLED "[dict get $run path]: [llength $theirs] devices against [llength $ours] in [dict get $base path]"
    }
    foreach a $ours b $theirs {
        if {[dict get $a model] ne [dict get $b model] || [dict get $a nodes] ne [dict get $b nodes]
            || [dict get $a parameters] ne [dict get $b parameters]} {
            Fail GARBLED "[dict get $run path]: [dict get $b where] is not [dict get $a where] of [dict get $base path]"
        }
    }
}

proc ::extract::Unique {name takenVar} {
    upvar 1 $takenVar taken
    while {[dict exists $taken [string tolower $name]]} {
        append name _
    }
    dict set taken [string tolower $name] 1
    return $name
}

proc ::extract::MoveTerminal {device position node} {
    dict set device nodes [lreplace [dict get $device nodes] $position $position $node]
}

# A wiring resistor keeps Magic's nominal value. Its scale follows the
# corner's parameter of each class that it holds, and its temperature
# coefficients the classes' own, about the kit's 30 C. ngspice takes
# them about its default nominal 27 C, so each resistor runs 3 K cooler.
variable ::extract::kit_temperature 30.0
variable ::extract::ngspice_temperature 27.0

proc ::extract::WiringLines {wires classes} {
    variable kit_temperature
    variable ngspice_temperature
    set lines {}
    set number 0
    foreach wire $wires {
        lassign $wire a b ohms shares
        lappend lines "rw[incr number] $a $b [Short $ohms] [ResistorTerms $shares $classes]"
    }
    return $lines
}

proc ::extract::ResistorTerms {shares classes} {
    variable kit_temperature
    variable ngspice_temperature
    set tc1 0.0
    set tc2 0.0
    set terms {}
    set rest [lindex $shares end]
    foreach share [lrange $shares 0 end-1] class $classes {
        if {abs($share) < 1e-4} {
            set rest [expr {$rest + $share}]
            continue
        }
        set tc1 [expr {$tc1 + $share * [dict get $class tc1]}]
        set tc2 [expr {$tc2 + $share * [dict get $class tc2]}]
        lappend terms [list $share "[dict get $class parameter]/[Short [dict get $class typical]]"]
    }
    set expression {}
    foreach term $terms {
        lassign $term share ratio
        append expression [expr {$expression eq "" ? "" : "+"}] "[format %.4g $share]*$ratio"
    }
    if {abs($rest) >= 1e-4 || $expression eq ""} {
        append expression [expr {$expression eq "" ? "" : "+"}] [format %.4g $rest]
    }
    format "tc1=%.4g tc2=%.4g dtemp=%g scale={%s}" $tc1 $tc2 \
        [expr {$ngspice_temperature - $kit_temperature}] [string map {+- -} $expression]
}

# Capacitance at the kit's corners. The kit moves its field oxide
# capacitance, sw_fox_cap, by step either way at its corners of high and
# low capacitance, and Magic's technology gives the wiring capacitance at
# both. Between them the scale follows sw_fox_cap in a straight line.
variable ::extract::oxide_step 0.19

proc ::extract::CapacitanceScale {high low} {
    variable oxide_step
    format "{1+(sw_fox_cap-1)/%g*(sw_fox_cap>1 ? %.4g : %.4g)}" $oxide_step \
        [expr {$high - 1.0}] [expr {1.0 - $low}]
}

# COMMAND

# Options given as -name value ahead of exactly three words, GDS CELL OUTPUT.
# Returns the options as a dict over names, empty where not given, then the
# three words.
proc ::extract::arguments {arguments names usage} {
    set options [dict create]
    foreach name $names {
        dict set options $name ""
    }
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        set name [string range $option 1 end]
        if {$name ni $names} {
            Fail USAGE $usage
        }
        dict set options $name $value
    }
    if {[llength $arguments] != 3} {
        Fail USAGE $usage
    }
    list $options {*}$arguments
}

# The pins of a net as the layout's build lists them: one dict a line, with
# at least its name and its rectangle in um
proc ::extract::read_pins {path} {
    set pins {}
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {dict size $line}] || ![dict exists $line name] || ![dict exists $line rect]
            || [llength [dict get $line rect]] != 4} {
            Fail GARBLED "$path:$line_number: a pin needs a name and a rectangle"
        }
        foreach value [dict get $line rect] {
            Number "$path:$line_number" $value
        }
        lappend pins $line
    }
    if {[llength $pins] < 2} {
        Fail GARBLED "$path: fewer than two pins"
    }
    return $pins
}

# Runs the started Magic jobs, at most width at a time. Each job is a
# command prefix that starts it and one that finishes it, which is given
# what the first returned. Returns the finished results in order.
proc ::extract::Batch {jobs width} {
    set results {}
    set running {}
    foreach job $jobs {
        lassign $job start finish
        if {[llength $running] >= $width} {
            set running [lassign $running first]
            lassign $first started finished
            lappend results [{*}$finished $started]
        }
        lappend running [list [{*}$start] $finish]
    }
    foreach entry $running {
        lassign $entry started finished
        lappend results [{*}$finished $started]
    }
    return $results
}

# Capacitance kept for each pair of records, at one variant of the style
proc ::extract::KeptCapacitance {run technology} {
    set ext [read_ext [dict get $run ext]]
    dict get [split_capacitors $ext $technology [dict get [read_netlist [dict get $run spice]] capacitors]] kept
}

# Magic runs at once: one a core, eight at most
proc ::extract::parallel {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores]} {
        set cores 1
    }
    expr {max(1, min(8, $cores))}
}

proc ::extract::main {arguments} {
    variable root
    set usage "usage: tclsh layout/extract.tcl \[-schematic FILE\] \[-technology FILE\] \[-resistance NETS\] \[-full FILE\] \[-pins FILE -pinned FILE\] GDS CELL OUTPUT"
    lassign [arguments $arguments {schematic technology resistance full pins pinned} $usage] options gds cell output
    set schematic [dict get $options schematic]
    set technology [dict get $options technology]
    if {$schematic eq ""} {
        set schematic [file join $root cells $cell.sp]
    }
    if {$technology eq ""} {
        set technology [default_technology]
    }
    set ports [read_ports $schematic $cell]
    set tech [read_technology $technology]
    set nets [dict get $options resistance]
    set folder [file rootname $output].magic

    # MAGIC RUNS
    # The plain extraction, the wiring capacitance at the kit's largest and
    # smallest corners, and with wired nets their networks, once as drawn
    # and once for each class of wiring with that class doubled.
    set jobs [list [list [list start_magic $gds $cell $folder] FinishMagic]]
    set classes {}
    set factors {}
    if {[llength $nets]} {
        foreach {variant style} {high ngspice(hrhc) low ngspice(hrlc)} {
            lappend jobs [list [list start_magic $gds $cell [file join $folder $variant] $style] FinishMagic]
        }
        lappend jobs [list [list start_network $gds $cell [file join $folder wired] $nets] finish_network]
        if {[dict get $options pins] ne ""} {
            if {[dict get $options pinned] eq "" || "vss" ni $nets} {
                Fail USAGE $usage
            }
            set pins [read_pins [dict get $options pins]]
            set renames {}
            foreach pin $pins {
                lappend renames [dict get $pin rect] [dict get $pin name]
            }
            set first [dict get [lindex $pins 0] name]
            set pinned_nets [lmap net $nets {expr {$net eq "vss" ? $first : $net}}]
            lappend jobs [list [list start_network $gds $cell [file join $folder pinned] $pinned_nets "" $renames] \
                finish_network]
        }
        set classes [class_table [kit_file rescap res_typical__cap_typical.spice] \
            [kit_file continuous models_resistors.spice]]
        variable class_factor
        foreach class $classes {
            set run [file join $folder class_[dict get $class name]]
            file mkdir $run
            set copy [file join $run [file tail $technology]]
            lappend factors [scaled_technology $technology $copy [dict get $class types] $class_factor]
            lappend jobs [list [list start_network $gds $cell $run $nets $copy] finish_network]
        }
    }
    set started [clock milliseconds]
    set results [Batch $jobs [parallel]]
    set magic_seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set started [clock milliseconds]
    set run [CaughtMagic $folder $cell [lindex $results 0]]
    set ext [read_ext [dict get $run ext]]
    CheckUnit $ext [dict get $run unit]

    set wiring [dict create]
    set scales [dict create]
    if {[llength $nets]} {
        set nominal [KeptCapacitance $run $tech]
        lassign [lrange $results 1 2] high low
        set high [KeptCapacitance [CaughtMagic [file join $folder high] $cell $high] $tech]
        set low [KeptCapacitance [CaughtMagic [file join $folder low] $cell $low] $tech]
        dict for {pair farads} $nominal {
            if {[dict exists $high $pair] && [dict exists $low $pair]} {
                dict set scales $pair [list [expr {[dict get $high $pair] / $farads}] [expr {[dict get $low $pair] / $farads}]]
            }
        }
        set drawn [dict replace [read_wiring {*}[lindex $results 3] $nets] nets $nets]
        set scaled [lrange $results 4 end]
        if {[dict get $options pins] ne ""} {
            set scaled [lrange $results 5 end]
            set pinned [dict replace [read_wiring {*}[lindex $results 4] $pinned_nets] nets $pinned_nets \
                renamed [dict create $first vss] \
                pins [dict create $first [lmap pin [lrange $pins 1 end] {dict get $pin name}]]]
        }
        set wiring [dict create run $drawn scaled $scaled folder $folder classes $classes factors $factors]
    }
    set result [rewrite $ext $tech [read_netlist [dict get $run spice]] $ports $cell $gds $wiring $scales]
    set channel [open $output w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    puts [report $result]
    if {[dict get $options pins] ne ""} {
        dict set pinned shares [dict get $result shares]
        dict set wiring run $pinned
        set second [rewrite $ext $tech [read_netlist [dict get $run spice]] $ports $cell $gds $wiring $scales]
        set channel [open [dict get $options pinned] w]
        puts -nonewline $channel [dict get $second text]
        close $channel
        puts "wrote [dict get $options pinned], with a port for each vss pin"
    }
    puts [format "time: %d Magic runs in %.0f s, networks in %.0f s" [llength $jobs] $magic_seconds \
        [expr {([clock milliseconds] - $started) / 1000.0}]]
    set full [dict get $options full]
    if {$full ne "" && [dict size $wiring]} {
        set channel [open $full w]
        puts -nonewline $channel [full_text $result [dict get $wiring run] [dict get $result names] $ext $cell $ports]
        close $channel
        puts "wrote $full"
    }
    if {[dict size $wiring]} {
        puts "capacitance at the corners: [dict size $scales] of [dict size $nominal] capacitors scaled"
    }
    puts "wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "summary" && [llength $argv] == 5} {
        if {[catch {::extract::summary_main {*}[lrange $argv 1 end]} message]} {
            puts stderr "extract summary: $message"
            exit 1
        }
        exit 0
    }
    if {[catch {::extract::main $argv} message]} {
        puts stderr "extract: $message"
        exit 1
    }
    exit 0
}
