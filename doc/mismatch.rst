Mismatch
========

CI holds the comparator's release and the conversion over four fixed-seed mismatch samples
at tt. ``make mismatch`` runs more samples outside CI: the comparator bench over 30 and the
convert bench over 10, both at tt with the same fixed seeds, ramp, sample_hold and
comparator simulated from their extraction and the other blocks from their schematics.
The comparator figures below are from the first command of that target, run by hand on
three cores at revision 146b9a1::

   signoff sim -j 3 signoff/kahla.toml comparator --corner tt --samples 30 --out build/signoff/mismatch_comparator

The conversion figures are from the second command of the target, run by hand on six cores
at revision 1786526 (the circuits of the fresh-clone run at 62eef76)::

   signoff sim -j 6 signoff/kahla.toml convert --corner tt --samples 10 --out build/signoff/mismatch_convert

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
     - 12.65
     - 1.78
     - 9.45
     - 16.45
   * - trip offset at its highest over 0 to 0.55 V (mV)
     - 20.75
     - 1.79
     - 17.42
     - 24.59
   * - rising threshold at VIN = 0 V (mV)
     - 9.45
     - 1.81
     - 6.11
     - 13.27
   * - falling threshold at VIN = 0 V (mV)
     - 6.21
     - 1.84
     - 2.79
     - 10.07
   * - hysteresis (mV)
     - 3.24
     - 0.10
     - 3.04
     - 3.42
   * - COMP fall after RESET rises (ns)
     - 13.42
     - 1.48
     - 11.34
     - 16.29
   * - ramp above the rising threshold as RESET rises (mV)
     - 13.22
     - 1.84
     - 9.35
     - 16.61
   * - trip level INL over 17 inputs (mV)
     - 0.15
     - 0.04
     - 0.09
     - 0.24
   * - supply current (uA)
     - 9.27
     - 0.98
     - 7.73
     - 11.56

The comparator's output node is pulled to its sink line while RESET is high, which turns
the second stage and the hysteresis current off. COMP therefore falls at every ramp reset,
whatever the sample's thresholds. The bench shows it by raising RESET while the ramp still
stands above the rising threshold, where nothing else would pull COMP down. In every sample
COMP fell within 16.3 ns.

The release no longer rests on the falling threshold. When RESET falls, the next
conversion needs COMP to stay low with the ramp at 0 V, that is a rising threshold above
0 V. It is 9.45 mV on average and at least 6.11 mV, 5.2 sigma above 0 V, and it is part of
the effective offset that the offset budget keeps above 5 mV anyway.

The falling threshold is still measured, and the rows comparator_release and
comparator_release_mismatch still hold it to 2 mV. Over these samples it is 2.3 sigma above
that line, lowest in sample 16 at 2.79 mV, so a set of 30 can still hold a sample under
2 mV, which would now convert correctly. The added device changed every sample's draw, so
these samples cannot be compared one by one with the earlier run at revision 32a718e (mean
7.26 mV, sigma 1.89 mV, lowest 2.10 mV).

The random offset is 1.78 mV (1 sigma), under the 2 mV of the offset budget. One sample's
highest trip offset (24.59 mV) is close to the 25 mV budget that the designed offset is set
against.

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
     - -0.01
     - 0.61
     - -0.73
     - 0.66
   * - raw codes over 0 to 0.5 V
     - 402.4
     - 10.7
     - 386.7
     - 424.0

Every sample converts within 0.73 LSB of the ±2 LSB limit, and the nominal run reads
0.64 LSB and 403 codes. The first four samples are those of CI. The spread of the raw codes
(3% sigma) is the mirror ratio of the ramp, which the two-point correction removes. The
codes are whole raw codes, so the error of a single conversion moves in steps of about
0.64 LSB at tt.
