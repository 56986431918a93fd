Design notes
============

These are the design failures met while building urbswt, each with its cause
and its fix. Figures name the run that gave them.

Island junctions stalled the transient
--------------------------------------

The first large-signal transient of the whole switch, a 14 dBm tone at 2.4 GHz
for 20 ns at tt, took 27 s and 32 Newton iterations a time point. With the
island junctions removed it took 0.7 s. With every deep n-well tied straight to
VDD it stopped with "timestep too small".

The cause is in the kit's pw2dn and ps2dn diode cards. They give ``rs`` as
900e-12 ohm. ngspice does not scale a level 3 diode's ``rs`` by its area, so each
junction gets an internal node behind a 1e9 S conductance, and the solver works
on round-off. A DC sweep of one island junction showed currents quantised in
steps of 30 uA at reverse bias.

We copied the two cards into cells/wells.sp without ``rs`` (``island_pw2dn``
and ``well_ps2dn``). They keep every other parameter, including the kit's corner
parameters for the junction capacitance. The capacitance at 1 GHz is the same as
the kit card's to four digits (203 fF for a 449 um2 island at 0 V), the reverse
current is 1.8 pA at 1.8 V, and the same transient now takes 0.7 s. The intended
``rs`` of 900 ohm um2 is 2 ohm on an island, which puts the pole of the junction
far above 5 GHz, so dropping it changes no RF figure.

Parameters inside a subcircuit
------------------------------

The first stack4 computed its finger width and junction areas in ``.param``
lines inside the subcircuit. Under the ngspice compatibility mode that sign-off
sets (hsa), these were taken as extra formal parameters ("9 formal but 4 actual
params") and the run stopped. The expressions now sit on the device lines.

Junction perimeters left out the gate edges
-------------------------------------------

The first stack4 gave ``pd`` and ``ps`` without the gate edges. The kit's
models use ``permod = 1``, which takes the gate edges as part of the perimeter
and subtracts them itself, so most of the sidewall capacitance was lost. Adding
the gate edges moved the trim bench at tt from 1.365 to 1.396 dB of worst loss
and from 32.4 to 31.9 dB of isolation.
