.subckt ctlbuf txrx ctx crx vdd vss

* INPUT STAGE
* Small inverters, 1 um n and 2 um p, load the 1 kohm control line with a few
* femtofarads, and each drives one 12 um output stage in about 50 ps.
xn0 n0 txrx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0 n0 txrx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRANSMIT DRIVE
* The load is the gate and body resistors of two cells, about 10 kohm in
* parallel at the edge. The output stage is about 200 ohm down and 400 ohm up,
* so the edge takes a few percent more than the gate time constant alone.
* Each output device is its 2 um fingers repeated, each with its share of the
* junctions. Perimeters include the gate edges, as the models' permod = 1 expects.
* The drawn drains are the inner strips, 0.33 um wide, and the end strips are
* 0.31 um, since the generator stretches the finger pitch at L = 0.15 um.
xn1 ctx n0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=2 mult=2 ad=0.33 as=0.62 pd=2.33 ps=4.62
xp1 ctx n0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=4 mult=4 ad=0.33 as=0.475 pd=2.33 ps=3.475

* RECEIVE DRIVE
* The extra inverter gives crx the same drive and one more stage of delay,
* about 0.1 ns, which is nothing against the 60 ns gate time constant.
xn2 n2 n0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 n2 n0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn3 crx n2 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 m=2 mult=2 ad=0.33 as=0.62 pd=2.33 ps=4.62
xp3 crx n2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 m=4 mult=4 ad=0.33 as=0.475 pd=2.33 ps=3.475
.ends ctlbuf
