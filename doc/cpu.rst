CPU cost
========

CI must pass on a machine with two cores inside its 120 minutes, so ``bash .ci/run`` is held
to 120 CPU-minutes on an 8-core machine. The run below is the fresh-clone run at revision
c62d78d, with an empty HOME, with every analog cell drawn and simulated from its extraction
and the bench gated_stress added (one run at ff_hot, 34 CPU-s alone). Nothing else ran
beside it. ``/usr/bin/time -v`` gave 6564 s of user and 88 s of system time, 110.9
CPU-minutes, in 19.4 minutes of wall time. The spec check of the macro configuration took
770 s of wall time and its fault check 184 s, the drawn-core configuration's spec check
88 s and the negative-rail configuration's 94 s. It ended SIGNOFF PASS on all three
configurations. A fresh-clone run at 88cc11e, on the same circuits and benches with the
stress scan still inside the gated_stress deck, gave the same value in every row of the
three values.csv files in 5550 s of user and 78 s of system time, 93.8 CPU-minutes, and
16.7 minutes of wall time.

A later fresh-clone run at d07cd1f, where only documents had changed since c62d78d, gave
every figure of the README's Results table to the digits it prints, ended SIGNOFF PASS on
all three configurations, and took 4735 s of user and 68 s of system time, 80.1 CPU-minutes,
in 14.4 minutes of wall time; a duplicate-code scan of a few seconds ran beside its start.
The macro configuration's spec check took 533 s and its fault check 148 s. The same work
cost 30.8 CPU-minutes less than at c62d78d.

The runs at c62d78d and 88cc11e took more CPU time than the run at 72ed345 below, and 110.9
CPU-minutes is close to the 120 that a 2-core machine allows. The bleeder does not slow the
decks: the gated_stress deck took 34 CPU-s alone with and without it. The ripple deck at tt
of the run at 88cc11e, run again alone on the same machine after it, took 183 CPU-s, while
inside the run its deck and log were written 352 s apart with eight simulations on the eight
cores. The rise was not traced further. As the runs at 62eef76 and ca27c5b below show, the
cost of one run moves with the machine it lands on.

The run at revision 72ed345, before the bleeder and gated_stress, gave 3039 s of user and
60 s of system time, 51.7 CPU-minutes, in 9.4 minutes of wall time.

A second fresh-clone run at 4ba5389, after the layout scripts' shared code moved to
layout/channels.py with the same geometry, gave the same value in every row of the three
configurations' values.csv. It took 2898 s of user and 56 s of system time, 49.2
CPU-minutes, in 9.3 minutes of wall time, with nothing else running. A third at 701b908,
after the thick-oxide cells' column router moved to layout/columns.py with the same
geometry, again gave the same value in every row, in 3049 s of user and 59 s of system
time, 51.8 CPU-minutes, and 9.2 minutes of wall time.

The fresh-clone run at cd73367, with only ramp, sample_hold and comparator drawn, took 51.8
CPU-minutes. Earlier runs at 62eef76 and ca27c5b, on the same circuits as cd73367, took 75.8
and 95.3 CPU-minutes with the same figures in every row, so the cost of one run moves by a
quarter or more with the machine it lands on. All are under 120 CPU-minutes.

Process accounting (``accton``) over the run at 72ed345 recorded 3086 s of CPU time. By
program:

.. list-table::
   :header-rows: 1

   * - Program
     - CPU time (s)
   * - ngspice, every bench and fault
     - 2869
   * - OpenROAD (flow bench)
     - 119
   * - Python (signoff, model fits, post scripts, layout scripts)
     - 36
   * - Magic (DRC, LVS, extraction)
     - 30
   * - KLayout (DRC)
     - 22
   * - everything else (apt, netgen, Yosys, Icarus, make)
     - 10

The split of the ngspice time by bench was not redone at 72ed345, because several benches'
run folders overlap in time and matching processes to them by time alone was ambiguous. The
split below is from the same accounting over the run at cd73367, when bias, ramp_ref and the
pump were schematics and the pump bench was part of the macro configuration. Each ngspice
process was matched to its run folder by the times its deck and its log were written.
Accounting was switched on as the unit tests ended, so the installs, the logic build and
the unit tests (about 29 s in all) are missing from it. At 72ed345 the pump bench runs in
the negative-rail configuration with the sleeping core as its load (131 CPU-s over three
corners), and the drawn-core configuration checks two more cells.

.. list-table::
   :header-rows: 1

   * - Bench or tool
     - Runs
     - CPU time (s)
     - CPU per run (s)
   * - convert (three corners and four samples at tt)
     - 7
     - 534
     - 76
   * - model (four decks at each of three corners)
     - 12
     - 508
     - 42
   * - ripple
     - 3
     - 412
     - 137
   * - comparator (three corners and four samples at tt)
     - 7
     - 280
     - 40
   * - sleep
     - 3
     - 189
     - 63
   * - wake
     - 3
     - 162
     - 54
   * - core, drawn-core configuration
     - 3
     - 158
     - 53
   * - core, macro configuration
     - 3
     - 148
     - 49
   * - burst (tt)
     - 1
     - 134
     - 134
   * - leak (ff_hot)
     - 1
     - 106
     - 106
   * - bias
     - 3
     - 37
     - 12
   * - ramp_ref
     - 3
     - 4
     - 1
   * - fault comparator_pair_doubled (model bench at ff_hot)
     - 4
     - 181
     - 45
   * - fault ramp_ref_no_zero_resistor
     - 3
     - 5
     - 2
   * - OpenROAD (flow bench)
     -
     - 161
     -
   * - Python (signoff, model fits, post scripts)
     -
     - 27
     -
   * - KLayout and Magic (DRC, LVS, extraction)
     -
     - 27
     -
   * - everything else (Yosys, Icarus, netgen, make)
     -
     - 7
     -

At cd73367 ngspice took 2858 s of the 3081 s that accounting recorded.

How the cost was cut
--------------------

At revision 68db856 the same command took 231 CPU-minutes of user time. No row, corner,
sample, fault or check was removed. Three changes brought it down:

* The bench clock. The clock pin was a 50 ohm source into 20 fF, a 1 ps time constant, and
  each corner of its trapezoid cut the time step to picoseconds, which took about a dozen
  points to grow back. The clock is now a smooth 2 ns edge (10 to 90%) through the same
  50 ohm, and a time mark 0.3 ns after each crossing makes the simulator land on every
  edge. The logic takes every edge 0.3 ns late, where before it took each edge 0 to 1 ns
  late. On a 150 us cut of the convert deck the time points fell from 20,403 to 8,633, the
  iterations from 53,227 to 29,009 and the CPU time from 77 s to 40 s. The codes of every
  macro bench stayed the same at tt, and the model's trip time moved by under 0.01 raw
  codes. The sleep current at tt moved by 1.2%. The leak bench shares the same clock.
* Steps of at most 100 ns instead of 50 ns in the convert, burst, ripple and wake decks,
  since the clock marks set a point at every edge. The convert deck at tt fell from 124 to
  107 CPU-s, with the same codes at tt and ss_cold and the same error at ff_hot as the
  earlier run (0.39 LSB). The sleep and model decks keep their steps, because the stress
  peaks and the trip levels are read from them.
* The planted fault comparator_pair_doubled is aimed at the row inl_fast_hot, the model's
  INL at ff_hot, where the doubled pair was always caught (1.30 raw LSB in the run above). It
  reruns the model bench at one corner instead of three.

Attempts that did not work are in Design failures, section CI cost.
