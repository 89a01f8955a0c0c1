Mismatch
========

CI holds the comparator's release and the conversion over four fixed-seed mismatch samples
at tt. ``make mismatch`` runs more samples outside CI: the comparator bench over 30 and the
convert bench over 10, both at tt with the same fixed seeds, ramp, sample_hold and
comparator simulated from their extraction and the other blocks from their schematics.
The comparator figures below are from the first command of that target, run alone at
revision 32a718e::

   signoff sim signoff/kahla.toml comparator --corner tt --samples 30

The conversion figures are from the whole target at revision ec9542f and were not rerun
after the hysteresis change.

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
     - 13.72
     - 1.83
     - 8.94
     - 17.74
   * - trip offset at its highest over 0 to 0.55 V (mV)
     - 21.85
     - 1.83
     - 17.04
     - 25.77
   * - falling threshold at VIN = 0 V (mV)
     - 7.26
     - 1.89
     - 2.10
     - 11.20
   * - hysteresis (mV)
     - 3.24
     - 0.10
     - 3.02
     - 3.45
   * - trip level INL over 17 inputs (mV)
     - 0.14
     - 0.04
     - 0.06
     - 0.22
   * - supply current (uA)
     - 9.25
     - 0.97
     - 7.63
     - 11.48

The random offset is 1.83 mV (1 sigma), under the 2 mV of the offset budget. Every sample
has its falling threshold at VIN = 0 V at least 2 mV above the reset ramp, the lowest
being sample 13 at 2.10 mV, so the comparator falls again when the ramp resets.

The margin is thin. The nominal falling threshold at tt is 6.67 mV, about 2.5 sigma above
the 2 mV line, and with a normal spread one set of 30 samples in five or six would hold a
miss. The fixed seeds also do not keep a sample's draw when the drawing changes. Between
the hysteresis source at L = 16 and at L = 20 the nominal falling threshold moved by
0.31 mV, while single samples moved by up to 2.9 mV. One sample's highest trip offset
(25.77 mV) is over the 25 mV budget that the designed offset is set against.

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
