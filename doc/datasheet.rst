urbswt datasheet
================

urbswt is a single-pole double-throw transmit/receive switch for the antenna
pin of a multi-band SKY130 transceiver. It connects the antenna to the on-chip
PA or to the LNA and serves every band from 0.1 to 5 GHz. Each throw is a
lumped traveling-wave line: the off-state capacitance of the shunt cells, the
capacitance at the antenna junction J and the series inductors form a 50 ohm
artificial line. Every switch element is a stack of four nfet_01v8 devices
with floating gates and bodies, each body in its own p-well island in a deep
n-well. A 3-bit MIM trim bank at J is set once at production.

The switch is built around one hard macro, the whole core, which holds every
switch cell, the trim bank, the buffer pair and the J bleed. The integrator
places it and adds the five line inductors outside it.

::

                  L_ant                     L_tx1                L_tx2
    ANT o---^^^^^^^---+               +---^^^^^^^---+---^^^^^^^---o TX
                      |               |             |
      . . . . . . . . j . . . . . . . t1 . . . . . t2 . . . . . . . . . . core .
      :               |    S_tx       |             |                         :
      :               +---[stack]-----+     [shunt] + [MIM]                   :
      :               J                             |                         :
      :   [trim bank]-+-[bleed]                    VSS                        :
      :               |    S_rx                                               :
      :               +---[stack]-----+     [shunt] + [MIM]                   :
      :                               |             |                         :
      :          ctx, crx --[buffer pair]-------------------------------------:--- TXRX
      :                         trim lines -----------------------------------:--- TRIM[2:0]
      . . . . . . . . . . . . . . . . r1 . . . . . r2 . . . . . . . . . . . . .
                                      |             |
                                      +---^^^^^^^---+---^^^^^^^---o RX
                                           L_rx1         L_rx2

    ctx drives S_tx and the RX shunt, crx drives S_rx and the TX shunt
    TRIM[2:0] drive the trim switches' gate resistors

The dotted box is the whole core. The five line inductors land on its pins j,
t1, t2, r1 and r2 from outside. They are 0.75 nH at the ports and 1.5 nH
between J and each shunt node, with Q = 12 at 5 GHz, and they are lumped
models in every run (Line inductors and ground, below).

Pins
----

These are the switch's pins, at the far ends of the line inductors. The
macro's own pins are listed under The macro.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
     - Macro pins
   * - ANT
     - RF
     - antenna, 50 ohm
     - j through L_ant
   * - TX
     - RF
     - from the PA, 50 ohm, on when TXRX = 1
     - t2 through L_tx2, with L_tx1 from t2 to t1
   * - RX
     - RF
     - to the LNA, 50 ohm, on when TXRX = 0
     - r2 through L_rx2, with L_rx1 from r2 to r1
   * - TXRX
     - in
     - CMOS level, 1 = transmit
     - txrx
   * - TRIM[2:0]
     - in
     - CMOS level, static trim code, 4 before trim
     - trim2, trim1, trim0
   * - VDD
     - supply
     - control and deep n-well
     - vdd
   * - VSS
     - supply
     - ground, body and RF return
     - vss

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply VDD
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 85 C
   * - port impedance at ANT, TX and RX
     - 50 ohm
   * - DC on ANT, TX and RX
     - 0 V, AC coupled
   * - TXRX and TRIM levels
     - VSS for 0, VDD for 1
   * - available input power at TX, in transmit
     - at most 22 dBm, the top level of the binding power bench (Power handling)

Every RF node sits at 0 V DC, held there by a bleed of about 110 kohm from J
to VSS inside the core, so no DC may be applied to a port. No stack carries
DC current. The benches drive TXRX and TRIM through 1 kohm with 1 ns edges.
TXRX loads only a small inverter, and each TRIM bit drives the gate resistors
of its trim switch. The input thresholds of TXRX have not been characterised.

Normal operation
----------------

With TXRX = 1 the transmit series cell and the receive shunt cell are on, and
ANT connects to TX. With TXRX = 0 the receive series cell and the transmit
shunt cell are on, and ANT connects to RX. The buffer pair turns TXRX into the
two gate drives, and each gate settles through its res_high_po gate resistors
with a time constant of about 60 ns at tt (design value of the series cell).
The switching time, from the 50% control edge until the on port is within
0.1 dB of its final value, is 109 ns at tt and 158 ns at ss_hot (sequence
bench, sign-off run, whole extracted core).

The sequence bench powers the switch up from a supply ramp with TXRX high and
then runs TX, RX, TX with a -10 dBm tone at 2.4 GHz at ANT. The switch powers
up into transmit, and the settled tone at each output matches the .ac gain
within 0.0052 dB at every corner (the same run).

Throw overlap
-------------

While TXRX changes, both series cells are partly on for a while. We define
the throw overlap as the time during which both TX and RX carry the 2.4 GHz
tone above half (-6 dB) of their own settled on amplitudes. Each output's
amplitude is fitted over whole cycles of the tone, cycle by cycle from the
control edge, and the figure is the larger overlap of the two changes of state
in the TX-RX-TX sequence. The crossover is the highest level, relative to each
output's own settled on amplitude, that both outputs reach in the same cycle,
again the higher of the two changes of state. The sequence bench prints both
(``overlap_ns`` and ``crossover_db``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Throw overlap
     - Crossover
   * - tt
     - 0 ns
     - -12.5 dB
   * - ss_hot
     - 0 ns
     - -10.6 dB
   * - ss_cold
     - 0 ns
     - -10.5 dB
   * - ff_hot
     - 0 ns
     - -13.0 dB

The outputs never both carry half of their on amplitude. One output has
fallen below half before the other rises above it, and where they cross each
is 10.5 to 13.0 dB below its on amplitude. These figures come from the
sequence bench in the last whole sign-off run, on the whole extracted core.
The bench drives ANT, so the coupling from TX to RX during the change is not
measured directly.

Power handling
--------------

The rated input is the highest available power at TX, in transmit, at which
every off device stays within its 1.8 V rating. The binding power bench of
sign-off runs seven levels from 0 to 22 dBm at trim code 0, where all three
trim switches are off and their stacks are stressed most. It runs the 12 dBm
level at a tenth of ngspice's default relative tolerance and the others at
the default, where every level converges at every corner. It gives P1dB and
the rated input only as at least 22 dBm, which is the most that the
operating conditions allow at TX. A level that stops voids the run. At a
tighter tolerance the higher levels stop at ss_cold (design notes, Swing
figure drifted with the time step). At 22 dBm and ss_hot, at a tenth of the
default tolerance, the off transmit shunt cell's top device peaks at 1.80 V,
at its rating, so the limit at TX leaves no margin there (a scratch copy of
the power bench with ``signoff sim`` on the whole extracted core, design
notes, Measured P1dB and rated input).

The power characterisation bench (``make power-characterisation``, outside
CI, on the whole extracted core) adds levels above 22 dBm. They run at the
default tolerance, which reads the off devices' swing low, so they give no
rating.

At 12 dBm the worst off device swings as below (power bench, last
whole sign-off run). The figure includes the DC that builds up between the
stacks' inner nodes, since the rating holds for the instantaneous voltage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst off device at 12 dBm
     - Its DC part
     - Gain drop at 22 dBm
   * - tt
     - 0.621 V
     - 0.089 V
     - 0.49 dB
   * - ss_hot
     - 0.655 V
     - 0.107 V
     - 0.47 dB
   * - ss_cold
     - 0.541 V
     - 0.005 V
     - 0.50 dB
   * - ff_hot
     - 0.612 V
     - 0.090 V
     - 0.49 dB

Production trim
---------------

The trim code is chosen once at production, at 27 C and 1.8 V, and held at
every supply and temperature. The procedure is trim/trim.tcl.

- Simulate or measure the switch at each of the eight codes in both states,
  and write one 3-port Touchstone file for each (``tx_code<N>.s3p`` and
  ``rx_code<N>.s3p``, port 1 ANT, 2 TX and 3 RX, 50 ohm).
- For each code, take the worst \|S11\| in dB at 1, 3 and 5 GHz over both
  states.
- Keep the code with the lowest worst value. On a tie the lower code wins.

::

    tclsh trim/trim.tcl tx_code*.s3p rx_code*.s3p

It prints the chosen code and the worst S11 before trim (code 4) and after.
The trim bench runs this procedure at each corner's process and then judges
the chosen code at the corner's supply and temperature. In the table below the
first two S11 columns are the procedure's own figures at 27 C and 1.8 V, and
the last two are the worst S11 from 0.1 to 5 GHz at the corner. All come from
the trim bench in the last whole sign-off run, on the whole extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Trim S11, code 4
     - Trim S11, chosen code
     - Corner S11, code 4
     - Corner S11, chosen code
   * - tt
     - 3
     - -16.2 dB
     - -16.5 dB
     - -16.2 dB
     - -16.4 dB
   * - ss_hot
     - 0
     - -13.3 dB
     - -15.5 dB
     - -13.0 dB
     - -14.5 dB
   * - ss_cold
     - 0
     - -13.3 dB
     - -15.5 dB
     - -13.4 dB
     - -15.7 dB
   * - ff_hot
     - 6
     - -17.3 dB
     - -17.3 dB
     - -16.4 dB
     - -16.4 dB

The two ss corners share one trim, since the trim runs at 27 C and 1.8 V.
The trim picks code 3 at tt, 0 at both ss corners and 6 at ff_hot, so it
keeps no step on the low side at ss. Since the wiring capacitance follows
the corner, J moves by about 8.5 trim steps from ss_hot to ff_hot. At ss the
worst S11 of codes 0 to 2 lies within 0.03 dB, set at 1 GHz by the path's
resistance, and the lowest code wins that tie. This is an open item
(signoff/pending, trim-centring).

The three bits add 22.2, 54.3 and 104.9 fF at J at tt (model bench, sign-off
run), so the steps are not exactly binary. The off switches and their
division capacitors do not scale with the branch. In the transmit state the
core alone carries 481.9 fF at J at code 0, 587.6 fF at code 4 and 649.8 fF
at code 7 at tt (jnode bench, ``signoff sim signoff/urbswt.toml jnode
--corner tt --samples 0``, whole extracted core).

Results
-------

The figures below come from the last whole sign-off run, ``signoff run
signoff/urbswt.toml``, at the four corners, unless the run column names
another. Every row runs on the whole core extracted from its layout: its
wiring as Magic's resistance network at the corner's metal and temperature,
its wiring capacitance at the corner's cap setting, and its island junctions
measured on the drawn core, with the five vss pins ideal (one node at the
ports' ground). No row is simulated from a schematic. The run ended in
SIGNOFF PASS. The limits are the specification's.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Corner
     - Netlist
     - Run
   * - insertion loss, 0.1 to 5 GHz, after trim
     - at most 2.5 dB
     - 2.26 dB
     - ss_hot
     - whole extracted core
     - sign-off, trim bench
   * - return loss (S11), 0.1 to 5 GHz, after trim
     - at most -10 dB
     - -14.5 dB
     - ss_hot
     - whole extracted core
     - sign-off, trim bench
   * - isolation, 0.1 to 5 GHz
     - at least 25 dB
     - 29.4 dB
     - ss_hot
     - whole extracted core
     - sign-off, trim bench
   * - insertion loss, 20 mismatch samples at tt and ss_hot
     - at most 2.5 dB
     - 2.26 dB
     - ss_hot, sample 7
     - whole extracted core
     - sign-off, trim bench
   * - isolation, 20 mismatch samples at tt and ss_hot
     - at least 25 dB
     - 29.4 dB
     - ss_hot, sample 3
     - whole extracted core
     - sign-off, trim bench
   * - input P1dB at 2.4 GHz
     - at least 12 dBm
     - at least 22 dBm
     - every corner
     - whole extracted core
     - sign-off, power bench
   * - switching time
     - at most 250 ns
     - 164 ns
     - ss_hot
     - whole extracted core
     - sign-off, sequence bench
   * - quiescent current, judged at tt
     - at most 2 uA
     - 0.0029 uA
     - tt
     - whole extracted core
     - sign-off, quiescent bench
   * - TX-RX-TX gain error at tt
     - at most 0.2 dB
     - 0.003 dB
     - tt
     - whole extracted core
     - sign-off, sequence bench
   * - TX-RX-TX gain error
     - at most 0.2 dB
     - 0.007 dB
     - ss_cold
     - whole extracted core
     - sign-off, sequence bench
   * - model insertion loss at 2.4 GHz against the transistors
     - at most 0.25 dB
     - 0.009 dB
     - ff_hot
     - model against the whole extracted core
     - sign-off, model bench
   * - stretch: input P1dB
     - at least 15 dBm
     - at least 22 dBm
     - every corner
     - whole extracted core
     - sign-off, power bench
   * - stretch: insertion loss at 5 GHz
     - at most 1.8 dB
     - 2.26 dB, missed
     - ss_hot
     - whole extracted core
     - sign-off, trim bench

The figures at each corner are below, from the same run. The quiescent
current at ss_hot, ss_cold and ff_hot is the earlier run's (``signoff sim
signoff/urbswt.toml quiescent --corner C --samples 0``), since sign-off
judges the quiescent current at tt only and the wiring does not carry it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - insertion loss, 0.1 to 5 GHz, after trim
     - 1.78 dB
     - 2.26 dB
     - 1.94 dB
     - 1.78 dB
   * - insertion loss at 5 GHz, after trim
     - 1.78 dB
     - 2.26 dB
     - 1.94 dB
     - 1.78 dB
   * - S11, 0.1 to 5 GHz, after trim
     - -16.4 dB
     - -14.5 dB
     - -15.7 dB
     - -16.4 dB
   * - isolation, 0.1 to 5 GHz
     - 33.9 dB
     - 29.4 dB
     - 31.8 dB
     - 34.4 dB
   * - trim code
     - 3
     - 0
     - 0
     - 6
   * - switching time
     - 109 ns
     - 164 ns
     - 143 ns
     - 97 ns
   * - TX-RX-TX gain error
     - 0.0030 dB
     - 0.0054 dB
     - 0.0065 dB
     - 0.0010 dB
   * - quiescent current
     - 0.0029 uA
     - 0.0072 uA (signoff sim)
     - 0.00091 uA (signoff sim)
     - 0.48 uA (signoff sim)
   * - throw overlap
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
   * - crossover
     - -13.0 dB
     - -10.3 dB
     - -10.4 dB
     - -13.9 dB

Over the 20 mismatch samples the insertion loss runs from 1.7842 to
1.7853 dB at tt and from 2.2551 to 2.2567 dB at ss_hot, and the isolation from
33.863 to 33.868 dB at tt and from 29.379 to 29.384 dB at ss_hot. At ff_hot
the quiescent current is mostly the buffer pair's leakage (design notes,
Buffer pair slowed the gate edge, found on the schematic buffer pair), and it
is still within the 2 uA that the specification gives at tt.

The same run plants two circuit faults in the schematic and the layout
script together, rebuilds the layout and the extracted core, and checks that
a row fails. Shunt cells drawn at 60 um fail the isolation row (18.31 dB at
ss_hot, 18.31 to 20.42 dB over the corners). A receive shunt cell whose gate
hangs on crx fails the model agreement row (13.04 dB at ff_hot, 10.12 to
13.04 dB over the corners).

Two more configurations hold the drawn cells on their own (last runs of each).

.. list-table::
   :header-rows: 1

   * - Configuration
     - Checks
     - Row
     - Worst
   * - ``signoff run signoff/core.toml``, the whole core
     - DRC in Magic and KLayout clean, LVS match, pex check and LEF check
       pass. The planted layout fault (the buffer pair's outputs swapped where
       the core routes them) is caught by LVS.
     - isolation from the antenna to the off port, with the line inductors
       between 50 ohm ports, code 4, both states, 0.1 to 5 GHz, at least
       25 dB
     - 29.97 dB at ss_hot, 34.31 dB at the best corner
   * - ``signoff run signoff/txcore.toml``, the transmit core
     - PASS. The planted layout fault (a well ring strapped to vdd) is caught
       by LVS.
     - transmit arm loss between 50 ohm ports, code 4, at most 2.5 dB
     - 2.42 dB at ss_hot, 1.58 dB at the best corner

The crossings of process with supply and of the line inductors at 0.9 and
1.1 times their value met every binding row on the whole core as extracted
before its wiring became a network at the corner's metal, and the power
bench ran every level at ss, 1.98 V and -40 C (crossings note). They have
not been rerun on the present extraction.

The macro
---------

The whole core is the hard macro that an integrator places. It holds S_tx,
S_rx, both shunt cells with their line capacitors, the trim bank, the buffer
pair and the J bleed, with every gate, body and well-feed resistor. It is
drawn in Magic Tcl from the kit's device generators. The transmit core stands
above a hub and the receive arm, flipped, below it, so that the two series
cells face each other across J. Each arm's cells stand on a band that holds
the J bar with the seven trim units, the trim lines, the control tracks and a
vss line on metal 5. Each shunt cell lies turned a quarter below its arm's
outer edge, with its line capacitor at the node strap's far end, so that
the foot of the cell and the capacitor's bottom plate each rise to a vss pin
of their own on that edge. The buffer pair sits at the right, where txrx and
the trim lines enter, away from the RF straps.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - size
     - 340.190 by 315.440 um (build/layout/core.lef)
   * - area
     - 107,310 um2 (``signoff run signoff/core.toml``)
   * - series cells, S_tx and S_rx
     - 500 um a device, 100 fingers of 5 um in 4 rows, 85 um gate and body
       resistors
   * - shunt cells
     - 600 um a device, 120 fingers in 3 rows, 72 um gate and body resistors
   * - line capacitors
     - MIM, 12.7 um square
   * - trim bank
     - units 4.3 um square, switches of 40, 80 and 160 um with 200 um
       resistors and division capacitors
   * - buffer pair
     - 10.1 by 9.8 um
   * - J bleed
     - res_high_po, 120 um long, about 110 kohm

The transmit core alone, without the receive arm, the buffer pair and the
bleed, is 50,596 um2 (``signoff run signoff/txcore.toml``).

.. figure:: core.png

   The whole core from its built GDS (``make picture``). The transmit core
   stands above the J hub and the receive arm, flipped, below it. The series
   cells are at the left, the shunt cells lie turned beside them along the
   top and bottom edges with their line capacitors, the three trim
   switches are at the upper right, and the seven trim units sit in a row at the
   hub. The buffer pair is the small cell to the right of the hub.

The integrator's pins are below. Every RF pin is a strap on metal 4, 10 um
wide at j, t1 and r1 and 19 um at t2 and r2, and each line inductor lands on
its pin from outside the macro. The five vss ports are one pin of the LEF and
one net inside the core, and each must be tied to the chip's ground where it
lies.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Edge
     - Function
   * - j
     - metal4
     - left, at the hub between the two arms
     - J, where L_ant lands
   * - t1
     - metal4
     - top
     - inner end of the transmit arm, where L_tx1 lands
   * - t2
     - metal4
     - top
     - transmit shunt node, where L_tx1 and L_tx2 land
   * - r1
     - metal4
     - bottom
     - inner end of the receive arm, where L_rx1 lands
   * - r2
     - metal4
     - bottom
     - receive shunt node, where L_rx1 and L_rx2 land
   * - txrx
     - metal2
     - right
     - TXRX, 1 = transmit
   * - trim0, trim1, trim2
     - metal3
     - right
     - TRIM[2:0]
   * - vdd
     - metal4
     - right
     - supply, a strap
   * - vss, two ports
     - metal5
     - top, either side of t2
     - ground, the returns of the TX shunt cell and of its line capacitor
   * - vss, two ports
     - metal5
     - bottom, either side of r2
     - ground, the returns of the RX shunt cell and of its line capacitor
   * - vss, one port
     - metal5
     - right
     - ground, the trim switches, every resistor, the bleed and the buffer
       pair

Magic's LEF (``lef write -hide``) writes every port of the layout as a pin,
with the rest of the metal as one obstruction. So the LEF also lists the
internal nodes below. They are ports only so that the junction file and the
model bench can reach them, and the integrator must leave them open.

.. list-table::
   :header-rows: 1

   * - Group
     - Nodes
     - Layer
   * - buffer pair outputs
     - ctx, crx
     - metal2
   * - S_tx bodies and well
     - ps1 to ps4, ds
     - metal1, inside the core
   * - TX shunt bodies and well
     - ph1 to ph4, dh
     - metal1, inside the core
   * - trim switch 0 bodies and well
     - p0_1 to p0_4, d0
     - metal1, inside the core
   * - trim switch 1 bodies and well
     - p1_1 to p1_4, d1
     - metal1, inside the core
   * - trim switch 2 bodies and well
     - p2_1 to p2_4, d2
     - metal1, inside the core
   * - S_rx bodies and well
     - qs1 to qs4, es
     - metal1, inside the core
   * - RX shunt bodies and well
     - qh1 to qh4, eh
     - metal1, inside the core

Magic writes 2079 devices for the whole core, one for each finger. The
project's extracted netlist (layout/extract.tcl) writes each transistor as
one finger repeated, with m and mult the finger count, so it holds 115
devices (36 transistors), 697 wiring capacitors and 37 wiring resistors. It
keeps 66.5% of Magic's capacitance, leaving out only the well plates that the
island junctions replace.

Line inductors and ground
-------------------------

The five line inductors are the integrator's. Every run models each one as a
lumped inductor with a series loss of 2 pi 5 GHz L / 12, which gives Q = 12
at 5 GHz.

.. list-table::
   :header-rows: 1

   * - Inductor
     - From
     - To
     - Value
   * - L_ant
     - ANT
     - j
     - 0.75 nH
   * - L_tx1
     - t1
     - t2
     - 1.5 nH
   * - L_tx2
     - t2
     - TX
     - 0.75 nH
   * - L_rx1
     - r1
     - r2
     - 1.5 nH
   * - L_rx2
     - r2
     - RX
     - 0.75 nH

Every figure of this datasheet holds for inductors with a Q of 12 at 5 GHz.
The crossings cover a tolerance of all five together at 0.9 and 1.1 times
their value, at tt (``make crossings``, crossings note, whole extracted
core), and every binding row is met at both.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.9 times
     - 1.1 times
   * - insertion loss after trim
     - 1.57 dB
     - 1.97 dB
   * - S11 after trim
     - -16.7 dB
     - -16.1 dB
   * - isolation
     - 32.7 dB
     - 32.2 dB
   * - trim code
     - 0
     - 5
   * - switching time
     - 110 ns
     - 108 ns

With the inductors 10% low the trim picks code 0, so it has no step left
below nominal there.

The top level carries an estimated 5 fF of wiring from each core pin (j, t1,
t2, r1 and r2) to its inductor. The wiring that the integrator draws there
should stay near that figure.

The shunt cells and the line capacitors return their RF current through vss.
The core's five vss ports are joined inside it, and each carries the returns
below. Every figure of this datasheet, and every sign-off row, holds with the
five ports ideal, each tied straight to the ports' ground. The integrator
must tie each vss port to the chip's ground where it lies (design notes, RF
returns at their own vss pins).

.. list-table::
   :header-rows: 1

   * - vss port
     - Returns
     - Drawn return inside the core
     - Estimated inductance
   * - top, left of t2
     - the TX shunt cell's foot
     - 19.7 um of metal 4 and 5, 19 um wide
     - 5.8 pH
   * - top, right of t2
     - the TX line capacitor's bottom plate
     - 23.8 um on metal 3 to 5
     - 9.5 pH
   * - bottom, left of r2
     - the RX shunt cell's foot
     - 17.2 um of metal 4 and 5, 19 um wide
     - 4.8 pH
   * - bottom, right of r2
     - the RX line capacitor's bottom plate
     - 21.3 um on metal 3 to 5
     - 7.9 pH
   * - right edge
     - the three trim switches' feet, the body and well-feed resistors,
       the bleed and the buffer pair
     - up to 284 um on metal 3 to 5
     - 255.1 pH

Magic extracts no inductance, so the inductance of each return inside the
core is an estimate from its drawn length and width (design notes, The ground
bench). The ground bench (``make ground``, ss_hot, whole extracted core with
a port for each vss pin) places each estimate in series at its port, adds the
same inductance or resistance between every port and the ports' ground, and
runs the production trim as the trim bench does. The table gives what the
integrator adds, beyond the estimates.

.. list-table::
   :header-rows: 1

   * - Added at every vss port
     - Isolation
     - Insertion loss
     - Trim code
   * - nothing, ports ideal, no estimate
     - 29.38 dB
     - 2.256 dB
     - 0
   * - nothing
     - 29.42 dB
     - 2.294 dB
     - 0
   * - 20 pH
     - 29.30 dB
     - 2.304 dB
     - 0
   * - 50 pH
     - 28.82 dB
     - 2.319 dB
     - 0
   * - 100 pH
     - 27.91 dB
     - 2.333 dB
     - 0
   * - 200 pH
     - 26.14 dB
     - 2.356 dB
     - 0
   * - 0.25 ohm
     - 29.12 dB
     - 2.308 dB
     - 0
   * - 0.5 ohm
     - 28.86 dB
     - 2.320 dB
     - 0
   * - 1 ohm
     - 28.40 dB
     - 2.343 dB
     - 0
   * - 2 ohm
     - 27.61 dB
     - 2.383 dB
     - 0

S11 after trim stays at -14.52 dB in every case. The isolation row (at least
25 dB) holds at ss_hot with up to 267 pH, or up to 6.74 ohm, added at every
vss port. Resistance also costs loss, and the insertion-loss row (at most
2.5 dB) holds only up to 5.70 ohm, while 267 pH leaves 2.374 dB. So the
integrator may add at most 267 pH or at most 5.70 ohm between each vss port
and the ports' ground, beyond the estimates. Each limit is found with the
other zero, by bisection to 1 pH and 0.01 ohm, and the two together have not
been run.

The right-edge port carries no RF return of the line, and 200 pH or 2 ohm
there alone leaves 29.39 and 29.41 dB of isolation.

Behavioural model
-----------------

The Verilog-A ladder, model/urbswt.va (module ``urbswt_ladder``), is the
system-level view of the switch. OpenVAF compiles it to
build/model/urbswt.osdi in ``make all``. Its pins are the top level's, in the
same order, and its card comes from the model bench, which writes it as
``ladder.sp`` in its run folder at each corner::

    .include ladder.sp
    nswitch ant tx rx txrx trim0 trim1 trim2 vdd vss ladder

It holds the five line inductors with their loss for Q = 12 at 5 GHz, each
switch cell as a conductance beside a capacitance, the loads at J, t1, t2, r1
and r2, the three trim branches at J and the top level's own loads. The
ladder holds J as its load with every cell off and a step for each series
cell that turns on. Each cell moves between its on and off values with a
smooth function of its gate control, and the buffer pair maps TXRX to the two
gate controls, each with a 60 ns lag. Without a card the module runs on
design values at tt.

The model bench measures every block at 2.4 GHz at the corner on copies of
the whole extracted core, with ctx and crx held by sources in the copies so
that each cell is measured with both controls equal. It then compares the
ladder with the transistors at the trim code that the corner's process gets.
The figures below come from the model bench in the last whole sign-off run.
The resistances include the cells' wiring.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - trim code
     - 3
     - 1
     - 1
     - 6
   * - model against transistors, worst state
     - 0.0039 dB
     - 0.0010 dB
     - 0.0020 dB
     - 0.0080 dB
   * - insertion loss at 2.4 GHz, transmit, model / transistors
     - 1.532 / 1.528 dB
     - 1.710 / 1.711 dB
     - 1.524 / 1.524 dB
     - 1.643 / 1.635 dB
   * - insertion loss at 2.4 GHz, receive, model / transistors
     - 1.520 / 1.518 dB
     - 1.700 / 1.701 dB
     - 1.511 / 1.513 dB
     - 1.634 / 1.626 dB
   * - series cell on resistance, transmit / receive
     - 10.52 / 10.39 ohm
     - 12.97 / 12.83 ohm
     - 10.50 / 10.37 ohm
     - 11.80 / 11.67 ohm
   * - series cell off capacitance
     - 68.1 fF
     - 73.5 fF
     - 70.1 fF
     - 65.6 fF
   * - series cell off conductance, transmit
     - -8.06 uS
     - -5.47 uS
     - -6.39 uS
     - -10.35 uS
   * - shunt cell on resistance, transmit / receive arm
     - 9.79 / 10.40 ohm
     - 11.82 / 12.44 ohm
     - 9.77 / 10.39 ohm
     - 10.85 / 11.46 ohm
   * - t2 / r2 with the shunt cell off
     - 519.9 / 519.5 fF
     - 582.9 / 582.5 fF
     - 576.6 / 576.1 fF
     - 464.0 / 463.5 fF
   * - J in transmit / receive, at the trim code
     - 565.1 / 557.7 fF
     - 575.8 / 575.3 fF
     - 566.5 / 558.5 fF
     - 565.6 / 565.1 fF
   * - trim steps, bits 0, 1 and 2
     - 22.0, 53.3, 105.3 fF
     - 25.2, 60.9, 121.5 fF
     - 26.0, 62.5, 124.2 fF
     - 18.3, 45.0, 88.3 fF

The off series conductance is negative because the cell's wiring resistance
sits at both ends of the measured pi section, and the ladder takes it without
a bound. Every coupling that the ladder leaves out reads 0 fF, since the
extraction has no capacitance between those port nets and the nets that they
share are held by sources. The planted receive shunt control fault moves the
model error to 10.35 to 11.55 dB over the corners, and sign-off's fault check
catches it on the model agreement row.

The ladder holds each cell at its 2.4 GHz values, while the loss of the off
cells' gate and body resistors grows with frequency. ``make records`` sweeps
the ladder from 0.1 to 10 GHz at every trim code with each corner's card and
writes the model records note. At each corner's trim code
the ladder's worst loss from 0.1 to 5 GHz reads 0.06 to 0.16 dB below the
transistors' in the sign-off run (1.67 against 1.78 dB at tt, 1.94 against
2.01 dB at ss_hot), and its isolation lies within 0.2 dB of theirs. These
ladder figures come from one ``make records`` on the design of commit
7e82ee5.

Plots
-----

``make plots`` runs the trim bench at tt and at ss_hot, the sequence bench at
tt and the power bench at tt with ``signoff sim`` into build/plots, and
doc/plots.tcl draws the PNGs below from those runs with gnuplot. The PNGs
here were drawn from one such set of runs on the whole extracted core. The script checks the loss, isolation and S11 that it
reads from the Touchstone files, and the gain drop and the worst off device
that it reads from the power waveforms, against the figures that the benches
printed. Those figures are an earlier sign-off run's, on the whole core as
extracted before its wiring became a network at the corner's metal and
before its vss pins: the trim picked code 3 at tt and code 1 at ss_hot, with
1.78 and 2.01 dB of worst loss, 32.5 and 30.5 dB of isolation and -16.4 and
-15.5 dB of S11. The plots have not been drawn again on the present
extraction, whose figures are in Results; the power plot runs the earlier
power bench to 23 dBm.

.. figure:: loss.png

   Insertion loss after trim, both states, at tt and ss_hot, from the
   Touchstone files of the trim bench at the chosen code. The loss is worst
   at 5 GHz, and the two states lie on top of each other (make plots, trim
   bench).

.. figure:: match.png

   S11 at the antenna after trim, both states, at tt and ss_hot. It is worst
   at the low end of the band, -16.4 dB at tt and -15.5 dB at ss_hot at
   0.1 GHz (make plots, trim bench).

.. figure:: isolation.png

   Isolation from the antenna to the off port, both states, at tt and
   ss_hot. It falls with frequency and is lowest at 5 GHz (make plots, trim
   bench).

.. figure:: sequence.png

   The TX-RX-TX sequence at tt. The upper panel gives each output's tone
   amplitude cycle by cycle, with half of the on amplitude dashed, and the
   lower panel the control at the TXRX pin. The switch powers up into
   transmit in the first 50 ns, and at each change the two outputs cross
   below the dashed line, so the throw overlap is 0 ns (make plots, sequence
   bench).

.. figure:: compression.png

   Output power at ANT and gain against available input power at TX, in
   transmit at trim code 0 at tt. The gain is -1.51 dB at 0 dBm and
   -2.12 dB at 23 dBm, 0.61 dB lower, short of the dashed line for 1 dB of
   compression at -2.51 dB (make plots, power bench).

.. figure:: stress.png

   Peak drain-source swing of the worst off device against available input
   power, with the 1.8 V rating, at tt. The swing is 0.65 V at 12 dBm and
   1.75 V at 23 dBm. The dotted line marks 23 dBm, the power bench's top
   level, so the rated input is a lower bound (make plots, power bench).

Estimates and open items
------------------------

These figures rest on estimates in the following places.

- The wiring from each core pin (j, t1, t2, r1 and r2) to its inductor is an
  estimated 5 fF, carried beside the top level.
- The five line inductors are lumped models with Q = 12 at 5 GHz. Magic
  extracts no inductance, and the inductors are not drawn. The inductance of
  the core's own vss returns is an estimate from their drawn length and
  width, carried by the ground bench alone.
- The extracted wiring follows the corner through the kit's r+c parameters
  of each class of metal and contact and their temperature coefficients,
  taken as each resistor's share of each class to first order. The kit's
  width tolerance of its metal resistors (tol_m1 to tol_m5) is not applied.
  The wells and the substrate keep their nominal resistance, and bodies and
  the resistors' third terminals sit on their net's label, since they meet
  it through the substrate.
- The wiring capacitance follows the kit's cap corner between Magic's
  largest and smallest corners, interpolated on the kit's sw_fox_cap.
- The sign-off rows hold with the five vss pins ideal; the ground bench
  gives what the integrator may add.

These items are open, as listed in signoff/pending.

- The 5 GHz stretch row (at most 1.8 dB) is missed at ss_hot (2.26 dB) and
  ss_cold (1.94 dB), and met at tt and ff_hot (1.78 dB). The row stays open
  after three recorded attempts (design notes, Wiring resistance of the RF
  nets, Trim centred by the series width, and Margin after the wiring
  corrections).
- The project's own target of at most 2.2 dB of loss at ss_hot stands at
  2.26 dB after three recorded attempts.
- The trim picks code 0 at both ss corners, so it keeps no step on the low
  side there (Production trim).
- The three-throw variant with its isolate state (urbswt3) is not built yet.

These are not characterised.

- The coupling from TX to RX during a change of state is not measured.
- The TXRX input thresholds have not been characterised.
