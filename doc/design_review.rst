Design review
=============

The plan was reviewed before any circuit was drawn, and a second set of cases
was worked through it later. Each finding below names its failing case, how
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
       set from it. J carries 520 fF at tt (jnode bench), against the 600 fF
       the 1.5 nH line was drawn for.
     - trim bench at every corner (return loss -18.8 dB or better after trim),
       and the jnode bench's table of J by contributor.
   * - R2
     - The body islands' junctions to the deep n-well are in no netlist, so
       every bench would pass while silicon misses S11.
     - Blocks return loss in silicon.
     - cells/wells.sp hangs one pw2dn junction on every body pin and one
       ps2dn junction on every deep n-well, in every run. Each cell's deep
       n-well is fed from VDD through 100 kohm inside the core, which puts the
       small well to substrate junction in series with the islands.
     - Every bench. The jnode bench gives the transmit core at J as 185 fF
       without the junctions, 345 fF with the resistor-fed well and 651 fF
       with the well tied to VDD (tt).
   * - R3
     - Off stacks divide the swing unevenly once the island capacitance is
       counted, so the top device compresses at 12 dBm.
     - Likely misses P1dB at ff_hot.
     - Not fixed yet. The switch holds P1dB above 20 dBm at every corner, but
       the top device of the off trim switch takes about 60% of its stack's
       swing at 12 dBm and reaches 2.15 V at 20 dBm, above its 1.8 V rating
       (a probe of the power bench at tt). Evening the division is
       on the pending list.
     - power bench at every corner (vds_off_peak_v, 0.85 V at ss_hot).
   * - R4
     - Power levels of 50 cycles are shorter than one gate time constant, so
       each level reads the one before.
     - P1dB wrong in an unknown direction.
     - Each level is its own 960 cycle run, five of the slowest gate time
       constants at ss_hot, measured over its last 20 cycles.
     - power bench. The one-off run with twice the hold is recorded in the
       design notes.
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
       keep this loss small. The model that carries each off cell's
       conductance is not built yet.
     - trim bench (il_max_db). The model bench is on the pending list.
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
     - Fingers are merged in extraction.
     - Not run yet. The run comes with the layout, which is not drawn.

J by contributor
----------------

The jnode bench drives J of the transmit core and of the receive arm alone at
2.4 GHz and reads their capacitance (schematic, tt, transmit state).

.. list-table::
   :header-rows: 1

   * - Contributor
     - Capacitance
   * - transmit core at trim code 4 (on series cell and trim bank)
     - 345 fF
   * - the same at code 0 and code 7
     - 218 fF and 435 fF
   * - the same without island junctions
     - 185 fF
   * - the same with every deep n-well tied to VDD
     - 651 fF
   * - receive arm, series cell off
     - 135 fF
   * - estimated wiring
     - 40 fF
   * - J in all, code 4
     - 520 fF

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
     - Each cell's deep n-well is a core pin, its 100 kohm feed sits inside
       the core, and wells.sp hangs on those pins. The layout check from each
       well ring to its net comes with the layout.
     - Schematic pins are in place. The layout check is on the pending list.
   * - S3
     - The island areas in wells.sp are typed in, so the layout can drift from
       them unnoticed.
     - Mistunes the line in silicon.
     - wells.sp computes the areas from the planned floorplan for now.
       Generating them from the drawn layout comes with the layout.
     - On the pending list.
