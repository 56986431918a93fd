.subckt txcore j vss
C0 j vss
.ends txcore
