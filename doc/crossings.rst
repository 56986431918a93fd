Crossings
=========

The four corners of sign-off pair slow transistors with low supply and fast
transistors with high supply. The specification's ranges also allow the
crossings, so we ran each block's shortest bench once at each of them, outside
CI, with ``make crossings``. The runs below were made on the whole extracted
core with its wiring resistance and 500 um series cells, with the junctions
measured on its layout.

Cases
-----

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors
     - Resistors and capacitors
     - VDD
     - Temperature
     - Line inductors
   * - slow and cold at high supply
     - ss
     - high
     - 1.98 V
     - -40 C
     - nominal
   * - fast and hot at low supply
     - ff
     - low
     - 1.62 V
     - 85 C
     - nominal
   * - inductors 10% low
     - tt
     - nominal
     - 1.80 V
     - 27 C
     - 0.9 times
   * - inductors 10% high
     - tt
     - nominal
     - 1.80 V
     - 27 C
     - 1.1 times

The transistor crossings run the jnode, trim, sequence, quiescent and power
benches. The inductor crossings run the trim and sequence benches, since the
other benches do not depend on the line. The top level's ``lscale`` parameter
scales every line inductor. It is 1 in cells/urbswt.sp, and the make target
sets it in a copy of that file under build/crossings, which the runs take in
place of the original.

Commands
--------

Each run was made by ``make crossings``, which ran the commands below and
wrote each one's output to build/crossings.

::

    signoff sim signoff/urbswt.toml BENCH --corner ss_cold --at vdd=1.98 --samples 0
    signoff sim signoff/urbswt.toml BENCH --corner ff_hot --at vdd=1.62 --samples 0
    cd build/crossings/inductors_0.9 && signoff sim signoff/urbswt.toml BENCH --corner tt --samples 0
    cd build/crossings/inductors_1.1 && signoff sim signoff/urbswt.toml BENCH --corner tt --samples 0

Results
-------

Every binding row that applies was met at every crossing, and every level of
the power bench ran. The 5 GHz stretch row is missed at the fast crossing and
with the inductors 10% high, and met at the other two. The limits are the
specification's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss, 1.98 V, -40 C
     - ff, 1.62 V, 85 C
     - inductors 0.9
     - inductors 1.1
   * - insertion loss after trim (il_max_db)
     - at most 2.5 dB
     - 1.68 dB
     - 2.02 dB
     - 1.57 dB
     - 1.97 dB
   * - S11 after trim (s11_max_db)
     - at most -10 dB
     - -16.8 dB
     - -15.6 dB
     - -16.7 dB
     - -16.1 dB
   * - isolation (iso_min_db)
     - at least 25 dB
     - 33.0 dB
     - 31.5 dB
     - 32.7 dB
     - 32.2 dB
   * - insertion loss at 5 GHz (il_5ghz_db)
     - stretch, at most 1.8 dB
     - 1.68 dB
     - 2.02 dB
     - 1.57 dB
     - 1.97 dB
   * - trim code
     -
     - 1
     - 6
     - 0
     - 5
   * - S11 before trim (s11_code4_db)
     -
     - -14.9 dB
     - -15.6 dB
     - -15.4 dB
     - -16.1 dB
   * - gain error of the sequence (gain_error_db)
     - at most 0.2 dB
     - 0.004 dB
     - 0.002 dB
     - 0.003 dB
     - 0.003 dB
   * - switching time (t_switch_ns)
     - at most 250 ns
     - 103 ns
     - 122 ns
     - 110 ns
     - 108 ns
   * - P1dB (p1db_dbm)
     - at least 12 dBm, stretch 15 dBm
     - at least 24 dBm
     - at least 24 dBm
     -
     -
   * - gain drop at 24 dBm (compression_top_db)
     -
     - 0.78 dB
     - 0.98 dB
     -
     -
   * - worst off device at 12 dBm (vds_off_peak_v)
     -
     - 0.58 V
     - 0.63 V
     -
     -
   * - rated input, every off device within 1.8 V (rated_input_dbm)
     -
     - 23.5 dBm
     - 23.8 dBm
     -
     -
   * - quiescent current (iq_max_ua)
     - at most 2 uA, at tt only
     - 0.0011 uA
     - 0.23 uA
     -
     -
   * - J at code 4, core alone (c_core_ff)
     -
     - 649 fF
     - 522 fF
     -
     -

The jnode runs at the crossings added only the antenna pin's 5 fF wire load
to the core, so the table gives the core alone. The power runs at the
crossings were made while the power bench still stepped up to 24 dBm, and
every level ran, so their P1dB bound, gain drop and rated input are at
24 dBm. The bench now stops at 23 dBm (design notes, Power bench stopped at
24 dBm on the whole core).

Failures
--------

On the transmit core that was signed off before the whole core, with 800 um
series cells, the power bench stopped at its 22 dBm level at ss, 1.98 V and
-40 C with "timestep too small" at the inner node of the antenna inductor.
Ten recorded runs of that level alone with other integration settings, a
ramped source and more iterations stopped too. On the whole core with 500 um
series cells the same bench runs every level at that crossing, and the
crossing is closed.

Notes
-----

- The trim picks code 1 at the slow and cold crossing and code 6 at the fast
  and hot one, so it keeps a step on each side at both. With the inductors
  10% low it picks code 0, since the shorter line wants less capacitance at
  J. S11 after trim stays at -15.6 dB or better.
- The fast crossing at low supply switches in 122 ns, the slowest of these
  runs and well inside 250 ns.
- The quiescent current at the slow and cold crossing is the junction leakage
  at -40 C, 1.1 nA. The bench's figure is taken as printed, since such a
  small current is a true figure and not a missing unit prefix.
