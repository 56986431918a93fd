# Off stacks in transmit state, each a chain of nodes from top to bottom: the
# receive series cell, the transmit shunt cell and the three trim switches
set chains {
    {v(xdut.j) v(xdut.xrx.s1) v(xdut.xrx.s2) v(xdut.xrx.s3) v(xdut.r1)}
    {v(xdut.t2) v(xdut.xcore.h1) v(xdut.xcore.h2) v(xdut.xcore.h3) 0}
    {v(xdut.xcore.m0) v(xdut.xcore.m0_1) v(xdut.xcore.m0_2) v(xdut.xcore.m0_3) 0}
    {v(xdut.xcore.m1) v(xdut.xcore.m1_1) v(xdut.xcore.m1_2) v(xdut.xcore.m1_3) 0}
    {v(xdut.xcore.m2) v(xdut.xcore.m2_1) v(xdut.xcore.m2_2) v(xdut.xcore.m2_3) 0}
}
