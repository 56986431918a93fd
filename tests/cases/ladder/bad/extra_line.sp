.include other.sp
.model ladder urbswt_ladder
+ l_ant=0.75e-9 q=12
