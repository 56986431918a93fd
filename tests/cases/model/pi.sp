* three-port of known elements and a lossy inductor
.subckt pi a b c
rseries a b 4
cseries a b 100f
ra a 0 10k
ca a 0 240f
cb b 0 120f
rc c 0 6
cc c 0 500f
cac a c 3f
cbc b c 5f
.ends pi

* ONE COPY FOR EACH DRIVEN PORT
xtx_on_j tx_on_j_j tx_on_j_t1 tx_on_j_t2 pi
vtx_on_j_j tx_on_j_j 0 dc 0 ac 1
vtx_on_j_t1 tx_on_j_t1 0 dc 0 ac 0
vtx_on_j_t2 tx_on_j_t2 0 dc 0 ac 0
xtx_on_t1 tx_on_t1_j tx_on_t1_t1 tx_on_t1_t2 pi
vtx_on_t1_j tx_on_t1_j 0 dc 0 ac 0
vtx_on_t1_t1 tx_on_t1_t1 0 dc 0 ac 1
vtx_on_t1_t2 tx_on_t1_t2 0 dc 0 ac 0
xtx_on_t2 tx_on_t2_j tx_on_t2_t1 tx_on_t2_t2 pi
vtx_on_t2_j tx_on_t2_j 0 dc 0 ac 0
vtx_on_t2_t1 tx_on_t2_t1 0 dc 0 ac 0
vtx_on_t2_t2 tx_on_t2_t2 0 dc 0 ac 1

* 1.5 NH AT Q OF 12 AT 5 GHZ
lline l_a l_mid 1.5n
rline l_mid 0 3.92699081698724
vl_tx1 l_a 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 2.4g 2.4g
wrdata pi.txt vtx_on_j_j#branch vtx_on_j_t1#branch vtx_on_j_t2#branch vtx_on_t1_j#branch vtx_on_t1_t1#branch vtx_on_t1_t2#branch vtx_on_t2_j#branch vtx_on_t2_t1#branch vtx_on_t2_t2#branch vl_tx1#branch
.endc
.end
