* quiescent
.include cells/urbswt.sp

xdut ant tx rx txrx trim0 trim1 trim2 vdd 0 urbswt

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* Transmit at code 0, receive at code 0, receive at code 7, transmit at code 7
vcontrol control 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 3u 0 3.001u {vdd})
rcontrol control txrx 1k
vtrim0 trim0_drive 0 pwl(0 0 2u 0 2.001u {vdd})
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 pwl(0 0 2u 0 2.001u {vdd})
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 pwl(0 0 2u 0 2.001u {vdd})
rtrim2 trim2_drive trim2 1k

* PORTS
rant ant 0 50
rtx tx 0 50
rrx rx 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(txrx) v(trim0) v(trim1) v(trim2) i(vdd)
tran 1n 4u 0 1n
wrdata quiescent v(txrx) v(trim0) v(trim1) v(trim2) i(vdd)
.endc
.end
