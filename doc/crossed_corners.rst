Crossed corners
===============

Beside the three locked corners, we ran each block's shortest bench once at the crossings
that the specification's ranges allow. The corners are defined in sweeps/crossed.toml and
sweeps/crossed_core.toml, which include the two sign-off configurations and add nothing
else, and ``make crossed`` runs them. They are not part of CI.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.62 V
     - 70 C
     - high
   * - ff_low_supply
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ff_cold
     - ff
     - 1.98 V
     - 0 C
     - low
   * - ss_passives_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_passives_high
     - ff
     - 1.98 V
     - 70 C
     - high

Results
-------

Every figure comes from ``signoff sim``, with ramp, sample_hold and comparator simulated
from their extraction and the other blocks from their schematics. The first command ran at
revision 63f6adf, the other two and the ramp check rerun with the changes of ec9542f
(committed just after). The commands were::

   signoff sim sweeps/crossed.toml bias ramp_ref comparator ramp_check pump --corner ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high
   signoff sim sweeps/crossed.toml comparator --corner ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high
   signoff sim sweeps/crossed_core.toml core --corner ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high

The comparator figures are from the second command run again at revision 32a718e, after
the hysteresis source went to L = 20 (below). The ramp_ref and ramp check figures are from a
rerun at revision 46886e2, which adds the resistor on VG described below::

   signoff sim sweeps/crossed.toml ramp_ref ramp_check --corner ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high

The core figures are from the third command, after the first hysteresis change and before
both of these changes, and the pump, bias and core were not rerun after them.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_passives_low
     - ff_passives_high
   * - bias start-up (us, at most 10)
     - 5.57
     - 4.32
     - 4.01
     - 4.07
     - 5.25
   * - ramp_ref phase margin (deg, at least 45)
     - 77.8
     - 68.9
     - 70.0
     - 63.4
     - 84.7
   * - V(R_REF) (V, VREF is 0.5)
     - 0.504
     - 0.505
     - 0.501
     - 0.507
     - 0.497
   * - comparator falling threshold (mV, at least 2)
     - 6.33
     - 7.76
     - 7.14
     - 6.96
     - 6.49
   * - the same, worst of 4 mismatch samples
     - 4.12
     - 5.71
     - 4.99
     - 4.71
     - 4.41
   * - comparator hysteresis (mV)
     - 3.36
     - 3.04
     - 3.11
     - 2.80
     - 3.32
   * - trip offset over 0 to 0.55 V (mV)
     - 12.4 to 19.8
     - 13.5 to 22.6
     - 14.0 to 23.1
     - 12.2 to 21.2
     - 14.3 to 21.4
   * - pair drain margin (V)
     - 0.222
     - 0.081
     - 0.220
     - 0.371
     - 0.070
   * - ramp slope (mV/us)
     - 5.15
     - 8.14
     - 8.37
     - 9.06
     - 4.74
   * - ramp bow (mV)
     - 0.003
     - 0.003
     - 0.004
     - 0.004
     - 0.003
   * - VNEG in the pump bench (V)
     - -0.2387
     - -0.2358
     - -0.2355
     - -0.2355
     - -0.2369
   * - pump current (nA)
     - 1.50
     - 1.47
     - 1.52
     - 1.53
     - 1.72
   * - core conversion error (LSB, at most 2)
     - 0.26
     - 0.46
     - 0.37
     - 0.35
     - 0.25
   * - raw codes over 0 to 0.5 V (at least 256)
     - 508
     - 324
     - 314
     - 290
     - 571

What failed
-----------

* The comparator's falling threshold in one mismatch sample at ss_hot was 1.998 mV, under
  the 2 mV that releases the comparator after ramp reset. The hysteresis source was made
The comparator figures are from the second command run again at revision 32a718e, after
the hysteresis source went to L = 20 (below). The ramp_ref and ramp check figures are from a
rerun at revision 46886e2, which adds the resistor on VG described below::

   signoff sim sweeps/crossed.toml ramp_ref ramp_check --corner ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high

The core figures are from the third command, after the first hysteresis change and before
both of these changes, and the pump, bias and core were not rerun after them.
* The ramp check read its second ramp as the second crossing of each level. At
  ff_passives_high the first ramp does not reach 0.55 V before its reset, so the bench
  found no second crossing. It now reads each level from 150 us on.
