* transmit arm
.include cells/inductor.sp
.include cells/wells.sp
.include cells/junctions.sp

* ARM
* The core alone with its line inductors, as in the top level, in transmit
* state at code 4. The receive arm and the buffer pair are left out.
xlant ant j inductor l=0.75n
xcore j t1 t2 ctx crx trim0 trim1 trim2 vdd 0
+ ps1 ps2 ps3 ps4 ds ph1 ph2 ph3 ph4 dh
+ p0_1 p0_2 p0_3 p0_4 d0 p1_1 p1_2 p1_3 p1_4 d1 p2_1 p2_2 p2_3 p2_4 d2 txcore
xltx1 t1 t2 inductor l=1.5n
xltx2 t2 tx inductor l=0.75n

* ISLAND JUNCTIONS
xwts ps1 ps2 ps3 ps4 ds 0 junctions_series
xwth ph1 ph2 ph3 ph4 dh 0 junctions_shunt
xwt0 p0_1 p0_2 p0_3 p0_4 d0 0 junctions_trim0
xwt1 p1_1 p1_2 p1_3 p1_4 d1 0 junctions_trim1
xwt2 p2_1 p2_2 p2_3 p2_4 d2 0 junctions_trim2

* J BLEED
xbleed j 0 0 sky130_fd_pr__res_high_po_0p35 l=120

* SUPPLY AND CONTROLS
vdd vdd 0 dc {vdd}
vctx ctx_drive 0 dc {vdd}
rctx ctx_drive ctx 1k
vcrx crx_drive 0 dc 0
rcrx crx_drive crx 1k
vtrim0 trim0_drive 0 dc 0
rtrim0 trim0_drive trim0 1k
vtrim1 trim1_drive 0 dc 0
rtrim1 trim1_drive trim1 1k
vtrim2 trim2_drive 0 dc {vdd}
rtrim2 trim2_drive trim2 1k

* PORTS
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 portnum 2 z0 50

.control
set num_threads=1
sp lin 50 0.1g 5g
let loss = -db(s_2_1)
let match = db(s_1_1)
let il_max = vecmax(loss)
let s11_max = vecmax(match)
echo "il_max_db = $&il_max"
echo "s11_max_db = $&s11_max"
.endc
.end
