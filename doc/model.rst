Behavioural model
=================

The model in model/kahla_model.py turns a handful of block figures into the converter's full
transfer. Its parameters come from block runs that the model bench (model/bench.py, the
command bench ``model`` of signoff/kahla.toml) makes at each corner, with ramp, sample_hold
and comparator simulated from their extraction. The same bench then converts the calibration
pair and the three test inputs on the whole macro at that corner, and compares the model with
the transistors code for code.

Equations
---------

The ramp source is a current that falls linearly with the ramp voltage, I = I0 - V/Rout,
into the ramp node's capacitance C. After release the ramp is

    V(t) = V0 + S0 (1 - exp(-c t)) / c,   c = 1/(Rout C),   S0 = I0/C

so the bow from the cascode's output resistance is set by c alone. V0 is the level that
the reset switch leaves when it opens.

The comparator trips a delay after the ramp crosses its static trip level. For a
first-order first stage that integrates the overdrive of a ramp of slope S the delay is

    t_d(S) = t0 + k / sqrt(S)

The static trip level is VIN + Voff(VIN), with Voff read at 17 inputs from 0 to 0.55 V and
interpolated between them (design review R6). A trip therefore arrives at

    t_trip = t_r(VIN + Voff(VIN)) + t_d(S(t_r)),   t_r(v) the time at which V(t) = v

after ramp release, and at t_trip + t_rel after the release edge, where t_rel is the delay
from the clock edge to the ramp's release.

The counter samples COMP on both clock edges. With the release edge as sample 0, sample i
lies at (i div 2) T + (i mod 2) d T for a period T and a duty cycle d. The code is the first
index of two consecutive high samples, as the logic takes it, from 0 to 610, and 1023 when
no trip is seen (R7). The transition between codes k - 1 and k is the input whose trip
arrives exactly at sample k - 1, found by bisection.

INL and DNL follow the terminal-based definitions of IEEE Std 1241 on those raw transition
levels over 0 to 0.5 V, in units of the average raw code width. A raw code is narrower than
an 8-bit LSB at every corner, so the figures are never easier than in 8-bit LSB (R9). The
model also gives the DNL of the corrected code D = 32 + 192 (raw - raw_a)/(raw_b - raw_a)
rounded to 8 bits, with its own calibration pair, for the datasheet.

Noise is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient. The ramp's current noise is integrated on C over the time
to mid-scale, weighted by sin^2(pi f T)/(pi f C)^2. The comparator's input-referred noise
is integrated from 100 Hz, below which drift is shared with the calibration pair, to
1/(4 t_d), the noise bandwidth of a first-order stage as slow as the delay. The hold
capacitor adds kT/C. Supply ripple moves the mid-scale trip by S dt + dL, where dt is the
later arrival of the ramp at 0.25 V and dL the higher trip level under the 50 mV, 1 MHz
square, each from one phase of the square.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - How it is taken
   * - I0, Rout
     - model/decks/noise.sp
     - bias, ramp_ref and ramp with the ramp node held by a source swept from 0 to 0.6 V; a
       straight line fitted to I(V) up to 0.55 V
   * - V0, S0, C
     - model/decks/ramp.sp
     - kahla_core awake, released 25 us after power-up through a kit inverter, with VIN at
       0.6 V so that the comparator stays away from balance; V0 and S0 fitted from 20 to
       300 mV with c fixed by Rout, and C = I0/S0
   * - Voff(VIN), t0, k
     - model/decks/trip.sp
     - bias, sample_hold and comparator with a straight ramp from an ideal current into
       10 pF at S0: 17 inputs at S0, and the 250 mV input at 0.5, 0.75, 1.5 and 2 times S0
   * - t_rel
     - model/decks/ramp.sp
     - half of the logic bridge's 1 ns edge plus the delay of the kit inverter that drives
       RESET
   * - noise
     - model/decks/noise.sp
     - .noise of the ramp current into a held node, and of the comparator's fold nodes
       referred to its ramp input, both with the default sparse solver
   * - ripple
     - model/decks/ramp.sp, trip.sp
     - a second core on the rippled supply, and a trip run on it

A ramp from a current source slows as the pair comes to balance, because the ramp-side gate
stops following its source and takes charge from the ramp. With VIN at 0.6 V the ramp deck
sees this only above about 0.35 V, so its fit stops at 0.3 V. The trip deck measures the
bend at each input as the gap between the straight line of a run with VIN at 0.6 V and the
ramp level at the trip, and the model places each trip on the straight ramp that far above
the level at which COMP rises, scaled from the trip deck's capacitance to the ramp cell's.
The bend grows from 0.05 mV at VIN = 0 to 2.2 mV above about 0.25 V at tt. It is the largest
term of the INL, because a conversion of a low input starts inside the balance region and
takes less of that charge.

Results
-------

The figures below are from the model bench in ``bash .ci/run`` in a fresh clone at revision
72ed345, where it ran at each corner with every analog cell simulated from its extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ramp current I0 (nA)
     - 65.31
     - 60.31
     - 71.89
   * - ramp output resistance Rout (Gohm)
     - 118
     - 88
     - 143
   * - ramp slope S0 (mV/us)
     - 6.468
     - 5.334
     - 8.028
   * - ramp node capacitance C (pF)
     - 10.10
     - 11.31
     - 8.95
   * - ramp bow from Rout (mV)
     - 0.005
     - 0.007
     - 0.004
   * - largest residual of the ramp fit (mV)
     - 0.015
     - 0.007
     - 0.035
   * - comparator delay at S0 (ns)
     - 694
     - 813
     - 547
   * - spread of the static trip offset over 0 to 0.55 V (mV)
     - 10.2
     - 8.7
     - 12.2
   * - raw codes over 0 to 0.5 V
     - 403.3
     - 487.7
     - 326.1
   * - INL (raw LSB), rows inl and inl_fast_hot at most 1
     - 0.86
     - 0.70
     - 0.89
   * - DNL (raw LSB), row dnl at most 0.5
     - 0.008
     - 0.008
     - 0.010
   * - DNL of D rounded to 8 bits (LSB)
     - 0.37
     - 0.48
     - 0.58
   * - noise, rms estimate from .noise (LSB)
     - 0.051
     - 0.048
     - 0.055
   * - mid-scale shift under the supply square, one phase (LSB)
     - 0.070
     - -0.082
     - 0.068
   * - worst trip-time error against the transistors (raw codes), own row at most 0.5
     - 0.12
     - 0.04
     - 0.16
   * - model agreement at 10, 250 and 490 mV (LSB), row model_agreement at most 1
     - 0.64
     - 0
     - 0

At ss_cold and ff_hot the model's codes equal the transistor codes at all five
conversions. At tt the model reads the 490 mV conversion one raw code low (406 against
407), because its trip is 0.12 raw codes early and the transistor trip falls just past a
clock edge. That is 0.64 LSB after the correction. Placing each transistor trip on the clock edges gives the code that the logic latched in
every conversion (own row model_counter_grid). The logic's input bridges act at the analog
time points, so a trip that shares a time step with a clock edge reaches the logic with it,
and either code is possible. The bench counts such trips (trips_at_an_edge, one at tt in
the run at 62eef76, none in this one) and accepts either code for them. One such trip was
counted as a miss in ``make test`` at 4adb2d9, before that rule.

The bow from the cascode's output resistance is under 0.01 mV, so the INL comes almost
entirely from the trip level. The static offset rises by 8.7 to 12.2 mV over the input range,
mostly as a gain error that the correction removes, and the bend near balance leaves the bow
of up to 0.89 raw LSB. The stretch row inl_stretch (0.5) is not met at any corner.

The bench takes each clock edge at the first time point past the logic's threshold, which
the bench clock's time marks place 0.3 ns after the crossing, because that is where the
logic sees it. The model's release delay, half the output bridge's edge plus the RESET
inverter (0.70 to 0.84 ns), is then about 1 ns shorter than the delay from that edge to the
ramp's release in the transistor run (1.71 to 1.90 ns). We have not traced where in the
co-simulated logic path the rest arises. It moves every trip by under 0.01 raw codes, so
the release delay is left as the block runs give it.

The planted fault comparator_pair_doubled doubles the input pair in layout and schematic.
It raised the INL at tt from 0.85 to 1.13 raw LSB in ``signoff sim signoff/kahla.toml model
--corner tt`` on a patched copy at revision a0a541d, and gave 0.91 to 1.28 raw LSB over the
three corners in the fault check of ``make test`` at 4adb2d9, where the row inl caught it
at ff_hot. The fault is now aimed at the row inl_fast_hot, the same figure at ff_hot alone,
so that the fault check reruns the model bench at one corner. In the fresh-clone run at
72ed345 it read 1.29 raw LSB there.
