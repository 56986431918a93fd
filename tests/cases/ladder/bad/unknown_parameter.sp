.model ladder urbswt_ladder
+ l_ant=0.75e-9 l_tx1=1.5e-9 l_tx2=0.75e-9 l_rx1=1.5e-9 l_rx2=0.75e-9 quality=12 f_q=5e9
+ g_series_tx_on=0.263 c_series_tx_on=112e-15 g_series_tx_off=90e-6 c_series_tx_off=108e-15
+ g_series_rx_on=0.263 c_series_rx_on=101e-15 g_series_rx_off=77e-6 c_series_rx_off=100e-15
+ g_j_tx_on=90e-6 c_j_tx_on=234e-15 g_j_tx_off=90e-6 c_j_tx_off=226e-15
+ g_t1_on=90e-6 c_t1_on=122e-15 g_t1_off=76e-6 c_t1_off=102e-15
+ g_t2_on=0.165 c_t2_on=524e-15 g_t2_off=76e-6 c_t2_off=514e-15
+ g_j_rx_on=90e-6 c_j_rx_on=90e-15 g_j_rx_off=74e-6 c_j_rx_off=75e-15
+ g_r1_on=90e-6 c_r1_on=80e-15 g_r1_off=74e-6 c_r1_off=75e-15
+ g_r2_on=0.165 c_r2_on=480e-15 g_r2_off=70e-6 c_r2_off=468e-15
+ g_wire_j=9.1e-6 c_wire_j=20e-15 c_wire_r1=20e-15 c_wire_r2=20e-15
+ g_trim0=30e-6 c_trim0=23e-15 g_trim1=66e-6 c_trim1=53e-15 g_trim2=120e-6 c_trim2=109e-15
+ v_on=0.9 v_width=0.05 tau_gate=60e-9
