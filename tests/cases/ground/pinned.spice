* core
.subckt core j t1 vdd vss b1 b2 vss_shunt
+ vss_cap
r1 j t1 1
.ends
