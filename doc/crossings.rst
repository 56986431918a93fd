Crossings
=========

The four corners of sign-off pair slow transistors with low supply and fast
transistors with high supply. The specification's ranges also allow the
crossings, so we ran each block's shortest bench once at each of them, outside
CI, with ``make crossings``. The runs below were made on the schematic switch,
before the drawn core's extraction and its measured junctions entered
sign-off: the transmit core's schematic without its finger metal estimate, the
receive arm with it, and the island junctions of the planned floorplan. They
are to be made again on the extracted core once its layout carries the trim
switches' division capacitors.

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
wrote each one's output to build/crossings. The whole target took 4 min 42 s.

::

    signoff sim signoff/urbswt.toml BENCH --corner ss_cold --at vdd=1.98 --samples 0
    signoff sim signoff/urbswt.toml BENCH --corner ff_hot --at vdd=1.62 --samples 0
    cd build/crossings/inductors_0.9 && signoff sim signoff/urbswt.toml BENCH --corner tt --samples 0
    cd build/crossings/inductors_1.1 && signoff sim signoff/urbswt.toml BENCH --corner tt --samples 0

Results
-------

Every row that applies was met. The limits are the specification's.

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
     - 1.41 dB
     - 1.56 dB
     - 1.29 dB
     - 1.52 dB
   * - S11 after trim (s11_max_db)
     - at most -10 dB
     - -20.6 dB
     - -18.3 dB
     - -20.7 dB
     - -18.5 dB
   * - isolation (iso_min_db)
     - at least 25 dB
     - 34.8 dB
     - 30.7 dB
     - 33.6 dB
     - 32.8 dB
   * - insertion loss at 5 GHz (il_5ghz_db)
     - stretch, at most 1.8 dB
     - 1.41 dB
     - 1.56 dB
     - 1.29 dB
     - 1.52 dB
   * - trim code
     -
     - 1
     - 5
     - 1
     - 3
   * - S11 before trim (s11_code4_db)
     -
     - -15.6 dB
     - -18.1 dB
     - -16.9 dB
     - -18.5 dB
   * - gain error of the sequence (gain_error_db)
     - at most 0.2 dB
     - 0.009 dB
     - 0.004 dB
     - 0.006 dB
     - 0.005 dB
   * - switching time (t_switch_ns)
     - at most 250 ns
     - 84 ns
     - 99 ns
     - 88 ns
     - 87 ns
   * - P1dB (p1db_dbm)
     - at least 12 dBm, stretch 15 dBm
     - above 24 dBm
     - above 24 dBm
     -
     -
   * - gain drop at 24 dBm (compression_top_db)
     -
     - 0.65 dB
     - 0.71 dB
     -
     -
   * - worst off device at 12 dBm (vds_off_peak_v)
     -
     - 0.73 V
     - 0.65 V
     -
     -
   * - rated input, every off device within 1.8 V (rated_input_dbm)
     -
     - 23.6 dBm
     - above 24 dBm
     -
     -
   * - quiescent current (iq_max_ua)
     - at most 2 uA, at tt only
     - 0.00057 uA, refused
     - 0.23 uA
     -
     -
   * - J at code 4 (c_j_ff)
     -
     - 627 fF
     - 491 fF
     -
     -

Failures
--------

One run failed. At ss and -40 C the quiescent bench printed 0.00057 uA, and
``signoff sim`` refused the figure because it seemed to lack its unit's
prefix. The figure is the junction leakage at -40 C and is right. The
quiescent row holds at tt only, so no row is missed. The bench would need
``as_printed = ["iq_max_ua"]`` in its entry of the sign-off configuration for
the run to pass there.

Notes
-----

- The worst off device at 12 dBm swings 0.73 V at ss, 1.98 V and -40 C, the
  most of these runs, and the rated input there is 23.6 dBm.
- The inductors move S11 after trim by less than 1.5 dB either way from the
  -19.9 dB of nominal inductors at tt, and the trim takes up part of the change
  (codes 1 and 3 against 3 at nominal).
- The fast crossing at low supply switches in 99 ns, the slowest of these
  runs and well inside 250 ns.
