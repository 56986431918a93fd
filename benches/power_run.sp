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
* integration carries every corner to 23.5 dBm. Looser absolute tolerances
* carry some corners further, but they move the slowly settling DC of the
* off stacks' inner nodes and with it the peak swings.
option method=gear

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

* LEVELS
* The deck that includes this file sets levels, in dBm of available power,
* points, the time points a cycle, and stress_level. Each level runs 960
* cycles from the operating point, five times the slowest gate or body time
* constant at ss_hot, and keeps its last 24 cycles.
*
* The stress level runs at a tenth of the default relative tolerance. There
* the off stacks' junctions never conduct, so their inner nodes have no DC
* path but leakage, and at the default tolerance each time point's residual
* charges them. Their DC then drifts with the number of steps: 0.19 V across
* the shunt cell's top device after 960 cycles at ss_cold for four times the
* points a cycle, against 0.004 V at the tighter tolerance. At the higher
* levels the junctions set that DC within a few hundred cycles, and the
* tighter tolerance stops the transient at 22 dBm at ss_cold.
let step = 1 / (2.4e9 * $points)
foreach level $levels
  if $level = $stress_level
    option reltol=1e-4
  end
  let amplitude = sqrt(8*50*1e-3*10^($level/10))
  alter @vtx[sin] = [ 0 $&amplitude 2.4e9 ]
  tran $&step 400n 390n $&step
  set output = power_$level
  wrdata $output $probes
  destroy all
  option reltol=1e-3
end
echo $levels > power_levels

* FINE STEP
* A deck that sets fine_points runs the stress level again at that many
* points a cycle, into power_fine.
if $?fine_points
  let step = 1 / (2.4e9 * $fine_points)
  let amplitude = sqrt(8*50*1e-3*10^($stress_level/10))
  alter @vtx[sin] = [ 0 $&amplitude 2.4e9 ]
  option reltol=1e-4
  tran $&step 400n 390n $&step
  wrdata power_fine $probes
  destroy all
  option reltol=1e-3
  echo $stress_level $fine_points > power_fine_settings
end
.endc
