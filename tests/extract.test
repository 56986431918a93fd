package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root layout extract.tcl]
set cases [file join $here cases extract]
source $script

# Keep scratch files out of the work tree, and out of tcltest's own folder,
# which would report them as left behind.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] extract-test-[pid]]
file mkdir [file join $scratch tcltest]
configure -tmpdir [file join $scratch tcltest]

# HELPERS

proc case {args} {
    file join $::cases {*}$args
}

# A copy of a case file with some text replaced, in the scratch folder
proc variant {name map} {
    set channel [open [case $name] r]
    set text [read $channel]
    close $channel
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "variant of $name changes nothing"
    }
    set path [file join $::scratch [incr ::variants]-$name]
    set channel [open $path w]
    puts -nonewline $channel $changed
    close $channel
    return $path
}
set variants 0

# Error code of a script, or ok
proc error_code {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [lrange [dict get $options -errorcode] 0 1]
    }
    return ok
}

proc near {tolerance expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have] || abs($want - $have) > $tolerance} {
            return 0
        }
    }
    return 1
}
customMatch attofarad [list near 1e-21]
customMatch close [list near 1e-9]

proc rewrite_case {{ext cell_flat_ext.txt} {spice cell_flat.spice} {schematic cell.sp} {technology plates.tech}} {
    foreach name {ext spice schematic technology} {
        if {[file pathtype [set $name]] ne "absolute"} {
            set $name [case [set $name]]
        }
    }
    ::extract::rewrite [::extract::read_ext $ext] [::extract::read_technology $technology] \
        [::extract::read_netlist $spice] [::extract::read_ports $schematic cell] cell
}

proc lines_matching {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# MERGE

test extract-1.1 {three fingers, one of them turned round, become one device} -body {
    lines_matching [dict get [rewrite_case] text] {^xm.* g x1_s b1 }
} -result {{xm1 d g x1_s b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=3 mult=3 ad=0.233333 as=0.283333 pd=1.8 ps=1.9}}

test extract-1.2 {devices with another gate or another body stay apart} -body {
    lines_matching [dict get [rewrite_case] text] {^xm}
} -result {{xm1 d g x1_s b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=3 mult=3 ad=0.233333 as=0.283333 pd=1.8 ps=1.9} {xm2 d x1_r x1_s b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.225 as=0.225 pd=2.45 ps=2.45} {xm3 d g x1_s b2 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.2 as=0.2 pd=1.4 ps=1.4}}

test extract-1.3 {device counts before and after merging} -body {
    set result [rewrite_case]
    list [dict get $result devices_magic] [dict get $result devices]
} -result {7 5}

test extract-1.4 {a finger of another length stays apart} -body {
    set spice [variant cell_flat.spice {{ad=0.35 pd=2.7 as=0.175 ps=1.35 w=1 l=0.15} {ad=0.35 pd=2.7 as=0.175 ps=1.35 w=1 l=0.18}}]
    lines_matching [dict get [rewrite_case cell_flat_ext.txt $spice] text] {^xm.* g x1_s b1 }
} -result {{xm1 d g x1_s b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=2 mult=2 ad=0.175 as=0.3375 pd=1.35 ps=2.175} {xm2 d g x1_s b1 sky130_fd_pr__nfet_01v8 l=0.18 w=1 nf=1 m=1 mult=1 ad=0.35 as=0.175 pd=2.7 ps=1.35}}

test extract-1.5 {resistors and MIM capacitors keep their own lines, top plate first} -body {
    lines_matching [dict get [rewrite_case] text] {^x[rc]}
} -result {{xr1 d g vss sky130_fd_pr__res_high_po_0p35 l=5} {xc1 d vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4}}

test extract-1.6 {each transistor is one finger repeated, with m and mult its finger count} -body {
    lmap line [lines_matching [dict get [rewrite_case] text] {^xm}] {
        regexp { nf=(\S+) m=(\S+) mult=(\S+) } $line -> nf m mult
        list $nf $m $mult
    }
} -result {{1 3 3} {1 1 1} {1 1 1}}

test extract-1.7 {a finger with m other than 1 fails} -body {
    error_code {rewrite_case cell_flat_ext.txt [variant cell_flat.spice {{ps=2.45 w=1} {ps=2.45 w=1 m=2}}]}
} -result {EXTRACT GARBLED}

test extract-1.8 {a finger without a width fails} -body {
    error_code {rewrite_case cell_flat_ext.txt [variant cell_flat.spice {{ps=1.4 w=1 l=0.15} {ps=1.4 l=0.15}}]}
} -result {EXTRACT GARBLED}

test extract-1.9 {a finger with nf fails} -body {
    error_code {rewrite_case cell_flat_ext.txt [variant cell_flat.spice {{ps=1.4 w=1} {ps=1.4 w=1 nf=2}}]}
} -result {EXTRACT GARBLED}

# CAPACITORS

test extract-2.1 {the island and deep n-well plates are dropped} -body {
    set result [rewrite_case]
    list [dict get $result island_plates] [dict get $result well_plates]
} -match attofarad -result {3.44e-15 11.6e-15}

test extract-2.2 {Magic's total and the capacitance kept} -body {
    set result [rewrite_case]
    list [dict get $result magic] [dict get $result kept]
} -match attofarad -result {15.332e-15 0.292e-15}

test extract-2.3 {wiring stays, and so does the rest of each plate's capacitor, in the order of the nets' names} -body {
    lines_matching [dict get [rewrite_case] text] {^c}
} -result {{c1 a_5_5 g 0.001f} {c2 b1 well 0.012f} {c3 b2 w2 0.003f} {c4 b2 well 0.004f} {c5 d g 0.15f} {c6 d vss 0.01f} {c7 d x1_s 0.03f} {c8 g vss 0.02f} {c9 vss w2 0.007f} {c10 vss well 0.05f} {c11 vss x1_s 0.005f}}

test extract-2.4 {the plates come from the technology's default variant} -body {
    set technology [::extract::read_technology [case plates.tech]]
    dict map {key value} $technology {set value}
} -result {pwell_class 0 pwell_sheet 4400000 pwell_plate 80.0 dnwell_class 1 dnwell_sheet 2200000 dnwell_plate 100.0 classes 3}

test extract-2.5 {the kit's technology gives 120 aF/um2 for both plates} -body {
    set technology [::extract::read_technology [::extract::default_technology]]
    list [dict get $technology pwell_plate] [dict get $technology dnwell_plate] \
        [dict get $technology pwell_class] [dict get $technology dnwell_class]
} -result {120.0 120.0 0 1}

test extract-2.6 {an island's capacitor under its plate, in no well, fails} -body {
    error_code {rewrite_case [variant cell_flat_ext.txt {{"b1" "well" 2652} {"b1" "well" 2000}}] \
        [variant cell_flat.spice {{b1 well 2.652f} {b1 well 2.0f}}]}
} -result {EXTRACT PLATE}

test extract-2.7 {a well under its plate to the substrate fails} -body {
    error_code {rewrite_case cell_flat_ext.txt [variant cell_flat.spice {{VSUBS 9.65f} {VSUBS 5f}}]}
} -result {EXTRACT PLATE}

test extract-2.8 {an island that two wells could hold fails} -body {
    error_code {rewrite_case cell_flat_ext.txt [variant cell_flat.spice {{b2 well 0.004f} {b2 well 0.9f}}]}
} -result {EXTRACT PLATE}

test extract-2.9 {a technology without the plates fails} -body {
    error_code {::extract::read_technology [variant plates.tech {{defaultoverlap     pwell well dnwell dwell 80} {}}]}
} -result {EXTRACT TECHNOLOGY}

test extract-2.10 {an extraction with other resistance classes than the technology fails} -body {
    error_code {rewrite_case [variant cell_flat_ext.txt {{resistclasses 4400000 2200000 12800} {resistclasses 4400000 2575000 12800}}]}
} -result {EXTRACT TECHNOLOGY}

# NAMES AND PORTS

test extract-3.1 {the schematic's port order, its continuation line and parameter} -body {
    ::extract::read_ports [case cell.sp] CELL
} -result {g d vss well w2 b1 b2}

test extract-3.2 {top labels, then the shallowest subcell label, then Magic's name} -body {
    set names [dict get [rewrite_case] names]
    lmap record {d x1.s a_10_n20# a_5_5# vss} {dict get $names $record}
} -result {d x1_s x1_r a_5_5 vss}

test extract-3.3 {names that ngspice must not see raw} -body {
    lmap name {x1/n1 x1.x2.n x1[0]/n a_n275_n274# -a} {::extract::legal_name $name}
} -result {x1_n1 x1_x2_n x1_0_n a_n275_n274 a}

test extract-3.4 {two nets that would share a name stay apart, and none is called gnd} -body {
    set ext [dict create path test nodes {x1.s {} x1/s {} gnd {} a {}} \
        aliases {x1.s x1.s x1/s x1/s gnd gnd a {a A}}]
    set names [dict get [::extract::net_names $ext {a}] names]
    lmap record {a x1.s x1/s gnd} {dict get $names $record}
} -result {a x1_s x1_s_ gnd_}

test extract-3.9 {two ports on one net fail} -body {
    error_code {rewrite_case [variant cell_flat_ext.txt {{equiv "d" "x1.n1"} {equiv "d" "x1.n1"
equiv "d" "G"}}]}
} -result {EXTRACT PORTS}

test extract-3.10 {a port on two nets that the layout does not connect fails} -body {
    error_code {rewrite_case [variant cell_flat_ext.txt {{"x1.s"} {"D"}}] \
        [variant cell_flat.spice {x1.s D}]}
} -result {EXTRACT PORTS}

test extract-3.5 {a port that no top label names fails} -body {
    error_code {rewrite_case cell_flat_ext.txt cell_flat.spice [variant cell.sp {{b1 b2} {b1 b2 t9}}]}
} -result {EXTRACT PORTS}

test extract-3.6 {a port named only inside a subcell fails} -body {
    error_code {rewrite_case cell_flat_ext.txt cell_flat.spice [variant cell.sp {{b1 b2} {b1 b2 s}}]}
} -result {EXTRACT PORTS}

test extract-3.7 {a schematic without the cell fails} -body {
    error_code {::extract::read_ports [case cell.sp] txcore}
} -result {EXTRACT PORTS}

test extract-3.8 {the netlist text begins with the cell and its ports} -body {
    lrange [split [dict get [rewrite_case] text] \n] 0 0
} -result {{.subckt cell g d vss well w2 b1 b2}}

# GARBLED OR MISSING INPUT

test extract-4.1 {a missing .ext file fails} -body {
    error_code {::extract::read_ext [file join $scratch none.ext]}
} -result {EXTRACT MISSING}

test extract-4.2 {a node record short of a field fails} -body {
    error_code {::extract::read_ext [variant cell_flat_ext.txt {{li 0 0 0 0 400 80} {li 0 0 0 0 400}}]}
} -result {EXTRACT GARBLED}

test extract-4.3 {a hierarchical extraction fails} -body {
    error_code {::extract::read_ext [variant cell_flat_ext.txt {{node "d"} {use pair x1 1 0 0 0 1 0
node "d"}}]}
} -result {EXTRACT NOT_FLAT}

test extract-4.4 {a net of Magic's netlist that the .ext lacks fails} -body {
    error_code {rewrite_case cell_flat_ext.txt [variant cell_flat.spice {{C5 a_5_5# g} {C5 a_6_6# g}}]}
} -result {EXTRACT NAMES}

test extract-4.5 {an element that the extraction does not handle fails} -body {
    error_code {::extract::read_netlist [variant cell_flat.spice {{C0 d g 0.15f} {R0 d g 12}}]}
} -result {EXTRACT GARBLED}

test extract-4.6 {a capacitor value that is no number fails} -body {
    error_code {::extract::read_netlist [variant cell_flat.spice {{C0 d g 0.15f} {C0 d g 0.15x}}]}
} -result {EXTRACT NUMBER}

test extract-4.7 {a continuation without a line before it fails} -body {
    error_code {::extract::read_netlist [variant cell_flat.spice {{* NGSPICE} {+ w=1
* NGSPICE}}]}
} -result {EXTRACT GARBLED}

test extract-4.8 {an .ext without a scale line fails} -body {
    error_code {::extract::read_ext [variant cell_flat_ext.txt {{scale 1000 1 500000} {}}]}
} -result {EXTRACT GARBLED}

test extract-4.12 {two unconnected pieces with one label are joined, as ext2spice does, with a warning} -body {
    set ext [::extract::read_ext [variant cell_flat_ext.txt {{node "g" 10 20 0 100 li 0 0 0 0 8000 400} {node "g" 10 20 0 100 li 0 0 0 0 8000 400
node "g" 10 7 0 900 li 0 0 0 0 4000 200}}]]
    list [dict get $ext nodes g] [dict get [::extract::net_names $ext {g}] notes]
} -result {{capacitance 27.0 areas {0.0 0.0 12000.0} perimeters {0.0 0.0 600.0}} {{pieces labelled g that the layout does not connect are joined by their label}}}

test extract-4.9 {the grid step from the .ext scale line} -body {
    dict get [::extract::read_ext [case cell_flat_ext.txt]] unit
} -match close -result 0.005

test extract-4.10 {the command fails with a message on a missing layout} -body {
    set errors [file join $scratch errors.txt]
    list [catch {exec [info nameofexecutable] $script -schematic [case cell.sp] \
        [file join $scratch none.gds] cell [file join $scratch out.spice] 2> $errors}] [string match "extract: *none.gds: no such file*" [viewFile $errors]]
} -result {1 1}

test extract-4.11 {the command fails with its usage on too few arguments} -body {
    set errors [file join $scratch errors.txt]
    list [catch {exec [info nameofexecutable] $script cell 2> $errors}] [viewFile $errors]
} -result {1 {extract: usage: tclsh layout/extract.tcl [-schematic FILE] [-technology FILE] [-resistance NETS] [-full FILE] [-pins FILE -pinned FILE] GDS CELL OUTPUT}}

test extract-4.12 {options before the three words, the others empty} -body {
    ::extract::arguments {-technology t.tech a.gds a out.spice} {schematic technology} usage
} -result {{schematic {} technology t.tech} a.gds a out.spice}

test extract-4.13 {an unknown option fails} -body {
    error_code {::extract::arguments {-bogus x a.gds a out.spice} {schematic technology} usage}
} -result {EXTRACT USAGE}

test extract-4.14 {four words fail} -body {
    error_code {::extract::arguments {a.gds a out.spice more} {schematic technology} usage}
} -result {EXTRACT USAGE}

# WIRING NETWORKS

# The case cell with the network of x1.s, reduced with no scaled runs
proc wired_case {{networks cell_res_ext.txt}} {
    set run [dict replace [::extract::read_wiring [case cell_wired.spice] [case $networks] {x1.s}] nets {x1.s}]
    ::extract::rewrite [::extract::read_ext [case cell_flat_ext.txt]] [::extract::read_technology [case plates.tech]] \
        [::extract::read_netlist [case cell_flat.spice]] [::extract::read_ports [case cell.sp] cell] cell "" \
        [dict create run $run scaled {} folder $::scratch classes {} factors {}]
}

# Each wiring resistor as its two nodes in order and its ohms
proc wiring {text} {
    set found {}
    foreach line [lines_matching $text {^rw}] {
        lassign $line - a b ohms
        lappend found [list {*}[lsort [list $a $b]] $ohms]
    }
    lsort $found
}

test extract-6.1 {a node of a wired net belongs to its label's net} -body {
    set nets {vss 1 xtx.s1 1}
    list [::extract::WiredNet vss.t12 $nets] [::extract::WiredNet xtx.s1.n3 $nets] \
        [::extract::WiredNet vss $nets] [::extract::WiredNet a_1# $nets] [::extract::WiredNet vdd.t1 $nets]
} -result {vss xtx.s1 vss {} {}}

test extract-6.2 {the three fingers meet behind their equal-share resistance, and the others keep their nodes} -body {
    wiring [dict get [wired_case] text]
} -result {{x1_s x1_s_n1 1} {x1_s x1_s_xm3 5} {x1_s_n1 x1_s_xm1 1} {x1_s_n1 x1_s_xm2 2}}

test extract-6.3 {each device's terminal moves onto its node of the network} -body {
    lines_matching [dict get [wired_case] text] {^xm}
} -result {{xm1 d g x1_s_xm1 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=3 mult=3 ad=0.233333 as=0.283333 pd=1.8 ps=1.9} {xm2 d x1_r x1_s_xm2 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.225 as=0.225 pd=2.45 ps=2.45} {xm3 d g x1_s_xm3 b2 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.2 as=0.2 pd=1.4 ps=1.4}}

test extract-6.4 {a resistor without a class keeps its nominal value at every corner, from 30 C} -body {
    lindex [lines_matching [dict get [wired_case] text] {^rw.* 5 }] 0
} -result {rw2 x1_s x1_s_xm3 5 tc1=0 tc2=0 dtemp=-3 scale={1}}

test extract-6.5 {a network with a word for a value fails} -body {
    error_code {wired_case [variant cell_res_ext.txt {{"x1.s.t3" 2.0} {"x1.s.t3" two}}]}
} -result {EXTRACT NUMBER}

test extract-6.6 {a missing networks file fails} -body {
    error_code {::extract::read_wiring [case cell_wired.spice] [file join $scratch none.res.ext] {x1.s}}
} -result {EXTRACT MISSING}

test extract-6.7 {a terminal off its label's network fails} -body {
    error_code {wired_case [variant cell_res_ext.txt {{resist "x1.s" "x1.s.t4" 5.0} {}}]}
} -result {EXTRACT WIRING}

test extract-6.8 {resistor lines fail in a plain netlist} -body {
    error_code {::extract::read_netlist [case cell_wired.spice] 0}
} -result ok

test extract-6.9 {a resistor in Magic's plain netlist fails, and is read where the networks are} -body {
    set path [variant cell_flat.spice {{C0 d g 0.15f} {R0 d g 2.0}}]
    list [error_code {::extract::read_netlist $path}] [dict get [::extract::read_netlist $path 1] resistors]
} -result {{EXTRACT GARBLED} {{d g 2.0}}}

test extract-6.10 {a pin kept apart becomes a port of its own with its wiring} -body {
    set networks [variant cell_res_ext.txt {{resist "x1.s" "x1.s.t4" 5.0} {resist "x1.s" "x1.s.t4" 5.0
resist "x1.s.n1" "x1.s.pin" 0.5}}]
    set run [dict replace [::extract::read_wiring [case cell_wired.spice] $networks {x1.s}] nets {x1.s} \
        pins {x1.s {x1.s.pin}}]
    set text [dict get [::extract::rewrite [::extract::read_ext [case cell_flat_ext.txt]] \
        [::extract::read_technology [case plates.tech]] [::extract::read_netlist [case cell_flat.spice]] \
        [::extract::read_ports [case cell.sp] cell] cell "" \
        [dict create run $run scaled {} folder $::scratch classes {} factors {}]] text]
    list [lines_matching $text {^\.subckt}] [lsearch -inline [wiring $text] *x1_s_pin*]
} -result {{{.subckt cell g d vss well w2 b1 b2 x1_s_pin}} {x1_s_n1 x1_s_pin 0.5}}

test extract-6.11 {pins read from the layout's list, and a garbled or lone pin fails} -body {
    set good [file join $scratch pins.txt]
    set channel [open $good w]
    puts $channel "name vss_a layer metal5 rect {0 0 1 1}\nname vss_b layer metal5 rect {5 0 6 1.5}"
    close $channel
    set one [file join $scratch one_pin.txt]
    set channel [open $one w]
    puts $channel "name vss_a layer metal5 rect {0 0 1 1}"
    close $channel
    set bad [file join $scratch bad_pins.txt]
    set channel [open $bad w]
    puts $channel "name vss_a layer metal5 rect {0 0 one 1}\nname vss_b rect {5 0 6 1}"
    close $channel
    list [lmap pin [::extract::read_pins $good] {dict get $pin name}] \
        [error_code {::extract::read_pins $one}] [error_code {::extract::read_pins $bad}]
} -result {{vss_a vss_b} {EXTRACT GARBLED} {EXTRACT NUMBER}}

# CORNERS

test extract-7.1 {the kit's parameters and coefficients of each class} -body {
    set ::extract::classes {li {resist (allli)/locali} rl1 tc1rl1 tc2rl1 via {contact m2c} rcvia tc1rvia tc2rvia}
    set table [::extract::class_table [case kit_rc.spice] [case kit_models.spice]]
    lmap class $table {
        list [dict get $class parameter] {*}[lmap key {typical tc1 tc2} {format %.4g [dict get $class $key]}]
    }
} -cleanup {
    unset ::extract::classes
    source $script
} -result {{rl1 12.2 0.0006045 -3.693e-07} {rcvia 4.5 0.001081 -1.903e-07}}

test extract-7.2 {a class that the kit does not give fails} -body {
    set ::extract::classes {m5 {resist (allm5)/metal5} rm5 tc1rl1 tc2rl1}
    error_code {::extract::class_table [case kit_rc.spice] [case kit_models.spice]}
} -cleanup {
    unset ::extract::classes
    source $script
} -result {EXTRACT KIT}

# A resistor of half metal 1 and half via, as the kit's classes give them
set two_classes {
    {name m12 parameter rm1 typical 0.125 tc1 0.003179 tc2 3.094e-07}
    {name via parameter rcvia typical 4.5 tc1 0.001081 tc2 -1.903e-07}
}

test extract-7.3 {a known resistor written with its corner and temperature terms} -body {
    ::extract::ResistorTerms {0.5 0.5 0.0} $two_classes
} -result {tc1=0.00213 tc2=5.955e-08 dtemp=-3 scale={0.5*rm1/0.125+0.5*rcvia/4.5}}

test extract-7.4 {the share that no class explains stays as a constant} -body {
    ::extract::ResistorTerms {0.6 0.0 0.4} $two_classes
} -result {tc1=0.001907 tc2=1.856e-07 dtemp=-3 scale={0.6*rm1/0.125+0.4}}

test extract-7.5 {ngspice takes the resistor to the kit's high corner at 85 C} -body {
    set deck [file join $scratch corner.sp]
    set channel [open $deck w]
    puts $channel "* corner\n.param rm1=0.139 rcvia=11.85\nv1 a 0 dc 1"
    puts $channel "r1 a 0 2 [::extract::ResistorTerms {0.5 0.5 0.0} $two_classes]"
    puts $channel ".control\nset num_threads=1\noption temp=85\nop\nprint -1/i(v1)\n.endc\n.end"
    close $channel
    regexp -line {1/i\(v1\)\s*=\s*(\S+)} [exec ngspice -b $deck 2>@1] -> ohms
    set expected [expr {2 * (0.5 * 0.139 / 0.125 + 0.5 * 11.85 / 4.5)
                        * (1 + 0.00213 * 55 + 5.955e-08 * 55 * 55)}]
    expr {abs($ohms / $expected - 1) < 1e-4 ? "ok" : "$ohms against $expected"}
} -result ok

test extract-7.6 {the capacitance follows the kit's field oxide switch to each corner} -body {
    set scale [::extract::CapacitanceScale 1.4 0.8]
    set values {}
    foreach switch {1.19 1.0 0.81} {
        lappend values [expr [string map [list sw_fox_cap $switch] [string trim $scale "{}"]]]
    }
    list $scale $values
} -match glob -result {{{1+(sw_fox_cap-1)/0.19*(sw_fox_cap>1 ? 0.4 : 0.2)}} {1.4* 1.0 0.8*}}

test extract-7.7 {one class of the default variant scaled, and the factor that rounding leaves} -body {
    set copy [file join $scratch scaled.tech]
    ::extract::scaled_technology [case plates.tech] $copy {resist (allli)/locali} 1.1
} -match close -result [list [expr {14080.0 / 12800}]]

test extract-7.8 {the scaled copy keeps the other variants} -body {
    set copy [file join $scratch scaled.tech]
    ::extract::scaled_technology [case plates.tech] $copy {resist (allli)/locali} 1.1
    lmap line [lines_matching [viewFile $copy] {allli}] {lindex $line end}
} -result {14080 17000}

test extract-7.9 {a class without its line in the technology fails} -body {
    error_code {::extract::scaled_technology [case plates.tech] [file join $scratch x.tech] {contact mcon} 1.1}
} -result {EXTRACT TECHNOLOGY}

# MAGIC
# These tests run Magic on a tiny layout that it draws itself in under a second.

proc draw {drawing gds} {
    set wrapper [file join $::scratch draw.tcl]
    set channel [open $wrapper w]
    puts $channel [list set gds $gds]
    puts $channel [list source $drawing]
    close $channel
    set here [pwd]
    cd $::scratch
    try {
        exec magic -dnull -noconsole -rcfile [::extract::magicrc] $wrapper < /dev/null > draw.log 2>@1
    } finally {
        cd $here
    }
    if {![file exists $gds]} {
        error "magic drew no $gds"
    }
}

test extract-5.1 {a drawn cell, extracted by Magic and rewritten} -setup {
    set gds [file join $scratch tiny.gds]
    draw [case tiny.tcl] $gds
    set output [file join $scratch tiny.spice]
    set printed [exec [info nameofexecutable] $script -schematic [case tiny.sp] $gds tiny $output]
    set text [viewFile $output]
} -body {
    list [lindex [split $printed \n] 0] \
        [lines_matching $text {^(\.subckt|xm)}] \
        [llength [lines_matching $text {^xr1 .* vss sky130_fd_pr__res_high_po_0p35 l=5$}]] \
        [llength [lines_matching $text {^xc1 \S+ \S+ sky130_fd_pr__cap_mim_m3_1 l=4 w=4$}]]
} -result {{devices: 6 from Magic, 4 after merging} {{.subckt tiny d g g2 b1 b2 well vss} {xm1 d g x1_s b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=3 mult=3 ad=0.233333 as=0.283333 pd=1.8 ps=1.9} {xm2 d g2 x1_s b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.225 as=0.225 pd=2.45 ps=2.45}} 1 1}

test extract-5.2 {Magic's plates are 120 aF/um2 over the drawn islands and deep n-well} -setup {
    set gds [file join $scratch tiny.gds]
    draw [case tiny.tcl] $gds
    set run [::extract::run_magic $gds tiny [file join $scratch tiny.magic]]
    set ext [::extract::read_ext [dict get $run ext]]
    set result [::extract::rewrite $ext [::extract::read_technology [::extract::default_technology]] \
        [::extract::read_netlist [dict get $run spice]] [::extract::read_ports [case tiny.sp] tiny] tiny]
} -body {
    list [dict get $result island_plates] [dict get $result well_plates]
} -match attofarad -result [list [expr {120e-18 * (5.5 * 6 + 3.2 * 6)}] [expr {120e-18 * 12 * 8}]]

test extract-5.3 {Magic stops with a message on a cell that the layout lacks} -setup {
    set gds [file join $scratch tiny.gds]
    draw [case tiny.tcl] $gds
} -body {
    list [catch {::extract::run_magic $gds nokit [file join $scratch nokit.magic]} message] \
        [string match "magic: the layout holds no cell nokit*" $message]
} -result {1 1}

test extract-5.4 {a wired net of a drawn cell: a network at the kit's corner, whose shares add up to one} -setup {
    set gds [file join $scratch tiny.gds]
    draw [case tiny.tcl] $gds
    set output [file join $scratch tiny_wired.spice]
    exec [info nameofexecutable] $script -schematic [case tiny.sp] -resistance x1.s $gds tiny $output
    set text [viewFile $output]
    set typical [::extract::kit_parameters [::extract::kit_file rescap res_typical__cap_typical.spice]]
} -body {
    set wires [lines_matching $text {^rw}]
    set sums {}
    foreach line $wires {
        if {![regexp {^rw\d+ \S+ \S+ \S+ tc1=\S+ tc2=\S+ dtemp=-3 scale=\{(.*)\}$} $line -> expression]} {
            lappend sums "unread: $line"
            continue
        }
        regsub -all {[a-z_][a-z0-9_]*} $expression {[dict get $typical &]} expression
        lappend sums [format %.3f [expr [subst $expression]]]
    }
    list [expr {[llength $wires] > 0}] [lsort -unique $sums] \
        [llength [lines_matching $text {^xm1 d g x1_s_xm1 }]] [llength [lines_matching $text {^xm2 d g2 x1_s_xm2 }]]
} -result {1 1.000 1 1}

cleanupTests
file delete -force $scratch
