* power

* LEVELS
* Available power in dBm at 32 points a cycle. The top level is 22 dBm. At
* 24 dBm the transient stops at ss_cold on the whole core, where the bodies
* of the off transmit shunt cell forward-bias their junctions on every peak,
* and a copy of the bench that kept every point from the start stopped there
* at 23 dBm too. The characterisation bench, which carries no row, runs
* the levels above 22 dBm.
.control
set levels = ( 0 12 16 18 20 21 22 )
set points = 32
set stress_level = 12
.endc

.include benches/power_run.sp
.end
