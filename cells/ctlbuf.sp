.subckt ctlbuf txrx ctx crx vdd vss

* INPUT STAGE
xn0 n0 txrx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 n0 txrx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRANSMIT DRIVE
* The load is the gate resistors, about 10 kohm in parallel, so a 2 um device
* has current to spare and the edge is set by the gate time constant alone.
xn1 ctx n0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1 ctx n0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.16

* RECEIVE DRIVE
xn2 n2 n0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 n2 n0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 crx n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 crx n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.16
.ends ctlbuf
