* power characterisation

* LEVELS
* Available power in dBm at 32 points a cycle: the binding bench's low levels,
* then a level every 0.25 dB from 23 to 25 dBm, which brackets P1dB at the
* warm corners. These levels run at the default relative tolerance, which
* reads the off devices' swing low, so the rated input printed is no rating.
* The transient stops with "timestep too small" at tt at 24.75 dBm, and at
* ss_cold at 23.75, 24, 24.75, 25 and at every level tried from 25.25 to 26
* dBm, while 23.5, 24.25 and 24.5 dBm run. Those corners leave the levels out,
* and they are told apart by their temperature. At ss_cold the gain has not
* dropped 1 dB at 24.5 dBm, so its P1dB is a bound. The post script names the
* levels left out, and fails on a figure that is not bracketed unless every
* level above it stops.
.control
set levels = ( 0 12 20 22 23 23.25 23.5 23.75 24 24.25 24.5 24.75 25 )
set left_out = ( )
if $temp < 0
  set levels = ( 0 12 20 22 23 23.25 23.5 24.25 24.5 )
  set left_out = ( 23.75 24 24.75 25 25.25 25.5 25.75 26 )
end
if $temp > 0
  if $temp < 50
    set levels = ( 0 12 20 22 23 23.25 23.5 23.75 24 24.25 24.5 25 )
    set left_out = ( 24.75 )
  end
end
echo $left_out > power_left_out
set points = 32
set stress_level = 12
set fine_points = 128
.endc

.include benches/power_run.sp
.end
