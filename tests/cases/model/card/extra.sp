.model ladder urbswt_ladder
+ l_ant=7.5e-10 v_on=0.9
+ q=12 f_q=5e+09
+ c_trim0=2.2923247e-14
