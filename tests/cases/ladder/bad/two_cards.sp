.model ladder urbswt_ladder
+ l_ant=0.75e-9
.model ladder urbswt_ladder
+ q=12
