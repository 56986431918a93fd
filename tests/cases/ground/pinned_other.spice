.subckt core j t1 vdd vss b1 b2 vss_shunt vss_trim
r1 j t1 1
.ends
