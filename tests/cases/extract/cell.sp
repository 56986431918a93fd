* Ports in another order than Magic's nodes, and a parameter after them
.subckt cell g d
+ vss well w2 b1 b2 w=1
.ends cell
