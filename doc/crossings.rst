Crossings
=========

The four corners of sign-off pair slow transistors with low supply and fast
transistors with high supply. The specification's ranges also allow the
crossings, so we ran each block's shortest bench once at each of them, outside
CI, with ``make crossings``. The runs below were made on the extracted
transmit core with its wiring resistance, the junctions measured on its
layout and the 600 um shunt cells, and on the schematic receive arm, which
carries the same wiring as an estimate, and buffer pair.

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

Every binding row that applies was met, except that the power bench stopped
at the slow and cold crossing. The 5 GHz stretch row is missed at both
transistor crossings and with the inductors 10% high, as it is at ss_hot and
ss_cold. The limits are the specification's.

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
     - 1.84 dB
     - 1.81 dB
     - 1.68 dB
     - 1.86 dB
   * - S11 after trim (s11_max_db)
     - at most -10 dB
     - -17.8 dB
     - -17.3 dB
     - -18.2 dB
     - -17.6 dB
   * - isolation (iso_min_db)
     - at least 25 dB
     - 29.8 dB
     - 27.6 dB
     - 29.5 dB
     - 28.5 dB
   * - insertion loss at 5 GHz (il_5ghz_db)
     - stretch, at most 1.8 dB
     - 1.84 dB
     - 1.81 dB
     - 1.68 dB
     - 1.86 dB
   * - trim code
     -
     - 0
     - 2
     - 0
     - 1
   * - S11 before trim (s11_code4_db)
     -
     - -12.8 dB
     - -16.2 dB
     - -13.7 dB
     - -14.7 dB
   * - gain error of the sequence (gain_error_db)
     - at most 0.2 dB
     - 0.011 dB
     - 0.005 dB
     - 0.008 dB
     - 0.007 dB
   * - switching time (t_switch_ns)
     - at most 250 ns
     - 88 ns
     - 103 ns
     - 92 ns
     - 91 ns
   * - P1dB (p1db_dbm)
     - at least 12 dBm, stretch 15 dBm
     - no figure, the run stopped
     - at least 24 dBm
     -
     -
   * - gain drop at 24 dBm (compression_top_db)
     -
     -
     - 0.85 dB
     -
     -
   * - worst off device at 12 dBm (vds_off_peak_v)
     -
     -
     - 0.60 V
     -
     -
   * - rated input, every off device within 1.8 V (rated_input_dbm)
     -
     -
     - at least 24 dBm
     -
     -
   * - quiescent current (iq_max_ua)
     - at most 2 uA, at tt only
     - 0.00082 uA
     - 0.23 uA
     -
     -
   * - J at code 4 (c_j_ff)
     -
     - 728 fF
     - 584 fF
     -
     -

Failures
--------

At ss, 1.98 V and -40 C the power bench stops at its 22 dBm level with
"timestep too small" at the inner node of the antenna inductor, 0.35 ns into
the level on the present core. The levels of 0 to 20 dBm and the 24 dBm level
ran, but the bench gives no figure without every level.

On the earlier core, before the wiring resistance was extracted and the shunt
cells widened, it stopped at the same level and node, 29 ns into the level.
We ran that level alone six more times with
``signoff sim`` on a scratch copy of the power deck, so that each run had
sign-off's own models and start-up: with the bench's own gear integration, with
gear of order 2, with rshunt of 1e12 ohm, with gmin of 1e-11 S, with gear at
reltol 1e-3, and with trapezoidal integration. Each stopped at the same node,
at 28.7 ns, or at 27.0 ns with the trapezoidal rule.

Four more runs of that level alone, made the same way, also stopped:

- with the source's amplitude ramped up over 10 ns, at 20.8 ns
- with 100 iterations a time point (itl4), at 28.7 ns
- with gear of order 1, at 0.35 ns
- with gear at trtol 1, at 0.38 ns, at a buffer transistor

A run with itl4 = 100 that stops at 28.6 ns, short of the failure, shows what
the switch does there. J swings from -3.6 to 3.6 V, the islands of the on
series cell follow it, and their deep n-well is pumped from 1.98 V up to
4.7 V and down to -0.34 V by its junctions. The rated input at ss_cold and
1.62 V is 23.5 dBm, so the level lies inside the rating. These runs do not
tell whether the stop comes from the switch or from the simulator. After ten
recorded attempts the crossing stays on the pending list with its best
figure: every level up to 20 dBm and the 24 dBm level ran.

Notes
-----

- The trim picks code 0 at the slow and cold crossing and with the inductors
  10% low, as it does at tt on the drawn core (see the design notes, Trim off
  centre on the drawn core). S11 after trim stays at -17.3 dB or better.
- The fast crossing at low supply switches in 103 ns, the slowest of these
  runs and well inside 250 ns.
- The quiescent current at the slow and cold crossing is the junction leakage
  at -40 C, 0.82 nA. The bench's figure is taken as printed, since such a
  small current is a true figure and not a missing unit prefix.
