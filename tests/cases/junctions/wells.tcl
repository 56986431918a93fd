# Drawn by Magic for tests/junctions.test, which sets gds before sourcing it.
# Cell c (0 to 6) is a deep n-well of 27 + c um square with four holes in its
# n-well ring. Hole k of cell c is 3 + c + k/2 um wide and 4 + k + c/4 um high,
# its lower left corner 2 + 13 (k mod 2) um right and 2 + 13 (k div 2) um up
# from the deep n-well's.

crashbackups stop
drc off
cellname create wells
load wells

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc name {text x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c li
}

set cells {
    {ps1 ps2 ps3 ps4 ds}
    {ph1 ph2 ph3 ph4 dh}
    {p0_1 p0_2 p0_3 p0_4 d0}
    {p1_1 p1_2 p1_3 p1_4 d1}
    {p2_1 p2_2 p2_3 p2_4 d2}
    {qs1 qs2 qs3 qs4 es}
    {qh1 qh2 qh3 qh4 eh}
}
for {set c 0} {$c < 7} {incr c} {
    set x [expr {40 * $c}]
    set size [expr {27 + $c}]
    set ports [lindex $cells $c]
    rect dnwell $x 0 [expr {$x + $size}] $size
    rect nwell [expr {$x - 0.4}] -0.4 [expr {$x + $size + 0.4}] [expr {$size + 0.4}]
    for {set k 0} {$k < 4} {incr k} {
        set left [expr {$x + 2 + 13 * ($k % 2)}]
        set bottom [expr {2 + 13 * ($k / 2)}]
        set width [expr {3 + $c + $k / 2.0}]
        set height [expr {4 + $k + $c / 4.0}]
        box ${left}um ${bottom}um [expr {$left + $width}]um [expr {$bottom + $height}]um
        erase nwell
        rect psubdiff [expr {$left + 1}] [expr {$bottom + 1}] [expr {$left + 1.5}] [expr {$bottom + 1.5}]
        rect psubdiffcont [expr {$left + 1.165}] [expr {$bottom + 1.165}] [expr {$left + 1.335}] [expr {$bottom + 1.335}]
        rect li [expr {$left + 1}] [expr {$bottom + 1}] [expr {$left + 1.5}] [expr {$bottom + 1.5}]
        name [lindex $ports $k] [expr {$left + 1}] [expr {$bottom + 1}] [expr {$left + 1.5}] [expr {$bottom + 1.5}]
    }
    rect nsubdiff [expr {$x + 0.5}] 0.5 [expr {$x + 1}] 1
    rect nsubdiffcont [expr {$x + 0.665}] 0.665 [expr {$x + 0.835}] 0.835
    rect li [expr {$x + 0.5}] 0.5 [expr {$x + 1}] 1
    name [lindex $ports end] [expr {$x + 0.5}] 0.5 [expr {$x + 1}] 1
}

# SUBSTRATE TAP
rect psubdiff -5 0 -4.5 0.5
rect psubdiffcont -4.835 0.165 -4.665 0.335
rect li -5 0 -4.5 0.5
name vss -5 0 -4.5 0.5

gds write $gds
quit -noprompt
