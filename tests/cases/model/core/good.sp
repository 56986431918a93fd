* core, as the extraction writes it
.subckt core j t1 t2 r1 r2 txrx trim0 trim1 trim2 vdd vss ctx crx ps1 ps2 ps3
+ ps4 ds ph1 ph2 ph3 ph4 dh p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1
+ p2_2 p2_3 p2_4 d2 qs1 qs2 qs3 qs4 es qh1 qh2 qh3 qh4 eh
r1 j vss 110k
.ends core
