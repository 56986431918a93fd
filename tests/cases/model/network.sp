* five-port of known elements and a lossy inductor
.subckt network j t1 t2 r1 r2
rjt1 j t1 4
cjt1 j t1 100f
rjr1 j r1 5
cjr1 j r1 90f
rj j 0 10k
cj j 0 240f
ct1 t1 0 120f
rt2 t2 0 6
ct2 t2 0 500f
cr1 r1 0 130f
rr2 r2 0 8
cr2 r2 0 480f
cjt2 j t2 3f
cjr2 j r2 4f
ct1t2 t1 t2 5f
ct1r1 t1 r1 2f
rt1r2 t1 r2 500k
ct1r2 t1 r2 1f
ct2r1 t2 r1 6f
ct2r2 t2 r2 7f
cr1r2 r1 r2 8f
.ends network

* ONE COPY FOR EACH DRIVEN PORT
xall_on_j all_on_j_j all_on_j_t1 all_on_j_t2 all_on_j_r1 all_on_j_r2 network
vall_on_j_j all_on_j_j 0 dc 0 ac 1
vall_on_j_t1 all_on_j_t1 0 dc 0 ac 0
vall_on_j_t2 all_on_j_t2 0 dc 0 ac 0
vall_on_j_r1 all_on_j_r1 0 dc 0 ac 0
vall_on_j_r2 all_on_j_r2 0 dc 0 ac 0
xall_on_t1 all_on_t1_j all_on_t1_t1 all_on_t1_t2 all_on_t1_r1 all_on_t1_r2 network
vall_on_t1_j all_on_t1_j 0 dc 0 ac 0
vall_on_t1_t1 all_on_t1_t1 0 dc 0 ac 1
vall_on_t1_t2 all_on_t1_t2 0 dc 0 ac 0
vall_on_t1_r1 all_on_t1_r1 0 dc 0 ac 0
vall_on_t1_r2 all_on_t1_r2 0 dc 0 ac 0
xall_on_t2 all_on_t2_j all_on_t2_t1 all_on_t2_t2 all_on_t2_r1 all_on_t2_r2 network
vall_on_t2_j all_on_t2_j 0 dc 0 ac 0
vall_on_t2_t1 all_on_t2_t1 0 dc 0 ac 0
vall_on_t2_t2 all_on_t2_t2 0 dc 0 ac 1
vall_on_t2_r1 all_on_t2_r1 0 dc 0 ac 0
vall_on_t2_r2 all_on_t2_r2 0 dc 0 ac 0
xall_on_r1 all_on_r1_j all_on_r1_t1 all_on_r1_t2 all_on_r1_r1 all_on_r1_r2 network
vall_on_r1_j all_on_r1_j 0 dc 0 ac 0
vall_on_r1_t1 all_on_r1_t1 0 dc 0 ac 0
vall_on_r1_t2 all_on_r1_t2 0 dc 0 ac 0
vall_on_r1_r1 all_on_r1_r1 0 dc 0 ac 1
vall_on_r1_r2 all_on_r1_r2 0 dc 0 ac 0
xall_on_r2 all_on_r2_j all_on_r2_t1 all_on_r2_t2 all_on_r2_r1 all_on_r2_r2 network
vall_on_r2_j all_on_r2_j 0 dc 0 ac 0
vall_on_r2_t1 all_on_r2_t1 0 dc 0 ac 0
vall_on_r2_t2 all_on_r2_t2 0 dc 0 ac 0
vall_on_r2_r1 all_on_r2_r1 0 dc 0 ac 0
vall_on_r2_r2 all_on_r2_r2 0 dc 0 ac 1

* 1.5 NH AT Q OF 12 AT 5 GHZ
lline l_a l_mid 1.5n
rline l_mid 0 3.92699081698724
vl_tx1 l_a 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.4g 2.4g
wrdata network.txt vall_on_j_j#branch vall_on_j_t1#branch vall_on_j_t2#branch vall_on_j_r1#branch vall_on_j_r2#branch vall_on_t1_j#branch vall_on_t1_t1#branch vall_on_t1_t2#branch vall_on_t1_r1#branch vall_on_t1_r2#branch vall_on_t2_j#branch vall_on_t2_t1#branch vall_on_t2_t2#branch vall_on_t2_r1#branch vall_on_t2_r2#branch vall_on_r1_j#branch vall_on_r1_t1#branch vall_on_r1_t2#branch vall_on_r1_r1#branch vall_on_r1_r2#branch vall_on_r2_j#branch vall_on_r2_t1#branch vall_on_r2_t2#branch vall_on_r2_r1#branch vall_on_r2_r2#branch vl_tx1#branch
.endc
.end
