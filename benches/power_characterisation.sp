* power characterisation

* LEVELS
* Available power in dBm at 32 points a cycle: the binding bench's low levels,
* then a level every 0.25 dB from 23 to 25 dBm, which brackets P1dB and the
* rated input at every corner. At ss_cold the transient stops with "timestep
* too small" at 23.75, 24, 24.75 and 25 dBm while 23.5, 24.25 and 24.5 dBm
* run, so the cold corner leaves those four out. Its P1dB stays bracketed by
* 24.25 and 24.5 dBm and its rated input by 23 and 23.25 dBm. The post script
* names the levels left out, and fails on a figure that is not bracketed.
.control
set levels = ( 0 12 20 22 23 23.25 23.5 23.75 24 24.25 24.5 24.75 25 )
set left_out = ( )
if $temp < 0
  set levels = ( 0 12 20 22 23 23.25 23.5 24.25 24.5 )
  set left_out = ( 23.75 24 24.75 25 )
end
echo $left_out > power_left_out
set points = 32
set stress_level = 12
set fine_points = 128
.endc

.include benches/power_run.sp
.end
