# Draws the cell named by the environment's CELL and writes its GDS into
# build/layout. Run from the project's root.
set here [file dirname [info script]]
foreach file {stack4.tcl arm.tcl txcore.tcl rxarm.tcl ctlbuf.tcl core.tcl} {
    source [file join $here $file]
}
set cell $env(CELL)
set drawn [draw_$cell $cell]
load $cell
select top cell
units internal
set bbox [lmap v [box values] {expr {$v / 200.0}}]
puts "$cell bounding box [join $bbox { }] um"
file mkdir build/layout
gds write build/layout/$cell.gds

# The whole core's vss pins, one a line, each with the RF returns that it
# carries and their drawn paths as layer, length and width in um
if {$cell eq "core"} {
    set channel [open build/layout/$cell.vss_pins w]
    foreach ground $drawn {
        puts $channel $ground
    }
    close $channel
}

# The whole core's abstract, with its labels as pins and the rest of its
# metal as obstruction
if {$cell eq "core"} {
    port makeall
    foreach {name class use} {
        txrx input signal trim0 input signal trim1 input signal trim2 input signal
        j inout analog t1 inout analog t2 inout analog r1 inout analog r2 inout analog
        vdd inout power vss inout ground
    } {
        port $name class $class
        port $name use $use
    }
    lef write build/layout/$cell.lef -hide
}
quit -noprompt
