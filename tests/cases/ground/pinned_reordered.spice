.subckt core t1 j vdd vss b1 b2 vss_shunt vss_cap
r1 j t1 1
.ends
