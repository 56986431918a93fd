.subckt tiny d g g2
+ b1 b2 well vss
.ends tiny
