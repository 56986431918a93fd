package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::admittance {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable pi [expr {acos(-1.0)}]

    # Each line inductor of the switch by the nets at its two ends
    variable inductors {
        {ant j} l_ant
        {t1 t2} l_tx1
        {t2 tx} l_tx2
        {r1 r2} l_rx1
        {r2 rx} l_rx2
    }

    # Nodes at which the ladder carries a load of the top level's own, and
    # every node of the line, where any other load fails
    variable wire_nodes {j t1 t2 r1 r2}
    variable line_nodes {ant j t1 t2 tx r1 r2 rx}
}

proc ::admittance::Fail {kind message} {
    throw [list ADMITTANCE $kind] $message
}

proc ::admittance::IsNumber {text} {
    variable number_pattern
    regexp $number_pattern $text
}

# COMPLEX NUMBERS
# A complex number is a list of its real and imaginary parts.

proc ::admittance::Add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc ::admittance::Negate {a} {
    lassign $a ar ai
    list [expr {-$ar}] [expr {-$ai}]
}

proc ::admittance::Subtract {a b} {
    Add $a [Negate $b]
}

proc ::admittance::Inverse {a} {
    lassign $a ar ai
    set norm [expr {$ar * $ar + $ai * $ai}]
    if {$norm == 0.0} {
        Fail ZERO "cannot invert zero"
    }
    list [expr {$ar / $norm}] [expr {-$ai / $norm}]
}

proc ::admittance::Magnitude {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# NGSPICE WRDATA

# The complex vectors of one .ac point, written by wrdata with wr_singlescale
# and wr_vecnames. ngspice writes each complex vector as two columns under
# the same name after one frequency column. The result is a dict with the
# frequency and each vector by its name in lower case, without #branch.
proc ::admittance::read_vectors {path} {
    if {![file isfile $path]} {
        Fail MISSING "$path: no such file"
    }
    set channel [open $path r]
    set lines [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*$}]
    close $channel
    if {![llength $lines]} {
        Fail EMPTY "$path: no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "frequency" || [llength $names] < 3 || [llength $names] % 2 != 1} {
        Fail HEADER "$path: header is not frequency and pairs of columns"
    }
    if {[llength $lines] != 2} {
        Fail ROWS "$path: [expr {[llength $lines] - 1}] rows, need one"
    }
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $values] != [llength $names]} {
        Fail ROW "$path:2: [llength $values] values, need [llength $names]"
    }
    foreach value $values {
        if {![IsNumber $value]} {
            Fail NUMBER "$path:2: \"$value\" is not a number"
        }
    }
    set vectors [dict create]
    foreach {real_name imaginary_name} [lrange $names 1 end] {real imaginary} [lrange $values 1 end] {
        if {$real_name ne $imaginary_name} {
            Fail HEADER "$path: column $real_name is not followed by its imaginary part"
        }
        regsub {#branch$} [string tolower $real_name] {} name
        if {[dict exists $vectors $name]} {
            Fail HEADER "$path: vector $name repeats"
        }
        dict set vectors $name [list [scan $real %g] [scan $imaginary %g]]
    }
    dict create frequency [scan [lindex $values 0] %g] vectors $vectors
}

proc ::admittance::Current {data source} {
    set source [string tolower $source]
    if {![dict exists $data vectors $source]} {
        Fail VECTOR "no current of source $source"
    }
    dict get $data vectors $source
}

# ADMITTANCES

# Admittance that a source at 1 V AC sees, minus its current, since ngspice
# counts a source's current from its positive node into it
proc ::admittance::driven {data source} {
    Negate [Current $data $source]
}

# Y matrix of a block copied once for each driven port. The copy of block
# driven at port d holds each port p at 0 V DC through source vBLOCK_d_p,
# with 1 V AC on d only, so Y(p,d) is minus the current of source vBLOCK_d_p.
proc ::admittance::matrix {data block ports} {
    set rows {}
    foreach port $ports {
        set row {}
        foreach drive $ports {
            lappend row [driven $data v${block}_${drive}_$port]
        }
        lappend rows $row
    }
    return $rows
}

# Admittance to ground of port drive, from the one copy driven there: the
# sum of the currents into every port, which is the column's sum of Y
proc ::admittance::load {data block drive ports} {
    set sum {0.0 0.0}
    foreach port $ports {
        set sum [Add $sum [driven $data v${block}_${drive}_$port]]
    }
    return $sum
}

# Conductance and capacitance of an admittance
proc ::admittance::element {y omega} {
    if {$omega <= 0} {
        Fail FREQUENCY "angular frequency $omega is not positive"
    }
    lassign $y real imaginary
    dict create g $real c [expr {$imaginary / $omega}]
}

# A network of ports read as the ladder reads it: the series element between
# each pair in series is -Y(a,b), each port's load to ground is its row's
# sum, and -Y(a,b) of every other pair is a coupling that the ladder leaves
# out. Pairs are named in the order of ports.
proc ::admittance::network {matrix omega ports series} {
    set size [llength $ports]
    if {$size < 2 || [llength $matrix] != $size} {
        Fail SIZE "need at least two ports and a $size by $size matrix"
    }
    foreach row $matrix {
        if {[llength $row] != $size} {
            Fail SIZE "need a $size by $size matrix"
        }
    }
    set joined {}
    foreach pair $series {
        lassign $pair a b
        if {[llength $pair] != 2 || $a ni $ports || $b ni $ports || $a eq $b} {
            Fail PAIR "series pair \"$pair\" is not two of the ports [join $ports {, }]"
        }
        lappend joined [list $a $b] [list $b $a]
    }
    set result [dict create]
    foreach port $ports row $matrix {
        set sum {0.0 0.0}
        foreach value $row {
            set sum [Add $sum $value]
        }
        dict set result load_$port [element $sum $omega]
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set k [expr {$i + 1}]} {$k < $size} {incr k} {
            set pair [list [lindex $ports $i] [lindex $ports $k]]
            set kind [expr {$pair in $joined ? "series" : "coupling"}]
            dict set result ${kind}_[join $pair _] [element [Negate [lindex $matrix $i $k]] $omega]
        }
    }
    return $result
}

# Inductance, series resistance and Q at f_q of a series L and R, from its
# admittance at omega
proc ::admittance::inductor {y omega f_q} {
    variable pi
    lassign [Inverse $y] resistance reactance
    if {$resistance <= 0 || $reactance <= 0} {
        Fail INDUCTOR "impedance $resistance + j$reactance is not a lossy inductor"
    }
    set inductance [expr {$reactance / $omega}]
    dict create l $inductance r $resistance q [expr {2.0 * $pi * $f_q * $inductance / $resistance}]
}

# S PARAMETERS

# The S matrix at frequency in a sweep from sparams::from_wrdata
proc ::admittance::at {data frequency} {
    dict for {point matrix} $data {
        if {abs($point - $frequency) <= 1e-6 * $frequency} {
            return $matrix
        }
    }
    Fail FREQUENCY [format "the sweep has no point at %g GHz" [expr {$frequency / 1e9}]]
}

proc ::admittance::insertion_loss {s} {
    set magnitude [Magnitude $s]
    if {$magnitude <= 0} {
        Fail ZERO "zero transmission"
    }
    expr {-20.0 * log10($magnitude)}
}

# Largest |model - transistors| over the states, each a dict of loss by state
proc ::admittance::il_error {model transistors} {
    if {![dict size $model]} {
        Fail STATE "no states"
    }
    if {[lsort [dict keys $model]] ne [lsort [dict keys $transistors]]} {
        Fail STATE "model states [dict keys $model] against transistor states [dict keys $transistors]"
    }
    set worst 0.0
    dict for {state loss} $model {
        set worst [expr {max($worst, abs($loss - [dict get $transistors $state]))}]
    }
    return $worst
}

# NETLIST OF THE TOP LEVEL

# Fields of a SPICE line, a brace expression with spaces kept as one field
proc ::admittance::Fields {line} {
    regexp -all -inline {(?:[^\s\{]*\{[^\}]*\}\S*)|\S+} $line
}

# Default parameters and element lines of one subcircuit of a file, with
# continuations joined and comments dropped
proc ::admittance::subcircuit {path name} {
    set lines [netlist::lines $path]
    set inside 0
    set found 0
    set parameters [dict create]
    set elements {}
    foreach line $lines {
        set fields [Fields $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $fields 1] $name]} {
            set inside 1
            set found 1
            foreach field [lrange $fields 2 end] {
                if {[regexp {^([^=]+)=(.+)$} $field -> key value]} {
                    dict set parameters [string tolower $key] $value
                }
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $head 0] eq "."} {
            Fail SYNTAX "$path: $head inside $name"
        }
        lappend elements $line
    }
    if {!$found} {
        Fail CELL "$path: no subcircuit $name"
    }
    if {$inside} {
        Fail SYNTAX "$path: $name has no .ends"
    }
    dict create parameters $parameters elements $elements
}

# Position of the last node field of an element line, and for an instance
# the name of its subcircuit or model
proc ::admittance::Shape {line} {
    set fields [Fields $line]
    set kind [string tolower [string index [lindex $fields 0] 0]]
    switch -- $kind {
        r - c - l - d {
            if {[llength $fields] < 4} {
                Fail SYNTAX "\"$line\": too few fields"
            }
            return [list 2 [lindex $fields 3]]
        }
        x {
            set last [expr {[llength $fields] - 1}]
            for {set i 1} {$i < [llength $fields]} {incr i} {
                if {[string first = [lindex $fields $i]] >= 0} {
                    set last [expr {$i - 1}]
                    break
                }
            }
            if {$last < 2} {
                Fail SYNTAX "\"$line\": an instance with no nodes"
            }
            return [list [expr {$last - 1}] [lindex $fields $last]]
        }
    }
    Fail SYNTAX "\"$line\": cannot read the nodes of this element"
}

proc ::admittance::nodes {line} {
    lassign [Shape $line] last
    string tolower [lrange [Fields $line] 1 $last]
}

# The line with its element renamed name_suffix and its nodes mapped
proc ::admittance::renamed {line suffix map} {
    lassign [Shape $line] last
    set fields [Fields $line]
    lset fields 0 [lindex $fields 0]_$suffix
    for {set i 1} {$i <= $last} {incr i} {
        set node [string tolower [lindex $fields $i]]
        if {[dict exists $map $node]} {
            lset fields $i [dict get $map $node]
        }
    }
    join $fields
}

# The instance line of each line inductor, by its ladder parameter
proc ::admittance::inductors {elements} {
    variable inductors
    set found [dict create]
    foreach line $elements {
        lassign [Shape $line] last cell
        if {![string equal -nocase $cell inductor]} {
            continue
        }
        set ends [nodes $line]
        set name {}
        dict for {pair parameter} $inductors {
            if {$ends eq $pair || $ends eq [lreverse $pair]} {
                set name $parameter
            }
        }
        if {$name eq {}} {
            Fail INDUCTOR "\"$line\": an inductor from [join $ends { to }] is no line inductor of the ladder"
        }
        if {[dict exists $found $name]} {
            Fail INDUCTOR "two inductors for $name"
        }
        dict set found $name $line
    }
    foreach {pair parameter} $inductors {
        if {![dict exists $found $parameter]} {
            Fail INDUCTOR "no inductor from [join $pair { to }] for $parameter"
        }
    }
    return $found
}

# The top level's own loads, the elements that join one line node to vss
# and nothing else, by line node
proc ::admittance::loads {elements} {
    variable wire_nodes
    variable line_nodes
    set found [dict create]
    foreach line $elements {
        set ends [lsort -unique [nodes $line]]
        set others [lsearch -all -inline -not -exact $ends vss]
        if {[llength $others] != 1 || "vss" ni $ends || [lindex $others 0] ni $line_nodes} {
            continue
        }
        set node [lindex $others 0]
        if {$node ni $wire_nodes} {
            Fail LOAD "\"$line\": the ladder carries no load of the top level at $node"
        }
        dict lappend found $node $line
    }
    if {![dict size $found]} {
        Fail LOAD "no load of the top level at [join $wire_nodes {, }]"
    }
    return $found
}

# MODEL CARD

proc ::admittance::card {model type parameters} {
    set lines [list ".model $model $type"]
    dict for {name value} $parameters {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            Fail NUMBER "parameter $name is \"$value\""
        }
        lappend lines [format "+ %s=%.8g" $name $value]
    }
    join $lines \n
}

# The parameters of a card file that holds one .model card of type and
# exactly the parameters in names
proc ::admittance::read_card {path model type names} {
    if {![file isfile $path]} {
        Fail MISSING "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set fields {}
    set cards 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string match -nocase .model* $line]} {
            incr cards
            set head [regexp -all -inline {\S+} $line]
            if {[llength $head] < 3 || ![string equal -nocase [lindex $head 1] $model] || ![string equal -nocase [lindex $head 2] $type]} {
                Fail CARD "$path:$number: not a .model $model $type card"
            }
            lappend fields {*}[lrange $head 3 end]
        } elseif {[string index $line 0] eq "+" && $cards} {
            lappend fields {*}[regexp -all -inline {\S+} [string range $line 1 end]]
        } else {
            Fail CARD "$path:$number: \"$line\" is no part of the card"
        }
    }
    if {$cards != 1} {
        Fail CARD "$path: $cards .model cards, need one"
    }
    set parameters [dict create]
    foreach field $fields {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $field -> name value] || ![IsNumber $value]} {
            Fail CARD "$path: \"$field\" is not name=number"
        }
        set name [string tolower $name]
        if {[dict exists $parameters $name]} {
            Fail CARD "$path: $name is given twice"
        }
        if {$name ni $names} {
            Fail CARD "$path: $name is no parameter of the card"
        }
        dict set parameters $name [scan $value %g]
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            Fail CARD "$path: no $name"
        }
    }
    return $parameters
}
