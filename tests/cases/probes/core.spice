* core for tests/probes.test
.subckt core j vss
xm1 inner g vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1
rw1 j inner 2
.ends core
