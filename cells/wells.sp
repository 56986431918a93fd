* JUNCTION MODELS
* These are the kit's pw2dn and ps2dn cards without rs. The kit gives rs as
* 9e-10 ohm, which ngspice does not scale by area, so each junction gets an
* internal node with a 1e9 S conductance and the transient stalls on round-off.
* The intended 900 ohm um2 puts 2 ohm against 200 fF, a pole far above 5 GHz.
* Capacitances and currents come from the kit's corner parameters.
.model island_pw2dn d level=3 tlevc=1
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106
+ eg=1.17 xti=3.0 tref=30 gap1=0.000473 gap2=1110 xoi=10000 xom=10000

.model well_ps2dn d level=3 tlevc=1
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12}
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106
+ eg=1.17 xti=1.0 tref=30 gap1=0.000473 gap2=1110 xoi=10000 xom=10000
