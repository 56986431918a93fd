.model ladder urbswt_ladder
+ l_ant=7.5e-10
+ q=12 f_q=5e+09
+ c_trim0=2.29x3247e-14
