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

Buffer pair slowed the gate edge
--------------------------------

The first buffer pair had 2 um and 4 um output devices. Against the gate and
body resistors of two cells, about 10 kohm in parallel at the edge, the 4 um
pfet's 800 ohm added about 8% to the gate time constant. Its ``ps`` also left
out the gate edges. The output stages are now 4 um n and 8 um p devices, which
add about 4%, and the sequence bench's switching time at tt went from 90.8 to
87.5 ns (87.1 ns once the stack perimeters were mended too). At ff_hot the
buffer's leakage is now almost all of the quiescent current (0.47 uA, from
``signoff sim`` of the quiescent bench at ff_hot), which is not limited there.

Power bench stopped at 21 dBm
-----------------------------

With a 21 dBm level, the power bench at tt stopped with "timestep too small" at
the body of the transmit series cell, about 220 ns into the level. At that power
the series cell's bodies swing about 3 V each way, the island junctions
forward-bias on the peaks, and the deep n-well node behind its 100 kohm feed
swings from -0.2 to 4.1 V. The top level is now 20 dBm, where the gain has
dropped 0.21 dB at tt, so the bench's P1dB is a lower bound of 20 dBm at every
corner. The stretch row is met on that bound. Gear integration later carried
every corner to 24 dBm, and the bench now runs to that level.

Holding each power level twice as long
--------------------------------------

The power bench holds each level for 960 cycles. A one-off run at tt with 1920
cycles gave 0.217 dB of gain drop at 20 dBm against 0.215 dB, and a worst off
device swing at 12 dBm of 0.785 V against 0.795 V. The P1dB lower bound stayed
at 20 dBm, so 960 cycles are enough.

Magic's box units changed under the layout script
-------------------------------------------------

The first core drawn by layout/txcore.tcl came out at twice its size after the
first device. Magic's box values start in lambda, and the first call of the
kit's device generator leaves them in internal units, so every later rectangle
was painted at twice the size meant. Each drawing procedure now sets
``units internal`` itself before it reads or sets the box.

Generated resistors extracted short
-----------------------------------

The first stack cells failed LVS on every resistor. Two faults added up. Tcl
reads ``53 / 2`` as integer division, which lost half a micron on each odd
length, and the extraction measures a generated snake 4.29 um shorter than the
sum of its segments, less 0.13 um more for each segment. The layout now draws
each snake that much longer, and lengths from 40 to 250 um extract within
0.03 um of the schematic.

Via and capacitor spacing
-------------------------

Magic's full rules flagged a via 2 flush with the metal 3 edge (met3.4), short
via 1 stubs (via.5a and met2.5), and MIM units at a 6.6 um pitch, which leaves
less than the 1.34 um that capm.11 asks between a capacitor and unrelated
metal 3. The vias are now inset with the metal extended by 0.1 um, and the
units sit at a 7.8 um pitch.

Trim off centre on the drawn core
---------------------------------

With the islands and the deep n-wells measured on the drawn core, J came to
655 fF at tt against 520 fF on the schematic with the planned floorplan
(jnode bench). The generator puts gate contacts above and below every finger
row, which the planned island sizes left out, and the core's wiring adds
101 fF at J. The trim then picks code 0 at tt and at both ss corners, where
code 4 is meant to be the centre. Every row is still met (trim bench,
extracted core): S11 after trim is -17.5 dB or better at every corner, and the
worst insertion loss is 1.77 dB at ss_hot. The trim switches' division
capacitors, added later, moved J to 661 fF, that loss to 1.79 dB and the
worst S11 after trim to -16.7 dB.

We made three attempts to re-centre it, each run with ``signoff sim
signoff/urbswt.toml trim`` at tt, ss_hot and ff_hot on the extracted core.

- Tighter islands. An island margin of 0.8 um and an n-well ring of 2 um in
  place of 1 and 3 um cut the series deep n-well from 3186 to 2770 um2 and J
  from 671 to 655 fF. The trim stayed at code 0 at tt, and S11 at code 4 went
  from -14.4 to -15.0 dB. We kept this change.
- Inductors from the new J. Z0 squared times 655 fF is 1.64 nH. With 0.82 and
  1.64 nH and the t2 capacitor grown to 15, 15.6 and 16.2 um to match, the
  trim picked codes 2, 1 and 0 at tt, and the 5 GHz loss at ss_hot rose to
  1.93, 2.00 and 2.09 dB against 1.77 dB.
- A larger t2 at 1.5 nH. Capacitors of 14.4, 15 and 15.6 um left the trim at
  code 0 at tt and raised the ss_hot loss to 1.84, 1.89 and 1.97 dB.

The ladder ends in half sections, whose image impedance falls towards the
cutoff, so the best node capacitance at 5 GHz lies below Z0 squared times
C. Centring code 4 would need about 110 fF less fixed capacitance at J, which
only a smaller series cell could give, at a cost in loss. We kept 1.5 nH and
the 13.1 um capacitor, which give the least loss, and the trim range stays on
the pending list.

Receive shunt fault no longer applied
-------------------------------------

Widening the shunt cells to 500 um left the planted receive shunt fault with a
hunk that no longer matched, and ``signoff run`` reported it as an error
rather than a catch. The patch was made again against the wider cell, with the
same slip of one dropped zero (500 to 50 um).

Stack cell defined twice
------------------------

Every run used to warn "redefinition of .subckt stack4, ignored", because
sign-off gathers the files of both listed cells that use the stack, the
transmit core and the receive arm, into one netlist. The transmit core now
enters every sign-off run as its flat extracted netlist, which holds no stack
cell, so only the receive arm brings stack4 and no run of ``signoff run
signoff/urbswt.toml`` warns. A run with ``--schematic`` still gets both
copies, and ngspice keeps the first, which is the same file.

CPU budget on the extracted core
--------------------------------

Magic writes 1323 devices for the drawn core, one for each finger: 1264
transistor fingers, 45 resistors and 14 MIM capacitors. layout/extract.tcl
merges the fingers into 20 transistors, so the extracted core has 79 devices,
as many as the schematic, and about 480 wiring capacitors. Each bench's time for
one run at tt, from ``signoff sim signoff/urbswt.toml BENCH --corner tt
--samples 0`` on one ngspice thread, is below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Extracted core
     - Schematic core
   * - trim (16 sweeps of 50 points)
     - 7.7 s
     - 1.5 s
   * - sequence (1.5 us at 32 points a cycle)
     - 47 s
     - 33 s
   * - quiescent (4 us)
     - 7.6 s
     - 1.9 s
   * - power (8 levels of 960 cycles)
     - 92 s
     - 83 s
   * - model (the trim sweeps, one .ac of the blocks, one ladder run)
     - 7.6 s
     - 3.1 s

A whole ``signoff run signoff/urbswt.toml`` on 8 cores takes about 110 s for
its rows and 140 s for the planted receive shunt fault, and ``signoff run
signoff/txcore.toml`` takes about 15 s with DRC, LVS and the layout fault.

Finger metal took the isolation margin
--------------------------------------

The drain and source finger strips of the kit's generated nfet couple across
the device by about 0.154 fF per um of width, whatever the finger count. We
added that coupling as four plain capacitors beside every stack, in the
receive arm for good and in a scratch copy of the transmit core for the design
runs, since the core's schematic is the one that LVS compares with the layout.
With the estimate in both arms the trim bench gave 25.6 dB of isolation at
ss_hot, against 28.9 dB without it. The off series cell's coupling from J to
the inner end of its arm grows by a third, and isolation follows it.

We doubled the shunt cells to 500 um a device, which halves their on
resistance, and cut their gate and body resistors from 171 to 86 um, which
keeps the gate time constant at 66 ns at tt and 73 ns at ss_hot (.ac of the
gate pin). The wider off shunt adds 47 fF at t2 at tt, so the line capacitor
went from 14 to 13.1 um square and t2 stays at 463 fF. With the estimate in
both arms the trim bench now gives 30.3 dB of isolation, 1.68 dB of loss and
-19.1 dB of S11 after trim at ss_hot, and the sequence bench gives 124.6 ns of
switching time at ss_hot, the same as before.

Trim switches took most of their swing in the top device
--------------------------------------------------------

At trim code 0 every trim switch is off, and its top node swings with J
through its unit capacitors. The inner nodes of a small stack carry large
island and junction capacitance next to its small off capacitance, so the top
device of switch 0 took 58% of its stack's swing (.ac at tt, schematic with
the finger estimate), and 2.15 V at 20 dBm. We put MIM capacitors across the
two upper devices of each switch, about 24 and 12 fF a unit of the branch. The
top device now takes 39%, the worst off device at 12 dBm fell from 0.73 to
0.64 V at ss_hot, and the highest level at which every off device stays within
1.8 V rose from 19.1 to 22.7 dBm at ss_hot (power bench, schematic with the
finger estimate). The capacitors raise the switches' off capacitance, so J at
code 0 rose from 227 to 242 fF and the trim still landed on codes 1 to 5 over
the corners (jnode and trim benches, the same schematic). On the extracted
core the trim sits at code 0 at tt and ss (see Trim off centre on the drawn
core).

The transmit shunt cell and the receive series cell still put 36% and 35% of
their swing on the top device. The shunt cell now sets the rated input. The
same capacitors across the receive series cell would add to its off
capacitance and cost isolation.

Power bench carried to 24 dBm
-----------------------------

The power bench now runs at trim code 0, where all three trim switches are off,
and probes every off stack. With the wider shunt cells the trapezoidal rule
carried tt past 21 dBm, but stopped with "timestep too small" at 26 dBm, at the
body of the off receive series cell's top device. Its drain junction is
forward-biased on the negative peaks there, since J swings about 5 V.

Gear integration carries every corner to 24 dBm, where the gain has dropped
0.59 dB at ss_hot to 0.69 dB at ss_cold (power bench with the finger estimate
in both arms, schematic). The bench therefore prints P1dB as a lower bound of
24 dBm. Above 24 dBm no setting served every corner. A scratch copy of the
bench with levels up to 26 dBm gave the following.

- ss_hot compressed by 1 dB at 25.8 dBm (gear, absolute tolerances of 0.1 nA
  and 10 uV, relative tolerance 3e-4).
- tt reached 0.86 dB at 25 dBm and stopped at 26 dBm with the same settings.
  With the default relative tolerance it ran to 26 dBm and compressed by 1 dB
  at 25.4 dBm.
- ff_hot compressed by 1 dB at 25.1 dBm with the looser absolute tolerances
  and the default relative tolerance.
- ss_cold stopped or stalled at 25 dBm with every setting tried, and with plain
  gear it stopped at 23 dBm while 24 dBm ran.

At 27 dBm at tt the bodies of trim switch 2 forward-bias their island
junctions on the peaks and pump the deep n-well from 1.8 to 3 V within 4 ns,
where the transient stops. The looser absolute tolerances also moved the
slowly settling DC of the off stacks' inner nodes, and with it the worst off
device's swing at 12 dBm at ss_cold by up to 13%, so the bench keeps the
default tolerances. The real compression point is thus near 25 to 26 dBm at
every corner that runs there, and the bench holds 24 dBm as its bound.

Large-signal runs outside sign-off disagreed
--------------------------------------------

A power run made with plain ngspice on a copy of sign-off's deck gave 0.24 dB
more compression at 24 dBm than the same deck under ``signoff sim``. Sign-off
starts ngspice with ``ngbehavior=hsa`` in its own ``.spiceinit``, and the plain
run had no compatibility mode. Copies of a run must take that file along.

Power bench stopped at the slow and cold crossing
-------------------------------------------------

On the extracted core, at ss, 1.98 V and -40 C, the power bench stopped at its
22 dBm level with "timestep too small" at the inner node of the antenna
inductor (``make crossings``). At that level the off receive series cell's
bodies forward-bias their junctions on the peaks, as at 26 dBm at tt. The 20
and 24 dBm levels ran. Six integration settings under ``signoff sim`` stopped
at the same node, so there is no fix yet, and the crossing stays on the
pending list. The crossings note gives the runs.

Wiring resistance of the RF nets
--------------------------------

The extracted core carried Magic's wiring capacitance but no wiring
resistance, and the review of the layout's changes put the RF straps and via
stacks at 0.3 to 0.5 ohm. We measured the drawn core instead, and the wiring
is far larger than that estimate.

layout/wires.tcl runs Magic's ``extresist`` on the built GDS, flattened as the
extraction flattens it, for the nets it is given. Magic 8.3.629 runs it inside
``extract do resistance`` and extracts no net at all until the labels are made
ports (``port makeall``), so the script does both. It gives each net as a
network from its label to a terminal in every finger's diffusion, 16,403
resistors for the nine nets below. Every finger of an on device carries an
equal share of the current, since its channel is far above the wiring, so the
script reduces the network, with a DC solve in ngspice, to the one resistor
that dissipates as much at that share. A net between two devices of a stack
becomes two resistors from its label that add up to the resistance from one
device to the other. Where Magic details the contacts and the diffusion under
a terminal, they add about 0.03 ohm a device, so the figures are the wiring.
The script takes 4 s for three nets and 6 s for nine.

.. list-table::
   :header-rows: 1

   * - Net
     - From the label, or between
     - Resistance
   * - j
     - S_tx's top device
     - 1.40 ohm
   * - s1, s2, s3
     - the two devices of S_tx that each joins
     - 2.57, 2.84 and 2.57 ohm
   * - t1
     - S_tx's bottom device
     - 1.71 ohm
   * - t2
     - the shunt cell's top device
     - 2.05 ohm
   * - h1, h2, h3
     - the two devices of the shunt cell that each joins
     - 5.03, 5.18 and 5.02 ohm
   * - j
     - each trim unit, nearest to farthest
     - 0.22 to 0.95 ohm
   * - t2
     - the line capacitor
     - 0.11 ohm

The capacitors' figures come from the same network, reduced by a scratch
script with each plate's terminal as the sink.

S_tx thus carries 11.1 ohm of wiring in series, and the shunt cell 17.3 ohm
before its vss side. We did not measure the vss side, since its label lies on
the 270 um vss line and the figure would depend on where the chip's ground
meets that line. Most of the resistance lies in the 0.5 um metal 2 buses
between the finger rows, each fed from its side strap at one end only. By
hand, a bus of 21 taps at a 0.96 um pitch adds 1.8 ohm in series with the
current it carries, and the shunt cell's single b bus of 25 taps adds
2.1 ohm. The straps and via stacks hold a few tenths of an ohm, about the
review's estimate, and the buses hold the rest.

For the estimate runs, layout/wires.tcl writes a copy of
build/layout/txcore.spice with each measured device's terminal behind its
resistor. Each run is ``signoff sim signoff/urbswt.toml trim --corner C
--samples 0`` in a copy of the project under build/ whose extracted core is
that copy, with every other file linked to the work tree. The figures are
estimates, on the extracted core plus the measured resistances, at the kit's
typical sheet and via resistances. The rows "ports" carry j, t1 and t2, the
rows "links" carry all nine nets, and the rows "x1.31" scale every resistor by
1.31 (``-scale 1.31``), the rise of metal 2's sheet at the kit's high
resistance corner and 85 C, as at ss_hot. The vias rise more there.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - trim code
     - il_max_db
     - il_5ghz_db
     - s11_max_db
     - iso_min_db
   * - extracted core
     - tt
     - 0
     - 1.43
     - 1.43
     - -20.1
     - 32.2
   * - ports
     - tt
     - 1
     - 1.72
     - 1.72
     - -18.2
     - 30.1
   * - links
     - tt
     - 1
     - 2.32
     - 2.32
     - -14.9
     - 23.1
   * - extracted core
     - ss_hot
     - 0
     - 1.79
     - 1.79
     - -16.7
     - 29.2
   * - ports
     - ss_hot
     - 0
     - 2.05
     - 2.05
     - -16.5
     - 27.7
   * - links
     - ss_hot
     - 0
     - 2.68
     - 2.68
     - -14.4
     - 22.2
   * - ports x1.31
     - ss_hot
     - 0
     - 2.13
     - 2.13
     - -16.4
     - 27.3
   * - links x1.31
     - ss_hot
     - 0
     - 2.94
     - 2.94
     - -13.5
     - 21.3

On these estimates the 5 GHz stretch row (at most 1.8 dB) is missed at ss_hot
already with the port nets alone. With the links inside the stacks, which are
part of the same drawn wiring, two binding rows are missed. Insertion loss
(at most 2.5 dB) is missed at ss_hot, and isolation (at least 25 dB) at both
corners run, since the transmit shunt cell's on resistance in the receive
state rises by 17 ohm. The transmit arm alone (``signoff sim
signoff/txcore.toml arm --corner ss_hot`` on the links netlist) loses 2.46 dB
against 1.60 dB, within its 2.5 dB row. The receive arm is a schematic and
carries no wiring resistance, so the receive state's figures would worsen in
the same way once it is drawn like the transmit core.

The trim units' and the line capacitor's resistors lie in shunt branches and
are left out of the copy. A scratch run with them added moved the ss_hot loss
of the links netlist by 0.005 dB.

Sign-off can carry these resistors. ``signoff run signoff/txcore.toml --only
pex`` on copies of the project whose extracted core held 11, 15 and 23 of
them passed, and reported them as wiring. A copy with a resistor from j to t1
failed it, since its netlist no longer matched the schematic.

We ran the trim bench at tt and ss_hot only, without mismatch samples, and
ran no other bench on these netlists.
