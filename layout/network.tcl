package require Tcl 8.6

# A wiring network is a dict of dicts, node to neighbour to conductance. Each
# conductance is a list: its value in siemens, then its derivative with
# respect to the sheet or contact resistance of each class, taken as a
# factor on that class and held at 1. The derivatives give each reduced
# resistor its share of each class, so that the netlist can follow the
# corner's metal.

namespace eval ::network {
    # A group's private region must be cut off from the rest of the net by at
    # most this many nodes.
    variable largest_cut 8
}

proc ::network::Fail {message} {
    throw {EXTRACT WIRING} $message
}

# CONDUCTANCES

proc ::network::sum {a b} {
    lmap x $a y $b {expr {$x + $y}}
}

proc ::network::scaled {a factor} {
    lmap x $a {expr {$x * $factor}}
}

# A resistor of ohms with a share of each class that adds up to one
proc ::network::resistor {ohms shares} {
    if {$ohms <= 0} {
        Fail "a resistor of $ohms ohm"
    }
    set g [expr {1.0 / $ohms}]
    list $g {*}[lmap share $shares {expr {-$g * $share}}]
}

# The share of each class in the resistance of a conductance
proc ::network::shares {conductance} {
    set g [lindex $conductance 0]
    lmap d [lrange $conductance 1 end] {expr {-$d / $g}}
}

# g_a g_b / total, with its derivatives
proc ::network::Bridge {a b total} {
    set ga [lindex $a 0]
    set gb [lindex $b 0]
    set gt [lindex $total 0]
    set value [expr {$ga * $gb / $gt}]
    set result [list $value]
    foreach da [lrange $a 1 end] db [lrange $b 1 end] dt [lrange $total 1 end] {
        lappend result [expr {($da * $gb + $ga * $db) / $gt - $value * $dt / $gt}]
    }
    return $result
}

# GRAPH

proc ::network::connect {graphVar a b conductance} {
    upvar 1 $graphVar graph
    if {$a eq $b} {
        return
    }
    if {[dict exists $graph $a $b]} {
        set conductance [sum [dict get $graph $a $b] $conductance]
    }
    dict set graph $a $b $conductance
    dict set graph $b $a $conductance
}

proc ::network::remove {graphVar node} {
    upvar 1 $graphVar graph
    if {![dict exists $graph $node]} {
        return
    }
    foreach neighbour [dict keys [dict get $graph $node]] {
        dict unset graph $neighbour $node
    }
    dict unset graph $node
}

proc ::network::neighbours {graph node} {
    if {![dict exists $graph $node]} {
        return {}
    }
    dict keys [dict get $graph $node]
}

# Nodes joined to node through the graph
proc ::network::component {graph node} {
    set found [dict create $node 1]
    set queue [list $node]
    while {[llength $queue]} {
        set queue [lassign $queue current]
        foreach next [neighbours $graph $current] {
            if {![dict exists $found $next]} {
                dict set found $next 1
                lappend queue $next
            }
        }
    }
    dict keys $found
}

# STAR-MESH ELIMINATION
# Every node that is not kept goes, fewest neighbours first, whatever links
# that adds among its neighbours. The result is exact: every kept node sees
# the same network. Buckets of nodes by their count of neighbours hold
# stale entries, which are skipped as they come up.
proc ::network::eliminate {graphVar kept} {
    upvar 1 $graphVar graph
    set keep [dict create]
    foreach node $kept {
        dict set keep $node 1
    }
    set buckets [dict create]
    dict for {node links} $graph {
        if {![dict exists $keep $node]} {
            dict lappend buckets [dict size $links] $node
        }
    }
    set low 0
    set top [expr {[dict size $buckets] ? [tcl::mathfunc::max {*}[dict keys $buckets]] : 0}]
    while {$low <= $top} {
        if {![dict exists $buckets $low] || ![llength [dict get $buckets $low]]} {
            incr low
            continue
        }
        set rest [lassign [dict get $buckets $low] node]
        dict set buckets $low $rest
        if {![dict exists $graph $node] || [dict size [dict get $graph $node]] != $low} {
            continue
        }
        set neighbours [dict keys [dict get $graph $node]]
        Eliminate graph $node
        foreach neighbour $neighbours {
            if {![dict exists $keep $neighbour]} {
                set size [dict size [dict get $graph $neighbour]]
                dict lappend buckets $size $neighbour
                set low [expr {min($low, $size)}]
                set top [expr {max($top, $size)}]
            }
        }
    }
}

# Nodes with at most two neighbours, which series steps take out without
# moving any cut of the network
proc ::network::chains {graphVar kept} {
    upvar 1 $graphVar graph
    set keep [dict create]
    foreach node $kept {
        dict set keep $node 1
    }
    Chains graph $keep
}

proc ::network::Chains {graphVar keep} {
    upvar 1 $graphVar graph
    set work [dict keys $graph]
    while {[llength $work]} {
        set next {}
        foreach node $work {
            if {[dict exists $keep $node] || ![dict exists $graph $node]
                || [dict size [dict get $graph $node]] > 2} {
                continue
            }
            set neighbours [dict keys [dict get $graph $node]]
            Eliminate graph $node
            foreach neighbour $neighbours {
                if {![dict exists $keep $neighbour]} {
                    lappend next $neighbour
                }
            }
        }
        set work $next
    }
}

proc ::network::Eliminate {graphVar node} {
    upvar 1 $graphVar graph
    set links [dict get $graph $node]
    set names [dict keys $links]
    set count [llength $names]
    remove graph $node
    if {$count < 2} {
        return
    }
    set total [lindex [dict values $links] 0]
    foreach conductance [lrange [dict values $links] 1 end] {
        set total [sum $total $conductance]
    }
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $names $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set b [lindex $names $j]
            connect graph $a $b [Bridge [dict get $links $a] [dict get $links $b] $total]
        }
    }
}

# LINEAR SOLVE
# Node voltages of region, with every node outside it at 0 V, for each
# column of injected currents (a dict of node to list of amperes). Values
# only, by elimination fewest neighbours first.
proc ::network::solve {graph region currents columns} {
    set inside [dict create]
    foreach node $region {
        dict set inside $node 1
    }
    set zero [lrepeat $columns 0.0]
    set matrix [dict create]
    set diagonal [dict create]
    set right [dict create]
    foreach node $region {
        set total 0.0
        dict set matrix $node [dict create]
        dict for {next conductance} [dict get $graph $node] {
            set g [lindex $conductance 0]
            set total [expr {$total + $g}]
            if {[dict exists $inside $next]} {
                dict set matrix $node $next $g
            }
        }
        dict set diagonal $node $total
        dict set right $node [expr {[dict exists $currents $node] ? [dict get $currents $node] : $zero}]
    }

    # Buckets of nodes by their count of neighbours, with stale entries
    # skipped as they come up
    set buckets [dict create]
    dict for {node links} $matrix {
        dict lappend buckets [dict size $links] $node
    }
    set steps {}
    set low 0
    while {[dict size $matrix]} {
        set best ""
        while {$best eq ""} {
            if {![dict exists $buckets $low] || ![llength [dict get $buckets $low]]} {
                incr low
                continue
            }
            set rest [lassign [dict get $buckets $low] node]
            dict set buckets $low $rest
            if {[dict exists $matrix $node] && [dict size [dict get $matrix $node]] == $low} {
                set best $node
            }
        }
        set links [dict get $matrix $best]
        set pivot [dict get $diagonal $best]
        if {$pivot <= 0} {
            Fail "the network has a floating part at $best"
        }
        set b [dict get $right $best]
        dict unset matrix $best
        dict for {a ga} $links {
            dict unset matrix $a $best
            dict set diagonal $a [expr {[dict get $diagonal $a] - $ga * $ga / $pivot}]
            dict set right $a [lmap x [dict get $right $a] y $b {expr {$x + $ga * $y / $pivot}}]
            dict for {c gc} $links {
                if {$c ne $a} {
                    set old [expr {[dict exists $matrix $a $c] ? [dict get $matrix $a $c] : 0.0}]
                    dict set matrix $a $c [expr {$old + $ga * $gc / $pivot}]
                }
            }
            set size [dict size [dict get $matrix $a]]
            dict lappend buckets $size $a
            set low [expr {min($low, $size)}]
        }
        lappend steps [list $best $pivot $b $links]
    }

    set voltages [dict create]
    foreach step [lreverse $steps] {
        lassign $step node pivot b links
        set v $b
        dict for {next g} $links {
            set v [lmap x $v y [dict get $voltages $next] {expr {$x + $g * $y}}]
        }
        dict set voltages $node [lmap x $v {expr {$x / $pivot}}]
    }
    return $voltages
}

# MINIMUM CUT
# The fewest nodes whose removal parts sources from sinks, found by
# augmenting paths on the graph with each inner node split into an entry
# and an exit joined by a unit capacity. Returns the cut and the nodes on
# the sources' side, or {} when more than largest_cut nodes would be needed.
proc ::network::cut {graph sources sinks} {
    variable largest_cut
    set role [dict create]
    foreach node $sources {
        dict set role $node source
    }
    foreach node $sinks {
        if {[dict exists $role $node]} {
            return {}
        }
        dict set role $node sink
    }
    set through [dict create]
    set carried [dict create]
    set flows 0
    while 1 {
        lassign [Search $graph $role $through $carried $sources 1] parent last
        if {$last eq ""} {
            break
        }
        if {[incr flows] > $largest_cut} {
            return {}
        }
        # Push one unit back along the path
        set state $last
        while {[dict get $parent $state] ne ""} {
            set previous [dict get $parent $state]
            lassign $previous from fromside
            lassign $state to toside
            if {$from eq $to} {
                dict set through $to [expr {$toside eq "out" ? 1 : 0}]
            } elseif {$fromside eq "out"} {
                dict incr carried [list $from $to]
            } else {
                dict incr carried [list $to $from] -1
            }
            set state $previous
        }
    }
    lassign [Search $graph $role $through $carried $sources 0] parent
    set side [dict create]
    set entered [dict create]
    dict for {state -} $parent {
        lassign $state node half
        if {$half eq "out"} {
            dict set side $node 1
        } else {
            dict set entered $node 1
        }
    }
    set crossing {}
    foreach node [dict keys $entered] {
        if {![dict exists $side $node]} {
            lappend crossing $node
        }
    }
    list [lsort $crossing] [dict keys $side]
}

# Breadth-first search of the residual graph over states {node in} and
# {node out}. With stop, it ends at the first sink and returns the parents
# and the state that reached it; else it returns every state reached.
proc ::network::Search {graph role through carried sources stop} {
    set parent [dict create]
    set queue {}
    foreach node $sources {
        dict set parent [list $node out] ""
        lappend queue [list $node out]
    }
    while {[llength $queue]} {
        set queue [lassign $queue state]
        lassign $state node half
        set next {}
        if {$half eq "in"} {
            if {![dict exists $through $node] || ![dict get $through $node]} {
                lappend next [list $node out]
            }
            foreach neighbour [neighbours $graph $node] {
                if {[dict exists $carried [list $neighbour $node]]
                    && [dict get $carried [list $neighbour $node]] > 0} {
                    lappend next [list $neighbour out]
                }
            }
        } else {
            if {[dict exists $through $node] && [dict get $through $node]} {
                lappend next [list $node in]
            }
            foreach neighbour [neighbours $graph $node] {
                set kind [expr {[dict exists $role $neighbour] ? [dict get $role $neighbour] : "inner"}]
                if {$kind eq "source"} {
                    continue
                }
                if {$kind eq "sink"} {
                    if {$stop} {
                        return [list $parent $state]
                    }
                    continue
                }
                lappend next [list $neighbour in]
            }
        }
        foreach state2 $next {
            if {![dict exists $parent $state2]} {
                dict set parent $state2 $state
                lappend queue $state2
            }
        }
    }
    if {$stop} {
        return [list $parent ""]
    }
    list $parent
}

# EQUAL SHARES
# A device's fingers each draw the same share of its current, since a
# finger's channel is far above the wiring between them. The device meets
# the net on one node, name, joined to the cut that parts its fingers from
# the rest of the net. Seen from that cut the fingers' region is exactly a
# conductance w_c / r from name to each cut node c, where r is the resistance
# that dissipates the fingers' power at unit current and w_c the share of it
# that leaves through c, and a mesh among the cut nodes that is the region's
# own less the star's. With a single cut node the mesh is empty and the
# device sits behind r. Returns the resistance r and the cut.
proc ::network::aggregate {graphVar fingers name sinks} {
    upvar 1 $graphVar graph
    set weights [dict create]
    foreach finger $fingers {
        dict incr weights $finger
    }
    set count [llength $fingers]
    set nodes [dict keys $weights]
    set found [cut $graph $nodes $sinks]
    if {![llength $found]} {
        Fail "no cut of at most $::network::largest_cut nodes parts the fingers of $name from the rest of the net"
    }
    lassign $found crossing region
    if {![llength $crossing]} {
        Fail "the fingers of $name do not reach the rest of the net"
    }

    # One column for the fingers' current, one for each cut node held at 1 V
    set columns [expr {1 + ([llength $crossing] > 1 ? [llength $crossing] : 0)}]
    set currents [dict create]
    set inside [dict create]
    foreach node $region {
        dict set inside $node 1
        set column [lrepeat $columns 0.0]
        if {[dict exists $weights $node]} {
            lset column 0 [expr {double([dict get $weights $node]) / $count}]
        }
        dict set currents $node $column
    }
    if {$columns > 1} {
        set k 0
        foreach c $crossing {
            incr k
            dict for {node conductance} [dict get $graph $c] {
                if {[dict exists $inside $node]} {
                    set column [dict get $currents $node]
                    lset column $k [expr {[lindex $column $k] + [lindex $conductance 0]}]
                    dict set currents $node $column
                }
            }
        }
    }
    set voltages [solve $graph $region $currents $columns]

    # Resistance, its class derivatives and the shares of the cut nodes
    set r 0.0
    dict for {node weight} $weights {
        set r [expr {$r + double($weight) / $count * [lindex [dict get $voltages $node] 0]}]
    }
    set classes [expr {[llength [lindex [dict values [dict get $graph [lindex $region 0]]] 0]] - 1}]
    set derivative [lrepeat $classes 0.0]
    set shares [dict create]
    foreach node $region {
        set v [lindex [dict get $voltages $node] 0]
        dict for {next conductance} [dict get $graph $node] {
            if {[dict exists $inside $next]} {
                if {[string compare $next $node] < 0} {
                    continue
                }
                set w [lindex [dict get $voltages $next] 0]
            } else {
                set w 0.0
                dict set shares $next [expr {([dict exists $shares $next] ? [dict get $shares $next] : 0.0)
                                              + [lindex $conductance 0] * $v}]
            }
            set drop [expr {($v - $w) * ($v - $w)}]
            set derivative [lmap d $derivative x [lrange $conductance 1 end] {expr {$d - $drop * $x}}]
        }
    }
    if {$r <= 0} {
        Fail "the fingers of $name see no resistance"
    }
    # d(1/r) = -dr / r^2, kept as a share of 1/r
    set relative [lmap d $derivative {expr {-$d / $r}}]

    set mesh {}
    if {$columns > 1} {
        set k 0
        foreach c $crossing {
            incr k
            foreach other $crossing {
                if {[string compare $other $c] <= 0} {
                    continue
                }
                set g 0.0
                dict for {node conductance} [dict get $graph $other] {
                    if {[dict exists $inside $node]} {
                        set g [expr {$g + [lindex $conductance 0] * [lindex [dict get $voltages $node] $k]}]
                    }
                }
                lappend mesh $c $other [expr {$g - [dict get $shares $c] * [dict get $shares $other] / $r}]
            }
        }
    }

    foreach node $region {
        remove graph $node
    }
    foreach c $crossing {
        set g [expr {[dict get $shares $c] / $r}]
        connect graph $name $c [list $g {*}[lmap d $relative {expr {$g * $d}}]]
    }
    foreach {a b g} $mesh {
        connect graph $a $b [list $g {*}[lmap d $relative {expr {$g * $d}}]]
    }
    list $r $crossing
}
