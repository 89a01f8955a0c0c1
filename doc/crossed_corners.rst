Crossed corners
===============

Beside the three locked corners, we ran each block's shortest bench once at the crossings
that the specification's ranges allow. The corners are defined in sweeps/crossed.toml,
sweeps/crossed_core.toml and sweeps/crossed_sleep.toml, which include the three sign-off
configurations and add nothing else, and ``make crossed`` runs them. They are not part of CI.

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

Every figure comes from the three commands of ``make crossed`` at revision 2a93942, run
by hand on that tree, with every analog cell simulated from its extraction::

   signoff sim sweeps/crossed.toml bias ramp_ref comparator ramp_check sleep --corner ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high
   signoff sim sweeps/crossed_sleep.toml pump --corner ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high
   signoff sim sweeps/crossed_core.toml core --corner ss_hot,ff_low_supply,ff_cold,ss_passives_low,ff_passives_high

The ramp_ref bench no longer prints V(R_REF), because its node is inside the drawn cell and
a planted layout fault runs the same bench, where only labelled nets can be probed. The ramp
check's slope carries the same information.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ff_low_supply
     - ff_cold
     - ss_passives_low
     - ff_passives_high
   * - bias start-up (us, at most 10)
     - 6.26
     - 4.97
     - 4.53
     - 4.74
     - 5.89
   * - ramp_ref phase margin (deg, at least 45)
     - 72.2
     - 63.6
     - 63.7
     - 57.1
     - 79.2
   * - comparator falling threshold (mV, at least 2)
     - 6.27
     - 7.70
     - 7.09
     - 6.91
     - 6.42
   * - the same, worst of 4 mismatch samples
     - 6.10
     - 7.12
     - 6.85
     - 6.76
     - 6.04
   * - comparator hysteresis (mV)
     - 3.45
     - 3.16
     - 3.22
     - 2.90
     - 3.44
   * - trip offset over 0 to 0.55 V (mV)
     - 12.6 to 20.0
     - 13.6 to 22.8
     - 14.1 to 23.3
     - 12.3 to 21.4
     - 14.5 to 21.6
   * - COMP fall after RESET rises, ramp 11.8 to 13.0 mV above the rising threshold (ns)
     - 15.0
     - 11.5
     - 15.3
     - 12.8
     - 19.9
   * - the same, slowest of 4 mismatch samples
     - 17.7
     - 13.4
     - 15.3
     - 14.0
     - 21.8
   * - pair drain margin (V)
     - 0.221
     - 0.079
     - 0.219
     - 0.370
     - 0.069
   * - ramp slope (mV/us)
     - 5.15
     - 8.13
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
     - -0.2371
     - -0.2321
     - -0.2300
     - -0.2336
     - -0.2337
   * - pump current, VDDA, VREF and VDDD (nA)
     - 2.10
     - 2.40
     - 2.63
     - 2.12
     - 2.82
   * - core conversion error (LSB, at most 2)
     - 0.26
     - 0.41
     - 0.37
     - 0.35
     - 0.30
   * - raw codes over 0 to 0.5 V (at least 256)
     - 507
     - 323
     - 313
     - 289
     - 550
   * - sleep current, VDDA, VREF and the analog blocks' VDDD (nA, at most 10)
     - 2.59
     - 2.70
     - 2.96
     - 2.38
     - 3.41
   * - VNEG in the sleep bench (V)
     - -0.2373
     - -0.2326
     - -0.2307
     - -0.2336
     - -0.2344
   * - gate-oxide stress of 1.8 V analog devices outside the rails, through sleep entry,
       sleep and wake with no conversion (V, at most 1.98)
     - 1.637
     - 1.639
     - 1.977
     - 1.638
     - 1.991

What failed
-----------

* The stress figure missed 1.98 V at ff_cold and ff_passives_high (1.995 V), the two
  crossings at 1.98 V, from the same cause as at ff_hot: the comparator's vcd rose about
  15 mV over VDDA at sleep entry (Design failures, section Wake, stress and release).
  With vcd's track moved beside VDDA, ff_cold reads 1.975 V, and 1.977 V with every cell
  extracted at 2a93942. ff_passives_high still misses at 1.991 V, set by the stack device
  xs2k: VSTK rises 10.6 mV over VDDA at the second and third wakes (1.9906 V, and 1.9911 V
  at 2a93942). A copy of the sleep deck that saved the bias nodes
  at this corner showed why: wake_negb, which turns VSTK's pull-up on, falls while
  WAKE_NEG rises from about 0.9 to 1.9 V, and VSTK peaks as WAKE_NEG reaches 1.905 V, so
  the last part of the line's rise still couples onto VSTK through the 0.1 pF capacitor
  faster than the pull-up holds it. This is not repaired yet. The same overshoot reads
  1.988 V at ff_hot, under the scan's 10 mV margin. The macro entered sleep and held VNEG
  at every crossing.

* The comparator's falling threshold in one mismatch sample at ss_hot was 1.998 mV, under
  the 2 mV that releases the comparator after ramp reset. The hysteresis source was made
  longer (L = 12 instead of 10), which lowered the drawn hysteresis from about 4.4 to 3.5 to
  4.2 mV and the worst sample over the crossings to 3.94 mV. For the release over 30
  samples at tt the source later went to L = 20, which gives 2.8 to 3.4 mV of hysteresis
  here and 4.12 mV in the worst sample. The locked rows comparator_release and
  comparator_release_mismatch hold this case. At revision 146b9a1 the comparator's output
  node is pulled to its sink line while RESET is high, so COMP falls at every ramp reset
  whatever the falling threshold. With RESET raised while the ramp stood 8 to 17 mV above
  the rising threshold, COMP fell within 20.5 ns at every crossing and sample. The added
  device changed the mismatch draws. At 174fa77 the worst sample's falling threshold is
  4.09 mV (ss_hot), which the release no longer rests on, and COMP falls within 22.0 ns
  of RESET at every crossing and sample. With every cell extracted at 2a93942 the worst is 6.04 mV and
  COMP falls within 21.8 ns.
* At ff_passives_high the ramp_ref loop did not regulate: V(R_REF) was 21 mV low, so the
  ramp current was 4% under VREF/R_REF. The bias current is low there (high resistors), so
  the sinks on VG were weak against the driver, and the first stage's output reached its
  upper limit (0.79 V, its pair's drain limit) before the driver was weak enough. The core
  still converted within 0.25 LSB, because the two-point correction removes the gain. A
  longer driver regulated but cut the phase margin under 45 degrees at ss_passives_low and
  ff_hot, and a wider output pair changed nothing. The fix is a 0.36 Mohm resistor from VG
  to VSS, whose current follows VG and so is largest at ff and 1.98 V. V(R_REF) is now
  0.497 V there, the ramp reaches 0.525 V in 111 us (inside the 119.9 us window), and the
  phase margin was at least 63.4 degrees over the crossings. With ramp_ref drawn and
  extracted at 2a93942 it is at least 57.1 degrees (ss_passives_low). The other attempts are listed
  in the design failures note, under Ramp_ref regulation at ff transistors with high
  passives.
* The ramp check read its second ramp as the second crossing of each level. At
  ff_passives_high the first ramp does not reach 0.55 V before its reset, so the bench
  found no second crossing. It now reads each level from 150 us on.
