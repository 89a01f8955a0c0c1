CPU cost
========

CI must pass on a machine with two cores inside its 120 minutes, so ``bash .ci/run`` is held
to 120 CPU-minutes on an 8-core machine. The run below is the fresh-clone run at revision
62eef76, with an empty HOME and nothing else running. ``/usr/bin/time -v`` gave 4475 s of
user and 71 s of system time, 75.8 CPU-minutes, in 12.7 minutes of wall time. The spec check
of the macro configuration took 543 s of wall time and its fault check 119 s. Both
configurations ended as expected (SIGNOFF OPEN, with only the rows of signoff/pending open).

The same command on the final revision ca27c5b, whose only code change after 62eef76 is a
shared helper in the model bench, gave exactly the same figures in every row and took 5629 s
of user and 89 s of system time, 95.3 CPU-minutes, in 16.6 minutes of wall time. Nothing
else ran on the machine in either run, so the two show how far the cost of one run can
move on this kind of machine. Both are under 120 CPU-minutes.

The split by bench, from the run at 62eef76, comes from process accounting (``accton``) over the same run. Each
ngspice process was matched to its run folder by the time its log was last written.

.. list-table::
   :header-rows: 1

   * - Bench or tool
     - Runs
     - CPU time (s)
     - CPU per run (s)
   * - convert (three corners and four samples at tt)
     - 7
     - 728
     - 104
   * - model (four decks at each of three corners)
     - 12
     - 779
     - 65
   * - ripple
     - 3
     - 674
     - 225
   * - comparator (three corners and four samples at tt)
     - 7
     - 391
     - 56
   * - sleep
     - 3
     - 259
     - 86
   * - core, macro configuration
     - 3
     - 221
     - 74
   * - core, drawn-core configuration
     - 3
     - 219
     - 73
   * - wake
     - 3
     - 212
     - 71
   * - burst (tt)
     - 1
     - 180
     - 180
   * - leak (ff_hot)
     - 1
     - 170
     - 170
   * - bias
     - 3
     - 73
     - 24
   * - ramp_ref
     - 3
     - 7
     - 2
   * - fault comparator_pair_doubled (model bench at ff_hot)
     - 4
     - 213
     - 53
   * - fault ramp_ref_no_zero_resistor
     - 3
     - 6
     - 2
   * - OpenROAD (flow bench)
     -
     - 301
     -
   * - Python (pytest, signoff, model fits, post scripts)
     -
     - 43
     -
   * - KLayout and Magic (DRC, LVS, extraction)
     -
     - 38
     -
   * - everything else (apt, Yosys, Icarus, make)
     -
     - 13
     -

ngspice took 4132 s of the 4530 s that accounting recorded.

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
  INL at ff_hot, where the doubled pair was always caught (1.27 raw LSB in this run). It
  reruns the model bench at one corner instead of three.

Attempts that did not work are in Design failures, section CI cost.
