.subckt urbswt ant tx vdd vss
xcore j t1 vdd vss b1 b2 core
xcore2 j t1 vdd vss b1 b2 core
.ends urbswt
