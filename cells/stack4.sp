.subckt stack4 top n1 n2 n3 bottom gate vss b1 b2 b3 b4 width=100 fingers=20 rows=1 lg=50 lb=50
* DEVICES
* Each device is one 5 um finger repeated, since the kit gives each instance
* one fixed body network and a single nf instance would put every finger's
* junctions behind it. mult keeps the whole device's mismatch. The cell's
* width and finger count are not called w and nf, because ngspice reads
* those names on a device line as the device's own parameters. The fingers
* lie in rows, where the generator draws inner drain and source strips
* 0.33 um wide and end strips 0.31 um. With an even count a row the sources
* take both ends, with an odd count each terminal takes one, and each finger
* takes its share of the junctions. The perimeters include the gate edges,
* as the models' permod = 1 expects. L = 0.15 um is the kit minimum and
* gives the lowest Ron times Coff.
xm1 top g1 n1 b1 sky130_fd_pr__nfet_01v8 l=0.15 w={width/fingers} nf=1 m={fingers} mult={fingers} ad={(0.33*((fingers/rows)+(fingers/rows-2*floor(fingers/rows/2)))/2-0.02*(fingers/rows-2*floor(fingers/rows/2)))*(width/fingers)/(fingers/rows)} as={(0.33*((fingers/rows)+2-(fingers/rows-2*floor(fingers/rows/2)))/2-0.02*(2-(fingers/rows-2*floor(fingers/rows/2))))*(width/fingers)/(fingers/rows)} pd={(((fingers/rows)+(fingers/rows-2*floor(fingers/rows/2)))*((width/fingers)+0.33)-0.04*(fingers/rows-2*floor(fingers/rows/2)))/(fingers/rows)} ps={(((fingers/rows)+2-(fingers/rows-2*floor(fingers/rows/2)))*((width/fingers)+0.33)-0.04*(2-(fingers/rows-2*floor(fingers/rows/2))))/(fingers/rows)}
xm2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 l=0.15 w={width/fingers} nf=1 m={fingers} mult={fingers} ad={(0.33*((fingers/rows)+(fingers/rows-2*floor(fingers/rows/2)))/2-0.02*(fingers/rows-2*floor(fingers/rows/2)))*(width/fingers)/(fingers/rows)} as={(0.33*((fingers/rows)+2-(fingers/rows-2*floor(fingers/rows/2)))/2-0.02*(2-(fingers/rows-2*floor(fingers/rows/2))))*(width/fingers)/(fingers/rows)} pd={(((fingers/rows)+(fingers/rows-2*floor(fingers/rows/2)))*((width/fingers)+0.33)-0.04*(fingers/rows-2*floor(fingers/rows/2)))/(fingers/rows)} ps={(((fingers/rows)+2-(fingers/rows-2*floor(fingers/rows/2)))*((width/fingers)+0.33)-0.04*(2-(fingers/rows-2*floor(fingers/rows/2))))/(fingers/rows)}
xm3 n2 g3 n3 b3 sky130_fd_pr__nfet_01v8 l=0.15 w={width/fingers} nf=1 m={fingers} mult={fingers} ad={(0.33*((fingers/rows)+(fingers/rows-2*floor(fingers/rows/2)))/2-0.02*(fingers/rows-2*floor(fingers/rows/2)))*(width/fingers)/(fingers/rows)} as={(0.33*((fingers/rows)+2-(fingers/rows-2*floor(fingers/rows/2)))/2-0.02*(2-(fingers/rows-2*floor(fingers/rows/2))))*(width/fingers)/(fingers/rows)} pd={(((fingers/rows)+(fingers/rows-2*floor(fingers/rows/2)))*((width/fingers)+0.33)-0.04*(fingers/rows-2*floor(fingers/rows/2)))/(fingers/rows)} ps={(((fingers/rows)+2-(fingers/rows-2*floor(fingers/rows/2)))*((width/fingers)+0.33)-0.04*(2-(fingers/rows-2*floor(fingers/rows/2))))/(fingers/rows)}
xm4 n3 g4 bottom b4 sky130_fd_pr__nfet_01v8 l=0.15 w={width/fingers} nf=1 m={fingers} mult={fingers} ad={(0.33*((fingers/rows)+(fingers/rows-2*floor(fingers/rows/2)))/2-0.02*(fingers/rows-2*floor(fingers/rows/2)))*(width/fingers)/(fingers/rows)} as={(0.33*((fingers/rows)+2-(fingers/rows-2*floor(fingers/rows/2)))/2-0.02*(2-(fingers/rows-2*floor(fingers/rows/2))))*(width/fingers)/(fingers/rows)} pd={(((fingers/rows)+(fingers/rows-2*floor(fingers/rows/2)))*((width/fingers)+0.33)-0.04*(fingers/rows-2*floor(fingers/rows/2)))/(fingers/rows)} ps={(((fingers/rows)+2-(fingers/rows-2*floor(fingers/rows/2)))*((width/fingers)+0.33)-0.04*(2-(fingers/rows-2*floor(fingers/rows/2))))/(fingers/rows)}

* GATE RESISTORS
* One per device, so each gate bootstraps on its own share of the swing
xrg1 gate g1 vss sky130_fd_pr__res_high_po_0p35 l={lg}
xrg2 gate g2 vss sky130_fd_pr__res_high_po_0p35 l={lg}
xrg3 gate g3 vss sky130_fd_pr__res_high_po_0p35 l={lg}
xrg4 gate g4 vss sky130_fd_pr__res_high_po_0p35 l={lg}

* BODY RESISTORS
xrb1 b1 vss vss sky130_fd_pr__res_high_po_0p35 l={lb}
xrb2 b2 vss vss sky130_fd_pr__res_high_po_0p35 l={lb}
xrb3 b3 vss vss sky130_fd_pr__res_high_po_0p35 l={lb}
xrb4 b4 vss vss sky130_fd_pr__res_high_po_0p35 l={lb}
.ends stack4
