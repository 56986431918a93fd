* whole core isolation
.include cells/inductor.sp
.include cells/wells.sp
.include cells/junctions.sp

* CORE
* The whole core alone with its line inductors, as in the top level, at
* code 4, without the top level's estimated wire loads
xlant ant j inductor l=0.75n
xcore j t1 t2 r1 r2 txrx trim0 trim1 trim2 vdd 0 ctx crx
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh
+ p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1 p2_2 p2_3 p2_4 d2
+ qs1 qs2 qs3 qs4 es qh1 qh2 qh3 qh4 eh core
xltx1 t1 t2 inductor l=1.5n
xltx2 t2 tx inductor l=0.75n
xlrx1 r1 r2 inductor l=1.5n
xlrx2 r2 rx inductor l=0.75n

* ISLAND JUNCTIONS
xwts ps1 ps2 ps3 ps4 ds 0 junctions_series
xwth ph1 ph2 ph3 ph4 dh 0 junctions_shunt
xwt0 p0_1 p0_2 p0_3 p0_4 d0 0 junctions_trim0
xwt1 p1_1 p1_2 p1_3 p1_4 d1 0 junctions_trim1
xwt2 p2_1 p2_2 p2_3 p2_4 d2 0 junctions_trim2
xwrs qs1 qs2 qs3 qs4 es 0 junctions_rx_series
xwrh qh1 qh2 qh3 qh4 eh 0 junctions_rx_shunt

* SUPPLY AND CONTROLS
vdd vdd 0 dc {vdd}
vtxrx txrx_drive 0 dc {vdd}
rtxrx txrx_drive txrx 1k
vtrim0 trim0_drive 0 dc 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 dc 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 dc {vdd}
rtrim2 trim2_drive trim2 1k

* PORTS
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 portnum 2 z0 50
vrx rx 0 dc 0 portnum 3 z0 50

.control
set num_threads=1

* TRANSMIT STATE, RX OFF
sp lin 50 0.1g 5g
let iso_rx = -db(s_3_1)
let iso_transmit = vecmin(iso_rx)
let match_transmit = vecmax(db(s_1_1))

* RECEIVE STATE, TX OFF
alter vtxrx dc = 0
sp lin 50 0.1g 5g
let iso_tx = -db(s_2_1)
let iso_receive = vecmin(iso_tx)
let match_receive = vecmax(db(s_1_1))

* The transmit state's figures stay in the first plot
let iso_transmit = sp1.iso_transmit
let match_transmit = sp1.match_transmit
let iso_min = (iso_transmit + iso_receive - abs(iso_transmit - iso_receive)) / 2
let s11_max = (match_transmit + match_receive + abs(match_transmit - match_receive)) / 2
echo "iso_transmit_db = $&iso_transmit"
echo "iso_receive_db = $&iso_receive"
echo "iso_min_db = $&iso_min"
echo "s11_max_db = $&s11_max"
.endc
.end
