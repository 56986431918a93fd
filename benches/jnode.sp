* J capacitance by contributor
* benches/jnode.tcl runs this deck with the core that sign-off supplies as
* txcore and the schematic core as txcore_schematic.
.include cells/urbswt.sp

* TRANSMIT CORE AT CODES 4, 0 AND 7
* t1 is tied to J, since the on series cell joins them into one line node
xc4 j4 j4 t2a vdd 0 0 0 vdd vdd 0 a1 a2 a3 a4 da h1 h2 h3 h4 dh
+ u1 u2 u3 u4 du v1 v2 v3 v4 dv w1 w2 w3 w4 dw txcore
xc4s a1 a2 a3 a4 da 0 junctions_series
xc4h h1 h2 h3 h4 dh 0 junctions_shunt
xc4u u1 u2 u3 u4 du 0 junctions_trim0
xc4v v1 v2 v3 v4 dv 0 junctions_trim1
xc4w w1 w2 w3 w4 dw 0 junctions_trim2
v4 j4 0 dc 0 ac 1

xc0 j0 j0 t2b vdd 0 0 0 0 vdd 0 b1 b2 b3 b4 db k1 k2 k3 k4 dk
+ x1 x2 x3 x4 dx y1 y2 y3 y4 dy z1 z2 z3 z4 dz txcore
xc0s b1 b2 b3 b4 db 0 junctions_series
xc0h k1 k2 k3 k4 dk 0 junctions_shunt
xc0u x1 x2 x3 x4 dx 0 junctions_trim0
xc0v y1 y2 y3 y4 dy 0 junctions_trim1
xc0w z1 z2 z3 z4 dz 0 junctions_trim2
v0 j0 0 dc 0 ac 1

xc7 j7 j7 t2c vdd 0 vdd vdd vdd vdd 0 c1 c2 c3 c4 dc l1 l2 l3 l4 dl
+ q1 q2 q3 q4 dq r1 r2 r3 r4 dr s1 s2 s3 s4 ds txcore
xc7s c1 c2 c3 c4 dc 0 junctions_series
xc7h l1 l2 l3 l4 dl 0 junctions_shunt
xc7u q1 q2 q3 q4 dq 0 junctions_trim0
xc7v r1 r2 r3 r4 dr 0 junctions_trim1
xc7w s1 s2 s3 s4 ds 0 junctions_trim2
v7 j7 0 dc 0 ac 1

* CODE 4 WITHOUT ISLAND JUNCTIONS
xbare jb jb t2d vdd 0 0 0 vdd vdd 0 e1 e2 e3 e4 de m1 m2 m3 m4 dm
+ f1 f2 f3 f4 df g1 g2 g3 g4 dg n1 n2 n3 n4 dn txcore
vb jb 0 dc 0 ac 1

* CODE 4 WITH EVERY DEEP N-WELL TIED TO VDD
xtied jt jt t2e vdd 0 0 0 vdd vdd 0 o1 o2 o3 o4 vdd p1 p2 p3 p4 vdd
+ q5 q6 q7 q8 vdd r5 r6 r7 r8 vdd s5 s6 s7 s8 vdd txcore
xtieds o1 o2 o3 o4 vdd 0 junctions_series
xtiedh p1 p2 p3 p4 vdd 0 junctions_shunt
xtiedu q5 q6 q7 q8 vdd 0 junctions_trim0
xtiedv r5 r6 r7 r8 vdd 0 junctions_trim1
xtiedw s5 s6 s7 s8 vdd 0 junctions_trim2
vt jt 0 dc 0 ac 1

* SCHEMATIC CORE AT CODE 4
xs4 js js t2f vdd 0 0 0 vdd vdd 0 a5 a6 a7 a8 ea h5 h6 h7 h8 eh
+ u5 u6 u7 u8 eu v5 v6 v7 v8 ev w5 w6 w7 w8 ew txcore_schematic
xs4s a5 a6 a7 a8 ea 0 junctions_series
xs4h h5 h6 h7 h8 eh 0 junctions_shunt
xs4u u5 u6 u7 u8 eu 0 junctions_trim0
xs4v v5 v6 v7 v8 ev 0 junctions_trim1
xs4w w5 w6 w7 w8 ew 0 junctions_trim2
vs js 0 dc 0 ac 1

* EXTRACTED DEVICES WITHOUT THEIR WIRING AT CODE 4
xd4 jd jd t2i vdd 0 0 0 vdd vdd 0 a17 a18 a19 a20 ia h17 h18 h19 h20 ih
+ u17 u18 u19 u20 iu v17 v18 v19 v20 iv w17 w18 w19 w20 iw txcore_devices
xd4s a17 a18 a19 a20 ia 0 junctions_series
xd4h h17 h18 h19 h20 ih 0 junctions_shunt
xd4u u17 u18 u19 u20 iu 0 junctions_trim0
xd4v v17 v18 v19 v20 iv 0 junctions_trim1
xd4w w17 w18 w19 w20 iw 0 junctions_trim2
vd jd 0 dc 0 ac 1

* RECEIVE STATE, J DRIVEN AND T1 HELD
* The current into t1 is the coupling across the off series cell
xr4 jq tq t2g 0 vdd 0 0 vdd vdd 0 a9 a10 a11 a12 fa h9 h10 h11 h12 fh
+ u9 u10 u11 u12 fu v9 v10 v11 v12 fv w9 w10 w11 w12 fw txcore
xr4s a9 a10 a11 a12 fa 0 junctions_series
xr4h h9 h10 h11 h12 fh 0 junctions_shunt
xr4u u9 u10 u11 u12 fu 0 junctions_trim0
xr4v v9 v10 v11 v12 fv 0 junctions_trim1
xr4w w9 w10 w11 w12 fw 0 junctions_trim2
vjq jq 0 dc 0 ac 1
vtq tq 0 dc 0 ac 0

xrs4 jz tz t2h 0 vdd 0 0 vdd vdd 0 a13 a14 a15 a16 ga h13 h14 h15 h16 gh
+ u13 u14 u15 u16 gu v13 v14 v15 v16 gv w13 w14 w15 w16 gw txcore_schematic
xrs4s a13 a14 a15 a16 ga 0 junctions_series
xrs4h h13 h14 h15 h16 gh 0 junctions_shunt
xrs4u u13 u14 u15 u16 gu 0 junctions_trim0
xrs4v v13 v14 v15 v16 gv 0 junctions_trim1
xrs4w w13 w14 w15 w16 gw 0 junctions_trim2
vjz jz 0 dc 0 ac 1
vtz tz 0 dc 0 ac 0

* RECEIVE ARM IN TRANSMIT STATE
* Its series cell is off, and r1 sits near VSS behind the on shunt
xrx jr 0 r2 vdd 0 vdd 0 i1 i2 i3 i4 di o5 o6 o7 o8 do rxarm
xrxs i1 i2 i3 i4 di 0 junctions_series
xrxh o5 o6 o7 o8 do 0 junctions_shunt
vr jr 0 dc 0 ac 1

vdd vdd 0 dc {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.4g 2.4g
let core = -imag(i(v4))
let code0 = -imag(i(v0))
let code7 = -imag(i(v7))
let bare = -imag(i(vb))
let tied = -imag(i(vt))
let receive = -imag(i(vr))
let schematic = -imag(i(vs))
let devices = -imag(i(vd))
let coupling = imag(i(vtq))
let coupling_schematic = imag(i(vtz))
wrdata jnode_susceptance core code0 code7 bare tied receive schematic devices coupling coupling_schematic
.endc
.end
