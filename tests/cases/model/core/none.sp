.subckt txcore j t1 t2 ctx crx trim0 trim1 trim2 vdd vss
r1 j vss 110k
.ends txcore
