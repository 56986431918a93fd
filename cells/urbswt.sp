.include inductor.sp
.include wells.sp
.include junctions.sp

.subckt urbswt ant tx rx txrx trim0 trim1 trim2 vdd vss lscale=1

* LINE
* Half sections at the ports and one full section an arm, all set from J.
* 1.5 nH is Z0 squared times 600 fF, the node budget, which puts the line's
* cutoff near 10 GHz. J came to 659 fF at tt on the extracted core (jnode
* bench), and the ladder's half sections want less than Z0 squared times C at
* 5 GHz, so the line keeps 1.5 nH and the trim sits low.
* lscale moves every line inductor together for the crossing runs.
xlant ant j inductor l={0.75n*lscale}
xltx1 t1 t2 inductor l={1.5n*lscale}
xltx2 t2 tx inductor l={0.75n*lscale}
xlrx1 r1 r2 inductor l={1.5n*lscale}
xlrx2 r2 rx inductor l={0.75n*lscale}

* BLOCKS
xcore j t1 t2 ctx crx trim0 trim1 trim2 vdd vss
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh
+ p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1 p2_2 p2_3 p2_4 d2 txcore
xrx j r1 r2 ctx crx vdd vss qs1 qs2 qs3 qs4 es qh1 qh2 qh3 qh4 eh rxarm
xbuf txrx ctx crx vdd vss ctlbuf

* ISLAND JUNCTIONS
* Measured on the drawn core. The receive arm's cells are drawn as the
* transmit core's, so they take the same junctions.
xwts ps1 ps2 ps3 ps4 ds vss junctions_series
xwth ph1 ph2 ph3 ph4 dh vss junctions_shunt
xwt0 p0_1 p0_2 p0_3 p0_4 d0 vss junctions_trim0
xwt1 p1_1 p1_2 p1_3 p1_4 d1 vss junctions_trim1
xwt2 p2_1 p2_2 p2_3 p2_4 d2 vss junctions_trim2
xwrs qs1 qs2 qs3 qs4 es vss junctions_series
xwrh qh1 qh2 qh3 qh4 eh vss junctions_shunt

* J BLEED
* About 110 kohm holds the lines at VSS when every port is AC coupled
xbleed j vss vss sky130_fd_pr__res_high_po_0p35 l=120

* ESTIMATED WIRE LOADS
* The core's own wiring is extracted. J still runs outside it to the receive
* arm and the antenna inductor, and the receive arm is not drawn.
cwj j vss 20f
cwr1 r1 vss 20f
cwr2 r2 vss 20f
.ends urbswt
