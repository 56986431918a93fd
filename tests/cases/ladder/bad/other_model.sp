.model ladder nmos
+ l_ant=0.75e-9
