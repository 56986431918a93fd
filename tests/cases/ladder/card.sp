.model ladder urbswt_ladder
+ l_ant=0.75e-9 l_tx1=1.5e-9 l_tx2=0.75e-9 l_rx1=1.5e-9 l_rx2=0.75e-9 q=12 f_q=5e9
+ g_series_tx_on=0.0950 c_series_tx_on=31.1e-15 g_series_tx_off=-8.06e-6 c_series_tx_off=68.1e-15
+ g_series_rx_on=0.0962 c_series_rx_on=29.5e-15 g_series_rx_off=-8.19e-6 c_series_rx_off=68.1e-15
+ g_j_off=82.9e-6 c_j_off=306e-15 g_j_tx_step=16.5e-6 c_j_tx_step=14.6e-15 g_j_rx_step=13.9e-6 c_j_rx_step=8.7e-15
+ g_t1_on=50.1e-6 c_t1_on=96.1e-15 g_t1_off=33.1e-6 c_t1_off=82.2e-15
+ g_t2_on=0.102 c_t2_on=490e-15 g_t2_off=31.3e-6 c_t2_off=520e-15
+ g_r1_on=48.6e-6 c_r1_on=94.6e-15 g_r1_off=33.2e-6 c_r1_off=81.7e-15
+ g_r2_on=0.0961 c_r2_on=488e-15 g_r2_off=31.7e-6 c_r2_off=520e-15
+ g_wire_j=0 c_wire_j=5e-15 c_wire_t1=5e-15 c_wire_t2=5e-15 c_wire_r1=5e-15 c_wire_r2=5e-15
+ g_trim0=40.6e-6 c_trim0=22.0e-15 g_trim1=85.9e-6 c_trim1=53.3e-15 g_trim2=159e-6 c_trim2=105e-15
+ v_on=0.9 v_width=0.05 tau_gate=60e-9
