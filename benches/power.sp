* power
.include cells/urbswt.sp

xdut ant tx rx txrx trim0 trim1 trim2 vdd 0 urbswt

* SUPPLY AND CONTROLS
* Transmit state at trim code 0, where all three trim switches are off and
* switch 2 carries four unit capacitors, so the off stacks are stressed most
vdd vdd 0 {vdd}
vcontrol control 0 {vdd}
rcontrol control txrx 1k
vtrim0 trim0_drive 0 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 0
rtrim2 trim2_drive trim2 1k

* PORTS
* The loop below sets the amplitude for each level.
vtx source 0 dc 0 sin(0 0.2 2.4g)
rtx source tx 50
rant ant 0 50
rrx rx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* INTEGRATION
* With the default trapezoidal rule the transient stops with "timestep too
* small" at 26 dBm at tt, at the body of the off receive series cell's top
* device, whose drain junction is forward-biased on the negative peaks. Gear
* integration carries every corner to 24 dBm. Looser absolute tolerances
* carry some corners further, but they move the slowly settling DC of the
* off stacks' inner nodes and with it the peak swings.
option method=gear

* LEVELS
* Available power in dBm. Each level runs 960 cycles from the operating point,
* five times the slowest gate or body time constant at ss_hot, and keeps its
* last 24 cycles at 32 points a cycle. The top level is 23 dBm. At 24 dBm the
* transient stopped at ss_cold on the whole core, where the bodies of the off
* transmit shunt cell forward-bias their junctions on every peak, and the
* off devices are past their rating there anyway.
set levels = ( 0 12 16 18 20 22 23 )

* PROBES
* The source, the antenna and every node of the off stacks in transmit state:
* the receive series cell, the transmit shunt cell and the three trim
* switches, by their names in the extracted whole core
set probes = ( v(source) v(ant)
+ v(xdut.j) v(xdut.xcore.xrx_s1) v(xdut.xcore.xrx_s2) v(xdut.xcore.xrx_s3) v(xdut.r1)
+ v(xdut.t2) v(xdut.xcore.xtx_h1) v(xdut.xcore.xtx_h2) v(xdut.xcore.xtx_h3)
+ v(xdut.xcore.xtx_m0) v(xdut.xcore.xtx_m0_1) v(xdut.xcore.xtx_m0_2) v(xdut.xcore.xtx_m0_3)
+ v(xdut.xcore.xtx_m1) v(xdut.xcore.xtx_m1_1) v(xdut.xcore.xtx_m1_2) v(xdut.xcore.xtx_m1_3)
+ v(xdut.xcore.xtx_m2) v(xdut.xcore.xtx_m2_1) v(xdut.xcore.xtx_m2_2) v(xdut.xcore.xtx_m2_3) )
save $probes

foreach level $levels
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  alter @vtx[sin] = [ 0 $&amplitude 2.4e9 ]
  tran 13.0208p 400n 390n 13.0208p
  set output = power_$level
  wrdata $output $probes
  destroy all
end
echo $levels > power_levels
.endc
.end
