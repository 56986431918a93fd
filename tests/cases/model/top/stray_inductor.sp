.subckt other a b
r1 a b 1
.ends other

.subckt urbswt ant tx rx txrx trim0 trim1 trim2 vdd vss lscale=1 wide=2
xlant ant j inductor l={0.75n*lscale}
xltx1 t1 t2 inductor
+ l={1.5n * lscale}
xltx2 tx t2 inductor l={0.75n*lscale}
xlrx1 j r1 inductor l={1.5n*lscale}
xlrx2 r2 rx inductor l={0.75n*lscale}
xcore j t1 t2 r1 r2 txrx trim0 trim1 trim2 vdd vss ctx crx
+ ps1 ps2 ps3 ps4 ds qs1 qs2 qs3 qs4 es core
xwts ps1 ps2 ps3 ps4 ds vss junctions_series
xbleed j vss vss sky130_fd_pr__res_high_po_0p35 l=120
cwj j vss 20f
cwt1 t1 vss 25f
cwt2 vss t2 35f
cwr1 vss r1 30f
* a comment at r2
cwr2 r2 vss 40f
cwide j t1 5f
.ends urbswt
