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
xs0 m0 m0_1 m0_2 m0_3 vss trim0 vss p0_1 p0_2 p0_3 p0_4 stack4 width=40 fingers=8 lg=200 lb=200
xs1 m1 m1_1 m1_2 m1_3 vss trim1 vss p1_1 p1_2 p1_3 p1_4 stack4 width=80 fingers=16 lg=200 lb=200
xs2 m2 m2_1 m2_2 m2_3 vss trim2 vss p2_1 p2_2 p2_3 p2_4 stack4 width=160 fingers=32 rows=2 lg=200 lb=200

* DIVISION CAPACITORS
* An off switch's inner nodes load its stack through the bodies and islands,
* so the top device of switch 0 took 58% of the stack's swing. MIM capacitors
* across the two upper devices, about 24 and 12 fF a unit of the branch, cut
* that to 39% (.ac of the off switches in the core at tt, schematic with the
* finger estimate). The top plates face the upper node.
xd0a m0 m0_1 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xd0b m0_1 m0_2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xd1a m1 m1_1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
xd1b m1_1 m1_2 sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xd2a m2 m2_1 sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
xd2b m2_1 m2_2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
.ends trimbank
