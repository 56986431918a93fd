.subckt other a b
r1 a b 1
.ends other

.subckt urbswt ant tx rx txrx trim0 trim1 trim2 vdd vss lscale=1 wide=2
xlant ant j inductor l={0.75n*lscale}
xltx1 t1 t2 inductor
+ l={1.5n * lscale}
xltx2 tx t2 inductor l={0.75n*lscale}
xlrx1 r1 r2 inductor l={1.5n*lscale}
xlrx2 r2 rx inductor l={0.75n*lscale}
xcore j t1 t2 ctx crx trim0 trim1 trim2 vdd vss txcore
xrx j r1 r2 ctx crx vdd vss rxarm
xbleed j vss vss sky130_fd_pr__res_high_po_0p35 l=120
cwj j vss 20f
cwr1 vss r1 30f
* a comment at r2
cwr2 r2 vss 40f
cwt2 t2 vss 10f
cwide j t1 5f
.ends urbswt
