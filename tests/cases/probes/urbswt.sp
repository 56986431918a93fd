* top level for tests/probes.test
.subckt urbswt ant j
xcore j 0 core
.ends urbswt
