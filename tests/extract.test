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
} -result {1 {extract: usage: tclsh layout/extract.tcl [-schematic FILE] [-technology FILE] [-resistance NETS] GDS CELL OUTPUT}}

test extract-4.12 {options before the three words, the others empty} -body {
    ::extract::arguments {-technology t.tech a.gds a out.spice} {schematic technology} usage
} -result {{schematic {} technology t.tech} a.gds a out.spice}

test extract-4.13 {an unknown option fails} -body {
    error_code {::extract::arguments {-bogus x a.gds a out.spice} {schematic technology} usage}
} -result {EXTRACT USAGE}

test extract-4.14 {four words fail} -body {
    error_code {::extract::arguments {a.gds a out.spice more} {schematic technology} usage}
} -result {EXTRACT USAGE}

# WIRING RESISTANCE

proc wires {net {path ""}} {
    if {$path eq ""} {
        set path [case wires_res_ext.txt]
    }
    set folder [file join $::scratch wires]
    file mkdir $folder
    ::extract::net_resistance [::extract::read_resistance $path] $net $folder
}

test extract-6.1 {a device's fingers each draw an equal share} -body {
    dict get [wires j] g1#
} -match close -result 2.5

test extract-6.2 {a net between two devices: the arms add up to the link, in proportion} -body {
    set arms [wires s]
    list [dict get $arms g1#] [dict get $arms g2#]
} -match close -result [list [expr {4.0 * 8 / 14}] [expr {4.0 * 6 / 14}]]

test extract-6.2a {a net of three devices keeps each arm from its label} -body {
    set arms [wires v [case wires_three_res_ext.txt]]
    list [dict get $arms g1#] [dict get $arms g2#] [dict get $arms g3#]
} -match close -result {2.0 4.0 6.0}

test extract-6.2b {a net holds the nodes named after a subcell's label that join its port to the rest} -body {
    dict get [wires j [case wires_label_res_ext.txt]] g1#
} -match close -result 3.5

test extract-6.2c {a net's network stops at its own nodes, whatever their names} -body {
    dict get [wires s [case wires_label_res_ext.txt]] g1#
} -match close -result 7.0

test extract-6.3 {a resist line with a word for its value fails} -body {
    error_code {wires j [variant wires_res_ext.txt {{"j.n1" "j.t1" 4.0} {"j.n1" "j.t1" four}}]}
} -result {EXTRACT NUMBER}

test extract-6.4 {a missing network fails} -body {
    error_code {wires j [file join $scratch none.res.ext]}
} -result {EXTRACT MISSING}

test extract-6.5 {a net that no transistor touches fails} -body {
    error_code {wires x}
} -result {EXTRACT WIRING}

test extract-6.6 {a device's terminal moves behind its wiring resistor} -body {
    set ext [::extract::read_ext [case cell_flat_ext.txt]]
    set result [::extract::rewrite $ext [::extract::read_technology [case plates.tech]] \
        [::extract::read_netlist [case cell_flat.spice]] [::extract::read_ports [case cell.sp] cell] cell \
        "" {x1.s {a_10_n20# 1.5}}]
    list [lines_matching [dict get $result text] {^(xm2|rw)}] [dict get $result wires]
} -result {{{xm2 d x1_r x1_s_xm2 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.225 as=0.225 pd=2.45 ps=2.45} {rw1 x1_s x1_s_xm2 1.5}} 1}

test extract-6.7 {two devices on one gate and one net keep their terminal there, and the report says so} -body {
    set result [::extract::rewrite [::extract::read_ext [case cell_flat_ext.txt]] \
        [::extract::read_technology [case plates.tech]] [::extract::read_netlist [case cell_flat.spice]] \
        [::extract::read_ports [case cell.sp] cell] cell "" {d {g 1.0} x1.s {a_10_n20# 1.5}}]
    list [lines_matching [dict get $result text] {^(xm|rw)}] [dict get $result wires] [dict get $result notes]
} -result {{{xm1 d g x1_s b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=3 mult=3 ad=0.233333 as=0.283333 pd=1.8 ps=1.9} {xm2 d x1_r x1_s_xm2 b1 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.225 as=0.225 pd=2.45 ps=2.45} {xm3 d g x1_s b2 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 m=1 mult=1 ad=0.2 as=0.2 pd=1.4 ps=1.4} {rw1 x1_s x1_s_xm2 1.5}} 1 {{2 transistors share the gate g on d and carry no wiring resistance there}}}

test extract-6.8 {a gate that no device on the net has fails} -body {
    error_code {::extract::rewrite [::extract::read_ext [case cell_flat_ext.txt]] \
        [::extract::read_technology [case plates.tech]] [::extract::read_netlist [case cell_flat.spice]] \
        [::extract::read_ports [case cell.sp] cell] cell "" {d {a_5_5# 1.0}}}
} -result {EXTRACT WIRING}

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

cleanupTests
file delete -force $scratch
