.subckt txcore j vss
C0 j vss 1.5x5f
.ends txcore
