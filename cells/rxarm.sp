.include stack4.sp

.subckt rxarm j r1 r2 ctx crx vdd vss
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh

* SERIES CELL
* Same as the transmit series cell, so either state sees the same J
xseries jw s1 s2 s3 r1w crx vss ps1 ps2 ps3 ps4 stack4 w=800 nf=160 lg=53 lb=53

* SHUNT CELL
* Same as the transmit shunt cell, wide for isolation rather than for the line
xshunt r2w h1 h2 h3 hv ctx vss ph1 ph2 ph3 ph4 stack4 w=600 nf=120 lg=72 lb=72

* LINE CAPACITOR
* Same as the transmit arm's, so both arms are one line design
xcline r2 vss sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7

* ESTIMATED FINGER METAL
* The drain and source finger strips of every device couple across it by
* about 0.154 fF per um of width, whatever the finger count (a 16-finger
* generator device extracted in Magic). This arm stays a schematic, so it
* carries that coupling as plain capacitors beside each stack.
cfs1 jw s1 123.2f
cfs2 s1 s2 123.2f
cfs3 s2 s3 123.2f
cfs4 s3 r1w 123.2f
cfh1 r2w h1 92.4f
cfh2 h1 h2 92.4f
cfh3 h2 h3 92.4f
cfh4 h3 hv 92.4f

* ESTIMATED WIRING RESISTANCE
* The transmit core's cells measure 3.1 ohm of wiring through the series
* cell and 3.2 ohm through the shunt cell to its vss line, plus 0.45 ohm on
* that line (extraction with resistance at tt). This arm carries the same
* wiring, each cell's split into its two ends, since the stack's inner nodes
* are single nets here.
rwj j jw 1.53
rwr1 r1w r1 1.55
rwr2 r2 r2w 1.93
rwv hv vss 1.74

* DEEP N-WELL FEEDS
xfs vdd ds vss sky130_fd_pr__res_high_po_0p35 l=107
xfh vdd dh vss sky130_fd_pr__res_high_po_0p35 l=107
.ends rxarm
