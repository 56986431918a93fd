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
params") and the run stopped. The expressions then sat on the device lines.

The junction areas and perimeters are now ``.param`` lines inside the
subcircuit again, named after what they are, and the four device lines read
them. ngspice 45 reads them for each instance: a deck with the old and the
new cell at every size that the design uses (40, 80, 160, 500 and 600 um)
printed the same ad, as, pd, ps, w and m for all 24 devices to 15 digits,
in sign-off's mode and in plain ngspice, and the jnode bench's schematic J
(``--schematic``, tt) stayed at 431.778 fF. The first failure could not be
repeated, and its exact form was not kept. What does break a device line is
a cell parameter that takes a name the kit device uses itself (w, nf, ad and
the like): with the old names w and nf a scratch copy gave the device m = 1
in place of 8.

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
the 13.1 um capacitor, which give the least loss, and the trim range stayed
on the pending list until the whole core centred it with narrower series
cells (see Trim centred by the series width).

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

Magic writes 2079 devices for the whole core, one for each finger.
layout/extract.tcl merges the fingers of each transistor into one finger
repeated, so the extracted whole core has 115 devices (36 of them
transistors), with 696 wiring capacitors and 1313 wiring resistors, the
networks of the RF nets, the stacks' inner nets and vss. Each bench's time
for one run at tt, from ``time signoff sim signoff/urbswt.toml BENCH
--corner tt --samples 0 -j 1`` on one ngspice thread, is below, on the
present extraction and, for comparison, on the extraction with a star from
each label. The times include sign-off's own start-up of a few seconds.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU time
     - With the star
   * - trim (16 sweeps of 50 points)
     - 14 s
     - 11 s
   * - sequence (1.5 us at 32 points a cycle)
     - 143 s
     - 65 s
   * - power (7 levels of 960 cycles at 32 points a cycle)
     - 345 s
     - 105 s
   * - quiescent (4 us)
     - 19 s
     - 13 s
   * - model (the trim sweeps, one .ac of 15 copies of the core, one ladder run)
     - 20 s
     - 14 s
   * - jnode (one .ac of 13 copies)
     - 19 s
     - 13 s
   * - isolation of signoff/core.toml (two sweeps of 50 points)
     - 12 s
     - 12 s

The transient benches slow most. ngspice's sparse solver factors the
networks' nodes at every time point, and a first reduction that kept the
resistors' third terminals on vss left a vss block of 113 nodes that made
one power level 23 times slower than the star; tying those terminals to the
label, as the substrate joins them, brought it to about 3 times.

The extraction of the whole core (``make extracted``) runs 17 Magic runs,
eight at a time, in about 40 s, and reduces the networks in about 40 s,
each scaled run in a tclsh of its own.

The power characterisation bench (``make power-characterisation``) carries
no row and runs outside CI, one corner at a time. At tt it runs 13 levels of
960 cycles at 32 points a cycle and the 12 dBm level again at 128 points a
cycle, in about 270 s. At ss_cold it leaves four levels out and takes 195 s.

The ground bench (``make ground``) carries no row and runs outside CI at
ss_hot alone. It runs 40 ngspice runs of 16 sweeps of 50 points on the whole
extracted core with a port for each vss pin, in 15 min 26 s of CPU time on
one thread (The ground bench, below).

A whole ``signoff run signoff/urbswt.toml`` on 8 cores takes 17 min 8 s
with its two faults, whose build steps remake the layout and the extracted
core (it took 3 min 29 s with the star).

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
transmit core of that time the trim sat at code 0 at tt and ss (see Trim off
centre on the drawn core).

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
at the same node, so there was no fix, and the crossing stayed on the
pending list. On the whole core with 500 um series cells the bench runs
every level at that crossing (crossings note).

Wiring resistance of the RF nets
--------------------------------

The extracted core first carried Magic's wiring capacitance but no wiring
resistance, and the review of the layout's changes put the RF straps and via
stacks at 0.3 to 0.5 ohm. Measured on the drawn core, the wiring was far
larger, and with it two binding rows failed.

``make extracted`` measures it. layout/extract.tcl, given ``-resistance``
and the nine nets below, runs Magic's ``extresist`` on the built GDS,
flattened as the extraction flattens it. Magic 8.3.629 extracts no net at
all until the labels are made ports (``port makeall``), so the script does
that first. Magic gives each net as a network from its label to a terminal
in every finger's diffusion. Every finger of an on device carries an equal
share of the current, since its channel is far above the wiring, so the
script reduces the network, with a DC solve in ngspice, to the one resistor
that dissipates as much at that share. A net between two devices of a stack
becomes two resistors from its label that add up to the resistance from one
device to the other. The extracted core holds them as rw1 to rw15, and
``signoff run signoff/txcore.toml`` reports them as wiring in its pex check.

On the first layout S_tx carried 11.1 ohm of wiring in series and the
transmit shunt cell 17.3 ohm before its vss side. The trim bench (``signoff
sim signoff/urbswt.toml trim --corner C --samples 0``, extracted core with
wiring resistance) gave the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim code
     - il_max_db
     - iso_min_db
     - s11_max_db
   * - tt
     - 1
     - 2.32
     - 23.1
     - -14.9
   * - ss_hot
     - 0
     - 2.68
     - 22.2
     - -14.4

Without wiring resistance the same bench had given 1.43 dB, 32.2 dB and
-20.1 dB at tt and 1.79 dB, 29.2 dB and -16.7 dB at ss_hot. Insertion loss
(at most 2.5 dB) failed at ss_hot and isolation (at least 25 dB) at both
corners. In the receive state the transmit shunt cell is on, and its
wiring added 17 ohm to its on resistance.

The cause lay in the buses. Each device of a stack brings its drain and
source strips to horizontal buses between the finger rows, on 0.5 um of
metal 2, and each bus reaches its side strap at one end only. By hand, a bus
of 21 taps at a 0.96 um pitch adds about 1.8 ohm in series with the current
it carries, and the shunt cell's single b bus, which carries the whole
device current, about 2.1 ohm. The straps and via stacks held a few tenths
of an ohm, about the review's estimate, and the buses held the rest.

Metal 3, 4 um wide, now lies over every bus of S_tx and of the shunt cell
along its whole length, joined to it by via 2, and merges into its side
strap. Metal 3 has about a third of metal 2's sheet resistance, and the
inner buses are eight times as wide. It stops 0.4 um short of the other
terminal's strap, and beyond the outer rows it reaches 1.3 um out, clear of
the next island's bus. The trim switches keep their metal 2 buses, since
their division capacitors lie over their upper devices. The islands, the
deep n-wells and the core's outline are unchanged, so the junction file is
the same and the core is still 276 by 162 um.

.. list-table::
   :header-rows: 1

   * - Net
     - From the label, or between
     - Before
     - After
   * - j
     - S_tx's top device
     - 1.40 ohm
     - 0.58 ohm
   * - s1, s2, s3
     - the two devices of S_tx that each joins
     - 2.57, 2.84 and 2.57 ohm
     - 0.64, 0.61 and 0.64 ohm
   * - t1
     - S_tx's bottom device
     - 1.71 ohm
     - 0.60 ohm
   * - t2
     - the shunt cell's top device
     - 2.05 ohm
     - 0.73 ohm
   * - h1, h2, h3
     - the two devices of the shunt cell that each joins
     - 5.03, 5.18 and 5.02 ohm
     - 1.05, 1.02 and 1.05 ohm

S_tx now carries 3.08 ohm of wiring and the shunt cell 3.86 ohm before
its vss side. The trim bench, on the extracted core with wiring resistance,
gives the following.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim code
     - il_max_db
     - iso_min_db
     - s11_max_db
   * - tt
     - 1
     - 1.71
     - 28.2
     - -18.2
   * - ss_hot
     - 0
     - 2.04
     - 26.2
     - -16.5

Every binding row is met again at both corners, by 0.46 dB of loss and 1.2
dB of isolation at ss_hot. The 5 GHz stretch row (at most 1.8 dB) is met at
tt and missed at ss_hot. The transmit arm alone (``signoff run
signoff/txcore.toml``, its arm row) loses at most 1.85 dB, at ss_hot. The
jnode bench at tt gives J as 659.8 fF against 660.7 fF on the first layout,
and the coupling from J to t1 as 112.0 fF against 108.1 fF, since the wider
buses reach over the ends of the other terminal's strips. DRC in Magic and
KLayout, LVS and the pex check pass.

Three parts of the wiring are left.

- The fingers. Magic's network holds, inside the generated device, each
  finger's diffusion, contacts and strip between its terminal and the via 1
  stub. A scratch breakdown of the power in the reduced networks put this at
  about 0.24 ohm a terminal of S_tx and 0.37 ohm a terminal of the shunt
  cell, about 1.9 of S_tx's 3.08 ohm and 2.6 of the shunt cell's 3.86 ohm.
  No metal change reaches it. Stubs with three via 1 cuts in place of two
  took 0.01 ohm off a terminal and were not kept.
- The port straps. By the same breakdown, the 10 um straps on metal 4 from
  the cells to the core's edge hold about 0.25 ohm each at j and t1, and 0.2
  ohm at t2. We tried metal 5 over them, joined by via 4 along their length,
  while the buses were 2.6 um wide. It took 0.07 ohm off j and 0.05 ohm off
  t2, but the ss_hot loss rose from 2.07 to 2.09 dB and S11 from -16.6 to
  -16.1 dB, which points to more load at J, so it was not kept.
- The vss side of the shunt cell, which the extraction does not carry. A
  scratch run of the same measurement on vss gave 0.57 ohm from the shunt
  cell's bottom device to the nearest vss label, which is the cell's own
  vss line. Where the chip's ground meets the core's vss line adds to it.

The receive arm is a schematic, so it now carries the transmit core's
measured wiring as an estimate, each cell's wiring split between its two
ends, with the shunt cell's 0.57 ohm on vss added. The extraction then took
vss as well, where each transistor's wiring runs from the label. With both
arms so, the trim bench gives 1.71 dB, 27.6 dB and -18.2 dB at tt (code 0)
and 2.10 dB, 25.8 dB and -16.2 dB at ss_hot (code 0). The next section
takes the isolation margin back, and the figures at every corner are in the
README, from the whole sign-off run.

The metal 3 buses, the three-cut stubs and metal 5 over the port straps are
three recorded attempts at the 5 GHz stretch row. What is left lies mostly
inside the kit's fingers, so the stretch row stays unmet at ss_hot and is on
the pending list with its best figure.

Isolation margin after the wiring resistance
--------------------------------------------

With the wiring of the RF nets and of vss extracted, the trim bench gave
25.8 dB of isolation at ss_hot, 0.8 dB above the limit. The extraction
takes metal at its nominal sheet resistance, and we take hot metal at the
high end of its spread as 1.31 times that, which would take some of the
margin. In either state the on shunt cell of the off arm sets the isolation
against the coupling across the off series cell. On the transmit core that
cell carried 3.86 ohm of wiring and 0.57 ohm on its vss line beside its
channel.

We widened both shunt cells from 500 to 600 um a device (nf 100 to 120),
which cuts the channel's resistance by a sixth and much of the wiring with
it. The rest of the line stays as it was.

- The devices lie in three finger rows of 40 in place of two of 50. Two rows
  of 60 widened the core to 286 um and left 3.42 ohm of wiring through the
  cell. Three rows give 3.22 ohm and a narrower core.
- The gate and body resistors went from 86 to 72 um, which keeps their
  product with the width. An .ac of the shunt cell's gate pin at 100 kHz at
  tt (extracted core) gives a gate time constant of 57.7 ns off and 70.1 ns
  on, against 57.3 and 69.7 ns before.
- The line capacitor went from 13.1 to 12.7 um square in both arms, 21 fF
  less at tt, which gives back what the wider cell adds at t2. An .ac of t2
  at tt gives 517 fF against 519 fF before (extracted core), and of r2 466
  fF against 468 fF (schematic arm).
- The receive arm's finger metal estimate went from 77.0 to 92.4 fF a
  device, and its estimated shunt wiring takes the new transmit figures,
  split as before, 1.93 ohm at r2 and 1.74 ohm at vss in place of 2.29 and
  2.14 ohm.

The extraction with resistance (``make extracted``) gives the following for
the transmit shunt cell.

.. list-table::
   :header-rows: 1

   * - Net
     - From the label, or between
     - 500 um
     - 600 um
   * - t2
     - the shunt cell's top device
     - 0.73 ohm
     - 0.65 ohm
   * - h1, h2, h3
     - the two devices of the shunt cell that each joins
     - 1.05, 1.02 and 1.05 ohm
     - 0.88, 0.81 and 0.88 ohm
   * - vss
     - the shunt cell's bottom device
     - 0.57 ohm
     - 0.45 ohm

The cell's wiring falls from 4.43 to 3.67 ohm with its vss line, less than
the width would suggest, since the port strap and the fingers' own
resistance do not scale. The trim bench (``signoff sim signoff/urbswt.toml
trim --corner C --samples 0``, extracted core with wiring resistance) gives
the following, the 500 um figures from the same bench on the previous
commit built in a copy.

.. list-table::
   :header-rows: 1

   * - Corner
     - Shunt width
     - trim code
     - il_max_db
     - iso_min_db
     - s11_max_db
   * - tt
     - 500 um
     - 0
     - 1.71
     - 27.6
     - -18.2
   * - tt
     - 600 um
     - 0
     - 1.73
     - 28.9
     - -18.2
   * - ss_hot
     - 500 um
     - 0
     - 2.10
     - 25.8
     - -16.2
   * - ss_hot
     - 600 um
     - 0
     - 2.12
     - 27.0
     - -16.2

Isolation now has 2.0 dB of margin at ss_hot, at a cost of 0.02 dB of
loss. For high metal resistance we ran the same bench at ss_hot in a scratch copy of the project with every
wiring resistor of the extracted core scaled by 1.31. It gave 2.17 dB,
26.3 dB and -16.3 dB. With the receive arm's four estimated wiring
resistors scaled too it gave 2.21 dB, 26.3 dB and -16.2 dB, so isolation
keeps 1.3 dB of margin there.

The other figures hold. The sequence bench at ss_hot gives 129.2 ns of
switching time before and after. The jnode bench at tt gives J as 659.4 fF
before and after, since the shunt cells do not load J. The transmit arm
alone (``signoff run signoff/txcore.toml``, its arm row) loses at most
1.91 dB at ss_hot against 1.88 dB, and DRC in Magic and KLayout, LVS and
the pex check pass. The core is 266 by 162 um (43,206 um2), against 276 by
162 um. The planted receive shunt faults were made again against the new
lines, with the same changes (600 to 60 um, and the gate tied to crx). In
scratch copies at tt the first gives 19.6 dB of isolation on the trim bench
and the second 12.4 dB of model error on the model bench.

The ladder's card at ss_cold
----------------------------

Once the receive arm carried its wiring as resistors at both ends of each
cell, the model bench failed at ss_cold with "Parameter c_series_rx_on is out
of bounds". The series element of a cell's pi equivalent is minus its transfer
admittance, and with wiring resistance on both sides of a node that loads to
ground, that admittance lags. The on receive series cell then came out as
-1.05 fF beside its conductance. The value is right, and the ladder's bound of
zero was wrong. The two on capacitances of the series cells now carry no
bound, and every other parameter keeps its bound, so a negative value there
still stops the run.

A misspelt card parameter
-------------------------

ngspice only warns ("unrecognized parameter ... ignored") when a .model card
gives a parameter that the OSDI model does not have, runs on the default and
exits 0. A misspelt name in the model bench's card would have run the ladder
on its design values without notice. The shared sweep code now fails a run on
that warning and on "unknown model type", and the model bench also reads its
card back and fails on a missing or extra parameter.

Extracted netlist not repeatable
--------------------------------

Two builds of the same GDS wrote the wiring capacitors of the extracted core
in different orders, since Magic's order of the coupling pairs changes from
run to run. The content was the same. layout/extract.tcl now writes them in
the order of their nets' names, and two builds give the same file.

Inductor crossings without the model
------------------------------------

The first ``make crossings`` after the model landed failed every inductor
run with "there is no file build/model/urbswt.osdi", since the copies of the
project under build/crossings linked build/layout but not build/model, which
sign-off now loads in every run. The target now links the model and its
source, and builds the model first.

Fingers behind one body network
-------------------------------

The kit's nfet_01v8 gives each instance one body network of fixed 50 ohm
resistors (``rbodymod = 1``), whatever its nf. The extraction used to write
each device as one instance with its whole width and nf = 160, which put the
junctions of all its fingers behind that one network. Every kit transistor
is now one finger repeated, with w the finger width, nf = 1, and m and mult
the finger count, in the stack cell, the buffer pair and layout/extract.tcl.
The kit's mismatch term divides by mult, so the device keeps its whole
sigma. Two runs check the form.

The first run is the arm bench at tt on the extracted transmit core as it
was then drawn, with 800 um series cells (``signoff sim CONFIG arm --corner
tt --samples 0``, with a scratch copy of signoff/txcore.toml whose
``extracted`` names each netlist). All three
netlists come from the same GDS without wiring resistance and without the
well plates, so the junction file counts each junction once. Magic's finger
netlist keeps each of its 1344 transistor fingers as its own device, with
Magic's own junction areas.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Transistors
     - il_max_db
     - s11_max_db
   * - Finger form (layout/extract.tcl without ``-resistance``)
     - 20
     - 1.163
     - -19.96
   * - Magic's fingers
     - 1344
     - 1.164
     - -19.96
   * - Merged form of the previous commit (w = 800, nf = 160)
     - 20
     - 1.284
     - -20.00

The finger form agrees with Magic's fingers within 0.001 dB. The merged form
read 0.12 dB more loss.

The second run is a one-device deck at tt with 20 fixed-seed mismatch samples
(``signoff sim CONFIG threshold --corner tt --samples 20``, with a scratch
configuration of kind models). It holds an 800 um device with L = 0.15 um as
160 separate instances of w = 5 and as one instance of w = 5 with m = mult =
160, and a single 5 um finger for scale. We take the threshold as the gate
voltage at 0.1 uA per um of width with the drain at 0.05 V.

.. list-table::
   :header-rows: 1

   * - Form
     - Mean threshold
     - Standard deviation
   * - 160 separate instances
     - 581.03 mV
     - 0.51 mV
   * - One finger with m = mult = 160
     - 581.38 mV
     - 0.44 mV
   * - One 5 um finger
     - 579.69 mV
     - 5.59 mV

The two spreads differ by a ratio of 0.86. Two equal spreads give a ratio
between 0.63 and 1.59 in 95% of pairs of 20 samples, and the kit's model
card gives 0.47 mV for the whole device, so the spreads agree. One instance
with m = 160 and no mult gave 5.46 mV, a single finger's spread.

The separate fingers read 0.40 mV below the nominal threshold, where the
repeated finger stays within 0.05 mV of it. Near threshold the fingers with
the lowest threshold carry most of the current, and one repeated draw cannot
show that. At 10 uA per um, well above threshold, both means lie within
0.05 mV of nominal.

The merged form had been reading isolation optimistic. On that core, with
the receive arm still a schematic, the trim bench at ss_hot (``signoff sim
signoff/urbswt.toml trim --corner ss_hot --samples 0``) gave 26.1 dB of
isolation, 2.09 dB of loss and -15.4 dB of S11 after trim in the finger
form, against 27.0 dB, 2.12 dB and -16.2 dB in the merged form. Isolation had
1.1 dB of margin left, not 2.0 dB. The series width below wins it back.

The whole core around a J hub
-----------------------------

The whole core (layout/core.tcl) places the transmit core above a hub and
the receive arm, flipped, below it, so that the two series cells face each
other across J. Each arm's cells stand on a band that holds the J bar with
the trim units, the trim lines, the control tracks and a vss line on metal
5. The series cells' J straps meet across a 2 um gap and reach the left edge
at pin j, t1 and t2 leave on the top edge and r1 and r2 on the bottom edge,
and the buffer pair sits at the right, where the controls enter. The receive
arm (layout/rxarm.tcl) and the transmit core share one arm drawing
(layout/arm.tcl), and the buffer pair is drawn from the kit's generators
(layout/ctlbuf.tcl). The receive arm's schematic now holds its devices only,
since the drawn arm carries its finger metal and wiring.

The hub was the first attempt at centring the trim. It did not shorten J's
wiring. The jnode bench at tt gives the transmit core's wiring at J as
97.7 fF on the previous layout and 104.3 fF on the hub's transmit core, both
with 800 um series cells and the receive arm as a schematic (``signoff sim
signoff/urbswt.toml jnode --corner tt --samples 0``, extracted transmit
core). The J straps now run down from each series cell's top device through
its row of gate and body resistors to the band, which is about as long as
the strap that used to rise to the core's edge. On the whole extracted core
J came to 699.8 fF at code 4 against 669.4 fF before (same bench), with
179 fF of extracted wiring at J. That wiring now includes the drawn
receive arm's finger metal, which the schematic arm carried as an estimate
under its own share.

Trim centred by the series width
--------------------------------

With 800 um series cells the whole extracted core left the trim at code 0
at tt and ss_hot, with 1.54 and 1.89 dB of worst loss, 27.4 and 25.4 dB of
isolation and -16.3 and -13.8 dB of S11 after trim (trim bench, ``signoff
sim signoff/urbswt.toml trim --corner C --samples 0``). Isolation at
ss_hot was 0.4 dB above the limit.

A first sweep of the series width ran on the transmit core of the previous
layout with the receive arm as a schematic (its finger metal and wiring
scaled to each width), one copy of the project for each width, with the
gate and body resistors at 42,400 um divided by the width, which holds the
gate time constant.

.. list-table::
   :header-rows: 1

   * - Width
     - Code at tt
     - Code at ss_hot
     - il_max_db at ss_hot
     - iso_min_db at ss_hot
     - J at tt
   * - 500 um
     - 5
     - 1
     - 2.08
     - 31.3
     - 566 fF
   * - 560 um
     - 4
     - 1
     - 2.06
     - 30.1
     - 585 fF
   * - 600 um
     - 3
     - 1
     - 2.05
     - 29.4
     - 598 fF
   * - 640 um
     - 3
     - 0
     - 1.97
     - 28.6
     - 611 fF
   * - 700 um
     - 1
     - 0
     - 1.99
     - 27.6
     - 630 fF
   * - 760 um
     - 0
     - 0
     - 2.06
     - 26.7
     - 657 fF
   * - 800 um
     - 0
     - 0
     - 2.09
     - 26.1
     - 669 fF

A narrower cell loads J less and couples less across the off cell, and its
higher on resistance is partly paid back by the better match at J, so the
loss at ss_hot barely moves. The switching time at ss_hot went from 130 to
153 ns between 800 and 500 um (sequence bench).

The second attempt took the width to the whole extracted core, one copy of
the project for each width, with the trim bench at the four corners and
the jnode bench at tt.

.. list-table::
   :header-rows: 1

   * - Width
     - Codes at tt, ss_hot, ss_cold, ff_hot
     - il_max_db at ss_hot
     - iso_min_db at ss_hot
     - J at tt
   * - 800 um
     - 0, 0, not run, not run
     - 1.89
     - 25.4
     - 700 fF
   * - 600 um
     - 2, 0, 0, 4
     - 1.83
     - 28.5
     - 625 fF
   * - 560 um
     - 2, 0, 0, 4
     - 1.85
     - 29.2
     - not run
   * - 520 um
     - 3, 0, 0, 5
     - 1.89
     - 30.0
     - 600 fF
   * - 500 um
     - 3, 1, 1, 6
     - 2.01
     - 30.5
     - 593 fF

At 500 um the trim picks code 3 at tt and codes 1 to 6 over the corners, so
it has steps left on both sides, and isolation at ss_hot keeps 5.5 dB of
margin. We took 500 um for both series cells, with 85 um gate and body
resistors. The off trim switches and the line inductors, the levers after
the width, were not needed.

Wiring resistance of the whole core
-----------------------------------

Three things went wrong when the extraction took the whole core's wiring
resistance.

- Magic 8.3.629 crashed (segmentation fault) in ``extresist`` on the
  flattened whole core with every label made a port (``port makeall``). The
  transmit core and the receive arm alone extracted, and so did the whole
  core without the buffer pair or without either arm. The whole core's
  subcells label the same nets as its own ports. The extraction now makes
  ports of the listed nets alone (``findlabel`` and ``port make``), and the
  arms' strap labels stand back from the edge where the core's own labels
  sit, since Magic cannot make a port of one of two labels on top of each
  other.
- The flattened core names some nodes of a net's network after its
  subcells' labels, such as ``xtx.j`` on j. The reduction took each net as
  the nodes whose names began with the net's, so it lost the link from the
  port to the rest and gave resistances of the order of 1e11 ohm. A net is
  now the nodes that the network's resistors join to its port.
- Two nfets of the buffer pair share their input gate on vss, so Magic's
  network gives one resistance for both and none for either alone. They keep
  their terminals on vss, and the extraction says so in its report. They
  carry microamperes, so this costs nothing.

Ground return of the shunt cells
--------------------------------

The whole core's vss pin is at its right edge, on the transmit core's vss
line on metal 5. The shunt cells' bottom devices reach it through 1.5 and
2.1 ohm of wiring (extraction with resistance, 500 um series cells),
against 0.45 ohm from the transmit core's shunt cell to its own vss line on
the previous layout. Each ohm beside an on shunt cell costs about 1 dB of
isolation. The narrower series cells more than pay for it, and isolation at
ss_hot is 30.5 dB (trim bench, sign-off run, whole extracted core), but an integrator must tie vss to the chip's ground at
that pin with little resistance of its own.

The stack cell's parameters read as the device's own
----------------------------------------------------

The stack cell took its width and finger count as parameters named w and nf
and wrote each device as ``w={w/nf} nf=1 m={nf}``. On a device line ngspice
reads nf in those expressions as the device's own nf = 1, so every schematic
stack device came out as one finger of the whole width with m = 1 (``show``
of a device in a one-stack deck at tt gave w = 500 um and m = 1). The
extracted netlists carry numbers and were not touched, so no sign-off row
moved, but the schematic's J read 16.7 fF more than the extracted devices'
(jnode bench, c_core_unexplained_ff, tt). The cell's parameters are now
called width and fingers, the junctions follow the drawn strips of odd and
even rows, and the schematic's J is within 0.2 fF of the extracted
devices'.

Power bench stopped at 24 dBm on the whole core
-----------------------------------------------

The first sign-off run of the whole core with 500 um series cells
(``signoff run signoff/urbswt.toml``) lost the P1dB row at ss_cold. The power
bench stopped 30 ns into its 24 dBm level with "timestep too small" at the
body of the off transmit shunt cell's top device, whose junctions
forward-bias on the peaks there. The levels up to 22 dBm ran. A scratch copy
of the bench with 23 dBm as its top level ran at all four corners, with
0.61 to 0.70 dB of gain drop at 23 dBm and every off device within its
1.8 V rating up to that level (``signoff sim CONFIG power --corner C
--samples 0``, extracted core). The bench now stops at 23 dBm, so its P1dB is
a lower bound of 23 dBm, still 8 dB above the stretch row.

Drawing the whole core
----------------------

Three faults of the layout scripts were met while the whole core was first
drawn, each caught by its own build or check.

- The first build of the hub's transmit core placed the shunt cell inside
  the series cell, whose bounding box came out 150 um wide. After Magic's
  ``getcell`` the new use stays selected, and ``cellname list self`` then
  names the child, so the next placement took the child for its parent.
  The placing procedures (``put`` and ``place_origin``) now clear the
  selection and load the parent again.
- DRC in Magic and KLayout found metal 2 closer than 0.14 um to the buffer
  pair's own metal where the core's control leads, 0.6 um wide, left the
  cell's 0.3 um output pins. The leads now keep the pins' width for their
  first micron.
- Magic's ``lef write`` gave every port as all the metal of its net, a
  666 kB file, and its pins had no direction or use. It now writes the rest
  of the metal as one obstruction (``-hide``), and the build gives each of
  the integrator's pins its direction and use. The vdd strap was also
  carried to the right edge, which it had missed by 1 um.


Bodies floated in a hierarchical extraction
-------------------------------------------

Our own extraction flattens the core before Magic extracts it, and there
every body sits on its island net. An integrator who extracts the chip
hierarchically gets something else. Magic's ``extract all`` followed by
``ext2spice`` with ``hierarchy off`` put the body of every stack device on
the substrate node of its kit device cell, such as
``xtx/txcore_shunt_0/sky130_fd_pr__nfet_01v8_ZS82A2_0/VSUBS``, and no tap
reaches that node. The p-well islands and their tap rings are drawn in the
stack cell, one level above the device cells that the kit's generator makes,
so Magic never joins a device's body to its island. A chip-level LVS would
fail on every stack device.

We now flatten each generated transistor and MIM capacitor into the cell
that places it, with Magic's ``flatten -doinplace`` as soon as it is placed.
The stack devices then lie in the stack cell with their islands, and the
division capacitors, the trim units and the line capacitors in the cells that
wire them. The capacitors need it too. With the transistors alone flattened,
``ext2spice`` took a capacitor cell's floating substrate as the substrate for
every node capacitance of the core. The buffer pair's bodies were already
tied, through the substrate and the n-well that the buffer pair draws, but a
hierarchical netlist named its ground after a pfet cell's substrate, so its
devices are flattened as well. The resistors keep their own cells, since each
generated resistor carries its guard ring and so ties its own body.

The table counts what Magic's hierarchical extraction of
build/layout/core.gds gives without coupling capacitance, as
tests/hierarchy.test runs it, on the core built before and after the change.
Both netlists hold the same 2079 kit devices.

.. list-table::
   :header-rows: 1

   * - Extracted layout
     - Bodies on a floating substrate node
     - Floating substrate nodes
     - Capacitors to a floating substrate node
   * - Before
     - 1984
     - 28
     - 77
   * - After
     - 0
     - 0
     - 0

The test fails on any device with a terminal on a subcell's substrate node.
Magic 8.3.629 also marks ``**FLOATING`` on the node capacitances of nets that
do reach devices, such as ctx and the island nets, so the test judges the
nodes and not that mark.

The flat extraction is unchanged. After ``make all`` the extracted
build/layout/core.spice, build/layout/txcore.spice and the junction file are
the same byte for byte as before, and a comparison of the flattened GDS finds
every layer the same except the kit's boundary marker (235/4) of the
capacitor cells, which flattening drops. ``signoff extract`` matches both
cores, and DRC, LVS and pex pass on both, with the LEF check on the whole
core (``signoff run CONFIG --only drc,lvs,lef,pex``). The trim bench at tt
gives the same figures as before, trim code 3 with 1.7765 dB of loss,
32.459 dB of isolation and -16.403 dB of S11 (``signoff sim
signoff/urbswt.toml trim --corner tt --samples 0``, extracted layout).

   * - Corner
     - Swing at 32 points a cycle
     - Swing at 128 points a cycle
     - DC part at 32 and 128 points
   * - tt
     - 0.622 V
     - 0.634 V
     - 0.088 and 0.100 V
   * - ss_hot
     - 0.662 V
     - 0.669 V
     - 0.110 and 0.117 V
   * - ss_cold
     - 0.552 V
     - 0.548 V
     - 0.010 and 0.004 V
   * - ff_hot
     - 0.616 V
     - 0.618 V
     - 0.091 and 0.093 V

Swing figure drifted with the time step
---------------------------------------

The power bench prints the worst off device's peak drain-source swing at
12 dBm. At ss_cold it read 0.542 V at the bench's 32 points a cycle and
0.725 V at 128, while the swing about its own mean stayed at 0.54 V in both
(scratch copies of the bench, ``signoff sim``, whole extracted core). The
difference was a DC voltage across the devices that grew through the 960
cycles of the level. Across the transmit shunt cell's top device it was
0.07 V after 400 cycles and 0.19 V after 960 at the finer step.

The inner nodes of an off stack have no DC path but leakage. At 12 dBm no
junction conducts, so nothing in the circuit sets their DC within a level,
and the residual that ngspice leaves at each time point at its default
relative tolerance of 1e-3 charges them. More time points charge them more.
At a relative tolerance of 1e-4 the same two runs kept that DC below
0.012 V.

We kept the DC in the figure, because the device's rating holds for its
instantaneous voltage, and at higher levels the rectified swing sets a real
DC within a few hundred cycles. At 20 dBm and ss_cold it is 0.25 V across the
receive series cell's top device at both steps, and the swing about the mean
would leave it out. The bench now runs its 12 dBm level at a relative
tolerance of 1e-4 and the other levels at the default. At 1e-4 every level
from 22 dBm up stopped at ss_cold with "timestep too small", also with the
tone ramped in over 20 cycles.

The characterisation bench runs the 12 dBm level again at 128 points a cycle
and fails if the figure moves by more than 3% (``make
power-characterisation``, whole extracted core). The warm corners keep a DC
part of about 0.1 V that agrees within 0.012 V between the two steps.

Binding power bench held to 22 dBm
----------------------------------

The binding power bench stopped at 23 dBm, 1 dB below the level that stopped
at ss_cold. That was too little margin. A scratch copy of the bench that
kept every time point from the start of the level stopped at 23 dBm at
ss_cold, 0.73 ns into the level, at the inner node of the antenna inductor.
Such a copy ran 21 and 22 dBm there. A run with a level every 0.25 dB from
23 to 25.5 dBm at ss_cold ran 23, 23.25 and 23.5 dBm, stopped at 23.75 and
24 dBm, and ran 24.25 and 24.5 dBm again (default tolerance, whole extracted
core). A level that stops voids the run and fails the P1dB row, and the
extraction's wiring will still change.

The binding bench now runs 0, 12, 16, 18, 20, 21 and 22 dBm, and gives P1dB
and the rated input as lower bounds of 22 dBm at every corner, 7 dB above the
stretch row (``signoff sim signoff/urbswt.toml power --corner C --samples
0`` at each corner, whole extracted core). The gain has dropped 0.48 to
0.55 dB at 22 dBm. The measured figures come from the characterisation
bench.

Measured P1dB and rated input
-----------------------------

The characterisation bench (``make power-characterisation``) runs the power
bench's fixture and level loop with a level every 0.25 dB from 23 to 25 dBm.
Its configuration lies outside signoff/, so no sign-off run and no CI run
takes it. It brackets each figure between two levels that ran and fails when
either is a bound, unless P1dB lies above the top level and every level
tried above it stops. At ss_cold the transient stops at 23.75, 24, 24.75 and
25 dBm, so that corner leaves them out. On the present extraction every
level from 24.75 to 26 dBm stops there as well, so ss_cold's P1dB is at
least 24.5 dBm (``signoff sim characterisation/power.toml
power_characterisation --corner ss_cold``). The off transmit shunt cell's
top device sets the rated input at every corner.

The table comes from one run of ``make power-characterisation`` on the whole
extracted core as it was before its wiring became a network at the corner's
metal, and was not made again on the present extraction. The run writes it
to build/characterisation/power.rst.

.. list-table::
   :header-rows: 1

   * - Corner
     - P1dB
     - Found between
     - Rated input
     - Found between
     - Levels left out
   * - tt
     - 24.59 dBm
     - 24.5 and 24.75 dBm
     - 23.51 dBm
     - 23.5 and 23.75 dBm
     - none
   * - ss_hot
     - 24.69 dBm
     - 24.5 and 24.75 dBm
     - 23.09 dBm
     - 23 and 23.25 dBm
     - none
   * - ss_cold
     - 24.37 dBm
     - 24.25 and 24.5 dBm
     - 23.21 dBm
     - 23 and 23.25 dBm
     - 23.75, 24, 24.75, 25 dBm
   * - ff_hot
     - 24.34 dBm
     - 24.25 and 24.5 dBm
     - 23.96 dBm
     - 23.75 and 24 dBm
     - none

The table's levels above 12 dBm ran at the default relative tolerance, where
the off devices' swing reads low, so its rated input is no rating. The
transmit shunt cell's top device peaks at 1.72 V at the default and at 1.80
V at 1e-4 at ss_hot and 22 dBm, and at 1.41 V against 1.52 V at ss_cold and
20 dBm. At both the gain reads 0.05 to 0.08 dB lower at the default (scratch
copies of the power bench that ran 0 dBm and that one level, ``signoff
sim``, the present whole extracted core). P1dB read 24.34 dBm at worst
(ff_hot) on that earlier extraction. Between neighbouring levels above 22
dBm the worst swing and the gain do not always move monotonically (at ss_hot
the gain drop is 0.70 dB at 23 dBm and 0.67 dB at 23.25 dBm), so each figure
takes the first level past its limit. The bracketing levels are chosen on
one extraction, and a level that stops after the extraction changes makes
the run fail at that corner, which then needs its levels chosen again.

RF returns at their own vss pins
--------------------------------

The whole core had one vss pin, at its right edge. Each shunt cell stood
upright with its vss strap down on the band, so the shunt cells' feet and
the line capacitors' bottom plates returned along the band's vss line and a
trunk on metal 5 that every return shared. A ground impedance at that pin
lifted the off arm's shunt foot with the on arm's line current.

Each shunt cell now lies turned a quarter below its arm's outer edge (Magic's
orientation 90), so that its node strap and its vss strap both run along the
edge, and the line capacitor sits at the node strap's far end. The vss strap
rises over the devices that it reaches to a vss pin of its own, and so does
the capacitor's contact stripe, on metal 4 and 5 joined by via 4. Each return
also drops to the band's vss line on a link of metal 5, so that each arm is
one vss net. The trim switches, the resistors, the bleed and the buffer pair
keep the pin at the right edge. The core grew from 296 to 340 um wide.

The extraction with resistance gives the shunt cells' bottom devices 0.45
and 0.46 ohm to vss against 1.51 and 2.12 ohm before. Magic's network gives
the five labels named vss one node, so the star now starts from every pin.
The build lists each pin's returns and their
drawn paths (build/layout/core.vss_pins). Two faults were met on the way.

- The first build drew no shunt cell. The arm read the cell's size with
  ``select top cell`` in the child, and the selection that it left made the
  turned placement take the child for its parent, as ``put`` once did. The
  arm now clears the selection before it loads the parent again.
- The first joining of the returns ran a vss line on metal 5 along the
  edge, across the node strap's riser. It added 5.5 fF at t2 and 6.0 fF at
  r2 (170.0 to 175.5 fF and 169.6 to 175.6 fF, extracted core), and the trim
  at ss_hot fell to code 0 (trim bench, ``signoff sim`` at ss_hot, whole
  extracted core). At ss_hot the worst S11 of codes 0 and 1 is set at 1 GHz,
  where the two differ by less than 0.001 dB on both layouts, so a few fF
  decide the pick. Each return now has its own link to the band, which
  crosses no RF strap, t2 and r2 carry 169.6 and 168.9 fF, and the trim
  picks code 1 again, by 0.0008 dB against 0.0007 dB before.

The trim bench on the whole extracted core (``signoff sim
signoff/urbswt.toml trim --corner C --samples 0``) gives the figures below,
before and after.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code before, after
     - Worst loss, dB
     - Worst isolation, dB
     - Worst S11 after trim, dB
   * - tt
     - 3, 3
     - 1.777, 1.775
     - 32.46, 33.95
     - -16.40, -16.40
   * - ss_hot
     - 1, 1
     - 2.010, 2.010
     - 30.45, 31.63
     - -15.45, -15.45
   * - ss_cold
     - 1, 1
     - 1.777, 1.777
     - 32.30, 33.79
     - -16.40, -16.40
   * - ff_hot
     - 6, 5
     - 1.920, 1.864
     - 31.99, 33.26
     - -15.92, -15.92

These figures still rest on the extraction's star from the vss labels, which
carries no wiring to the line capacitors' plates and ties every vss pin to
the port.


Wiring kept as Magic's network
------------------------------

The extraction used to reduce each wired net to a star, one resistor from
the net's label to each transistor, found one transistor at a time. A star
drops the wiring that several terminals share, and it gave the line
capacitors' plates no wiring at all. The vss trunk of about 0.86 ohm, shared
by every return, and the line capacitors' returns of 3.5 ohm (transmit) and
1.6 ohm (receive) were missing.

layout/extract.tcl now keeps each wired net as Magic's network from
``extresist``, reduced exactly onto the net's terminals (layout/network.tcl).
Every device terminal, MIM plate, resistor end and pin on the net keeps a
node of its own. The fingers of a merged device meet on one node, which sits
behind the resistance that dissipates the fingers' power when each draws an
equal share, from the fewest nodes that part the fingers from the rest of
the net (a cut of one node for every RF device; up to four for the stacks'
inner nets). The rest of the network goes by star-mesh steps. The label
keeps the net's name, so every probe of the benches still finds its node
(tests/probes.test).

The check against Magic's full network ran at ss_hot in two decks that copy
the trim bench's fixture, at trim code 1, with the wiring at its nominal
metal in both. One held the project's reduced netlist, the other Magic's own
network with a device for each of the 2079 fingers and its 81,332 resistors
(``-full``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Worst loss, dB
     - Worst isolation, dB
     - Worst S11, dB
   * - Reduced network (115 devices)
     - 2.191
     - 28.369
     - -15.45
   * - Magic's full network (2079 devices)
     - 2.189
     - 28.376
     - -15.46

The two agree within 0.002 dB of loss and 0.007 dB of isolation. The star
had given 2.010 dB and 30.45 dB on the same core.

Three failures met on the way:

- ext2spice's netlist with ``extresist on`` writes the node of a subcell's
  label (xtx.vss, xrx.vss) under the net's name, and so shorts the wiring
  between those labels and the port. The first network read from it put the
  transmit shunt cell's foot 0.63 ohm from vss with no shared trunk. The
  resistors now come from Magic's .res.ext file, whose nodes keep the labels
  apart, and the devices from the netlist.
- The whole core's extraction first took 4 min, mostly in Tcl. The graph is
  now built once a run, chains go before the cuts are sought, the solver and
  the elimination pick their next node from buckets, and each scaled run is
  reduced by a tclsh of its own. The whole core now takes about 80 s with 17
  Magic runs, 8 at a time.
- The cuts of the stacks' inner nets hold up to four nodes, and the exact
  equal-share network of such a region has negative conductances among its
  cut nodes (73 on the whole core, the report lists them). They are kept:
  the network is passive as a whole, and the inner nets moved the figures by
  0.01 dB in the review's runs.


Wiring at the corner's metal
----------------------------

Each wiring resistor keeps Magic's nominal value as a plain number, since
sign-off reads it so, and carries the corner and the temperature as
instance parameters: a scale from the kit's r+c parameter of each class of
wiring against its typical value (rl1, rm1, rm3, rm5, rdn, rdp, rcn, rcp,
rcl1, rcvia, rcvia2 and rcvia4), the kit's temperature coefficients of the
same classes about its 30 C, and dtemp = -3 K, since ngspice takes them
about its default 27 C. Each class's share of a resistor comes from Magic
runs with one class of the technology 1.1 times larger. A factor of 2 on
local interconnect, metal 1, the contacts and via 1 gave a network of
another shape (38,830 resistors against 81,327), and even a small step
renumbers the nodes, so the shares are taken from what stays put between
runs: each device's equal-share resistance, and for the rest of each net the
resistance that its RF terminals see, weighed by their conductance. The
wells and the substrate, which vss reaches through its taps, have no r+c
parameter and keep their nominal value; they hold 23% of a buffer device's
path and nothing of an RF device's.

The wiring capacitance follows the corner's cap setting. Magic's technology
gives it at the kit's largest and smallest corners (styles ngspice(hrhc) and
ngspice(hrlc)), and each capacitor is scaled between them by the kit's field
oxide switch sw_fox_cap, which moves by 0.19 either way at those corners.

The contacts, not the metal, carry most of the change. The kit's res high
corner raises the n-diffusion contact 1.63 times and the vias 1.9 to 2.6
times, against 11 to 18% for the metals, and the diffusion contacts hold
about half of a shunt cell's own wiring. The trim bench at ss_hot (``signoff
sim signoff/urbswt.toml trim --corner ss_hot --samples 0``, whole extracted
core with one vss pin) gave:

.. list-table::
   :header-rows: 1

   * - Wiring
     - Trim code
     - Worst loss, dB
     - Worst isolation, dB
   * - Network, nominal metal and capacitance
     - 1
     - 2.191
     - 28.37
   * - Network, metal at the corner
     - 1
     - 2.497
     - 26.52
   * - Network, metal and capacitance at the corner
     - 0
     - 2.472
     - 26.36

The corner's wiring capacitance adds about 33 fF at J at ss_hot (jnode
bench: 190 fF of wiring against 157 fF at tt), about 1.4 trim steps, and
moves the code there from 1 to 0.

The ground bench
----------------

The integrator ties each of the core's five vss ports to the chip's ground,
and that connection has inductance and resistance. Sign-off simulates the
ports ideal. The ground bench (``make ground``, the bench ``ground`` of
characterisation/ground.toml, at ss_hot on the whole extracted core) measures
what an impedance at the ports costs.

It runs the switch on a top level of its own, urbswt_ground, which the bench
writes into each case's run folder from the switch's top level. The core is
the extracted netlist with a port for each vss pin (core_pins.spice), and
each pin reaches the ports' ground through a chain of series elements. The
bench reads the pins from core.vss_pins and the ports from the netlist, and
stops with the names when the two lists disagree. It also stops when the
netlist's devices and wiring capacitors differ from those of the netlist that
sign-off simulates, which catches a stale build. Each case runs the trim
sweeps of the trim bench in one ngspice process, picks the code with the
production trim at 27 C and 1.8 V, and gives isolation, loss, S11 after trim
and the code at the corner.

With every pin tied to vss and no estimate, the bench reproduces the trim
bench to every printed digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Trim bench
     - Ground bench, zero case
   * - trim code
     - 0
     - 0
   * - worst loss
     - 2.2690 dB
     - 2.2690 dB
   * - worst isolation
     - 29.4904 dB
     - 29.4904 dB
   * - worst S11 after trim
     - -14.4771 dB
     - -14.4771 dB
   * - S11 at code 4
     - -13.1045 dB
     - -13.1045 dB

The trim bench ran as ``signoff sim signoff/urbswt.toml trim --corner ss_hot
--samples 0``, and the ground bench as ``make ground``.

Magic extracts no inductance, so the bench adds an estimate of each return's
inductance inside the core in series at its pin. Each return's drawn path in
core.vss_pins is a list of straight segments, and each segment counts as a
bar of its length, width and metal thickness, with the partial
self-inductance L = mu0 l / (2 pi) (ln(2 l / (w + t)) + 1/2 + (w + t) / (3 l))
(Greenhouse, Design of Planar Rectangular Microelectronic Inductors, the
self-inductance of a straight conductor). The thicknesses come from the
height lines of the kit's Magic technology file, and a strap on metal 4 and
5 together counts from the bottom of metal 4 to the top of metal 5. The
segments of a path add, without their mutual inductance. A pin that carries
several returns gets its longest one, since one inductor stands for them
all.

.. list-table::
   :header-rows: 1

   * - Pin
     - Longest return
     - Estimate
   * - right edge (port vss)
     - trim switch 0, 284 um on metal 3 to 5, 1 to 4 um wide
     - 255.1 pH
   * - TX shunt
     - 19.7 um of metal 4 and 5, 19 um wide
     - 5.8 pH
   * - TX line capacitor
     - 23.8 um on metal 3 to 5, 3 to 12.7 um wide
     - 9.5 pH
   * - RX shunt
     - 17.2 um of metal 4 and 5, 19 um wide
     - 4.8 pH
   * - RX line capacitor
     - 21.3 um on metal 3 to 5, 3 to 12.7 um wide
     - 7.9 pH

The estimates cost 0.026 dB of loss (2.269 to 2.295 dB) and move isolation
from 29.49 to 29.52 dB. The same inductance or resistance then goes at every
pin, beside the estimate.

.. list-table::
   :header-rows: 1

   * - Added at every pin
     - Isolation, dB
     - Loss, dB
     - Trim code
   * - nothing
     - 29.52
     - 2.295
     - 0
   * - 20 pH
     - 29.41
     - 2.305
     - 0
   * - 50 pH
     - 28.95
     - 2.320
     - 0
   * - 100 pH
     - 28.04
     - 2.334
     - 0
   * - 200 pH
     - 26.24
     - 2.357
     - 0
   * - 0.25 ohm
     - 29.23
     - 2.309
     - 0
   * - 0.5 ohm
     - 28.97
     - 2.321
     - 0
   * - 1 ohm
     - 28.51
     - 2.343
     - 0
   * - 2 ohm
     - 27.72
     - 2.384
     - 0

S11 after trim stays at -14.48 dB in every case. The largest inductance and
the largest resistance that keep 25 dB of isolation come from a bisection
between the last value that keeps it and the next one that does not,
doubling past the table's end while isolation still holds, down to a step of
1 pH and 0.01 ohm, and the bench rounds each down to its step. Each is
searched with the other zero. Where the loss at that value is above the
specification's 2.5 dB, the bench searches the loss limit the same way.

.. list-table::
   :header-rows: 1

   * - Added at every pin
     - Last value that passes
     - First value that fails
     - Limit
   * - inductance, isolation
     - 271.9 pH, 25.011 dB
     - 272.7 pH, 24.998 dB
     - 271 pH
   * - resistance, isolation
     - 6.922 ohm, 25.001 dB
     - 6.930 ohm, 24.998 dB
     - 6.92 ohm
   * - resistance, loss
     - 5.625 ohm, 2.4999 dB
     - 5.633 ohm, 2.5001 dB
     - 5.62 ohm

At 271 pH the loss is 2.376 dB, so the inductance limit is set by isolation
alone. Resistance at the pins also sits in series with the on arm's line
capacitor and off shunt cell, which makes them lossy, and it reaches the loss
limit first. The integrator's limits are therefore 271 pH or 5.62 ohm at
every vss pin. The two together have not been run. On the layout after the
margin attempts (metal 5 over the series cells' far straps) and with the
substrate ties on the label, the same ``make ground`` gives 267 pH and
5.70 ohm, and its zero case 2.2557 dB and 29.381 dB, equal to the last whole
sign-off run; the datasheet gives that run.

The same 200 pH or 2 ohm at the right-edge pin alone, with only the
estimates at the four RF pins, leaves 29.50 and 29.52 dB. That pin carries no shunt foot and no line
capacitor, so it no longer sets the isolation, and the integrator's ground
impedance only matters at the four pins beside the RF returns.

The bench's first run took the core from core_pins.spice alone, and
sign-off left its figures out with "the command of bench ground never read
$SIGNOFF_NETLIST, so its figures are not this circuit's". The bench now
reads the ports that sign-off simulates from that netlist, and the
stale-build check above compares the two netlists.

One ``make ground`` takes 40 ngspice runs of 16 sweeps of 50 points (32,000
frequency points) and 15 min 26 s of CPU time on one thread: 12 runs for
the zero case, the table and the right-edge cases, and 28 for the three
searches.

Margin after the wiring corrections
-----------------------------------

With the wiring written as Magic's network at the corner's metal and
contacts, the whole extracted core loses 2.262 dB at ss_hot, and the trim
picks code 0 at both ss corners. The targets are at most 2.2 dB of loss and
at least 28 dB of isolation at ss_hot with ideal vss pins, and a trim that
picks code 3 to 5 at tt and code 1 to 6 at every corner. Every figure below
comes from the trim bench on the whole extracted core (``signoff sim
signoff/urbswt.toml trim --corner C --samples 0``), and J from the jnode
bench at tt.

Where the resistance is
~~~~~~~~~~~~~~~~~~~~~~~~

We reduced each net of the series path between its device nodes and took
each class's share of the dissipation. At nominal metal the transmit series
cell carries 4.46 ohm of wiring from pin j to pin t1. Its ends take 0.86 ohm
(j) and 0.75 ohm (t1) and each inner net about 0.95 ohm. The n-diffusion
contacts take 2.14 ohm of the 4.46 ohm, and metal 3 and 4 about 0.75 ohm,
most of it in the two end straps. At res high the kit raises the diffusion
contacts 1.63 times, via 1 2.63 times, via 2 and 3 1.94 times, and metal 3
and 4 only 1.13 times. The contacts and vias lie inside the stack cell, so
the arm can only shorten the straps outside it.

A copy of the extracted netlist with 30% less wiring on the series paths
(j, t1, r1 and the series cells' inner nets) lost 2.087 dB at ss_hot and
kept the codes at 3, 0 and 6 (tt, ss_hot, ff_hot), so each ohm of series
wiring at ss_hot is worth about 0.09 dB.

Attempts on the loss
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Layout
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - J at tt
   * - Before
     - 3, 1.791, 33.97, -16.41
     - 0, 2.262, 29.50, -14.48
     - 0, 1.946, 31.89, -15.67
     - 6, 1.786, 34.47, -16.40
     - 599.2 fF
   * - J and far straps on metal 4 and 5
     - 2, 1.738, 33.78, -16.53
     - 0, 2.256, 29.40, -14.61
     - 0, 1.948, 31.77, -15.76
     - 5, 1.731, 34.33, -16.51
     - 616.9 fF
   * - Far straps on metal 4 and 5, series buses 2.5 um
     - 3, 1.815, 33.92, -16.29
     - 0, 2.293, 29.44, -14.36
     - 0, 1.965, 31.84, -15.58
     - 6, 1.807, 34.41, -16.28
     - 603.5 fF
   * - Far straps on metal 4 and 5
     - 3, 1.787, 33.87, -16.45
     - 0, 2.254, 29.39, -14.52
     - 0, 1.942, 31.78, -15.69
     - 6, 1.779, 34.37, -16.44
     - 604.6 fF

Each cell gives the trim code, the worst loss in dB, the worst isolation in
dB and the worst S11 after trim in dB.

- The first attempt doubled each series cell's J strap and far strap on
  metal 5 from its side strap to the band or to the outer edge. It cut the
  j end from 0.86 to 0.66 ohm and the t1 end from 0.75 to 0.64 ohm, but the
  metal 5 over the J straps added 18 fF at J. The loss at ss_hot fell by
  only 0.006 dB, and the trim at tt fell to code 2. Not kept.
- The second kept the far straps doubled and narrowed the series cells'
  metal 3 buses from 4 to 2.5 um, to take capacitance off J. J still rose
  by 4 fF, and each inner net gained 0.04 ohm, so the loss at ss_hot rose to
  2.293 dB. Not kept.
- The third doubles the far straps alone. It gives 2.254 dB at ss_hot with
  the codes unchanged. Kept. It is the best of the three and falls short of
  the 2.2 dB target by 0.054 dB. Isolation keeps its target at every corner.

One fault was met on the way. The first drawing of the doubled straps put
via 4 over the whole length of each strap. Magic takes such a region of cuts
for one contact that conducts as metal 4, so the extraction gave the far
strap no share in metal 5 and the t1 end stayed at 0.75 ohm. Via 4 now
joins the two metals only over the side strap and over the last 3 um at the
edge.

With the third layout, `signoff run signoff/core.toml` passes with 29.98 dB
of isolation on the core alone, and `signoff run signoff/txcore.toml` passes
with 2.42 dB of loss on the transmit arm alone, against the 2.5 dB limit.

Trim centring
~~~~~~~~~~~~~

No layout attempt was made on the centring. Trials on copies of the
extracted netlist show why the targets pull against each other. At every
corner the pick is set by S11 at 1 GHz, where the series path's resistance
(the series cell and the inductors' loss, about 21 ohm) leaves a floor that
moves by 0.01 to 0.03 dB a code. The higher codes pass that floor at 5 GHz.
At ss the floor gets worse with every code and at ff it gets better, so
the pick runs to either end of the plateau.

- An ideal -48 fF at J, two steps, gave codes 5, 1 and 7 (tt, ss_hot,
  ff_hot). J's spread between the corners, 712 fF at ss_hot to 509 fF at
  ff_hot at code 4, is about 8.5 trim steps of 24 fF, more than the six
  steps that codes 1 to 6 span.
- Unit capacitors of 5.3 um, a step of about 40 fF, gave codes 1, 0 and 3.
  With an ideal -72 fF at J as well they gave 3, 1 and 5, and with 5.0 um
  units and -60 fF 3, 1 and 6. So a larger step with 60 to 70 fF less fixed
  capacitance at J would centre the trim. But every code on costs loss: the
  ss_hot loss rose to 2.37 to 2.40 dB at code 1, against 2.26 dB at code 0.
- The on trim switches and their units add loss at each code. At ss_hot code
  1 loses 0.046 dB more than code 0 with today's units.

A trim at code 1 or above at ss_hot therefore needs about 0.1 dB more loss
margin than the loss target. It also needs a larger step and less fixed
capacitance at J, from the trim lines or the off trim switches, and
wider trim switches. These stay open.
