Mismatch
========

CI holds the comparator's release and the conversion over four fixed-seed mismatch samples
at tt. ``make mismatch`` runs more samples outside CI: the comparator bench over 30 and the
convert bench over 10, both at tt with the same fixed seeds and every analog cell
simulated from its extraction. The figures below are from ``make mismatch`` at revision
72ed345, which runs::

   signoff sim signoff/kahla.toml comparator --corner tt --samples 30 --out build/signoff/mismatch_comparator
   signoff sim signoff/kahla.toml convert --corner tt --samples 10 --out build/signoff/mismatch_convert

Sigma is the sample standard deviation.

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
     - 13.49
     - 1.33
     - 11.12
     - 17.23
   * - trip offset at its highest over 0 to 0.55 V (mV)
     - 21.60
     - 1.33
     - 19.16
     - 25.36
   * - rising threshold at VIN = 0 V (mV)
     - 10.16
     - 1.33
     - 7.61
     - 13.91
   * - falling threshold at VIN = 0 V (mV)
     - 6.83
     - 1.35
     - 4.18
     - 10.59
   * - hysteresis (mV)
     - 3.33
     - 0.09
     - 3.16
     - 3.57
   * - COMP fall after RESET rises (ns)
     - 15.05
     - 1.78
     - 12.36
     - 18.57
   * - ramp above the rising threshold as RESET rises (mV)
     - 12.50
     - 1.35
     - 8.71
     - 15.10
   * - trip level INL over 17 inputs (mV)
     - 0.14
     - 0.04
     - 0.08
     - 0.21
   * - supply current (uA)
     - 9.19
     - 0.90
     - 6.98
     - 10.99

The comparator's output node is pulled to its sink line while RESET is high, which turns
the second stage and the hysteresis current off. COMP therefore falls at every ramp reset,
whatever the sample's thresholds. The bench shows it by raising RESET while the ramp still
stands above the rising threshold, where nothing else would pull COMP down. In every sample
COMP fell within 18.6 ns.

The release no longer rests on the falling threshold. When RESET falls, the next
conversion needs COMP to stay low with the ramp at 0 V, that is a rising threshold above
0 V. It is 10.16 mV on average and at least 7.61 mV, 7.6 sigma above 0 V, and it is part of
the effective offset that the offset budget keeps above 5 mV anyway.

The falling threshold is still measured, and the rows comparator_release and
comparator_release_mismatch still hold it to 2 mV. Over these samples it is 3.6 sigma above
that line, lowest in sample 26 at 4.18 mV, so a set of 30 can still hold a sample under
2 mV, which would now convert correctly. These samples cannot be compared one by one with
the earlier runs at revisions 146b9a1 (mean 6.21 mV, sigma 1.84 mV, lowest 2.79 mV) and
32a718e (mean 7.26 mV, sigma 1.89 mV, lowest 2.10 mV), because the comparator has changed
since.

The random offset is 1.33 mV (1 sigma), under the 2 mV of the offset budget. The highest
trip offset of any sample (25.36 mV, sample 23 of 30) is 0.36 mV over the 25 mV budget that
the designed offset is set against. The ramp still covers that sample's full scale, because
it reaches 0.55 V and the input range ends at 0.5 V.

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
     - -0.19
     - 0.52
     - -0.73
     - 0.62
   * - raw codes over 0 to 0.5 V
     - 405.2
     - 9.1
     - 393.3
     - 418.7

Every sample converts within 0.73 LSB of the ±2 LSB limit, and the nominal run reads
0.64 LSB and 403 codes. The first four samples are those of CI. The spread of the raw codes
(2% sigma) is the mirror ratio of the ramp, which the two-point correction removes. The
codes are whole raw codes, so the error of a single conversion moves in steps of about
0.64 LSB at tt.
