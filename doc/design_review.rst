Design review
=============

The plan was reviewed before any circuit was drawn, a second set of cases was
worked through it later, and the layout plan was reviewed before the core was
drawn. Each finding below names its failing case, how
serious it is, what we changed, and the test or run that covers it. Figures come
from schematic runs of the benches named, at the corner given.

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
       set from it. J carries 659 fF at tt on the extracted core (jnode
       bench), against the 600 fF that the 1.5 nH line was drawn for.
     - trim bench at every corner (return loss -16.2 dB or better after trim,
       extracted core), and the jnode bench's table of J by contributor.
   * - R2
     - The body islands' junctions to the deep n-well are in no netlist, so
       every bench would pass while silicon misses S11.
     - Blocks return loss in silicon.
     - cells/junctions.sp hangs one pw2dn junction on every body pin and one
       ps2dn junction on every deep n-well, in every run, at the areas
       measured on the drawn core. Each cell's deep n-well is fed from VDD
       through 100 kohm inside the core, which puts the small well to
       substrate junction in series with the islands.
     - Every bench. The jnode bench gives the extracted core at J as 297 fF
       without the junctions, 464 fF with the resistor-fed well and 864 fF
       with the well tied to VDD (tt).
   * - R3
     - Off stacks divide the swing unevenly once the island capacitance is
       counted, so the top device compresses at 12 dBm.
     - Likely misses P1dB at ff_hot.
     - The trim switches carry MIM capacitors across their two upper devices,
       which cut the share of switch 0's top device from 58% to 39% of its
       swing (schematic, tt). The TX shunt and the receive series cell still
       put 36% and 35% on their top devices. We left them so, because the
       failing case does not occur: P1dB is above 24 dBm at every corner,
       and division capacitors on those cells would add capacitance at t2
       and J, where the trim already sits at code 0. The power bench prints
       the rated input, the highest level at which every off device stays
       within 1.8 V, and the datasheet gives it.
     - power bench at every corner on the extracted core: the worst off
       device swings 0.63 V at 12 dBm (ss_hot), and the rated input is
       22.8 dBm at ss_hot and 23.7 dBm at tt.
   * - R4
     - Power levels of 50 cycles are shorter than one gate time constant, so
       each level reads the one before.
     - P1dB wrong in an unknown direction.
     - Each level is its own 960 cycle run, five of the slowest gate time
       constants at ss_hot, measured over its last 20 cycles. The bench runs
       at trim code 0 with gear integration, up to 24 dBm.
     - power bench. The one-off run with twice the hold is recorded in the
       design notes. P1dB is above 24 dBm at every corner, a lower bound,
       since the gain has dropped 0.66 to 0.77 dB there.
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
     - Gate time constants of 60 ns at tt and 50 k to 190 kohm resistors
       keep this loss small. The Verilog-A ladder carries each cell as a
       conductance beside a capacitance, both measured at 2.4 GHz by the
       model bench's block runs.
     - trim bench (il_max_db), and the model bench at every corner
       (il_error_db at most 0.0007 dB on the extracted core).
   * - R7
     - res_high_po is 16% high at ss_hot, so a budget set at ss_cold misses
       250 ns.
     - Likely misses switching time.
     - Gate time constant of 60 ns at tt, switching judged at every corner.
     - sequence bench at every corner (t_switch_ns, worst at ss_hot).
   * - R8
     - Three full inductors at Q of 12 cost 0.88 dB.
     - Risks the 5 GHz stretch row.
     - One shunt node an arm with half sections at the ports, so two full
       inductances lie in the path.
     - trim bench (il_5ghz_db).
   * - R9
     - An extracted core with a device per finger is too slow to simulate.
     - Risks CI time once the core is drawn.
     - Fingers are merged in extraction (see L4).
     - The CPU budget in the design notes.

J by contributor
----------------

The jnode bench drives J of the transmit core and of the receive arm alone at
2.4 GHz and reads their capacitance (``signoff sim signoff/urbswt.toml jnode
--corner tt``, transmit state, on the core with its wiring resistance and
600 um shunt cells). The transmit core is the extracted one unless the row
says schematic.

.. list-table::
   :header-rows: 1

   * - Contributor
     - Capacitance
   * - transmit core at trim code 4 (on series cell, trim bank and drawn wiring)
     - 464 fF
   * - the same at code 0 and code 7
     - 355 fF and 532 fF
   * - the same without island junctions
     - 297 fF
   * - the same with every deep n-well tied to VDD
     - 864 fF
   * - the schematic core at code 4
     - 366 fF
   * - the extracted core at code 4 without its wiring capacitors
     - 366 fF
   * - receive arm, series cell off (schematic, with the finger estimate)
     - 175 fF
   * - estimated wiring outside the core
     - 20 fF
   * - J in all, code 4
     - 659 fF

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

Figures in this table come from the extracted core unless they say
otherwise. The jnode and trim figures are from ``signoff sim
signoff/urbswt.toml jnode`` and ``trim`` at the corner named.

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
     - The shunt cells are 500 um a device, twice the width that the line
       needs, and the line capacitors shrink by the added off capacitance.
       They went to 600 um once the wiring resistance was extracted (C1).
       The receive arm carries the coupling as an estimate beside each stack.
       The drawn series device couples by 133 fF (0.166 fF/um), against
       123 fF estimated.
     - Trim bench at every corner (isolation 27.0 dB at ss_hot, with the
       wiring resistance). The jnode bench gives the J to t1 coupling across
       the off series cell as 112 fF extracted against 70 fF on the
       schematic (tt).
   * - L2
     - A single finger row makes the islands and the deep n-well too large,
       which pushes J past its budget and the trim to code 0.
     - No trim range left.
     - Each device is drawn in 1 to 4 rows in its own island, the islands two
       by two in one deep n-well with a 0.8 um island margin and a 2 um ring.
       The series island measures 543 um2 and 93.7 um, and its deep n-well
       2770 um2 and 211 um (planned 449 um2, 85 um, 2638 um2 and 206 um),
       since the generator adds gate contacts above and below each row.
     - J is 659 fF at tt. The trim still picks code 0 at tt and at both ss
       corners, so the trim range stays open on the pending list (trim-range).
       S11 after trim is -16.2 dB or better at every corner.
   * - L3
     - Magic writes the p-well to deep n-well overlap and the deep n-well area
       as plate capacitors, so a netlist with the junction diodes as well
       counts them twice.
     - Binding rows fail for a reason that is not physical.
     - layout/extract.tcl drops exactly those plates (547 fF island to well
       and 769 fF well to substrate) and keeps the rest of Magic's
       capacitance, 64.5% of it.
     - jnode bench. The extracted core less its wiring capacitors gives
       366 fF at J against 366 fF for the schematic core, so the 98 fF that
       extraction adds at J is the drawn wiring (tt).
   * - L4
     - Magic writes a device for each finger, which slows every transient
       about fifty times.
     - CPU budget.
     - layout/extract.tcl merges the fingers of each device into one instance
       with its whole width and nf, never m. Magic's 1323 devices become 79
       (20 transistors, 45 resistors and 14 capacitors).
     - The CPU budget in the design notes, with each bench's time on the
       extracted core.
   * - L5
     - Probes that name nets inside a stack cell do not exist in a flat
       extraction.
     - Voids the power bench.
     - The stack's inner nodes are ports, so every probed net is a net of the
       core itself (s1 to s3, h1 to h3, m0 to m2_3), and the layout labels
       them with those names.
     - Power bench on the extracted core at every corner.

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
     - Low as estimated. Measured, it was serious: the 0.5 um metal 2
       buses between the finger rows put 11.1 ohm in S_tx and 17.3 ohm in
       the shunt cell, and insertion loss and isolation both failed at
       ss_hot.
     - The extraction carries the wiring resistance of the RF nets and vss
       (Magic's extresist, one resistor a device terminal), and the receive
       arm carries the same as an estimate. Metal 3 over every bus of the
       series and shunt cells cut the wiring to 3.1 and 3.9 ohm, and shunt
       cells widened to 600 um bring back 2 dB of isolation margin. The
       5 GHz stretch row stays unmet at ss_hot and ss_cold after three
       recorded attempts (the design notes, Wiring resistance of the RF
       nets).
     - Trim bench at every corner on the extracted core with wiring
       resistance, and signoff's pex check of the txcore configuration,
       which lists the resistors as wiring.
   * - C2
     - P1dB is read at 24 dBm, beyond the rated input of 22.8 dBm at ss_hot,
       where the worst off device sees about 2.2 V peak, above its 1.8 V
       rating.
     - Low. The P1dB rows hold either way.
     - The README gives the rated input beside P1dB and says that the
       compression figures above it lie outside the devices' rating.
     - Power bench at every corner (rated_input_dbm).
   * - C3
     - The division capacitors enlarge every off trim branch, by about 22 fF
       at J at code 0 and 10 fF at code 4, shrink the steps and push the
       trim further towards code 0. They also over-correct switch 0, whose top
       device now takes less of the swing than those of the TX shunt and the
       receive series cell, which set the rated input.
     - Low. S11 after trim is -16.2 dB or better, and -12.2 dB untrimmed.
     - Not fixed. Smaller division capacitors, sized so that each switch's
       top device takes about as much as the shunt's, would give back 10 to
       20 fF at J. This stays with the trim-range item of the pending
       list.
     - Trim bench (trim_code, s11_code4_db) and the jnode bench's table of J
       by contributor.
