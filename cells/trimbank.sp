.include stack4.sp

.subckt trimbank j trim0 trim1 trim2 vss
+ m0 m0_1 m0_2 m0_3 m1 m1_1 m1_2 m1_3 m2 m2_1 m2_2 m2_3
+ p0_1 p0_2 p0_3 p0_4 p1_1 p1_2 p1_3 p1_4 p2_1 p2_2 p2_3 p2_4

* UNIT CAPACITORS
* 4.3 um square MIM is about 40 fF, so seven steps span about 280 fF at J.
* The top plate faces J and the M3 plate the switch, which keeps the bottom
* plate's own parasitic on the quiet side.
xc0 j m0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc1a j m1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc1b j m1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2a j m2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2b j m2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2c j m2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2d j m2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* SWITCHES
* Width scales with the branch, 40 um a unit: Ron stays under a tenth of the
* unit's reactance at 5 GHz, and Coff under a third of the unit when off.
* A 200 um gate resistor (about 190 kohm) costs nothing, since the code is static.
xs0 m0 m0_1 m0_2 m0_3 vss trim0 vss p0_1 p0_2 p0_3 p0_4 stack4 w=40 nf=8 lg=200 lb=200
xs1 m1 m1_1 m1_2 m1_3 vss trim1 vss p1_1 p1_2 p1_3 p1_4 stack4 w=80 nf=16 lg=200 lb=200
xs2 m2 m2_1 m2_2 m2_3 vss trim2 vss p2_1 p2_2 p2_3 p2_4 stack4 w=160 nf=32 lg=200 lb=200
.ends trimbank
