Design review
=============

The plan was reviewed before any circuit was drawn, a second set of cases was
worked through it later, and the layout plan was reviewed before the core was
drawn. The drawn transmit core and the plan for the whole core and the
three-throw variant were reviewed before the whole core was drawn. Each
finding below names its failing case, how serious it is, what we changed,
and the test or run that covers it. Figures that describe the present design
come from runs of the benches named on the whole extracted core, at the
corner given. A figure that was measured on the earlier transmit core, with
800 um series cells and the receive arm as a schematic, says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - J and the inner end of the on arm are one line node, since the on
       series cell is a few ohms. A shunt at t1 as well as J doubles the node
       capacitance and gives S11 of -6 to -8 dB at ss_hot.
     - Blocks return loss and insertion loss.
     - No shunt at t1 or r1. J is the first line node and the arm inductors are
       set from it. J carries 597.6 fF at tt at code 4 on the whole
       extracted core (jnode bench), against the 600 fF that the 1.5 nH line
       was drawn for.
     - trim bench at every corner (return loss -15.5 dB or better after
       trim, whole extracted core), and the jnode bench's table of J by
       contributor.
   * - R2
     - The body islands' junctions to the deep n-well are in no netlist, so
       every bench would pass while silicon misses S11.
     - Blocks return loss in silicon.
     - cells/junctions.sp hangs one pw2dn junction on every body pin and one
       ps2dn junction on every deep n-well, in every run, at the areas
       measured on the drawn core. Each cell's deep n-well is fed from VDD
       through 100 kohm inside the core, which puts the small well to
       substrate junction in series with the islands.
     - Every bench. The jnode bench gives the whole extracted core at J as
       412.9 fF without the junctions, 587.6 fF with the resistor-fed wells
       and 891.1 fF with every deep n-well tied to VDD (tt, code 4).
   * - R3
     - Off stacks divide the swing unevenly once the island capacitance is
       counted, so the top device compresses at 12 dBm.
     - Likely misses P1dB at ff_hot.
     - The trim switches carry MIM capacitors across their two upper devices,
       which cut the share of switch 0's top device from 58% to 39% of its
       swing. The TX shunt and the receive series cell put 36% and 35% on
       their top devices. These shares were measured on the schematic of the
       earlier transmit core at tt. We left those two cells without division
       capacitors, because the failing case does not occur: P1dB is at least
       23 dBm at every corner, and the capacitors would add capacitance at t2
       and J. The power bench prints the rated input, the highest level at
       which every off device stays within 1.8 V, and the datasheet gives it.
     - power bench at every corner on the whole extracted core: the worst
       off device swings 0.66 V at 12 dBm (ss_hot), and the rated input is
       at least 23 dBm at every corner.
   * - R4
     - Power levels of 50 cycles are shorter than one gate time constant, so
       each level reads the one before.
     - P1dB wrong in an unknown direction.
     - Each level is its own 960 cycle run, five of the slowest gate time
       constants at ss_hot, measured over its last 20 cycles. The bench runs
       at trim code 0 with gear integration, up to 23 dBm.
     - power bench. The one-off run with twice the hold is recorded in the
       design notes. P1dB is at least 23 dBm at every corner, a lower bound,
       since the gain has dropped 0.61 to 0.70 dB there (whole extracted
       core).
   * - R5
     - The sequence bench's .ac sees an unpowered switch, because a PWL
       source with no DC value gives 0 V at the operating point.
     - Blocks both function rows.
     - VDD, TXRX and TRIM carry DC values for the transmit state, TXRX is
       altered for the receive .ac, and the bench prints ctx at that
       operating point.
     - function_typical and function (sequence bench, ctx_ac_v equal to VDD at
       every corner).
   * - R6
     - Gate and body resistors of off cells dissipate power, which a ladder of
       Ron, Coff and L misses.
     - Likely misses model agreement.
     - Gate time constants of 60 ns at tt, with res_high_po gate and body
       resistors 85 um long in the series cells, 72 um in the shunt cells and
       200 um in the trim switches, keep this loss small. The Verilog-A
       ladder carries each cell as a conductance beside a capacitance, both
       measured at 2.4 GHz by the model bench's block runs.
     - trim bench (il_max_db), and the model bench at every corner
       (il_error_db at most 0.0080 dB, at ff_hot, on the whole extracted
       core).
   * - R7
     - res_high_po is 16% high at ss_hot, so a budget set at ss_cold misses
       250 ns.
     - Likely misses switching time.
     - Gate time constant of 60 ns at tt, switching judged at every corner.
     - sequence bench at every corner (t_switch_ns, worst 158 ns at ss_hot,
       whole extracted core).
   * - R8
     - Three full inductors at Q of 12 cost 0.88 dB.
     - Risks the 5 GHz stretch row.
     - One shunt node an arm with half sections at the ports, so two full
       inductances lie in the path.
     - trim bench (il_5ghz_db, 2.01 dB at ss_hot against the 1.8 dB stretch
       limit, which stays open).
   * - R9
     - An extracted core with a device per finger is too slow to simulate.
     - Risks CI time once the core is drawn.
     - The extraction writes each transistor as one finger repeated, with m
       and mult the finger count (L4, revised by X1).
     - The CPU budget in the design notes.

J by contributor
----------------

The jnode bench drives J of the whole core and of its blocks alone at
2.4 GHz and reads their capacitance (``signoff sim signoff/urbswt.toml jnode
--corner tt --samples 0``, transmit state unless the row says receive). The
core is the whole extracted core with its wiring resistance, 500 um series
cells and 600 um shunt cells, unless the row says schematic.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Capacitance
   * - whole core at trim code 4 (both arms, trim bank, buffer pair, bleed
       and drawn wiring)
     - 587.6 fF
   * - the same at code 0 and code 7
     - 481.9 fF and 649.8 fF
   * - the same without island junctions
     - 412.9 fF
   * - the same with every deep n-well tied to VDD
     - 891.1 fF
   * - the schematic core at code 4
     - 431.8 fF
   * - the extracted core at code 4 without its wiring capacitors
     - 431.9 fF
   * - drawn wiring at J (extracted core less its devices)
     - 155.6 fF
   * - left unexplained (extracted devices less schematic)
     - 0.16 fF
   * - transmit core alone, series cell on, code 4 (schematic)
     - 330.5 fF
   * - receive arm alone, series cell off (schematic)
     - 99.1 fF
   * - top-level wiring at J and t1 (estimate)
     - 10 fF
   * - J in all, code 4, transmit
     - 597.6 fF
   * - J in all, code 4, receive
     - 597.1 fF

In the receive state the off S_tx couples J to t1 by 68.1 fF on the
extracted core against 44.0 fF on the schematic. On the earlier transmit
core, with 800 um series cells and the receive arm as a schematic, J came to
669.4 fF at tt in the finger form of X1 and 659 fF in the merged form of L4
(same bench).

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim bench picked the best code at each corner, while a part is
       trimmed once. Two corners of the same die could each pass with
       different codes while no one code serves both.
     - Hides return loss misses over temperature and supply.
     - The trim bench runs the trim at 27 C and 1.8 V with the corner's own
       process, passives and mismatch sample, then holds that code at the
       corner's supply and temperature. Both sweeps share one ngspice
       process, so they share the sample.
     - trim bench. ss_hot and ss_cold now report the same code.
   * - S2
     - The deep n-wells had no core pin, so a layout could tie them to VDD
       while the schematic carried a feed resistor, and no check would see it.
     - Mistunes the line in silicon.
     - Each cell's deep n-well is a core pin, its 100 kohm feed is drawn in
       the core, and each well ring is labelled with its own net, so LVS sees
       each ring as its own node joined to its feed resistor.
     - LVS of the drawn core (``signoff run signoff/txcore.toml``), and the
       planted layout fault, which hooks every vdd line to the ring end of its
       feed resistor. LVS reports vdd shorted to ds, dh, d0, d1 and d2.
   * - S3
     - The island areas in wells.sp are typed in, so the layout can drift from
       them unnoticed.
     - Mistunes the line in silicon.
     - layout/junctions.tcl measures every island and deep n-well on the drawn
       core and writes cells/junctions.sp, which every run uses.
     - The rebuilt check of ``signoff run signoff/urbswt.toml`` holds the
       committed file equal to the one built from the layout.

Cases from the review of the layout plan
----------------------------------------

Figures in this table come from the whole extracted core unless they say
otherwise. The jnode figures are from ``signoff sim signoff/urbswt.toml
jnode --corner tt --samples 0`` and the trim figures from the last whole
sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The drain and source finger metal couples across every device by
       about 0.15 fF per um of width, which costs about 3 dB of isolation at
       ss_hot.
     - Fails isolation once the core is drawn.
     - The shunt cells were widened to 500 um a device, twice the width that
       the line needs, and the line capacitors shrink by the added off
       capacitance. They went to 600 um once the wiring resistance was
       extracted (C1). The receive arm is now drawn, so both arms carry
       their extracted finger metal and no estimate is left. On the earlier
       transmit core the drawn 800 um series device coupled by 133 fF
       (0.166 fF/um), against 123 fF estimated.
     - Trim bench at every corner (isolation 30.5 dB at ss_hot, with the
       wiring resistance). The jnode bench gives the J to t1 coupling across
       the off series cell as 68.1 fF extracted against 44.0 fF on the
       schematic (tt).
   * - L2
     - A single finger row makes the islands and the deep n-well too large,
       which pushes J past its budget and the trim to code 0.
     - No trim range left.
     - Each device is drawn in 1 to 4 rows in its own island, the islands two
       by two in one deep n-well with a 0.8 um island margin and a 2 um ring.
       On the earlier transmit core the 800 um series island measured
       543 um2 and 93.7 um, and its deep n-well 2770 um2 and 211 um (planned
       449 um2, 85 um, 2638 um2 and 206 um), since the generator adds gate
       contacts above and below each row. The series cells are now 500 um,
       100 fingers of 5 um in 4 rows.
     - J is 597.6 fF at tt at code 4. The trim picks code 3 at tt and codes
       1 to 6 over the corners, so it keeps a step on each side and the
       trim range is closed. S11 after trim is -15.5 dB or better at every
       corner.
   * - L3
     - Magic writes the p-well to deep n-well overlap and the deep n-well area
       as plate capacitors, so a netlist with the junction diodes as well
       counts them twice.
     - Binding rows fail for a reason that is not physical.
     - layout/extract.tcl drops exactly those plates and keeps the rest of
       Magic's capacitance, 66.5% of it on the whole core. On the earlier
       transmit core the plates came to 547 fF island to well and 769 fF
       well to substrate.
     - jnode bench. The whole extracted core less its wiring capacitors
       gives 431.9 fF at J against 431.8 fF for the schematic core, so the
       155.6 fF that extraction adds at J is the drawn wiring (tt).
   * - L4
     - Magic writes a device for each finger, which slows every transient
       about fifty times.
     - CPU budget.
     - Superseded by X1. layout/extract.tcl first merged the fingers of each
       device into one instance with its whole width and nf, never m, which
       put every finger behind one body network. It now writes each
       transistor as one finger repeated, with m and mult the finger count.
       Magic's 2079 devices for the whole core become 115, 36 of them
       transistors.
     - The CPU budget in the design notes, with each bench's time on the
       whole extracted core.
   * - L5
     - Probes that name nets inside a stack cell do not exist in a flat
       extraction.
     - Voids the power bench.
     - The stack's inner nodes are ports of the transmit core and the
       receive arm (s1 to s3, h1 to h3, m0 to m2_3), and the layout labels
       them with those names. Below the whole core the probes name them as
       the flat extraction does (xtx_h1, xrx_s1 and so on).
     - Power bench on the whole extracted core at every corner.

Cases from the review of the layout's changes
---------------------------------------------

The changes that drawing the core made to the plan (the wider shunt cells, the
finger estimate in the receive arm, the trim switches' division capacitors,
the measured islands, the line kept at 1.5 nH with J at 661 fF, and the power
bench at code 0) were given with the requirements and the plan to one reviewer
who had no part in them. The reviewer worked the cases by hand and with a
small ladder calculation, and ran none of the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The extracted core carries wiring capacitance but no wiring
       resistance. The straps, links and via stacks in the RF path hold about
       0.3 to 0.5 ohm by estimate, and each ohm in series adds about 0.09 dB,
       which would put the 5 GHz loss at about 1.82 dB against the 1.8 dB
       stretch limit. The binding 2.5 dB row would need about 8 ohm.
     - Low as estimated. Measured on the earlier transmit core, it was
       serious: the 0.5 um metal 2 buses between the finger rows put
       11.1 ohm in S_tx and 17.3 ohm in the shunt cell, and insertion loss
       and isolation both failed at ss_hot.
     - The extraction carries the wiring resistance of the RF nets and vss
       (Magic's extresist, one resistor a device terminal) on the whole
       core, both arms drawn. Metal 3 over every bus of the series and shunt
       cells cut the wiring (3.1 and 3.9 ohm on the earlier transmit core),
       and the shunt cells were widened to 600 um. On the whole core S_tx
       carries about 4.3 ohm of wiring in series (0.71 ohm on j, about
       0.95 ohm on each of s1 to s3 and 0.75 ohm on t1), and the shunt
       cells' bottom devices reach the vss pin through 1.5 and 2.1 ohm. The
       5 GHz stretch row stays unmet at ss_hot (2.01 dB) and ff_hot
       (1.92 dB) after three recorded attempts (the design notes, Wiring
       resistance of the RF nets, and Wiring resistance of the whole
       core).
     - Trim bench at every corner on the whole extracted core with wiring
       resistance, and signoff's pex check of the txcore and core
       configurations, which lists the resistors as wiring.
   * - C2
     - On the earlier transmit core P1dB was read at 24 dBm, beyond the
       rated input of 22.8 dBm at ss_hot, where the worst off device saw
       about 2.2 V peak, above its 1.8 V rating.
     - Low. The P1dB rows hold either way.
     - The README and the datasheet give the rated input beside P1dB. The
       power bench now stops at 23 dBm, and on the whole core every off
       device stays within its rating up to that level at every corner, so
       the P1dB bound lies inside the rating.
     - Power bench at every corner (rated_input_dbm, at least 23 dBm).
   * - C3
     - The division capacitors enlarge every off trim branch, by about 22 fF
       at J at code 0 and 10 fF at code 4 by the reviewer's estimate on the
       earlier transmit core, shrink the steps and push the trim further
       towards code 0. They also over-correct switch 0, whose top device
       takes less of the swing than those of the TX shunt and the receive
       series cell.
     - Low. On the whole core S11 after trim is -15.5 dB or better, and
       -14.1 dB untrimmed (code 4, ss_hot).
     - Not fixed. The 500 um series cells centred the trim instead (code 3
       at tt, codes 1 to 6 over the corners), so the trim-range item has left
       the pending list and the division capacitors stay as drawn.
     - Trim bench (trim_code, s11_code4_db) and the jnode bench's table of J
       by contributor.

Cases from the review of the drawn transmit core and the whole-core plan
------------------------------------------------------------------------

The signed-off switch, with the drawn transmit core, was checked in two
ways. The arm bench was run at tt on the project's extracted transmit core
and on Magic's own flat extraction of the same GDS, with one-device ngspice
runs to split the difference. The plan's new sections, the whole core around
a J hub and the three-throw variant, were given with the requirements and
the built project to one reviewer who had no part in them, who worked by
reading and hand calculation. X1, W3 and W4 apply to the SPDT and are closed
on the whole core. W1, W2 and W5 belong to the three-throw variant, which is
not built yet, so their runs have not been made.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The kit's nfet_01v8 gives each instance one body network of fixed
       resistors (rbodymod = 1), whatever its nf. The merged device of L4,
       one instance with its whole width and nf = 160, put the junctions of
       all its fingers behind that one network.
     - Every RF row was judged on a wrong netlist, and the tightest row read
       optimistic. On the earlier transmit core the trim bench at ss_hot read
       27.0 dB of isolation in the merged form against 26.1 dB in the finger
       form.
     - Every kit transistor is written as one finger repeated, with w the
       finger width, nf = 1, and m and mult the finger count, in the stack
       cell, the buffer pair and layout/extract.tcl. The kit's mismatch term
       divides by mult, so the device keeps its whole sigma. This supersedes
       L4's fix. The 500 um series cells won the isolation margin back.
     - Arm bench at tt on the earlier transmit core (800 um): the finger form
       reads 1.163 dB against 1.164 dB for Magic's 1344-finger netlist, and
       the merged form 1.284 dB. One 800 um device with 20 mismatch samples:
       0.51 mV of threshold spread for 160 instances against 0.44 mV for
       m = mult = 160, a ratio of 0.86 inside the 95% range of 0.63 to 1.59,
       and 5.59 mV for one finger. Every RF row rerun on the whole core:
       isolation 30.5 dB at ss_hot (design notes, Fingers behind one body
       network).
   * - W1
     - Three-throw variant. The changes into the isolate state leave no
       throw on, so a switching time judged at 0.1 dB of the off port's
       final level waits for the shunt's channel to settle far into its
       tail.
     - The switching row would fail at every corner.
     - For each change into isolate, the switching time runs from the 50%
       control edge until the isolation to every throw reaches 25 dB. The
       0.1 dB figure stays for each change that turns a throw on.
     - The three-throw sequence benches at every corner. Not run yet, since
       the three-throw variant is not built (signoff/pending).
   * - W2
     - Three-throw variant. In the isolate state J is unterminated and
       swings more than on a matched throw, so every off arm passes more
       than its throw isolation.
     - The isolate isolation row would fail, and it, not the throw rows,
       would set the series width.
     - Size the series cells so that the isolate state keeps 25 dB at
       ss_hot, or terminate J in the isolate state. The series-width sweep
       records isolate isolation and loss too.
     - The isolation bench in isolate at ss_hot with 20 mismatch samples,
       and at the 1.1 times inductor crossing. Not run yet, since the
       three-throw variant is not built (signoff/pending).
   * - W3
     - Both circuit faults patched cells/rxarm.sp alone, with no build step.
       Once signoff/urbswt.toml lists only the whole core with its extracted
       netlist, no run reads that file, so neither fault reaches a
       simulation and both fault checks fail.
     - CI would fail on the first landing of the whole core.
     - Each circuit fault patches the schematic and the matching lines of
       the layout script together, with a build step that remakes the
       layout and the extracted core.
     - The fault section of ``signoff run signoff/urbswt.toml``. Shunt cells
       drawn at 60 um fail the isolation row (19.05 dB at ss_hot, 19.05 to
       20.11 dB over the corners). The receive shunt gate on crx fails the
       model agreement row (11.55 dB at tt, 10.35 to 11.55 dB over the
       corners).
   * - W4
     - cells/rxarm.sp held ideal finger-metal capacitors and wiring
       resistors, and sign-off's LVS refuses ideal elements. The three-throw
       switch cannot reuse the SPDT's whole core either, since its buffer
       pair ties crx to the inverse of ctx, so no state has S_tx and S_rx
       off together.
     - Either LVS fails or the three-throw rows read optimistic.
     - The receive arm holds devices only and is drawn as its own cell
       (layout/rxarm.tcl), which the whole core places and the three-throw
       variant can reuse. The three-throw top level will be built from the
       transmit core, whose ctx and crx are pins, two receive arms and a
       decoder.
     - LVS of the whole core in ``signoff run signoff/core.toml``, which
       matches. The three-throw trim bench on the drawn arms is not run yet.
   * - W5
     - Three-throw variant. The four states have twelve ordered changes, and
       one sequence that covers them all runs far past the sequence bench's
       step budget.
     - Medium. Either most changes go unjudged or the budget is exceeded.
     - Split the tour over parallel decks, each within the budget of the
       SPDT's sequence bench, and write the step count into the CPU budget.
     - The per-bench times of the three-throw sign-off run. Not run yet,
       since the three-throw variant is not built (signoff/pending).

Cases from the review of the whole core
---------------------------------------

The signed-off whole core was rerun in scratch copies, each a change of its
extracted netlist, its top level or its power bench, and the plan for the RF
ground and the wiring was then read against sign-off's documentation. Figures
below come from the whole extracted core at ss_hot unless they say otherwise;
the sign-off figures are from the last whole ``signoff run
signoff/urbswt.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The extraction reduced each wired net to a star from its label, one
       transistor at a time, and gave the line capacitors' plates no wiring.
       It dropped the vss trunk of about 0.86 ohm that every return shares
       and the line capacitors' returns of 3.5 and 1.6 ohm.
     - Loss and isolation read 0.18 dB and 2.1 dB optimistic at ss_hot.
     - Each wired net is Magic's network reduced exactly onto its
       terminals, each device's fingers on one node behind their
       equal-share resistance (layout/extract.tcl, layout/network.tcl).
     - A run against Magic's full network (2079 devices, 81,332 resistors)
       at ss_hot and nominal metal: 2.191 dB and 28.369 dB for the reduced
       netlist against 2.189 dB and 28.376 dB (design notes, Wiring kept as
       Magic's network). tests/network.test and tests/extract.test.
   * - Y2
     - The wiring was at its nominal sheet resistance at every corner.
     - Loss and isolation read optimistic at the slow corners.
     - Each wiring resistor carries the kit's r+c parameters and temperature
       coefficients of its classes as instance parameters, and each wiring
       capacitor the kit's cap corner. The contacts, which rise 1.6 to 2.6
       times at res high, carry most of the change.
     - tests/extract.test (a known resistor taken by ngspice to the high
       corner at 85 C). At ss_hot on one vss pin the corner's metal took the
       loss from 2.191 to 2.497 dB and the isolation from 28.37 to 26.52 dB.
   * - Y3
     - The shunt cells and the line capacitors returned through one vss pin
       at the right edge, so 57 pH or 1.23 ohm there left 25 dB of
       isolation at ss_hot.
     - The isolation row rested on a ground figure the integrator was not
       given.
     - A vss pin at each shunt cell's foot and at each line capacitor's
       return, on the arms' outer edges, joined inside the core; the
       datasheet gives the largest inductance and resistance at the pins.
     - ``signoff run signoff/core.toml`` (LVS, LEF with five vss ports) and
       the ground bench (``make ground``, datasheet, Line inductors and
       ground).
   * - Y4
     - A hierarchical extraction of the built core put every stack device's
       body on a floating substrate node of the kit's device cell.
     - A chip-level LVS by the integrator would fail.
     - Each generated transistor and MIM capacitor is flattened into the
       cell that places it, beside its island.
     - tests/hierarchy.test, which extracts build/layout/core.gds
       hierarchically: 0 floating bodies against 1984 before.
   * - Y5
     - The power bench stopped at 23 dBm, so P1dB and the rated input were
       bounds, and its off-device swing moved with the time step (0.542 V
       against 0.726 V at ss_cold and 12 dBm).
     - The datasheet's power figures were bounds and the stress figure
       depended on the step.
     - A characterisation bench outside CI adds levels above 22 dBm; the
       12 dBm level runs at a relative tolerance of 1e-4.
     - ``make power-characterisation`` (datasheet, Power handling) and the
       design notes' run at two steps.
   * - Z1
     - Wiring written as expressions in place of values cannot be read by
       sign-off, which reads each R and C value as a plain number.
     - Every row on the core would fail with the extraction check.
     - Magic's nominal value stays the number; the scale, tc1, tc2 and dtemp
       are instance parameters.
     - The pex check of ``signoff run signoff/core.toml``, which passes.
   * - Z2
     - A reduction onto terminals alone loses the nodes that the benches
       probe by name.
     - The power and sequence runs would be void.
     - Each wired net keeps its label's node under its own name.
     - tests/probes.test, which finds every probe of the benches in the
       built netlist; the power and sequence benches at every corner.
   * - Z3
     - Sign-off cuts the extracted core to the schematic's ports, so with
       several vss pins only the one named vss would reach the bench's
       ground.
     - Sign-off would judge a one-pin ground.
     - In the netlist that sign-off simulates every vss pin is the one vss
       node (ideal pins). A second netlist, build/layout/core_pins.spice,
       keeps each pin as a port for the ground bench.
     - The ground bench's zero case, which gives the trim bench's figures at
       ss_hot to every printed digit.
   * - Z4
     - Levels between 23 and 25 dBm in the binding power bench would stop at
       ss_cold and void the P1dB row.
     - The binding row would fail at one corner.
     - The binding bench runs seven levels to 22 dBm, which converge at
       every corner, and bounds P1dB and the rated input at 22 dBm.
     - The power bench in every sign-off run.
   * - Z5
     - Magic extracts no inductance, so the core's own returns would carry
       none and the published ground limit would be optimistic.
     - The datasheet's ground limit would be too large.
     - The ground bench carries an estimated inductance for each return
       inside the core, from its drawn length and width, and publishes the
       limit net of it.
     - The ground bench's table (datasheet, Line inductors and ground).
   * - Z6
     - The characterisation bench's levels above 22 dBm run at the default
       tolerance, which reads the off swing low.
     - Its rated input read high.
     - The datasheet holds the input at TX to 22 dBm.
     - The binding power bench.
