Mismatch
========

CI holds the comparator's release and the conversion over four fixed-seed mismatch samples
at tt. ``make mismatch`` runs more samples outside CI: the comparator bench over 30 and the
convert bench over 10, both at tt with the same fixed seeds, ramp, sample_hold and
comparator simulated from their extraction and the other blocks from their schematics.
The figures below are from that target at revision ec9542f (the sweep-target change after
it touches no circuit).

Comparator, 30 samples
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - trip offset at its lowest over 0 to 0.55 V (mV)
     - 13.18
     - 1.83
     - 8.79
     - 16.32
   * - trip offset at its highest over 0 to 0.55 V (mV)
     - 21.23
     - 1.83
     - 16.73
     - 24.42
   * - falling threshold at VIN = 0 V (mV)
     - 6.08
     - 1.87
     - 1.69
     - 9.48
   * - hysteresis (mV)
     - 4.03
     - 0.09
     - 3.82
     - 4.21
   * - trip level INL over 17 inputs (mV)
     - 0.13
     - 0.04
     - 0.05
     - 0.22
   * - supply current (uA)
     - 9.25
     - 1.01
     - 7.64
     - 11.49

The random offset is 1.83 mV (1 sigma), under the 2 mV of the offset budget. One sample of
30 (sample 9) has its falling threshold at 1.69 mV, under the 2 mV that the comparator
needs to fall again when the ramp resets with VIN at 0 V. The four samples that CI runs
hold (3.96 mV and more). The margin is short because the designed offset must also keep the
highest trip offset under 25 mV, and the hold node's gain error spreads the trip offset by
8 mV over the input range, so only about 4 mV on each side remains for mismatch. This miss
stands in signoff/pending.

Conversion, 10 samples
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - worst conversion error of the 10, 250 and 490 mV inputs, signed (LSB)
     - -0.08
     - 0.52
     - -0.82
     - 0.62
   * - raw codes over 0 to 0.5 V
     - 405.6
     - 11.8
     - 385.3
     - 421.3

Every sample converts within 0.82 LSB of the ±2 LSB limit, and the nominal run reads
-0.37 LSB and 404 codes. The spread of the raw codes (3% sigma) is the mirror ratio of the
ramp, which the two-point correction removes. The codes are whole raw codes, so the error
of a single conversion moves in steps of about 0.64 LSB at tt.
