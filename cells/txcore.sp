.include stack4.sp
.include trimbank.sp

.subckt txcore j t1 t2 ctx crx trim0 trim1 trim2 vdd vss
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh
+ p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1 p2_2 p2_3 p2_4 d2

* SERIES CELL
* 800 um a device gives 3.8 ohm for the stack at tt and about 5 ohm at ss_hot.
* 53 um gate resistors are 50 kohm against 1.2 pF, a 60 ns gate time constant.
* The body resistors match them, which keeps the body time constant shorter.
xseries j s1 s2 s3 t1 ctx vss ps1 ps2 ps3 ps4 stack4 w=800 nf=160 lg=53 lb=53

* SHUNT CELL
* 500 um a device, twice what the line needs, halves the on-resistance to
* about 6 ohm at tt. This wins back the isolation that the finger metal of the
* off series cell takes (25.6 to 30.3 dB at ss_hot, trim bench with the finger
* estimate in both arms, schematic). 86 um gate and body resistors keep the
* gate time constant with the series cell's, 66 ns at tt and 73 ns at ss_hot.
xshunt t2 h1 h2 h3 vss crx vss ph1 ph2 ph3 ph4 stack4 w=500 nf=100 lg=86 lb=86

* LINE CAPACITOR
* About 350 fF at tt. It is 47 fF smaller than the 14 um square that went with
* the 250 um shunt cell, which is the off capacitance that the wider cell adds,
* so the core's t2 stays at 463 fF against 465 fF before (.ac of t2 at tt,
* schematic with the finger estimate).
xcline t2 vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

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
