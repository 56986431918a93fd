* core
.subckt core j t1 vdd vss b1 b2
xm1 j b1 t1 b2 sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 m=4 mult=4
+ ad=0.8 as=0.8 pd=5.3 ps=5.3
c1 j vss 1.5e-15
rw1 vss vss_xm1 0.5
.ends
