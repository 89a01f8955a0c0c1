CPU cost
========

The benches were timed one at a time at tt with ``/usr/bin/time`` around ``ngspice -b`` on the
decks that ``signoff run signoff/kahla.toml`` wrote for the schematic (one thread, 8-core
machine, other jobs running beside them). The leak bench exists at ff_hot only and was timed
there.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Clock cycles
     - CPU time (s)
     - CPU per cycle (ms)
   * - convert
     - 652 us
     - 1669
     - 148
     - 89
   * - burst
     - 1300 us
     - 3328
     - 282
     - 85
   * - ripple
     - 927 us
     - 2373
     - 236
     - 100
   * - wake
     - 532 us
     - 1362
     - 109
     - 80
   * - sleep
     - 460 us
     - 1178
     - 97
     - 83
   * - leak (ff_hot)
     - 2 x 60 us
     -
     - 2.7
     -
   * - bias
     - 80 us
     -
     - 11
     -
   * - ramp_ref
     - AC
     -
     - 2.1
     -
   * - comparator
     - about 1.4 ms
     -
     - 20
     -
   * - gidl (DC)
     -
     -
     - 0.2
     -
   * - flow (OpenROAD, four threads)
     - 6.8 ms in Icarus
     -
     - 259
     -

The flow bench was timed with ``/usr/bin/time`` around ``signoff sim signoff/kahla.toml flow``
at revision 0b50bd4. It took 2.5 minutes of wall time, nearly all of it in the flow, and the
logic bench and reset test on the synthesized netlist add about a second.

One clock cycle of the whole macro with its logic costs about 85 ms of CPU at tt, and the
supply square of the ripple bench raises it to 100 ms. The longest run, the burst, takes
4.7 CPU minutes, under the 10 minutes allowed for one full-circuit transient.

A whole ``signoff run`` starts 17 macro runs (convert at three corners and four mismatch
samples, wake, sleep and ripple at three corners, and the burst) beside the block benches,
about 45 CPU minutes from the figures above. In CI at revision ddba0cb the spec check took
434 s of wall time on 8 cores, and the whole of ``.ci/run`` 7.5 minutes.

Second cut, with the core extracted
-----------------------------------

With ramp, sample_hold and comparator simulated from their extraction (about 1.05 pF of
wiring capacitance in 276 capacitors), a local ``make clean test`` at revision 83188f7 took
20.6 minutes of wall time and 131 CPU minutes on 8 cores, with the spec check of the macro
configuration at 1157 s. The ripple runs were the longest, with about 6.5 CPU minutes each
seen on the process list while they ran, still under the 10 minutes allowed for one
full-circuit transient. The leakage bench now runs the macro's control part and two cores
for 520 us, and the drawn-core bench converts five inputs in about a minute. The timings of
the single benches were not measured again one at a time. ``bash .ci/run`` in a fresh clone
at 3f5960d took 17.1 minutes of wall time and 113 CPU minutes.

Model bench
-----------

The model bench runs its conversion deck beside the chain of block decks, two ngspice runs
at a time on one thread each. In the ``make test`` below, its run at tt took 5.9 minutes of
wall time while other benches shared the cores: the noise deck 42 s, the ramp deck 53 s and
the trip deck 130 s one after another, and the conversion deck 5.9 minutes beside them.

A local ``make test`` at revision d152824 took 27.3 minutes of wall time on 8 cores. The
spec check of the macro configuration took 1025 s and its fault check 526 s, most of the
latter in the model bench that the fault comparator_pair_doubled runs again at three corners.

``bash .ci/run`` in a fresh clone at revision 05062e4 took 25.3 minutes of wall time on 8
cores, with the spec check of the macro configuration at 1040 s and its fault check at
400 s.
