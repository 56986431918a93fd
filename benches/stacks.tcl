# Off stacks in transmit state, each a chain of nodes from top to bottom: the
# receive series cell, the transmit shunt cell and the three trim switches.
# The inner nodes take the whole core's extracted names, in which a net n of
# its block xtx is xtx_n.
set chains {
    {v(xdut.j) v(xdut.xcore.xrx_s1) v(xdut.xcore.xrx_s2) v(xdut.xcore.xrx_s3) v(xdut.r1)}
    {v(xdut.t2) v(xdut.xcore.xtx_h1) v(xdut.xcore.xtx_h2) v(xdut.xcore.xtx_h3) 0}
    {v(xdut.xcore.xtx_m0) v(xdut.xcore.xtx_m0_1) v(xdut.xcore.xtx_m0_2) v(xdut.xcore.xtx_m0_3) 0}
    {v(xdut.xcore.xtx_m1) v(xdut.xcore.xtx_m1_1) v(xdut.xcore.xtx_m1_2) v(xdut.xcore.xtx_m1_3) 0}
    {v(xdut.xcore.xtx_m2) v(xdut.xcore.xtx_m2_1) v(xdut.xcore.xtx_m2_2) v(xdut.xcore.xtx_m2_3) 0}
}
