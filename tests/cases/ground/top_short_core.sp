.subckt urbswt ant tx vdd vss
xcore j t1 vdd vss b1 core
.ends urbswt
