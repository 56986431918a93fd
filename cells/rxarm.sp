.include stack4.sp

.subckt rxarm j r1 r2 ctx crx vdd vss
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh

* SERIES CELL
* Same as the transmit series cell, so either state sees the same J
xseries j s1 s2 s3 r1 crx vss ps1 ps2 ps3 ps4 stack4 w=800 nf=160 lg=53 lb=53

* SHUNT CELL
* Same as the transmit shunt cell, twice the width the line needs for isolation
xshunt r2 h1 h2 h3 vss ctx vss ph1 ph2 ph3 ph4 stack4 w=500 nf=100 lg=86 lb=86

* LINE CAPACITOR
* Same as the transmit arm's, so both arms are one line design
xcline r2 vss sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1

* ESTIMATED FINGER METAL
* The drain and source finger strips of every device couple across it by
* about 0.154 fF per um of width, whatever the finger count (a 16-finger
* generator device extracted in Magic). This arm stays a schematic, so it
* carries that coupling as plain capacitors beside each stack.
cfs1 j s1 123.2f
cfs2 s1 s2 123.2f
cfs3 s2 s3 123.2f
cfs4 s3 r1 123.2f
cfh1 r2 h1 77.0f
cfh2 h1 h2 77.0f
cfh3 h2 h3 77.0f
cfh4 h3 vss 77.0f

* DEEP N-WELL FEEDS
xfs vdd ds vss sky130_fd_pr__res_high_po_0p35 l=107
xfh vdd dh vss sky130_fd_pr__res_high_po_0p35 l=107
.ends rxarm
