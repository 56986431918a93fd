.subckt stack4 top n1 n2 n3 bottom gate vss b1 b2 b3 b4 width=100 fingers=20 rows=1 lg=50 lb=50
* JUNCTIONS
* The fingers lie in rows, where the generator draws inner drain and source
* strips 0.33 um wide and end strips 0.31 um. With an even count a row the
* sources take both ends, and with an odd count each terminal takes one.
* ngspice evaluates these lines for each instance, from its own width,
* fingers and rows.
.param row_fingers={fingers/rows}
* 1 with an odd count a row, else 0
.param odd_row={row_fingers-2*floor(row_fingers/2)}
.param finger_width={width/fingers}
* A finger's share of its row's drain and source strips
.param drain_area={(0.33*(row_fingers+odd_row)/2-0.02*odd_row)*finger_width/row_fingers}
.param source_area={(0.33*(row_fingers+2-odd_row)/2-0.02*(2-odd_row))*finger_width/row_fingers}
* The same strips' perimeters with their gate edges, as the models' permod = 1
* expects
.param drain_perimeter={((row_fingers+odd_row)*(finger_width+0.33)-0.04*odd_row)/row_fingers}
.param source_perimeter={((row_fingers+2-odd_row)*(finger_width+0.33)-0.04*(2-odd_row))/row_fingers}

* DEVICES
* Each device is one 5 um finger repeated, since the kit gives each instance
* one fixed body network and a single nf instance would put every finger's
* junctions behind it. mult keeps the whole device's mismatch. No parameter
* of the cell takes a name of the kit device's own (w, nf, ad and the like),
* because ngspice reads those names on a device line as the device's own
* parameters. L = 0.15 um is the kit minimum and gives the lowest Ron times
* Coff.
xm1 top g1 n1 b1 sky130_fd_pr__nfet_01v8 l=0.15 w={width/fingers} nf=1 m={fingers} mult={fingers} ad={drain_area} as={source_area} pd={drain_perimeter} ps={source_perimeter}
xm2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 l=0.15 w={width/fingers} nf=1 m={fingers} mult={fingers} ad={drain_area} as={source_area} pd={drain_perimeter} ps={source_perimeter}
xm3 n2 g3 n3 b3 sky130_fd_pr__nfet_01v8 l=0.15 w={width/fingers} nf=1 m={fingers} mult={fingers} ad={drain_area} as={source_area} pd={drain_perimeter} ps={source_perimeter}
xm4 n3 g4 bottom b4 sky130_fd_pr__nfet_01v8 l=0.15 w={width/fingers} nf=1 m={fingers} mult={fingers} ad={drain_area} as={source_area} pd={drain_perimeter} ps={source_perimeter}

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
