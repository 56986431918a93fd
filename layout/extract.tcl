package require Tcl 8.6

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

proc ::extract::read_netlist {path} {
    set devices {}
    set capacitors {}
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
            default {
                Fail GARBLED "$where: Magic wrote an element that the extraction does not handle: $line"
            }
        }
    }
    if {![llength $devices] && ![llength $capacitors]} {
        Fail GARBLED "$path: no devices and no capacitors"
    }
    dict create path $path devices $devices capacitors $capacitors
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
        if {$drain ne [lindex [dict get $group nodes] 0]} {
            lassign [list $value(as) $value(ps) $value(ad) $value(pd)] value(ad) value(pd) value(as) value(ps)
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

# The project's netlist of one cell from Magic's flat .ext and netlist
proc ::extract::rewrite {ext technology netlist ports cell {source ""} {resistances {}}} {
    CheckTechnology $ext $technology
    set naming [net_names $ext $ports]
    set names [dict get $naming names]

    set devices {}
    foreach device [dict get $netlist devices] {
        set renamed {}
        foreach node [dict get $device nodes] {
            lappend renamed [dict get $names [RecordOf $ext $node [dict get $device where]]]
        }
        dict set device nodes $renamed
        lappend devices $device
    }
    set merged [merge_devices $devices]
    set split [split_capacitors $ext $technology [dict get $netlist capacitors]]

    # NETLIST TEXT
    set lines {}
    if {$source ne ""} {
        lappend lines "* $cell, extracted from $source by layout/extract.tcl. Generated: do not edit."
    }
    set line ".subckt $cell"
    foreach port $ports {
        if {[string length "$line $port"] > 78} {
            lappend lines $line
            set line "+"
        }
        append line " $port"
    }
    lappend lines $line
    # Wiring resistance, keyed by the final names of the net and of a device's gate
    set series [dict create]
    dict for {net arms} $resistances {
        set final [dict get $names [RecordOf $ext $net "wiring resistance"]]
        dict for {gate ohms} $arms {
            dict set series $final [dict get $names [RecordOf $ext $gate "wiring of $net"]] $ohms
        }
    }
    # Devices that share a gate on a wired net draw from one network, which
    # gives no resistance to either alone, so they keep their terminal on
    # the net and the report names them. Only the buffer pair's small
    # devices do this on vss.
    set sharing [dict create]
    foreach device $merged {
        if {[DeviceKind [dict get $device model]] ne "mos"} {
            continue
        }
        lassign [dict get $device nodes] drain gate source body
        foreach net [lsort -unique [list $drain $source]] {
            if {[dict exists $series $net $gate]} {
                dict incr sharing [list $net $gate]
            }
        }
    }
    set notes [dict get $naming notes]
    dict for {pair users} $sharing {
        if {$users > 1} {
            lassign $pair net gate
            dict unset series $net $gate
            lappend notes "$users transistors share the gate $gate on $net and carry no wiring resistance there"
        }
    }
    set used [dict create]
    set taken [lmap name [dict values $names] {string tolower $name}]
    set wires {}
    set count [dict create]
    foreach device $merged {
        set prefix [dict get {mos xm resistor xr capacitor xc other xd} [DeviceKind [dict get $device model]]]
        dict incr count $prefix
        set name $prefix[dict get $count $prefix]
        if {[DeviceKind [dict get $device model]] eq "mos"} {
            lassign [dict get $device nodes] drain gate source body
            foreach index {0 2} {
                set net [lindex [dict get $device nodes] $index]
                if {![dict exists $series $net $gate]} {
                    continue
                }
                dict set used $net $gate $name
                set inner ${net}_$name
                while {[string tolower $inner] in $taken} {
                    append inner _
                }
                lappend taken [string tolower $inner]
                dict set device nodes [lreplace [dict get $device nodes] $index $index $inner]
                lappend wires "rw[expr {[llength $wires] + 1}] $net $inner [Short [dict get $series $net $gate]]"
            }
        }
        lappend lines [DeviceLine $device $name]
    }
    dict for {net arms} $series {
        dict for {gate ohms} $arms {
            if {![dict exists $used $net $gate]} {
                Fail WIRING "no device on $net has the gate $gate"
            }
        }
    }
    lappend lines {*}$wires
    set kept_total 0.0
    set number 0
    # Magic's order of the coupling pairs changes from run to run, so the
    # capacitors are written in the order of their nets' names.
    set pairs {}
    dict for {pair farads} [dict get $split kept] {
        lassign $pair a b
        lappend pairs [list [dict get $names $a] [dict get $names $b] $farads]
    }
    foreach pair [lsort -index 0 [lsort -index 1 $pairs]] {
        lassign $pair a b farads
        lappend lines "c[incr number] $a $b [Short [expr {$farads * 1e15}]]f"
        set kept_total [expr {$kept_total + $farads}]
    }
    lappend lines ".ends $cell"

    dict create text "[join $lines \n]\n" \
        devices_magic [llength $devices] devices [llength $merged] \
        magic [dict get $split magic] kept $kept_total \
        island_plates [dict get $split island_plates] well_plates [dict get $split well_plates] \
        notes $notes names $names wires [llength $wires]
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
proc ::extract::run_magic {gds cell folder} {
    set gds [MagicFolder $gds $folder {*.ext *.spice magic.log}]
    set flat ${cell}_flat
    set body [string map [list @GDS@ [list $gds] @CELL@ [list $cell] @FLAT@ [list $flat]] {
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
    set log [RunMagic $folder $body]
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
    set rcfile [magicrc]
    set script "crashbackups stop\nif {\[catch {\n$body} problem\]} {\n"
    append script "    puts \"Error: \$problem\"\n} else {\n    puts \"SCRIPT FINISHED\"\n}\nquit -noprompt\n"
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
    set log [ReadFile [file join $folder magic.log]]
    if {[regexp -line {^Error: (.*)$} $log -> problem]} {
        Fail MAGIC "magic: $problem (see [file join $folder magic.log])"
    }
    return $log
}

# WIRING RESISTANCE
# Magic's extresist gives each listed net as a network from its port label to
# a terminal in each finger's diffusion. Every finger of a device draws an
# equal share, since its channel is far above the wiring, and the network is
# reduced to the one resistor that dissipates as much at that share. A net
# between two devices becomes two resistors from its label that add up to the
# resistance from one device to the other. The reduction is a DC solve in
# ngspice, which the project needs anyway.

proc ::extract::run_resistance {gds cell folder nets} {
    set gds [MagicFolder $gds $folder {*.ext *.res.ext magic.log}]
    set flat ${cell}_flat
    set include [join [lmap net $nets {list extresist include $net}] \n]
    set body [string map [list @GDS@ [list $gds] @CELL@ [list $cell] @FLAT@ [list $flat] \
        @NETS@ [list $nets] @INCLUDE@ $include] {
    drc off
    gds read @GDS@
    load @CELL@
    select top cell
    expand
    flatten @FLAT@
    load @FLAT@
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
}]
    set log [RunMagic $folder $body]
    if {![regexp -line {^SCRIPT FINISHED$} $log]
        || ![regexp -line {^Nets output: (\d+)} $log -> output] || $output != [llength $nets]} {
        Fail MAGIC "magic did not write the network of every listed net (see [file join $folder magic.log])"
    }
    file join $folder $flat.res.ext
}

# Resistors and terminals of Magic's .res.ext file. A device line gives its
# substrate, then its gate or top plate, then its terminals, quoted.
proc ::extract::read_resistance {path} {
    set resistors {}
    set devices {}
    set line_number 0
    foreach line [split [ReadFile $path] \n] {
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
                lappend resistors [list {*}[lrange $fields 1 2] [Number $where [lindex $fields 3]]]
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

# The nodes that the network's resistors join to the port node. In a
# flattened layout a net also holds nodes named after its subcells' labels,
# such as xtx.j on j, so the net is taken as the port's connected nodes.
proc ::extract::NetNodes {resistors net} {
    set neighbours [dict create]
    foreach resistor $resistors {
        lassign $resistor a b
        dict lappend neighbours $a $b
        dict lappend neighbours $b $a
    }
    set found [dict create $net 1]
    set queue [list $net]
    while {[llength $queue]} {
        set queue [lassign $queue node]
        if {![dict exists $neighbours $node]} {
            continue
        }
        foreach next [dict get $neighbours $node] {
            if {![dict exists $found $next]} {
                dict set found $next 1
                lappend queue $next
            }
        }
    }
    return $found
}

# Power in the network with the port at 0 V and each source drawing its
# weight in amperes out of its node
proc ::extract::solve_network {resistors port sources folder label} {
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
            Fail WIRING "$label: $node is not on the network"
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
        Fail WIRING "$label: ngspice did not solve the network (see $deck)"
    }
    set volts [dict create]
    foreach {- name value} [regexp -all -inline {v\((n\d+)\)\s*=\s*(\S+)} [ReadFile $out]] {
        dict set volts $name $value
    }
    set power 0.0
    dict for {node weight} $sources {
        set name [dict get $index $node]
        if {![dict exists $volts $name] || ![string is double -strict [dict get $volts $name]]} {
            Fail WIRING "$label: ngspice gave no voltage at $node"
        }
        set power [expr {$power - $weight * [dict get $volts $name]}]
    }
    return $power
}

# Series resistance of each transistor on the net, keyed by Magic's name of
# its gate. A net with more than two transistors, such as vss, keeps each
# arm from its label alone, since each device's current returns there.
proc ::extract::net_resistance {network net folder} {
    set nodes [NetNodes [dict get $network resistors] $net]
    set resistors {}
    foreach resistor [dict get $network resistors] {
        if {[dict exists $nodes [lindex $resistor 0]]} {
            lappend resistors $resistor
        }
    }
    set fingers [dict create]
    foreach device [dict get $network devices] {
        if {[DeviceKind [lindex $device 0]] ne "mos"} {
            continue
        }
        set gate [lindex $device 2]
        foreach terminal [lrange $device 3 end] {
            if {[dict exists $nodes $terminal]} {
                dict lappend fingers $gate $terminal
            }
        }
    }
    if {![llength $resistors] || ![dict size $fingers]} {
        Fail WIRING "$net: Magic gave no network with transistors on it"
    }
    set shares [dict create]
    dict for {gate terminals} $fingers {
        set sources [dict create]
        foreach terminal $terminals {
            set old [expr {[dict exists $sources $terminal] ? [dict get $sources $terminal] : 0.0}]
            dict set sources $terminal [expr {$old + 1.0 / [llength $terminals]}]
        }
        dict set shares $gate $sources
        dict set arms $gate [solve_network $resistors $net $sources $folder [legal_name ${net}_$gate]]
    }
    if {[dict size $fingers] == 2} {
        lassign [dict keys $shares] first second
        set sources [dict map {node weight} [dict get $shares $first] {expr {-$weight}}]
        dict for {node weight} [dict get $shares $second] {
            set old [expr {[dict exists $sources $node] ? [dict get $sources $node] : 0.0}]
            dict set sources $node [expr {$old + $weight}]
        }
        set link [solve_network $resistors $net $sources $folder [legal_name ${net}_link]]
        set scale [expr {$link / ([dict get $arms $first] + [dict get $arms $second])}]
        set arms [dict map {gate ohms} $arms {expr {$ohms * $scale}}]
    }
    return $arms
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

proc ::extract::main {arguments} {
    variable root
    set usage "usage: tclsh layout/extract.tcl \[-schematic FILE\] \[-technology FILE\] \[-resistance NETS\] GDS CELL OUTPUT"
    lassign [arguments $arguments {schematic technology resistance} $usage] options gds cell output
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
    set run [run_magic $gds $cell [file rootname $output].magic]
    set ext [read_ext [dict get $run ext]]
    CheckUnit $ext [dict get $run unit]
    set resistances [dict create]
    set nets [dict get $options resistance]
    if {[llength $nets]} {
        set folder [file join [file rootname $output].magic resistance]
        set network [read_resistance [run_resistance $gds $cell $folder $nets]]
        foreach net $nets {
            dict set resistances $net [net_resistance $network $net $folder]
        }
    }
    set result [rewrite $ext $tech [read_netlist [dict get $run spice]] $ports $cell $gds $resistances]
    set channel [open $output w]
    puts -nonewline $channel [dict get $result text]
    close $channel
    puts [report $result]
    puts "wrote $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::extract::main $argv} message]} {
        puts stderr "extract: $message"
        exit 1
    }
    exit 0
}
