.include txcore.sp
.include rxarm.sp
.include ctlbuf.sp

.subckt core j t1 t2 r1 r2 txrx trim0 trim1 trim2 vdd vss ctx crx
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh
+ p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1 p2_2 p2_3 p2_4 d2
+ qs1 qs2 qs3 qs4 es qh1 qh2 qh3 qh4 eh

* BLOCKS
* ctx and crx are ports only so that the model bench can hold each cell's
* control, and the body and well nodes so that the junctions can hang on them.
xtx j t1 t2 ctx crx trim0 trim1 trim2 vdd vss
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh
+ p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1 p2_2 p2_3 p2_4 d2 txcore
xrx j r1 r2 ctx crx vdd vss qs1 qs2 qs3 qs4 es qh1 qh2 qh3 qh4 eh rxarm
xbuf txrx ctx crx vdd vss ctlbuf

* J BLEED
* About 110 kohm holds the lines at VSS when every port is AC coupled
xbleed j vss vss sky130_fd_pr__res_high_po_0p35 l=120
.ends core
