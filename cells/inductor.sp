.subckt inductor a b l=1.5n
* Series loss for Q = 12 at 5 GHz
.param rs={2*3.14159265*5e9*l/12}
l1 a mid {l}
r1 mid b {rs}
.ends inductor
