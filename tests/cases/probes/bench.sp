* probes
.include cells/urbswt.sp
xdut ant tx rx txrx trim0 trim1 trim2 vdd 0 urbswt
.control
save v(xdut.j) v(xdut.xcore.inner) v(xdut.xcore.gone) v(xdut.lost)
.endc
.end
