.include stack4.sp

.subckt rxarm j r1 r2 ctx crx vdd vss
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh

* SERIES CELL
* Same as the transmit series cell, so either state sees the same J
xseries j s1 s2 s3 r1 crx vss ps1 ps2 ps3 ps4 stack4 width=500 fingers=100 lg=85 lb=85 rows=4

* SHUNT CELL
* Same as the transmit shunt cell, wide for isolation rather than for the line
xshunt r2 h1 h2 h3 vss ctx vss ph1 ph2 ph3 ph4 stack4 width=600 fingers=120 lg=72 lb=72 rows=3

* LINE CAPACITOR
* Same as the transmit arm's, so both arms are one line design
xcline r2 vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7

* DEEP N-WELL FEEDS
xfs vdd ds vss sky130_fd_pr__res_high_po_0p35 l=107
xfh vdd dh vss sky130_fd_pr__res_high_po_0p35 l=107
.ends rxarm
