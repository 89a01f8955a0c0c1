KAHLA datasheet
===============

KAHLA is an 8-bit single-slope ADC hard macro on SKY130 (sky130A). It converts 0 to 0.5 V
at 8 kS/s from a 2.56 MHz clock and sleeps between bursts with the gates of its large NMOS
devices at VNEG, a level that a -1/2 charge pump makes from the reference. There is no
header switch in the supply. The host corrects every raw code with two calibration
conversions.

A sample-and-hold captures VIN on about 15 pF. A cascoded PMOS mirror charges a 10 pF
ramp capacitor with one eighth of VREF/R_REF, and a continuous-time comparator compares
the ramp with the held input. The control logic samples the comparator on both clock edges
and stops the count at the first two consecutive high samples.

.. figure:: figures/block_diagram.png

   Blocks and the lines between them. In sleep every path from VDDA to VSS passes through a
   gated nfet_01v8 whose gate is at VNEG (WAKE_NEG), under a stack device on VSTK.

Every analog cell is drawn by a klayout.db script, passes DRC (KLayout and Magic) and LVS
(Magic and netgen), and is simulated from its extraction (capacitance only) in every bench.
The cells are not yet placed together as one macro.

.. list-table:: Drawn cells
   :header-rows: 1

   * - Cell
     - Width (um)
     - Height (um)
     - Area (um2)
   * - bias
     - 93.7
     - 71.5
     - 6703
   * - ramp_ref
     - 137.2
     - 79.1
     - 10860
   * - ramp
     - 110.2
     - 102.3
     - 11269
   * - sample_hold
     - 94.1
     - 88.0
     - 8285
   * - comparator
     - 101.9
     - 109.0
     - 11102
   * - pump
     - 104.0
     - 176.3
     - 18339
   * - level_shifter
     - 30.1
     - 12.5
     - 376

The control logic is placed and routed on its own by the kit's
OpenROAD flow on sky130hd (79.5 x 79.5 um) with no violation, and with 116.78 ns of setup
slack and 0.089 ns of hold slack over slow and fast cells with a 5% derate (run A). Its
netlist passes the logic bench and the reset test in Icarus. The routed logic is not yet
placed beside the drawn cells.

.. figure:: layout.png

   The seven drawn cells, from left to right bias, ramp_ref, ramp, sample_hold, comparator,
   pump and level_shifter, from ``make layout-png``.

Pins
----

The pins are those of the ``kahla`` subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Name
     - Direction
     - Domain
     - Description
   * - VDDA
     - supply
     - VDDA
     - Analog supply.
   * - VDDD
     - supply
     - VDDD
     - Logic supply, also for the kit buffers that drive the analog and for the
       comparator's output inverter. Every bench drives it at the level of VDDA.
   * - VSS
     - supply
     -
     - Ground, also the potential of every deep n-well island.
   * - VREF
     - input
     - analog
     - Reference. It sets the ramp current (VREF/R_REF) and, through the pump, VNEG
       (-VREF/2). It draws current in sleep.
   * - VIN
     - input
     - analog
     - Input, sampled onto the hold capacitor while SAMPLE is high.
   * - CLK
     - input
     - VDDD
     - Conversion and pump clock. Both edges count, and it must also run in sleep.
   * - RST_N
     - input
     - VDDD
     - Asynchronous reset, active low. In reset every output is low, the macro is asleep
       with its ramp held in reset, and the pump is not refreshed. It may be released at
       any phase of CLK.
   * - WAKE
     - input
     - VDDD
     - High to wake, low to sleep. It passes through a two-flop synchronizer, so it may
       change at any time.
   * - START
     - input
     - VDDD
     - Sampled on rising CLK edges through a two-flop synchronizer, so it may change at
       any time. A conversion begins two edges after a high sample if READY is high then.
       Held high, it starts conversions back to back.
   * - CODE9 to CODE0
     - output
     - VDDD
     - Raw code, 0 to 610, or 1023 with OVR. It changes with DONE and holds until the next
       DONE, also through sleep.
   * - DONE
     - output
     - VDDD
     - High for one clock cycle when CODE is new.
   * - OVR
     - output
     - VDDD
     - High when the ramp window ended without a trip. The next accepted START clears it.
   * - READY
     - output
     - VDDD
     - High when a START will be accepted.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - VDDA and VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - 0
     - 25
     - 70
     - C
   * - VREF
     -
     - 0.5
     -
     - V
   * - CLK frequency, 50% duty cycle
     -
     - 2.56
     -
     - MHz
   * - VIN
     - 0
     -
     - 0.5
     - V

Figures are given at three corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 25 C
     - typical
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 70 C
     - low

Timing
------

Conversion
~~~~~~~~~~

A conversion takes 320 clock cycles (125 us), so START held high gives 8 kS/s. Edges are
the rising CLK edges counted from the one that accepts START (edge 0).

START is sampled on every rising edge and passes through a two-flop synchronizer before it
reaches the sequencer. The edge that accepts it is the second one after the edge that
first samples it high, and READY must be high just before that edge.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - START timing
     - Value
   * - Sampled on
     - rising CLK edges
   * - Sampling edge to edge 0
     - 2 cycles (781 ns)
   * - START rise to SAMPLE rise
     - 2 to 3 cycles (0.78 to 1.17 us)
   * - Minimum high time
     - one CLK period plus 1 ns
   * - Setup and hold at the sampling edge
     - none; a START that changes at an edge is taken on that edge or the next one
   * - Low by, for a single conversion
     - edge 318

A pulse shorter than one period can fall between two edges and is then missed. Because
READY is checked on the accepting edge, a START sampled high on the edge before READY
rises, or on that edge, begins a conversion, and a START that is low again by the edge
before READY rises is ignored. A START still high on edge 318 begins the next conversion on
edge 320, so a held START gives conversions with no gap. The logic bench checks START at 16
phases of CLK and RST_N released at six phases, on the RTL and on the synthesized netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Edge
     - Event
   * - 0
     - The synchronized START is seen with READY high. SAMPLE rises, READY falls and OVR
       clears.
   * - 8
     - SAMPLE falls, so VIN is tracked for 8 cycles.
   * - 9
     - RESET falls and the ramp starts. This edge is half-cycle sample 0.
   * - 9 + n/2
     - COMP is sampled on every edge after the release. The trip is the first sample n of
       two consecutive high samples, and CODE = n.
   * - 11 + n/2 or 11.5 + n/2
     - CODE changes and DONE rises for one cycle, 2 cycles after sample n for even n and
       2.5 for odd n. RESET rises on the same edge, so the ramp is reset at once.
   * - 316
     - With no trip by sample 610, CODE = 1023, OVR rises and DONE rises.
   * - 319
     - READY rises.
   * - 320
     - The next conversion begins here at the earliest, for a START sampled high on
       edge 318 or later.

COMP passes through a two-flop synchronizer on each edge, and the trip needs two
consecutive high samples, so a single high sample does not end the count. The ramp must
reach the trip level of VIN (VIN plus the comparator's offset) inside samples 0 to 610,
which the row of raw codes over 0 to 0.5 V holds at each corner.

Wake and sleep
~~~~~~~~~~~~~~

WAKE reaches the logic two rising edges after it rises, and AWAKE, which wakes the analog,
rises on that edge. READY rises 46 cycles later, 47 to 48 cycles (18.36 to 18.75 us) after
WAKE. The wake bench read 18.52 us at tt, ss_cold and ff_hot (run A below), and the wake
row holds a conversion started 20.0 us after WAKE.

When WAKE falls the macro is asleep two rising edges later. A conversion in progress stops
without DONE. The pump is refreshed at CLK/16 for 16 of its periods after sleep entry and
after reset, and at CLK/256 (10 kHz) otherwise.

Electrical characteristics
--------------------------

Every figure names its run:

* A: ``bash .ci/run`` in a fresh clone at revision c62d78d with an empty HOME, which runs
  ``make test`` (``signoff run`` on the three configurations). The model figures come from
  the model bench of the same run, whose parameters come from block runs at each corner and
  whose transistor codes come from the conversion deck that it runs on the extracted cells
  at the same corner.
* G: ``signoff sim signoff/kahla.toml gidl --corner ff_hot``, as ``make figures`` ran it.

"Extracted" means that every analog cell is simulated from its extraction (capacitance
only), with its well junctions beside it and estimated wire loads only on the nets between
cells. signoff labels the macro configuration's figures "on the schematic", because that
configuration is of kind models, although each run's netlist holds the extracted cells. LSB
is 0.5/256 V and, unless a row says otherwise, errors are judged on the code
after the two-point correction below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 18 6

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
     - Run
   * - conversion error, 10, 250 and 490 mV inputs (LSB)
     - ±2
     - 0.64
     - 0.47
     - 0.39
     - extracted
     - A
   * - the same, 4 mismatch samples at tt (LSB)
     - ±2
     - 0.38 to 0.67
     -
     -
     - extracted
     - A
   * - raw codes over 0 to 0.5 V
     - ≥ 256
     - 403
     - 487
     - 327
     - extracted
     - A
   * - burst from sleep, eight-step staircase (LSB)
     - ±2
     - 0.77
     -
     -
     - extracted
     - A
   * - conversion 20.0 us after wake against the settled code (LSB)
     - ±2
     - 0
     - 0
     - 0
     - extracted
     - A
   * - mid-scale shift under a 50 mV, 1 MHz square on the shared supply (LSB)
     - ≤ 1
     - 0
     - 0
     - 0
     - extracted
     - A
   * - drawn core converting alone (LSB)
     - ±2
     - 0.27
     - 0.22
     - 0.44
     - extracted
     - A
   * - the same in the drawn-core configuration (LSB)
     - ±2
     - 0.27
     - 0.22
     - 0.47
     - extracted
     - A
   * - analog active power at 8 kS/s (uW)
     - ≤ 150
     - 35.4
     -
     -
     - extracted
     - A
   * - sleep current, VDDA, VREF and the analog blocks' VDDD (nA)
     - ≤ 10
     - 2.66
     - 2.49
     - 3.02
     - extracted
     - A
   * - the same at typical, stretch row (nA)
     - ≤ 1
     - 2.66, not met
     -
     -
     - extracted
     - A
   * - VNEG in sleep (V)
     - no row
     - -0.235
     - -0.237
     - -0.230
     - extracted
     - A
   * - VNEG that the drawn pump holds in sleep, pump bench of the negative-rail configuration (V)
     - ≤ -0.225
     - -0.234
     - -0.237
     - -0.229
     - extracted
     - A
   * - pump drive started with its line low, time to pull the line up (us)
     - ≤ 1
     - 0.007
     - 0.174
     - 0.003
     - extracted
     - A
   * - gated-core leakage ratio
     - ≥ 20
     -
     -
     - 29.2
     - extracted
     - A
   * - gate-oxide stress of 1.8 V analog devices outside the rails, through sleep entry,
       sleep and wake with no conversion (V)
     - ≤ 1.98
     - 1.82
     - 1.64
     - 1.975
     - extracted
     - A
   * - gate-to-drain and gate-to-source voltage of every gated device through a wake, two
       conversions and a sleep entry, with no margin (V)
     - ≤ 1.98
     -
     -
     - 1.931
     - extracted
     - A
   * - bias start-up (us)
     - ≤ 10
     - 5.38
     - 6.13
     - 4.61
     - extracted
     - A
   * - VREF/R_REF loop phase margin (deg)
     - ≥ 45
     - 67.7
     - 68.6
     - 67.6
     - extracted
     - A
   * - comparator falling threshold at VIN = 0 V (mV)
     - ≥ 2
     - 6.61
     - 6.06
     - 7.71
     - extracted
     - A
   * - the same, 4 mismatch samples at tt (mV)
     - ≥ 2
     - 6.43 to 7.69
     -
     -
     - extracted
     - A
   * - COMP fall after RESET, ramp above the rising threshold (ns)
     - ≤ 100
     - 15.7
     - 16.4
     - 13.5
     - extracted
     - A
   * - the same, 4 mismatch samples at tt (ns)
     - ≤ 100
     - 13.1 to 16.5
     -
     -
     - extracted
     - A
   * - INL, terminal-based over 0 to 0.5 V, from the model bench (LSB)
     - ≤ 1, stretch ≤ 0.5
     - 0.86
     - 0.70
     - 0.89
     - model
     - A
   * - DNL, from the model bench (LSB)
     - ≤ 0.5
     - 0.008
     - 0.008
     - 0.010
     - model
     - A
   * - DNL of D rounded to 8 bits, from the model bench (LSB)
     - no row
     - 0.37
     - 0.48
     - 0.58
     - model
     - A
   * - model agreement, worst of the three DC inputs, from the model bench (LSB)
     - ≤ 1
     - 0.64
     - 0
     - 0
     - model against extracted
     - A
   * - noise estimate, rms, from the model bench (LSB)
     - no row
     - 0.051
     - 0.048
     - 0.055
     - model
     - A
   * - supply ripple estimate, mid-scale shift, from the model bench (LSB)
     - no row
     - 0.070
     - -0.082
     - 0.068
     - model
     - A

INL and DNL follow IEEE Std 1241 on the raw transition levels, in raw code widths. A raw
code is narrower than an LSB at every corner (see raw codes over 0 to 0.5 V), so these
figures are larger than the same error in LSB.

The INL is a single bow, deepest between about 150 and 250 mV. As the input pair comes to
balance, the ramp-side gate stops following its source and takes charge from the ramp,
2.2 mV of ramp at tt. A conversion of a low input starts inside that region and pays only
part of it, so trips below about 250 mV arrive early by up to that much. The DNL of the raw
code is at most 0.01. Rounding D to 8 bits leaves bins of one or two raw codes at ff_hot,
where a raw code is 0.78 LSB, so the rounded DNL reaches 0.58 there. The model's codes equal
the transistors' at all five conversions at ff_hot. At tt and ss_cold the model reads the
490 mV conversion one raw code low (406 against 407, 490 against 491): its trip there is
0.09 and 0.06 raw codes early, and the transistor trip falls just past a clock edge. The
noise figures are estimates
from .noise, because ngspice has no periodic noise analysis and its devices are silent in
transient.

.. figure:: figures/transfer_inl_dnl.png

   Corrected code against VIN and INL and DNL against raw code, from the model at the
   corner with the largest INL.

.. figure:: figures/trip_window.png

   RAMP, HOLD and COMP around the trip of the 250 mV conversion, from the transistor run
   that the model bench makes at the corner with the largest INL. Clock edges are the grey
   lines.

Sleep current
-------------

The sleep bench averages the current over two whole 10 kHz refresh periods once the fast
refresh has ended, with VIN at 0.25 V. Its row figure is the current of the analog blocks
from every rail: VDDA, VREF, and the VDDD current of the pump's kick inverters, the level
shifter's input inverter and the comparator's output stage, which take VDDD through a
0 V meter of their own in the macro netlist. The VNEG p-well junctions of the pump and the
level shifter sit on the pumped node. The control logic's kit buffers draw the rest of
VDDD, which is printed apart. The leak bench powers the core from its own supply, with its
gated line from the macro's own level shifter on the pumped VNEG, beside a second core
whose gated line is at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 18 6

   * - Current
     - tt
     - ss_cold
     - ff_hot
     - Bench
     - Run
   * - analog blocks, row figure (nA)
     - 2.66
     - 2.49
     - 3.02
     - sleep
     - A
   * - VDDA (nA)
     - 1.526
     - 1.454
     - 1.685
     - sleep
     - A
   * - VREF (nA)
     - 0.817
     - 0.799
     - 0.944
     - sleep
     - A
   * - VDDD of the analog blocks (nA)
     - 0.318
     - 0.235
     - 0.389
     - sleep
     - A
   * - VDDD of the logic's kit buffers and inverters (nA)
     - 0.552
     - 0.509
     - 0.921
     - sleep
     - A
   * - gated core alone, bias to comparator (pA)
     -
     -
     - 28.6
     - leak
     - A
   * - the same core with its gated line at 0 V (pA)
     -
     -
     - 837.0
     - leak
     - A

The gated core is about 1% of the figure at ff_hot. Most of the rest is the pump's refresh
charge. With the pump drawn and extracted the figure at tt rose from 2.09 nA (fresh-clone
run at cd73367, with bias, ramp_ref and the pump as schematics) to 2.66 nA (run A), because
the kicked nodes of its gate drive carry about 5 fF of wiring each, which weakens the kick
and lets the drive's devices overlap briefly on every edge. The stretch row (1 nA at tt) is
missed after three attempts on the pump's gate drive (Design failures, section Sleep current
at typical).

The control logic runs in Icarus in every bench and draws no current there, so its own
leakage and the clock that it still receives in sleep are in no figure.

VNEG
----

We chose VNEG = -VREF/2, which the pump makes from VREF with no regulation. In sleep it
settles within 21 mV of -0.25 V at every corner (VNEG in sleep, above).

The kit's nfet_01v8 model has agidl = 0 in every bin, so it has no gate-induced drain
leakage. The drain-current sweep of a gated device (W = 1 um, L = 0.15 um, drain at 1.98 V,
ff_hot, 70 C) therefore finds the drain junction as its floor, 0.135 pA, and the current
only falls towards it as the gate goes negative (run G):

.. list-table::
   :header-rows: 1

   * - Gate voltage
     - Drain current (pA)
   * - 0 V
     - 23.6
   * - -0.235 V (near VNEG at ff_hot)
     - 0.343
   * - -0.25 V (-VREF/2)
     - 0.289
   * - -0.257 V (twice the floor)
     - 0.270
   * - -0.6 V
     - 0.135

VNEG therefore sits at the knee, where a deeper level would buy little current and would
add gate-to-drain stress. In silicon, GIDL raises the current again at some negative gate
voltage, and the model cannot show where.

.. figure:: figures/gidl_sweep.png

   Drain current of a gated nfet_01v8 against its gate voltage at ff_hot (run G), with VNEG
   from the sleep bench of run A and -VREF/2.

Calibration
-----------

The host converts two inputs, 62.5 mV (raw code raw_a) and 437.5 mV (raw_b), and corrects
every raw code of the same conditions:

.. math::

   D = 32 + 192 \frac{raw - raw_a}{raw_b - raw_a}

D is in LSB. It should be kept with at least one fractional bit, because rounding it to
8 bits widens the DNL (the rounded-code row above). A pair whose raw_b is not above raw_a,
or that holds a code of 1023, is not a calibration.

The gain varies by about 20% between the corners (raw codes over 0 to 0.5 V) and the
offset with the comparator, so a pair corrects only codes converted at the same supply and
temperature. We have no figure for the drift between calibrations, so the host must convert
a new pair whenever the supply or temperature changes. Every bench converts its pair in the
same burst as the codes it corrects, on a quiet supply.

Limits of use
-------------

* **Clock duty cycle.** Both edges count, so with a duty cycle d other than 50% the raw code
  widths alternate and the DNL grows by 2|d - 0.5| raw LSB (0.1 for a 45% clock). Every
  bench uses 50%. Clock jitter has not been simulated.
* **Clock in sleep.** The pump is refreshed from CLK, so CLK must keep running in sleep.
  Without it, or in reset, VNEG is not held and the gated devices lose their negative gate.
* **START and RST_N.** START passes a two-flop synchronizer, so it may change at any time,
  but a pulse shorter than one clock period can be missed (Timing, section Conversion).
  RST_N asserts asynchronously. Its release is not synchronized, and the logic bench
  releases it at six phases of CLK, 1 ps either side of both edges among them.
* **VIN source.** The benches drive VIN through 10 kOhm into about 15 pF of hold
  capacitance, a time constant of 150 ns plus the sample switch. Eight cycles of tracking
  (3.125 us) are about 21 time constants. A full-scale step settles to a quarter of an LSB
  in about 6.9 time constants, which allows about 30 kOhm of source and switch resistance at
  typical. At ss_cold a full-scale step through 30 kOhm leaves more than a quarter of an
  LSB. The hold capacitor keeps the previous sample, so each conversion takes up to 15 pF
  times the step from the source, and a source capacitor at the pin must recover that charge
  inside the same time.
* **Input range.** Only 0 to 0.5 V is specified. Above it the code rises to 610 and then
  reads 1023 with OVR, at an input that depends on the corner.
* **Conversion after a 0 V input.** After a trip the comparator must fall again when the
  ramp resets. RESET holds the comparator's output stage off while the ramp is reset, so
  COMP falls within 16.4 ns at every corner of run A, within 18.6 ns over 30 samples at
  tt (Mismatch, section Comparator, 30 samples) and within 21.8 ns over
  the samples of the crossed corners with every cell extracted (Crossed corners, section
  Results), whatever the sample's thresholds.
* **VREF.** VREF sets VNEG as well as full scale. Only 0.5 V has been converted. At 0.575 V
  the gate-to-drain stress at ff_hot was 1.867 V (Design review, R21).

The model describes ramp bow, comparator delay, trip level, noise and ripple coupling, with
parameters taken from transistor benches. It leaves out the following:

* Noise in the conversion itself. ngspice has no periodic noise analysis and its devices are
  silent in a transient, so the noise figure is an estimate from .noise of the comparator
  and the ramp source and from kT/C of the hold capacitor.
* Mismatch. The model is taken from nominal runs, and mismatch is covered only by the
  transistor rows (4 samples in CI, more in the Mismatch note).
* Temperature and supply drift between calibrations.
* Clock jitter, and any duty cycle other than the one in its parameters.
* Input steps. The trip levels include the sample switch's charge injection and the hold
  node's droop, because the trip deck samples each input through 10 kOhm for eight clock
  cycles, as the macro does, but from a hold capacitor already at that input. Settling
  from a previous sample at another level is left out.
* The wake transient, which the wake row covers on transistors.
* Supply ripple other than a mid-scale shift of the ramp and the trip level.
* Metastability of the COMP samplers near a trip.


