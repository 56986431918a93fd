* J capacitance by contributor
.include cells/urbswt.sp

* TRANSMIT CORE AT CODES 4, 0 AND 7
* t1 is tied to J, since the on series cell joins them into one line node
xc4 j4 j4 t2a vdd 0 0 0 vdd vdd 0 a1 a2 a3 a4 da h1 h2 h3 h4 dh
+ u1 u2 u3 u4 du v1 v2 v3 v4 dv w1 w2 w3 w4 dw txcore
xc4s a1 a2 a3 a4 da 0 islands4 w=800
xc4h h1 h2 h3 h4 dh 0 islands4 w=250
xc4u u1 u2 u3 u4 du 0 islands4 w=40
xc4v v1 v2 v3 v4 dv 0 islands4 w=80
xc4w w1 w2 w3 w4 dw 0 islands4 w=160
v4 j4 0 dc 0 ac 1

xc0 j0 j0 t2b vdd 0 0 0 0 vdd 0 b1 b2 b3 b4 db k1 k2 k3 k4 dk
+ x1 x2 x3 x4 dx y1 y2 y3 y4 dy z1 z2 z3 z4 dz txcore
xc0s b1 b2 b3 b4 db 0 islands4 w=800
xc0h k1 k2 k3 k4 dk 0 islands4 w=250
xc0u x1 x2 x3 x4 dx 0 islands4 w=40
xc0v y1 y2 y3 y4 dy 0 islands4 w=80
xc0w z1 z2 z3 z4 dz 0 islands4 w=160
v0 j0 0 dc 0 ac 1

xc7 j7 j7 t2c vdd 0 vdd vdd vdd vdd 0 c1 c2 c3 c4 dc l1 l2 l3 l4 dl
+ q1 q2 q3 q4 dq r1 r2 r3 r4 dr s1 s2 s3 s4 ds txcore
xc7s c1 c2 c3 c4 dc 0 islands4 w=800
xc7h l1 l2 l3 l4 dl 0 islands4 w=250
xc7u q1 q2 q3 q4 dq 0 islands4 w=40
xc7v r1 r2 r3 r4 dr 0 islands4 w=80
xc7w s1 s2 s3 s4 ds 0 islands4 w=160
v7 j7 0 dc 0 ac 1

* CODE 4 WITHOUT ISLAND JUNCTIONS
xbare jb jb t2d vdd 0 0 0 vdd vdd 0 e1 e2 e3 e4 de m1 m2 m3 m4 dm
+ f1 f2 f3 f4 df g1 g2 g3 g4 dg n1 n2 n3 n4 dn txcore
vb jb 0 dc 0 ac 1

* CODE 4 WITH EVERY DEEP N-WELL TIED TO VDD
xtied jt jt t2e vdd 0 0 0 vdd vdd 0 o1 o2 o3 o4 vdd p1 p2 p3 p4 vdd
+ q5 q6 q7 q8 vdd r5 r6 r7 r8 vdd s5 s6 s7 s8 vdd txcore
xtieds o1 o2 o3 o4 vdd 0 islands4 w=800
xtiedh p1 p2 p3 p4 vdd 0 islands4 w=250
xtiedu q5 q6 q7 q8 vdd 0 islands4 w=40
xtiedv r5 r6 r7 r8 vdd 0 islands4 w=80
xtiedw s5 s6 s7 s8 vdd 0 islands4 w=160
vt jt 0 dc 0 ac 1

* RECEIVE ARM IN TRANSMIT STATE
* Its series cell is off, and r1 sits near VSS behind the on shunt
xrx jr 0 r2 vdd 0 vdd 0 i1 i2 i3 i4 di o5 o6 o7 o8 do rxarm
xrxs i1 i2 i3 i4 di 0 islands4 w=800
xrxh o5 o6 o7 o8 do 0 islands4 w=250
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
wrdata jnode_susceptance core code0 code7 bare tied receive
.endc
.end
