# Drawn by Magic for tests/extract.test, which sets gds before sourcing it.
# The cell pair, placed as x1, holds a deep n-well of 12 by 8 um with two
# holes in its n-well ring: island b1 of 5.5 by 6 um and island b2 of 3.2 by
# 6 um. In b1 a three-finger device with gate g and a one-finger device with
# gate g2 share the nets s and n1. The top cell adds a high-resistance poly
# resistor, a MIM capacitor and the labels of the ports.

crashbackups stop
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc name {text layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $text c $layer
}

cellname create pair
load pair

# WELLS
rect dnwell -3 -3 9 5
rect nwell -3.4 -3.4 9.4 5.4
foreach {left right} {-2 3.5 4.8 8} {
    box ${left}um -2um ${right}um 4um
    erase nwell
}
rect nsubdiff -3.1 4.6 8.9 5.0
rect nsubdiffcont -1 4.7 -0.83 4.87
rect li -1.1 4.6 -0.7 5.0

# THREE FINGERS
rect ndiff 0 0 2 1
foreach x {0.5 1.0 1.5} {
    rect poly $x -0.2 [expr {$x + 0.15}] 1.4
}
rect poly -0.8 1.2 1.65 1.4
rect polycont -0.7 1.215 -0.53 1.385
rect li -0.8 1.1 -0.4 1.5
foreach x {0.15 0.74 1.24 1.74} {
    rect ndiffc $x 0.4 [expr {$x + 0.17}] 0.57
}
foreach x {0.05 1.14} {
    rect li $x -0.6 [expr {$x + 0.37}] 0.7
}
rect li 0.05 -0.8 3.2 -0.6
foreach x {0.64 1.64} {
    rect li $x 0.3 [expr {$x + 0.37}] 1.9
}
rect li 0.64 1.7 3.2 1.9
name n1 li 1.0 1.7 1.2 1.9

# ONE FINGER WITH ANOTHER GATE
rect ndiff 2.4 0 3.0 1
rect poly 2.625 -0.2 2.775 1.6
rect poly 2.625 1.4 3.6 1.6
rect polycont 3.4 1.415 3.57 1.585
rect li 3.35 1.35 3.65 1.65
rect ndiffc 2.42 0.4 2.59 0.57
rect ndiffc 2.83 0.4 3.0 0.57
rect li 2.4 -0.8 2.6 0.7
rect li 2.85 0.3 3.0 1.9
rect li 2.85 1.7 3.2 1.9
name s li 3.0 -0.8 3.2 -0.6

# TAPS
rect psubdiff -1.5 -1.6 -1.1 3.6
rect psubdiffcont -1.4 0 -1.23 0.17
rect li -1.5 -0.1 -1.1 0.3
rect psubdiff 5.5 -1 6 1
rect psubdiffcont 5.65 0 5.82 0.17
rect li 5.5 -0.1 6 0.3
rect psubdiff 10 0 10.5 1
rect psubdiffcont 10.15 0.4 10.32 0.57
rect li 10 0.3 10.5 0.7

cellname create tiny
load tiny
getcell pair child 0 0 parent 0 0
identify x1
select clear
box 0um 12um 0um 12um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xr1 l 5
box 10um 12um 10um 12um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xc1 w 4 l 4
select clear

# PORT LABELS
foreach {text x1 y1 x2 y2} {
    d 1.0 1.7 1.2 1.9
    g -0.8 1.1 -0.4 1.5
    g2 3.35 1.35 3.65 1.65
    b1 -1.5 -0.1 -1.1 0.3
    b2 5.5 -0.1 6 0.3
    well -1.1 4.6 -0.7 5.0
    vss 10 0.3 10.5 0.7
} {
    rect li $x1 $y1 $x2 $y2
    name $text li $x1 $y1 $x2 $y2
}

gds write $gds
quit -noprompt
