.subckt plain_ladder ant tx rx on_ctx=1 on_crx=0 on_trim0=0 on_trim1=0 on_trim2=0

* LINE
lant ant ant_loss {l_ant}
rant ant_loss j {2*3.14159265358979*f_q*l_ant/q}
ltx1 t1 tx1_loss {l_tx1}
rtx1 tx1_loss t2 {2*3.14159265358979*f_q*l_tx1/q}
ltx2 t2 tx2_loss {l_tx2}
rtx2 tx2_loss tx {2*3.14159265358979*f_q*l_tx2/q}
lrx1 r1 rx1_loss {l_rx1}
rrx1 rx1_loss r2 {2*3.14159265358979*f_q*l_rx1/q}
lrx2 r2 rx2_loss {l_rx2}
rrx2 rx2_loss rx {2*3.14159265358979*f_q*l_rx2/q}

* J
gj j 0 j 0 {g_j_off}
cj j 0 {c_j_off}
gjtx j 0 j 0 {g_j_tx_step * on_ctx}
cjtx j 0 {c_j_tx_step * on_ctx}
gjrx j 0 j 0 {g_j_rx_step * on_crx}
cjrx j 0 {c_j_rx_step * on_crx}

* TRANSMIT CORE
gstx j t1 j t1 {g_series_tx_off + (g_series_tx_on - g_series_tx_off) * on_ctx}
cstx j t1 {c_series_tx_off + (c_series_tx_on - c_series_tx_off) * on_ctx}
gt1 t1 0 t1 0 {g_t1_off + (g_t1_on - g_t1_off) * on_ctx}
ct1 t1 0 {c_t1_off + (c_t1_on - c_t1_off) * on_ctx}
gt2 t2 0 t2 0 {g_t2_off + (g_t2_on - g_t2_off) * on_crx}
ct2 t2 0 {c_t2_off + (c_t2_on - c_t2_off) * on_crx}

* TRIM BANK
gtrim0 j 0 j 0 {g_trim0 * on_trim0}
ctrim0 j 0 {c_trim0 * on_trim0}
gtrim1 j 0 j 0 {g_trim1 * on_trim1}
ctrim1 j 0 {c_trim1 * on_trim1}
gtrim2 j 0 j 0 {g_trim2 * on_trim2}
ctrim2 j 0 {c_trim2 * on_trim2}

* RECEIVE ARM
gsrx j r1 j r1 {g_series_rx_off + (g_series_rx_on - g_series_rx_off) * on_crx}
csrx j r1 {c_series_rx_off + (c_series_rx_on - c_series_rx_off) * on_crx}
gr1 r1 0 r1 0 {g_r1_off + (g_r1_on - g_r1_off) * on_crx}
cr1 r1 0 {c_r1_off + (c_r1_on - c_r1_off) * on_crx}
gr2 r2 0 r2 0 {g_r2_off + (g_r2_on - g_r2_off) * on_ctx}
cr2 r2 0 {c_r2_off + (c_r2_on - c_r2_off) * on_ctx}

* TOP LEVEL
gwirej j 0 j 0 {g_wire_j}
cwirej j 0 {c_wire_j}
cwiret1 t1 0 {c_wire_t1}
cwiret2 t2 0 {c_wire_t2}
cwirer1 r1 0 {c_wire_r1}
cwirer2 r2 0 {c_wire_r2}
.ends plain_ladder
