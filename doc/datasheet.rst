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

::

                  L_ant           S_tx            L_tx1              L_tx2
    ANT o---^^^^^^^---+---[stack]---+---^^^^^^^---+---^^^^^^^---o TX
                      J             t1            t2
                      |                           |
                 [trim bank]              [shunt] + [MIM]
                      |                           |
                     VSS                         VSS
                      J   S_rx            L_rx1              L_rx2
                      +---[stack]---+---^^^^^^^---+---^^^^^^^---o RX
                                    r1            r2
                                                  |
                                          [shunt] + [MIM]
                                                  |
                                                 VSS

    TXRX o--[buffer pair]--> ctx (S_tx and RX shunt gates), crx (S_rx and TX shunt gates)
    TRIM[2:0] o------------> trim switch gate resistors

The line inductors are 0.75 nH at the ports and 1.5 nH between J and each
shunt node, with Q = 12 at 5 GHz. They lie outside the drawn core and are
lumped models in every run.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ANT
     - RF
     - antenna, 50 ohm
   * - TX
     - RF
     - from the PA, 50 ohm, on when TXRX = 1
   * - RX
     - RF
     - to the LNA, 50 ohm, on when TXRX = 0
   * - TXRX
     - in
     - CMOS level, 1 = transmit
   * - TRIM[2:0]
     - in
     - CMOS level, static trim code, 4 before trim
   * - VDD
     - supply
     - control and deep n-well
   * - VSS
     - supply
     - ground, body and RF return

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
     - at most 22.8 dBm, the lowest rated input of the corners

Every RF node sits at 0 V DC, held there by a 110 kohm bleed from J to VSS, so
no DC may be applied to a port. No stack carries DC current. The benches drive
TXRX and TRIM through 1 kohm with 1 ns edges. TXRX loads only a small inverter,
and each TRIM bit drives the gate resistors of its trim switch. The input
thresholds of TXRX have not been characterised.

Normal operation
----------------

With TXRX = 1 the transmit series cell and the receive shunt cell are on, and
ANT connects to TX. With TXRX = 0 the receive series cell and the transmit
shunt cell are on, and ANT connects to RX. The buffer pair turns TXRX into the
two gate drives, and each gate settles through its res_high_po gate resistors
with a time constant of about 60 ns at tt (design value of the series
cell). The switching time, from the 50%
control edge until the on port is within 0.1 dB of its final value, is 92 ns
at tt and 129 ns at ss_hot (sequence bench, sign-off run, extracted core).

The sequence bench powers the switch up from a supply ramp with TXRX high and
then runs TX, RX, TX with a -10 dBm tone at 2.4 GHz at ANT. The switch powers
up into transmit, and the settled tone at each output matches the .ac gain
within 0.012 dB at every corner (the same run).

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
     - -12.1 dB
   * - ss_hot
     - 0 ns
     - -9.5 dB
   * - ss_cold
     - 0 ns
     - -9.2 dB
   * - ff_hot
     - 0 ns
     - -12.8 dB

The outputs never both carry half of their on amplitude. One output has
fallen below half before the other rises above it, and at the crossing each
carries 0.23 to 0.35 of its on amplitude. These figures come from the
sequence bench in the last whole sign-off run, on the extracted core. The bench drives ANT, so the coupling from TX to RX during
the change is not measured directly.

Power handling
--------------

The rated input is the highest available power at TX, in transmit, at which
every off device stays within its 1.8 V rating. The power bench runs at trim
code 0, where all three trim switches are off and their stacks are stressed
most, and steps the level from 0 to 24 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rated input
     - Worst off device at 12 dBm
     - Gain drop at 24 dBm
   * - tt
     - 23.7 dBm
     - 0.58 V
     - 0.73 dB
   * - ss_hot
     - 22.8 dBm
     - 0.63 V
     - 0.69 dB
   * - ss_cold
     - 23.5 dBm
     - 0.52 V
     - 0.74 dB
   * - ff_hot
     - at least 24 dBm
     - 0.60 V
     - 0.81 dB

The transmit shunt cell and the receive series cell put 36% and 35% of
their swing on their top devices (schematic at tt, measured with the
earlier 500 um shunt cells), against 25% for an even
division, and the shunt cell sets the rated input.

The gain has not dropped by 1 dB at 24 dBm at any corner, so P1dB is given as
at least 24 dBm. Above the rated input the off devices exceed 1.8 V, so the
compression there describes the simulation and not a level at which the
switch may be used. The figures come from the last whole sign-off run on the
extracted core. The power bench run by ``make plots`` at tt gives the same
23.7 dBm.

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
the last two are the worst S11 from 0.1 to 5 GHz at the corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Trim S11, code 4
     - Trim S11, chosen code
     - Corner S11, code 4
     - Corner S11, chosen code
   * - tt
     - 0
     - -14.3 dB
     - -18.3 dB
     - -14.3 dB
     - -18.2 dB
   * - ss_hot
     - 0
     - -12.4 dB
     - -16.9 dB
     - -12.2 dB
     - -16.2 dB
   * - ss_cold
     - 0
     - -12.4 dB
     - -16.9 dB
     - -12.5 dB
     - -17.1 dB
   * - ff_hot
     - 2
     - -16.6 dB
     - -18.2 dB
     - -16.6 dB
     - -17.5 dB

The two ss corners share one trim, since the trim runs at 27 C and 1.8 V.
The trim lands at code 0 at tt and at both ss corners, so the bank has no step
left below nominal there.

The three bits add 23, 53 and 109 fF at J at tt (model bench), so the steps
are not exactly binary. The off switches and their division capacitors do not
scale with the branch. Added up, the codes still rise by 23 to 33 fF a step.

Results
-------

The figures below come from the last whole sign-off run, ``signoff run
signoff/urbswt.toml``, at the four corners, unless the run column names
another. In every run the transmit core is the netlist extracted from its
layout, with its wiring capacitance, the wiring resistance of its RF nets
and of vss, and its island junctions measured on the drawn core. The receive
arm and the buffer pair are schematics, and the receive arm carries the
transmit core's finger metal and wiring as estimates. The netlist column calls this the
extracted core. Sign-off's own table calls these rows met on the schematic,
because not every listed cell is drawn. The limits are the specification's.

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
     - 2.12 dB
     - ss_hot
     - extracted core
     - sign-off, trim bench
   * - return loss (S11), 0.1 to 5 GHz, after trim
     - at most -10 dB
     - -16.2 dB
     - ss_hot
     - extracted core
     - sign-off, trim bench
   * - isolation, 0.1 to 5 GHz
     - at least 25 dB
     - 27.0 dB
     - ss_hot
     - extracted core
     - sign-off, trim bench
   * - insertion loss, 20 mismatch samples at tt and ss_hot
     - at most 2.5 dB
     - 2.12 dB
     - ss_hot, sample 12
     - extracted core
     - sign-off, trim bench
   * - isolation, 20 mismatch samples at tt and ss_hot
     - at least 25 dB
     - 27.0 dB
     - ss_hot, sample 14
     - extracted core
     - sign-off, trim bench
   * - input P1dB at 2.4 GHz
     - at least 12 dBm
     - at least 24 dBm
     - every corner
     - extracted core
     - sign-off, power bench
   * - switching time
     - at most 250 ns
     - 129 ns
     - ss_hot
     - extracted core
     - sign-off, sequence bench
   * - quiescent current, judged at tt
     - at most 2 uA
     - 0.0028 uA
     - tt
     - extracted core
     - sign-off, quiescent bench
   * - TX-RX-TX gain error at tt
     - at most 0.2 dB
     - 0.008 dB
     - tt
     - extracted core
     - sign-off, sequence bench
   * - TX-RX-TX gain error
     - at most 0.2 dB
     - 0.011 dB
     - ss_cold
     - extracted core
     - sign-off, sequence bench
   * - model insertion loss at 2.4 GHz against the transistors
     - at most 0.25 dB
     - 0.0007 dB
     - ff_hot
     - model against the extracted core
     - sign-off, model bench
   * - stretch: input P1dB
     - at least 15 dBm
     - at least 24 dBm
     - every corner
     - extracted core
     - sign-off, power bench
   * - stretch: insertion loss at 5 GHz
     - at most 1.8 dB
     - 2.12 dB, missed
     - ss_hot
     - extracted core
     - sign-off, trim bench

The figures at each corner are below, from the same run. The quiescent
current at ss_hot, ss_cold and ff_hot comes from ``signoff sim
signoff/urbswt.toml quiescent --corner C --samples 0`` on the same netlists,
since sign-off judges the quiescent current at tt only.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - insertion loss, 0.1 to 5 GHz, after trim
     - 1.73 dB
     - 2.12 dB
     - 1.92 dB
     - 1.74 dB
   * - insertion loss at 5 GHz, after trim
     - 1.73 dB
     - 2.12 dB
     - 1.92 dB
     - 1.74 dB
   * - S11, 0.1 to 5 GHz, after trim
     - -18.2 dB
     - -16.2 dB
     - -17.1 dB
     - -17.5 dB
   * - isolation, 0.1 to 5 GHz
     - 28.9 dB
     - 27.0 dB
     - 29.0 dB
     - 28.2 dB
   * - trim code
     - 0
     - 0
     - 0
     - 2
   * - input P1dB at 2.4 GHz
     - at least 24 dBm
     - at least 24 dBm
     - at least 24 dBm
     - at least 24 dBm
   * - rated input
     - 23.7 dBm
     - 22.8 dBm
     - 23.5 dBm
     - at least 24 dBm
   * - switching time
     - 92 ns
     - 129 ns
     - 108 ns
     - 93 ns
   * - TX-RX-TX gain error
     - 0.008 dB
     - 0.009 dB
     - 0.011 dB
     - 0.004 dB
   * - quiescent current
     - 0.0028 uA
     - 0.0071 uA (signoff sim)
     - 0.00068 uA (signoff sim)
     - 0.47 uA (signoff sim)
   * - throw overlap
     - 0 ns
     - 0 ns
     - 0 ns
     - 0 ns
   * - crossover
     - -12.1 dB
     - -9.5 dB
     - -9.2 dB
     - -12.8 dB

Over the 20 mismatch samples the insertion loss moves by at most 0.0004 dB
and the isolation by at most 0.007 dB, at tt and at ss_hot. At ff_hot the
quiescent current is almost all the buffer pair's leakage (design notes), and
it is still within the 2 uA that the specification gives at tt.

Drawn core
----------

The transmit core (S_tx, the TX shunt cell with its line capacitor, the trim
bank and every gate, body and well-feed resistor) is drawn in Magic from the
kit's device generators. Its area is 43,206 um2, 266 by 162 um (``signoff run
signoff/txcore.toml``). The receive arm, the buffer pair and the five line
inductors are not drawn, so the area of the whole macro is not known yet.

.. figure:: txcore.png

   The drawn transmit core from the built GDS, with S_tx on the left, the trim
   switches in the middle under the row of unit capacitors, and the shunt cell
   with its line capacitor on the right (``make picture``).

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
switch cell as a conductance beside a capacitance, the loads of each block at
J, t1, t2, r1 and r2, the three trim branches at J and the top level's own
loads. Each cell moves between its on and off values with a smooth function
of its gate control, and the buffer pair maps TXRX to the two gate controls,
each with a 60 ns lag. Without a card the module runs on design values at tt.

The model bench measures every block at 2.4 GHz at the corner, with the
transmit core extracted, and compares the ladder with the transistors at the
trim code that the corner's process gets. The figures below come from the
model bench in the last whole sign-off run. The resistances include the
cells' wiring.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - trim code
     - 0
     - 0
     - 0
     - 2
   * - model against transistors, worst state
     - 0.0005 dB
     - 0.0006 dB
     - 0.0006 dB
     - 0.0007 dB
   * - insertion loss at 2.4 GHz, transmit, transistors
     - 1.309 dB
     - 1.473 dB
     - 1.344 dB
     - 1.368 dB
   * - insertion loss at 2.4 GHz, receive, transistors
     - 1.309 dB
     - 1.469 dB
     - 1.341 dB
     - 1.377 dB
   * - series cell on resistance, transmit
     - 6.87 ohm
     - 8.38 ohm
     - 6.85 ohm
     - 7.68 ohm
   * - series cell off capacitance, transmit
     - 112 fF
     - 121 fF
     - 115 fF
     - 108 fF
   * - series cell off conductance, transmit
     - 95 uS
     - 141 uS
     - 125 uS
     - 61 uS
   * - shunt cell on resistance, transmit arm
     - 8.72 ohm
     - 10.73 ohm
     - 8.69 ohm
     - 9.80 ohm
   * - t2 with the shunt cell off
     - 517 fF
     - 580 fF
     - 574 fF
     - 461 fF
   * - J in transmit, at the trim code
     - 552 fF
     - 630 fF
     - 613 fF
     - 530 fF
   * - trim steps, bits 0, 1 and 2
     - 23, 53, 109 fF
     - 26, 61, 126 fF
     - 27, 62, 128 fF
     - 19, 45, 92 fF

The ladder holds each cell at its 2.4 GHz values, while the loss of the off
cells' gate and body resistors grows with frequency. Its loss therefore reads
about 0.3 dB low at 5 GHz. ``make records`` sweeps the ladder from 0.1 to
10 GHz at every trim code with each corner's card and writes the model
records note, which gives the comparison.

Plots
-----

``make plots`` runs the trim bench at tt and at ss_hot, the sequence bench at
tt and the power bench at tt with ``signoff sim`` into build/plots, and
doc/plots.tcl draws the PNGs below from those runs with gnuplot. Every plot is
from the extracted core with the schematic receive arm and buffer pair. The
script checks the loss, isolation and S11 that it reads from the Touchstone
files, and the gain drop and the worst off device that it reads from the
power waveforms, against the figures that the benches printed.

.. figure:: loss.png

   Insertion loss after trim, both states, at tt and ss_hot, from the
   Touchstone files of the trim bench at the chosen code (make plots, trim
   bench).

.. figure:: match.png

   S11 at the antenna after trim, both states, at tt and ss_hot (make plots,
   trim bench).

.. figure:: isolation.png

   Isolation from the antenna to the off port, both states, at tt and ss_hot
   (make plots, trim bench).

.. figure:: sequence.png

   The TX-RX-TX sequence at tt. The upper panel gives each output's tone
   amplitude cycle by cycle, with half of the on amplitude dashed, and the
   lower panel the control at the TXRX pin (make plots, sequence bench).

.. figure:: compression.png

   Output power at ANT and gain against available input power at TX, in
   transmit at trim code 0 at tt. The dashed line is 1 dB below the gain at
   0 dBm (make plots, power bench).

.. figure:: stress.png

   Peak drain-source swing of the worst off device against available input
   power, with the 1.8 V rating and the rated input, at tt (make plots, power
   bench).

Estimates and open items
------------------------

These figures rest on estimates in the following places.

- The receive arm is schematic. It carries its drain and source finger metal
  as capacitors of about 0.15 fF per um of device width, its wiring as
  resistors at the ends of each cell with the transmit core's measured
  values, and its island junctions are those measured on the transmit core's
  cells.
- J carries an estimated 20 fF of wiring outside the core, and r1 and r2
  carry 20 fF each.
- The buffer pair is schematic, and its wiring to the core carries no
  estimate.
- The extracted core carries Magic's wiring resistance at the metals'
  nominal sheet resistance. With every wiring resistor 1.31 times higher, as
  hot metal at the high end of its spread would be, the trim bench at ss_hot
  gave 2.21 dB of loss and 26.3 dB of isolation in a scratch run (design
  notes, Isolation margin after the wiring resistance).

These items are open.

- The 5 GHz stretch row (at most 1.8 dB) is missed at ss_hot (2.12 dB) and
  ss_cold (1.92 dB). Most of the series cell's 3.1 ohm of wiring lies inside
  the kit's finger devices.
- The trim sits at code 0 at tt and at both ss corners, so it has no step
  below nominal there.
- At the crossing of ss, 1.98 V and -40 C the power bench stops at its 22 dBm
  level and gives no P1dB there (the crossings note).
- P1dB is known only as a lower bound of 24 dBm.
- The coupling from TX to RX during a change of state is not measured.
- The area of the receive arm, the buffer pair and the inductors is not known.
- The TXRX input thresholds have not been characterised.
