* sequence
.include cells/urbswt.sp

xdut ant tx rx txrx trim0 trim1 trim2 vdd 0 urbswt

* SUPPLY
* Each source's dc value sets the .ac operating point, and its PWL the transient.
vdd vdd 0 dc {vdd} pwl(0 0 20n {vdd})

* CONTROLS
* TXRX is high before the supply ramps, so the switch powers up in transmit
* state and the run holds only the two state edges.
vcontrol control 0 dc {vdd} pwl(0 {vdd} 500n {vdd} 501n 0 1000n 0 1001n {vdd})
rcontrol control txrx 1k
vtrim0 trim0_drive 0 dc 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 dc 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 dc {vdd}
rtrim2 trim2_drive trim2 1k

* PORTS
* -10 dBm available at 2.4 GHz
vant source 0 dc 0 sin(0 0.2 2.4g) ac 1
rant source ant 50
rtx tx 0 50
rrx rx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* TRANSMIT OPERATING POINT
op
let ctx_ac_v = v(xdut.ctx)
echo "ctx_ac_v = $&ctx_ac_v"

* SMALL SIGNAL
ac lin 1 2.4g 2.4g
let source = mag(v(source))
let tx = mag(v(tx))
let rx = mag(v(rx))
wrdata sequence_ac_transmit source tx rx
alter vcontrol dc = 0
ac lin 1 2.4g 2.4g
let source = mag(v(source))
let tx = mag(v(tx))
let rx = mag(v(rx))
wrdata sequence_ac_receive source tx rx

* SEQUENCE
* 32 points a cycle of 2.4 GHz
save v(source) v(tx) v(rx) v(txrx)
tran 13.0208p 1.5u 0 13.0208p
wrdata sequence_tran v(source) v(tx) v(rx) v(txrx)
.endc
.end
