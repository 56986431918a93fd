.include inductor.sp
.include wells.sp
.include junctions.sp

.subckt urbswt ant tx rx txrx trim0 trim1 trim2 vdd vss lscale=1

* LINE
* Half sections at the ports and one full section an arm, all set from J.
* 1.5 nH is Z0 squared times 600 fF, the node budget, which puts the line's
* cutoff near 10 GHz. The ladder's half sections want less than Z0 squared
* times C at 5 GHz, so the line keeps 1.5 nH with J a little above 600 fF.
* lscale moves every line inductor together for the crossing runs.
xlant ant j inductor l={0.75n*lscale}
xltx1 t1 t2 inductor l={1.5n*lscale}
xltx2 t2 tx inductor l={0.75n*lscale}
xlrx1 r1 r2 inductor l={1.5n*lscale}
xlrx2 r2 rx inductor l={0.75n*lscale}

* CORE
* ctx and crx stay inside, and so do the body and well nodes, which carry
* the island junctions below
xcore j t1 t2 r1 r2 txrx trim0 trim1 trim2 vdd vss ctx crx
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh
+ p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1 p2_2 p2_3 p2_4 d2
+ qs1 qs2 qs3 qs4 es qh1 qh2 qh3 qh4 eh core

* ISLAND JUNCTIONS
* Measured on the drawn core
xwts ps1 ps2 ps3 ps4 ds vss junctions_series
xwth ph1 ph2 ph3 ph4 dh vss junctions_shunt
xwt0 p0_1 p0_2 p0_3 p0_4 d0 vss junctions_trim0
xwt1 p1_1 p1_2 p1_3 p1_4 d1 vss junctions_trim1
xwt2 p2_1 p2_2 p2_3 p2_4 d2 vss junctions_trim2
xwrs qs1 qs2 qs3 qs4 es vss junctions_rx_series
xwrh qh1 qh2 qh3 qh4 eh vss junctions_rx_shunt

* ESTIMATED WIRE LOADS
* Each line pin of the core reaches its inductor on the integrator's metal.
* We take about 20 um of a 10 um strap on metal 5, some 5 fF, since the
* inductors' ends land at the core's edges.
cwj j vss 5f
cwt1 t1 vss 5f
cwt2 t2 vss 5f
cwr1 r1 vss 5f
cwr2 r2 vss 5f
.ends urbswt
