.subckt txcore j vss
C0 j j 1f
.ends txcore
