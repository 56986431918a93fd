.include stack4.sp
.include trimbank.sp

.subckt txcore j t1 t2 ctx crx trim0 trim1 trim2 vdd vss
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh
+ p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1 p2_2 p2_3 p2_4 d2

* SERIES CELL
* 500 um a device gives about 6 ohm for the stack at tt. It loads J little
* enough that the trim sits at code 3 at tt and 1 to 6 over the corners, and
* the off cell couples little enough for 30 dB of isolation at ss_hot (trim
* bench on the whole extracted core, where 800 um left the trim at code 0).
* 85 um gate resistors are 80 kohm against 0.75 pF, a 60 ns gate time
* constant. The body resistors match them, which keeps the body time
* constant shorter.
xseries j s1 s2 s3 t1 ctx vss ps1 ps2 ps3 ps4 stack4 width=500 fingers=100 lg=85 lb=85 rows=4

* SHUNT CELL
* 600 um a device, far more than the line needs, since the on shunt cell sets
* the isolation against the off series cell's coupling. 500 um won back what
* the finger metal took, and 600 um wins back what the extracted wiring took
* (25.8 to 27.0 dB at ss_hot, trim bench, extracted core with wiring
* resistance). The gate and body resistors shrink as the width grows, 86 um
* at 500 um and 72 um now, which holds the gate time constant within 1%
* (.ac of the gate pin at tt, extracted core).
xshunt t2 h1 h2 h3 vss crx vss ph1 ph2 ph3 ph4 stack4 width=600 fingers=120 lg=72 lb=72 rows=3

* LINE CAPACITOR
* About 330 fF at tt. It is 21 fF smaller than the 13.1 um square that went
* with the 500 um shunt cell, which is the off capacitance and wiring that the
* wider cell adds, so t2 stays at 517 fF against 519 fF before (.ac of t2 at
* tt, extracted core).
xcline t2 vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7

* TRIM BANK
xtrim j trim0 trim1 trim2 vss
+ m0 m0_1 m0_2 m0_3 m1 m1_1 m1_2 m1_3 m2 m2_1 m2_2 m2_3
+ p0_1 p0_2 p0_3 p0_4 p1_1 p1_2 p1_3 p1_4 p2_1 p2_2 p2_3 p2_4 trimbank

* DEEP N-WELL FEEDS
* Each cell's deep n-well hangs from VDD through 100 kohm, which puts the small
* deep n-well to substrate junction in series with the island junctions.
xfs vdd ds vss sky130_fd_pr__res_high_po_0p35 l=107
xfh vdd dh vss sky130_fd_pr__res_high_po_0p35 l=107
xf0 vdd d0 vss sky130_fd_pr__res_high_po_0p35 l=107
xf1 vdd d1 vss sky130_fd_pr__res_high_po_0p35 l=107
xf2 vdd d2 vss sky130_fd_pr__res_high_po_0p35 l=107
.ends txcore
