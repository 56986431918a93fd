.include inductor.sp

.subckt urbswt ant tx vdd vss lscale=1
* LINE
lant ant j {1n*lscale}
* CORE
xcore j t1 vdd vss
+ b1 b2 core
cwj j vss 5f
.ends urbswt
