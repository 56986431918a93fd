* two cells, wiring on j in both
.subckt other j vss
C9 j vss 100f
.ends other

.subckt txcore j t1 vss
X0 j g t1 vss sky130_fd_pr__nfet_01v8 w=800 nf=160
+ l=0.15
C0 j vss 1.5f
C1 t1 J 0.25fF
c2 t1 vss 9f
C3 vss
+ j 2e-16
.ends txcore
