Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix.
Figures are from schematic runs at the corner named unless an entry says otherwise.

Simulator and kit
-----------------

Junction floor was gmin
   The first drain-current sweep of the gated nfet_01v8 (benches/gidl.sp, ff_hot) found a
   floor of 2.1 pA, flat below -0.3 V. Cause: ngspice places gmin (1e-12 S) across every
   junction, which gives 1.98 pA at 1.98 V. Fix: ``gmin=1e-15`` for every run in
   signoff/kahla.toml. The floor is now the drain junction, 0.135 pA.

VNEG p-well diodes lose charge in the transient
   With the kit's p-well to deep n-well diode on VNEG, the pump's output decayed towards
   0 V within each phase, and a capacitor on such a diode drifted from -0.25 V to -15 V in
   20 us. Cause: the diode's series resistance is 0.9 nohm times the model's area unit,
   about 1e-11 ohm at our areas, and ngspice's transient loses charge through the node
   behind it. A diode whose anode is on ground (the p-wells at VSS, every deep n-well to
   substrate diode) is unaffected. First fix: the junctions sat on a follower of VNEG in
   the benches, which was an ideal source standing in for the pumped node. Fix: the kit's
   card of the same junction without the series resistance (pw2dn_noresistor), wrapped in
   a subcircuit of the card's name, so that the junctions sit on the pumped VNEG in the
   macro netlist. A
   5 pF node set to -0.25 V at ff and 70 C read -2.08 V after 20 us with the kit's card
   and -0.249998 V with the new one, and the two give the same DC leakage.

The co-simulation cannot be restarted
   An operating point before the transient left the Icarus model with no ports in the
   transient ("mismatched input counts 5/0"). Fix: one analysis for each deck that runs
   the logic.

Clock edges counted twice
   In the first co-simulation READY rose after 10.55 us instead of about 19.9 us. Cause:
   the adc_bridge on CLK had in_low 0.5 V and in_high 1.3 V, so each edge passed through X,
   which Verilog counts as an edge. Fix: one threshold (0.9 V) on every logic input bridge.

Icarus reported known values as unknown
   The first logic bench run gave 5871 false failures. Cause: ``$isunknown`` on a
   concatenation inside a task returns 1 in Icarus 13. Fix: both logic benches test with
   ``^vector === 1'bx``.

Poly resistor sheet value
   R_REF and the bias resistor were first sized for about 2 kohm/sq, which is
   res_xhigh_po's value. The kit's res_high_po model gives about 325 ohm/sq. Both were
   resized from the model.

Top-level net shorted to the WAKE pin
   When the logic moved into spice/kahla.sp, its WAKE port took the same name as the
   internal net from the VDDD inverter that feeds the WAKE_NEG level shifter, because
   ngspice names are not case-sensitive. The inverter then fought the pin, WAKE_NEG fell
   0.8 us before SLEEP rose, and the comparator's mirror line floated to 1.87 V with its
   gated switch at VNEG (2.03 V across it at tt). Fix: the internal net is named awake.

Logic
-----

Logic bench missed an early trip check
   A test change that began checking the comparator at cycle 9, before ramp release,
   passed the bench. Cause: the comparator stand-in never held COMP high before release.
   Fix: a negative stand-in input keeps COMP high from the start of sampling, and the
   bench expects code 0.

Gate-level run with a 1 ns unit delay
   The first run of the logic bench on the synthesized netlist, with the cell models'
   customary ``UNIT_DELAY`` of 1 ns, gave 432 failures, and the reset test 9 unknown outputs.
   Cause: every flop output then moves 1 ns after its clock edge, the instant at which both
   testbenches sample the outputs, and the stand-in ramp starts from the delayed RESET, which
   puts the crossings planted 1 ns before an edge right on it. Fix: ``UNIT_DELAY`` at 1 ps,
   inside the testbenches' 10 ps tolerance. Both testbenches pass on the netlist unchanged.

Slack of each corner
   ``report_worst_slack -corner``, tried on the routed design for the per-corner report of
   the flow, stopped with STA-0562. Cause: the OpenROAD on this machine names corners as
   scenes, and its report_worst_slack takes neither. Fix: the flow's final step writes each
   corner's worst slack of every path group with ``report_checks -scenes``.

Level shifters and pump
-----------------------

Level shifter latch did not flip
   With pull-ups of W=0.42 L=0.5 against pull-downs of W=0.42 L=1, the latch held at tt
   and ss_cold and drew 15 uA. Cause: the thick-oxide pull-downs see 2.23 V of gate drive
   against 1.8 V on the pull-ups. Fix: pull-ups W=0.84, pull-downs L=4.

Level shifter charge per refresh
   Each shifter took about 110 fC from VDDA per refresh period at every corner, so the two
   phase shifters drew about 2.2 nA at 10 kHz, and the same charge landed on VNEG, which
   settled at -0.218 V at ff_hot, 32 mV above -VREF/2 where 25 mV is allowed. About a third
   was the line's own swing and the rest crowbar through the slow flip of the latch. Fix:
   the pump drives its switches from a latch whose one node is the phase line, with a small
   MIM capacitor that kicks the other node on each edge (see the pump gate drive below).

Coupling capacitor on the phase line
   The first redesign coupled the logic-level phase onto the phase line through a MIM
   capacitor. It took 158 fC per refresh from VDDA at tt, more than before, because the line
   swings VDDA - VNEG while the logic swings only VDDD, so the capacitor is recharged by the
   difference on every edge. Fix: the kick goes on the small hold node of the latch.

Kicked latch stuck on the falling edge
   With equal-length pull-downs, the hold node's pull-down ate the kick before the line fell,
   VNEG rose to +0.16 V and VDDA drew 10 uA. Fix: that pull-down at L=2 (L=1 still stuck at
   tt and ss_cold), and its pull-up at W=0.84 so that the latch also flips in DC (the hold
   node reached only 0.26 V at ss_cold with W=0.42).

Drive left in its wrong state
   With its phase held high, a drive that started with its line low and its hold node high
   stayed there: the line sat at -0.17 V at ss_cold with 8.6 uA from VDDA, because the line's
   pull-down (W=0.42 L=0.5, 2.2 V of gate drive) beat its thick-oxide pull-up (W=0.42). A
   longer pull-down (L=4) won the fight but fell so slowly that the hold node's crowbar took
   178 fC per refresh from VDDA at tt. Fix: the line's pull-up at W=2. The pump bench now
   starts a second drive in that state, and its line rises within 0.11 us at every corner.

Comparator
----------

Sinks in triode
   Long sinks (W=3 L=12) pushed the mirror line to 0.99 V and into triode, above what the
   nfet opening switch passes at ss_cold. Fix: W=6 L=6, which keeps the line at 0.75 V or
   below.

Pair margin lost
   Wider cascodes raised the fold nodes, and the pair margin at ff_hot fell to 12 mV. Fix:
   cascodes W=2 L=1 and the cascode-bias diode at L=6, giving 80 mV.

Slow second stage
   A second-stage input of W=4 L=4 loaded the first stage with about 150 fF, so the delay
   was about 1.2 us and the offset at 0 V input 28 mV. Fix: W=1 L=1.

Hold-node gain error
   The pair's gate charge coupled the common-source node, which follows VIN, onto HOLD: a
   3.5% gain error with 5 pF. Fix: 15 pF, giving 1.3 to 1.5%. The gain error leaves 6 to
   8 mV of raw spread in the trip level over 0 to 0.55 V, which the two-point correction
   removes. The end-point residue is 0.08 to 0.26 mV.

Output inverter leakage on VDDD
   The output inverter at L=0.15 leaked 20.8 nA from VDDD at ff_hot in sleep. Fix: L=0.5,
   giving 3.5 pA.

Falling threshold too low
   With a 10 pF hold capacitor and a smaller offset, one mismatch sample's falling
   threshold at VIN = 0 V was 1.89 mV, under the 2 mV that releases the comparator after
   ramp reset. Fix: 15 pF and the offset restored, giving at least 3.1 mV.

Release margin over 30 mismatch samples
   With the hysteresis source at W=1 L=12 (about 100 nA at tt), one of 30 fixed-seed
   samples at tt had its falling threshold at VIN = 0 V at 1.69 mV. The nominal falling
   thresholds were 5.83, 5.39 and 6.75 mV (tt, ss_cold, ff_hot) with 4.0, 3.8 and 3.9 mV
   of hysteresis. A larger designed offset would have taken the highest trip offset at
   ff_hot (23.3 mV) past its 25 mV budget, so the hysteresis was cut instead, within the
   2 to 5 mV that supply ripple allows (design review, R8). Every figure below is from the
   extracted comparator at tt, ss_cold and ff_hot.

Attempt 1
   Hysteresis source at L=16. Hysteresis 3.52, 3.37 and 3.36 mV, falling threshold 6.36,
   5.85 and 7.39 mV. Over 30 samples at tt the lowest falling threshold was 0.72 mV
   (sample 13), so it was not kept.

Longer sources
   The kit's pfet_01v8 models have no bin for W=1 at L=24 or L=28 (ngspice stops with
   "could not find a valid modelname"), so L=20 is the longest single device. In a
   transient on the extracted tt netlist with only the source changed, two W=1 L=20
   devices in series gave 2.17 to 2.48 mV of hysteresis over the three corners, too close
   to the 2 mV floor, and W=0.55 L=20 gave 2.56 to 2.84 mV. Neither was drawn. The same
   runs show that only part of the hysteresis comes from the source. From L=12 to L=20
   its current at tt fell from 103 to 62 nA and the hysteresis from 3.99 to 3.19 mV,
   which leaves about 2 mV that the source does not set.

Attempt 2
   Hysteresis source at L=20, about 60 nA at tt. Kept. Hysteresis 3.25, 3.12 and
   3.01 mV, falling threshold 6.67, 6.11 and 7.77 mV, highest trip offset 21.22, 19.20
   and 23.66 mV. Every one of 30 samples at tt holds, the lowest at 2.10 mV (sample 13),
   which is a thin margin (Mismatch, section Comparator, 30 samples), and the four samples of CI read 3.85 mV or more at the three corners. The ripple bench
   now moves one of its four mid-scale codes by one raw code at ss_cold (0.52 LSB, inside
   the 1 LSB row, against none in the run of make test at d152824) and none at ff_hot. The
   drawn core converts within 0.29, 0.20 and 0.44 LSB. The cell is 6.4 um wider and its
   VDDA n-well grew from 404.16 to 448.12 um2, which spice/core_wells.sp follows.

Bias and ramp reference
-----------------------

Start-up path round the bias footer
   The start-up device that pulls VBP returned to the branches' footer node, and its gate
   is held high in sleep. The branches' leakage then bypassed the gated footer into VBP and
   its pull-down (8.1 pA at ff_hot). Fix: the start-up device returns to VSS.

Reference loop did not regulate at ff_hot
   V(R_REF) sat at 0.42 V. Cause: the W=4 L=1 driver could not be turned off, since the
   first-stage output cannot rise above about 0.95 V at ff_hot. Fix: driver W=2 L=2 and a
   three-unit sink on VG.

Reference loop phase margin
   The first loop had 13 to 16 degrees of phase margin and then a flat loop gain near
   0 dB above 1 MHz. Cause: a right-half-plane zero, with gm1 Rz times the pass stage gain
   (about 7.4) too large. Fix: tail 0.5 uA, second stage 3 uA, Cc 6.5 pF, Rz 90 kohm.

Slow reference after wake
   The reference current was 36% high 20 us after wake. Cause: Cc joined the first-stage
   output, at VDDA in sleep, to VG, at 0 V in sleep, so about 1 uA had to recharge about
   10 pF. Fix: Cc hangs on the driver drain, which a small keeper holds at VDDA in sleep.

Gate-drain stress on a footer in sleep
   An L=0.15 stack device let its source float to 1.77 V with no current flowing, which put
   2.02 V across the gated device below it at ff_hot. Fix: stack devices at L=0.5 in bias,
   ramp_ref and ramp, which brings the worst footer drain to 1.65 V.

Model bin failure
   A DC sweep at ss stopped with a fatal model error for a pfet W=0.42 L=20 (Pclm < 0 in
   that bin). Fix: the start-up pull-up is W=1 L=20.

Comparator switch stacks too short
   With L=0.15, the stack devices of the comparator's two opening switches let their
   sources float to 1.79 V in sleep at ff_hot, which put 2.01 to 2.05 V across the gated
   devices. Fix: L=0.5, as in the other blocks.

VG ceiling at ff_hot
   The ramp_ref amplifier reaches 1.15 V on VG at ff_hot, 110 mV above its operating point
   but short of the 1.3 V in the headroom budget. The gated output pair sets the ceiling.
   This is still open.

Gated-core leakage ratio
------------------------

The row needs the core's sleep current with the gated gates at 0 V to be at least 20 times
that with them at VNEG, at ff_hot. The first cut read 5.8 (51.6 pA gated, 301 pA open) in
the leak bench. A split of the sleep operating point by device found 29 pA in the deep
n-well diodes, 8.1 pA through the start-up path above, 11.6 pA in n+ junctions of NMOS on
nodes held near VDDA by the PMOS that are on in sleep, and only about 1.5 pA in the gated
devices themselves.

Attempt 1
   Start-up path fixed, and the well diodes re-estimated as one minimum deep n-well island
   for each block from the kit's rules (16.2 pA in all). Ratio 9.03 (31.1 pA gated,
   280.6 pA open). Kept.

Attempt 2
   Narrower footers where they do not limit the open current. Ratio 9.53, but the bias
   footer node moved by 3 mV, which raised every VSS-referenced mirror (the ramp_ref
   amplifier by 5%) and lowered the comparator's designed offset by 0.5 mV. Reverted.

Attempt 3
   Gated devices that limit the open current made three times wider. Ratio 11.8, with the
   sleep current of the core up to 36.5 pA. Not adopted, because ungated NMOS above the
   footers still limit the open current, and each added micron brings its own junction and
   well area.

Bounds on the same netlist: every island at the 3 x 3 um minimum gives 12.0, and no well
diodes at all give 18.8. Cause: NMOS bias lines were pulled to VSS in sleep, so an ungated
NMOS at 0 V sat above most footers and set the open current.

Fix
   In sleep the NMOS lines are driven up instead (VBN and the comparator's mirror and
   cascode lines by nfet pull-ups on SLEEP, ramp_ref's load line switched to VBN), so
   every device above a footer is on and the gated device alone blocks each branch. The
   footers that set the open current became two fingers on a shared drain, which adds
   subthreshold width without drain junction. Ratio 22.05 (38.3 pA gated, 845 pA open).
   The sleep current rose from 3.66 to 4.02 nA at ff_hot, part of it the pull-ups still
   charging about 3.4 pF of line capacitance inside the measured window.

Lines bootstrapped above VDDA at sleep entry
   With the first pull-ups, the ramp_ref load line reached 2.8 V and the comparator's
   mirror line 2.7 V at sleep entry, and the sleep bench read 3.04 V of gate-to-drain
   stress. Cause: an nfet pull-up cannot sink, and the gate charge of the mirror devices
   followed their sources as those rose once the footers turned off. Fix: 1 pF on the
   comparator's mirror line, and the ramp_ref load line switched to the decoupled VBN.

Switch middle nodes close to the stress limit
   The middle nodes of the NMOS opening switches now have high lines on both sides in
   sleep and sit at 1.72 to 1.74 V, which gives 1.95 V across the gated switch at ff_hot
   with VNEG at -0.218 V (about 1.98 V at the nominal -0.25 V). A longer stack device
   (L=1) moved the worst node elsewhere (1.96 V) and was reverted. Lower pull-up levels
   cost ratio (L=4 pull-ups give 21.7). The margin is still small.

Sleep levels of the second cut
------------------------------

The figures of this section and the next come from ``signoff sim`` runs made while each
change was built, with the blocks as schematics and, once drawn, ramp, sample_hold and
comparator extracted.

Stack gates at VDDA stressed the gated devices
   The gated drains under stack devices with their gates at VDDA floated up to 1.65 to
   1.71 V in sleep at ff_hot, and the middle nodes of the diode-connection switches to 1.72
   to 1.74 V, which is 1.90 to 2.0 V from VNEG at -0.25 V. Fix: the switches on NMOS lines
   take the logic-level AWAKE, and the stack devices take VSTK, a threshold under VDDA.

Stack gates at VREF cut the leakage ratio
   With VSTK at VREF in sleep, the gated drains sat near 0.4 V and the leakage ratio at
   ff_hot fell to 4.8 (47 pA gated, 227 pA open). Cause: the open-gate leakage of the
   L=0.15 gated devices falls with their drain voltage (1.5 pA at 0.43 V against 6.8 pA at
   1.63 V for a W=8 device). Fix: VSTK one threshold under VDDA, from a diode-connected nfet,
   which leaves the drains at 1.38 to 1.58 V.

Diode switches on pulled-down lines
   The switches that open the PMOS diode connections of the bias (VBP, VCAS) were put on
   AWAKE with the others. Those lines are pulled to VSS in sleep while the diodes sit at
   VDDA, so each switch leaked 6.3 pA at Vgs = 0 and was an ungated path to VSS: the bias
   alone drew 18.4 pA of the gated core's 36 pA. Fix: both are gated devices again, under
   stack devices on VSTK.

Deep n-well junctions in the gated current
   The deep n-well islands of the gated devices, tied to VDDA, leaked about 17 pA at ff_hot,
   a third of the gated core's current. Fix: the islands and their rings are tied to VSS,
   the potential of both the gated devices' p-well and the substrate.

Stress figure counted an ordinary device
   The sleep bench counted gate-to-drain voltage wherever the gate line was below 95% of
   VDDA. It then caught the gate line's last rise towards VDDA over a drain at 0 V, 1.877 V
   at ff_hot, which is an ordinary device turning on. A window of "outside the rails" then
   caught the awake gate line 0.3 mV over VDDA. Fix: the figure counts wherever the gate
   line is below VSS or a terminal is above VDDA, and the bench prints the rest apart.

Benches that claimed a settled sleep started awake
   The operating point was taken with the logic's bridges at 0, which was SLEEP low, so the
   macro was awake at t = 0 and the wake bench woke it after about 10 us of partial sleep
   (VBN 1.14 V at tt against 1.69 V settled). The leakage bench then read 0.57, because the
   gated core's lines were still charging at 400 to 1500 pA. Fix: the logic drives AWAKE
   and RESET_N, which are low in reset, so the operating point is a settled sleep.

Leakage judged on an ideal gate level
   The leakage bench drove the gated line from an ideal -0.25 V, while the pump made
   -0.218 V at ff_hot, where the same bench read 19.56. Fix: the bench runs the macro's own
   control part asleep and takes the gated line from its own level shifter on the pumped
   VNEG, with the core's supply read apart.

Stack line sagged after wake
   With VSTK held only by its diode, the stack devices' gate charge pulled it from 1.72 to
   1.63 V at wake at ff_hot, and the diode gave it back only by subthreshold current. The
   ramp_ref pass device on VSTK then capped VG at 1.005 V, under the 1.045 V that the
   mirror needs, the loop let go (V(R_REF) 0.82 V) and the convert bench read 206 codes
   over full scale at ff_hot. Fix: a PMOS holds VSTK at VDDA while awake, and the gated
   line's own fall at sleep entry kicks VSTK down through a 0.1 pF MIM capacitor onto the
   diode. The convert bench then read 329 codes and 0.39 LSB at ff_hot.

Comparator release at a crossed corner
   At ss transistors, 1.62 V and 70 C, one of four mismatch samples had its falling
   threshold at VIN = 0 V at 1.998 mV, under the 2 mV that releases the comparator after
   ramp reset. Cause: the drawn comparator's hysteresis was about 4.4 mV against 3.2 mV on
   the schematic. Fix: the hysteresis source at L = 12 instead of 10; the worst sample over
   the crossings was then 3.94 mV. Over 30 samples at tt one sample still read 1.69 mV,
   which the later source at L = 20 mended (see the comparator section).

Ramp_ref regulation at ff transistors with high passives
   At 1.98 V and 70 C with ff transistors and high resistors and capacitors, V(R_REF) sat
   at 0.479 V, 21 mV under VREF, and the ramp current was 4% low. Cause: the bias current
   is low there (high resistors), so the three VBN sinks on VG were weak against the
   driver, and the first stage's output n1 reached its upper limit (0.79 V, its pair's
   drain limit) before the driver was weak enough. Fix: a 0.36 Mohm resistor from VG to
   VSS (three 120 um segments like R_REF). Its current follows VG, which sits highest at
   ff and 1.98 V where the driver is strongest, so it adds 2.4 uA at ff_passives_high
   against 2.2 uA at tt. n1 now sits at 0.67 V there and V(R_REF) at 0.497 V. Because the
   driver carries more current, the phase margin rose at every corner, to at least 63.4
   degrees (ss_passives_low, was 47.3). The loop gain fell to 62 to 73 dB (74 to 88 dB
   before, where the loop regulated), which still leaves under 0.5 mV of error. Attempts 3
   to 6 were run in ngspice on the ramp_ref decks that signoff sim wrote for the three
   locked corners and the five crossings, with only the ramp_ref subcircuit changed, and
   the kept resistor was then rerun with signoff sim (Crossed corners, section Results).
   The error given is V(R_REF) minus VREF.

   The ramp_ref bench before (1c79843) and after (46886e2), from ``signoff sim
   signoff/kahla.toml ramp_ref --corner tt,ss_cold,ff_hot`` and ``signoff sim
   sweeps/crossed.toml ramp_ref ramp_check`` at the five crossings:

   .. list-table::
      :header-rows: 1

      * - Corner
        - Phase margin before (deg)
        - Phase margin after (deg)
        - V(R_REF) before (V)
        - V(R_REF) after (V)
      * - tt
        - 55.4
        - 74.0
        - 0.5014
        - 0.5027
      * - ss_cold
        - 58.1
        - 75.2
        - 0.5039
        - 0.5049
      * - ff_hot
        - 55.4
        - 73.1
        - 0.4944
        - 0.5002
      * - ss_hot
        - 61.1
        - 77.8
        - 0.5031
        - 0.5043
      * - ff_low_supply
        - 52.6
        - 68.9
        - 0.5039
        - 0.5055
      * - ff_cold
        - 50.4
        - 70.0
        - 0.4992
        - 0.5010
      * - ss_passives_low
        - 47.3
        - 63.4
        - 0.5051
        - 0.5067
      * - ff_passives_high
        - 69.8
        - 84.7
        - 0.4792
        - 0.4972

   The resistor adds 2.2 uA at tt to the ramp_ref supply (3.4 to 5.6 uA). At ff_hot on
   46886e2 the sleep bench read 2.18 nA, gate_drain_max_v 1.854 V and VNEG -0.2337 V, the
   leakage bench a ratio of 30.3, and the convert bench 0.55 LSB (0.79 LSB worst of four
   mismatch samples) with 326.7 codes over full scale. The bias bench read start-up times
   of 4.77, 5.40 and 4.03 us at tt, ss_cold and ff_hot, and the ramp check there read
   slopes of 6.49, 5.35 and 8.05 mV/us, bows under 0.006 mV and wake errors under 0.001%.

   Attempt 1
      A longer driver (L = 3 and 4 instead of 2) brought V(R_REF) to 0.494 and 0.498 V,
      but cut the phase margin to 36.8 and 29.4 degrees at ss_passives_low and under 45
      degrees at ff_hot. Not kept.

   Attempt 2
      A wider gated output pair (W = 8) changed nothing, which showed that the pass
      devices do not set the limit. Not kept.

   Attempt 3
      Four, five and six VBN sink units instead of three. The error at ff_passives_high
      became -9.0, -4.6 and -2.4 mV, and the phase margin rose to at least 54.9, 60.5 and
      65.1 degrees. Each unit lowers n1 by about the same step at every corner, so the
      error at ss_passives_low grew from +5.1 to +6.1, +7.4 and +9.9 mV. Not kept, because
      the resistor gives a better split for the same current.

   Attempt 4
      An nfet sink of W = 0.42 with its gate on VSTK, which is VDDA while awake, so that
      its current rises with supply and speed. At L = 10 the error was +1.3 mV at
      ff_passives_high and +9.1 mV at ss_passives_low, at L = 15 it was -0.2 and +7.2 mV,
      and the loop gain at ss_passives_low fell to 57.6 and 66.6 dB. At L = 20 the
      operating point did not converge at the three ss corners. Not kept, because its
      worst error (+7.2 mV at ss_passives_low) was larger than with the resistor, its
      current follows VDDA directly, and a slightly longer device left the operating
      point unsolved.

   Attempt 5
      The first stage's load pair (xna and xnb) as lvt devices (with the L = 15 sink of
      attempt 4) or at W = 4 (with a 0.48 Mohm resistor), to lower nda towards n1. The
      error moved by 0.7 to 2.8 mV in the negative direction at tt and the ff corners, and
      by under 0.8 mV either way at the ss corners, where ss_passives_low stayed at +7.8
      and +6.2 mV. Not kept.

   Attempt 6
      The resistor at 0.24, 0.36, 0.48 and 0.72 Mohm. The error was -1.0, -2.8, -4.4 and
      -6.9 mV at ff_passives_high against +7.9, +6.7, +6.2 and +5.8 mV at
      ss_passives_low. 0.36 Mohm was kept.

   The remaining spread (-2.8 to +6.7 mV over the eight corners) is the first stage's own
   systematic offset. It is largest at the ss corners, where n1 sits lowest (0.20 V at
   ss_passives_low), and moving nda did not reduce it there (attempt 5).

Ramp check missed its second ramp
   The ramp check read each level at its second crossing. At ff transistors with high
   passives the first ramp does not reach 0.55 V before its reset, so no second crossing
   existed and the bench failed. Fix: each level is read from 150 us on.

Sleep current at typical (stretch row, 1 nA)
--------------------------------------------

The stretch row sleep_current_typical stays unmet after three attempts on the pump's gate
drive. The sleep bench reads 1.93 nA at tt (schematic, with the core drawn cells
extracted).

Attempt 1
   The kicked latch as built: 63.8 fC per refresh from VDDA and 73 fC from VREF in the pump
   bench at tt, 1.81 nA in the sleep bench. Each phase line's own swing (about 11 fF times
   2.05 V) cannot be avoided by any drive that takes the line from VDDA to VNEG and back.

Attempt 2
   Narrower pump switches (W=0.42) with an L=1 hold-node pull-down. The latch stuck at tt
   and ss_cold (20.7 nA); narrower switches alone changed nothing (64.9 fC), because their
   gate charge is largely returned.

Attempt 3
   The flying capacitors' bottom plates moved to the other node, one or both. VNEG improved
   to -0.242 V in the pump bench, but VREF still gave 74 to 76 fC per refresh and the
   pump's current stayed at 1.39 to 1.41 nA.

Analysis
   The flying capacitors' bottom-plate parasitics (60 fF estimates) cost 34 fC of VREF a
   refresh, about 0.34 nA, and the core adds about 0.4 nA from VDDA. That leaves under
   20 fC a refresh for the gate drive of two lines whose swing alone exceeds it. A slower
   refresh would cut the pump's share, but VNEG then droops past its 25 mV budget.

Drawn pump
   With every cell drawn and extracted the figure is 2.66 nA at tt (fresh-clone CI run at
   72ed345). The drawn pump's kicked nodes carry about 5 fF of wiring each, where the
   schematic's estimates had none on them, so the kick is weaker and the drive devices
   overlap on each edge. In the pump bench at tt the charge per refresh from VDDA rose from
   82 to 113 fC and from the analog VDDD from 11 to 29 fC.

Layout of the core
------------------

Tap ring corners
   Each side of a tap ring drew its own local interconnect inset by 0.04 um, which left
   0.08 um gaps at the corners (li.3: 8 in KLayout, 84 in Magic). Fix: the local
   interconnect covers each full band of the ring.

Via on a source or drain strip
   A met1 to met2 via did not fit on a 0.29 um strip with its 0.085 um enclosure on all
   sides. Fix: 0.055 um across the narrow side and 0.085 um along the long side.

Capacitor lanes on met4
   The top-plate lanes of the comparator's capacitors were 0.8 um wide at a 1.0 um pitch,
   0.2 um apart (m4.2 in both decks). Fix: a 1.2 um pitch.

Tail far from its tap
   The far fingers of the comparator's eight-finger tail were more than 15 um from the
   nearest VDDA tap (LU.3 in Magic). Fix: an n-tap right after the tail.

Well table behind the drawing
   Lengthening the comparator's hysteresis source (L = 10 to 12) grew its VDDA n-well from
   393.2 to 404.2 um2, and the unit test of core_wells.sp failed until the table was
   brought up to the drawing.

Monochrome core picture
   The first picture showed only outlines, because the image was saved with the monochrome
   flag. Fix: colours come from the script's own layer list.

Layout of bias, ramp_ref, pump and level shifter
------------------------------------------------

Figures in this section are from ``signoff sim`` runs made while each cell was drawn, with
that cell extracted and the others as they then stood, on the working trees that led to
revision 071d486.

Mirror units in another model bin
   Splitting the bias block's xmp1 and xmp2 (W = 2) into W = 1 units for a common-centroid
   quad moved them into another bin of the pfet_01v8 model than the W = 2 loads on VBP, and
   the mirrored current fell from 0.82 to 0.54 uA at tt. Fix: each device keeps one W = 2
   finger, drawn as a symmetric pair round a shared VDDA source between W = 2 dummies.

Contact heads in a segmented resistor
   Ten segments of xrb added ten pairs of contact heads, about 0.96 kohm each, which gave
   80.2 kohm against 71.5 and 14% less bias current. Fix: two segments of 35.5 um, which
   cost about 2% of the current.

Island stubs on met3
   In bias the island's VSS stub sat 0.5 um from xwin's drain stub, and in ramp_ref the VSS
   riser 0.4 um from the WAKE_NEG riser, so met3 joined them (met3 spacing and an LVS short
   each time). Fix: the island box grown by one stub pitch in bias, and the riser moved to
   the ring's left end in ramp_ref.

Resistor marker gaps
   The short xrpu rows left 0.73 um gaps in the RPM marker between the dummies (rpm.2).
   Fix: one RPM rectangle over the whole array.

Wake coupling into the ramp_ref loop
   With ramp_ref drawn, the stress figure reached 2.002 V on xf1a and 1.98 to 2.00 V on
   xtail and xpb at ff_hot. AWAKE's edge reached nmg, nrt, npu and n1 through neighbouring
   tracks and spines (1.8 fF to nrt, 3 fF to npu across the two halves of xrpu) and lifted
   n1, nrt and CS up to 16 mV over VDDA at wake. Fix: the spines were reordered so that
   AWAKE runs last beside VSS, a dummy segment separates the halves of xrpu, and VBP runs
   between n1 and npu as a shield.

Phase margin lost on nrt
   1.8 fF between VREF and nrt on neighbouring gate tracks cost 4 degrees of the loop's
   phase margin. Fix: two empty tracks between them. The extracted loop reads 67.6 to 68.6
   degrees against 73.2 to 75.3 on the schematic, most of the loss being about 12 fF on nrt.

VSS shorted to VNEG in the pump
   The VSS sources of xs3 to xs5 ran as rails into the VNEG p-tap ring. Fix: each row of the
   pump has its own tied nets, VNEG inside the island and VSS outside it.

Weak kick on a wired hold node
   The first extracted pump drew 2.9 nA and held VNEG at -0.2252 V at ff_hot, just inside
   the -0.225 V limit. The hold node carried 6.4 fF of wiring on a long track to its kick
   capacitor, so the kick was too weak and the latch devices fought on every edge. Fix: each
   kick capacitor placed over its hold pull-up, each hold node one straight column, and the
   drive tracks ordered so that neighbours move the same way on an edge. The pump then drew
   2.95 nA and held -0.2287 V. The extracted pump still draws more than its schematic did,
   because its kicked nodes carry about 5 fF of wiring each.

Taps of ramp_ref
   The left and top substrate taps of the resistor array abutted, which left an li.3 gap at
   the corner, and the middle units of the input pair were more than 15 um from an n-tap
   (LU.3). Fix: a 0.3 um gap between the two taps, joined on met1, and a CS tap in the
   middle of the pair row.

Pump drive placed apart
   The first automatic placement of the pump's PMOS slid the hold pull-up about 10 um from
   its NMOS, because the columns of other nets were dense over the switches. Fix: each PMOS
   stands on its NMOS anchor's column of the same net.

Met1 beside the pump's gate heads
   A pull-down with its gate head below the row had its VNEG rail 0.105 um from that head
   (met1.2), and the VNEG riser's pad at the p-tap ring's corner left a 5 nm met1 notch.
   Fix: that rail goes up to the ring's top side, and the riser leaves from the middle of
   the ring's side.

Thick-oxide spacing
   Same-net met2 columns 0.125 um apart gave overlapping via2 cuts (via2.1a), and a VDDD
   strap crossed PMOS pads where the tap rows sat at different heights (met2.2). Fix: one
   via for each cluster of columns, and every tap at one height.

A planted fault on a drawn cell
   Once ramp_ref was simulated from its extraction, the fault that leaves out its nulling
   resistor still patched only the schematic, so the macro's fault check at 071d486 saw
   no change. Patched in the layout and the schematic together, it first failed to run,
   because the ramp_ref bench printed V(R_REF) from the inner node nrt, and a layout fault
   can probe only labelled nets. The bench now prints no inner node, and the fault had no
   build step, so the check ran the clean layout (67.6 degrees at tt). Fix: the fault
   rebuilds the layout (``make layout``). A copy of the tree with the patch read 19.7
   degrees at tt on the extraction.

Simulator and kit, second cut
-----------------------------

The n-well diode is missing from the combined library
   The kit's n-well to substrate diode (ps2nw) is in its ngspice library but not in the
   combined library that the benches load, and signoff reads a D line with a kit model name
   as a subcircuit call. Fix: spice/models/well_junctions.spice wraps the kit's model card
   in a subcircuit of the same form as the combined library's other well diodes.

Parallel runs of one bench collide
   Two ``signoff sim`` runs of the same bench at once share one run folder. Fix: each run
   that goes beside another gets its own ``--out``.

Model
-----

Ramp fit bent by the comparator
   Fitted from 20 to 550 mV, the ramp left a residual of 0.27 mV at tt, shaped like an S.
   Cause: with VIN at 0.6 V the pair comes to balance near the top of the ramp, and the
   ramp-side gate then takes charge from the ramp (1.5 mV behind the straight line at
   0.6 V). Fix: the ramp is fitted from 20 to 300 mV with its bow from the current sweep,
   and each trip level is placed on the straight ramp by the bend that the trip deck
   measures (residual 0.007 to 0.035 mV).

Trip deck hung at its second slope
   The delay runs hung after ``alterparam scale = 0.5``. Cause: ngspice took scale as its
   instance scale option, which the kit sets to 1e-6, so every device grew a million times.
   Fix: the parameter is called speed.

Delay runs converted 0 V
   ``reset`` reloads the circuit and drops every ``alter``, so the delay runs after it
   converted 0 V instead of 250 mV. Fix: the input is set again after each reset.

Noise deck slow
   A 501-point DC sweep of the comparator's balance took 4.8 minutes, with gmin stepping at
   every point under gmin = 1e-15. Fix: the noise deck runs at the default gmin, since it
   measures no leakage, and sweeps only the ramp current at 61 points (33 s in all).

Planted model fault that did not move the INL
   The first fault for the model drew the hold capacitor at 50 x 50 um (about 5 pF). The
   trip offset's spread grew from 10.1 to 26.2 mV at tt, but the INL fell from 0.85 to
   0.80 raw LSB. Cause: that spread is a gain error, which the correction removes, and the
   INL comes from the pair's charge near balance, which the hold capacitor does not change.
   Fix: the fault doubles the input pair instead (INL 1.13 raw LSB at tt).

Counter grid at a clock edge
   In ``make test`` at 4adb2d9 the row model_counter_grid read one miss at tt. The
   437.5 mV trip fell 0.36 ns after a clock edge, and the logic latched the code of that
   edge. Cause: the clock edge and the trip lay between the same two simulator time points,
   and the logic's input bridges act at the time points, so both reached the logic at once.
   Fix: the bench accepts either code for a trip that shares a time step with an edge, and
   counts such trips.

Wake, stress and release
------------------------

VSTK over VDDA at every wake
   Starting from a settled sleep at ff_hot, VSTK peaked at 2.024 V about 16 ns after SLEEP
   fell, which put up to 2.021 V on the stack devices above the gated footers. Cause: the
   pull-up was already on when WAKE_NEG rose, and the line's rise kicked VSTK through the
   0.1 pF MIM capacitor. Delaying the pull-up until WAKE_NEG was up still gave 1.989 V,
   because VSTK had slept below its diode's level and the diode had added charge that the
   wake kick then returned. Fix: the pull-up waits for WAKE_NEG through a thick-oxide
   inverter, and 0.72 pF (19 x 19 um) from VSTK to VSS cuts the entry kick to about
   0.19 V. VSTK peaks at 1.980 to 1.985 V at the three wakes. A 22 x 22 um capacitor gave
   1.9835 V but left VSTK at 1.85 V in sleep, which raises the gated drains.

Start-up node over VDDA at wake
   The start-up node nst drifted to 1.97 V over a 400 us sleep, and the footer's turn-on
   lifted it 24 mV over VDDA at wake while VBP dipped 12 mV under VSS, 2.005 V on xsu3 at
   ff_hot. Fix: 50 fF from nst to VSS holds it near its 1.4 V operating point.

Kick inverters outside the rails
   In the pump bench at ff_hot the kick inverters' outputs swung from -0.060 to 2.117 V at
   every refresh edge, 2.158 V across minimum 1.8 V devices. Cause: the hold node finishes
   its swing of VDDA - VNEG after the kick and couples back through the 9 fF capacitor. A
   wider 1.8 V inverter cut the excursion to -0.032 and 2.030 V but leaked 83 nA at
   ff_hot, and 50 fF on the node made it larger (-0.152 V). Fix: the kick inverters and
   the level shifter's input inverter, which had the same fault, are thick-oxide devices.
   They draw 0.28 nA from VDDD in sleep at ff_hot.

Junction wrapper under a name of our own
   A subcircuit of our own name for the VNEG p-well junctions was refused by signoff, and
   inside spice/vneg_wells.sp its diode line was rewritten into a call that ngspice could
   not resolve. Cause: signoff takes a device that a cell's schematic does not define only
   under a kit name. Fix: the wrapper carries the kit card's own name and is loaded through
   the configuration's [spice] include.

START could trap the logic
   With the split state forced in Icarus (busy clear, READY low, SAMPLE high), READY stayed
   low and SAMPLE high until the testbench's watchdog, three failures. Cause: START fed
   about 14 flops directly, and the idle state was never rebuilt. Fix: a two-flop
   synchronizer on START, and the idle branch sets SAMPLE, RESET and READY on every cycle.

Comparator release on its thresholds
   Over 30 samples at tt the falling threshold at VIN = 0 V sat 2.3 to 2.5 sigma above the
   2 mV that the release needs (lowest sample 2.10 mV, later 2.79 mV). Cause: COMP fell at
   the ramp reset only if the offset exceeded the hysteresis. Fix: a clamp on o2, gated by
   RESET, turns the second stage and the hysteresis off while the ramp is reset. COMP falls
   within 20.5 ns of RESET at every corner and sample tried.

Ramp_ref output stage over VDDA at sleep entry
   The wider stress scan found nx at 2.156 V and nc at 2.30 V at every sleep entry at
   ff_hot, with VBP at 0 V, which put 2.153 V across the keeper xkp (1.94 V at tt). Cause:
   n1 rises about 1.26 V at sleep entry while nx needs only 0.92 V, and the 6.5 pF
   compensation capacitor carried the step onto nc and through the zero resistor onto nx,
   which only the weak keeper held. A pull-up switched by AWAKE (W = 1, L = 0.5) with the
   resistor on the n1 side took nx 107 mV over VDDA at wake by its channel charge. A
   minimum switch gave 18 mV at both edges, 0.2 pF on nx lifted VG 0.12 V at wake, and a
   half-size dummy switch overcorrected (+14 and -23 mV). Fix: the resistor on the n1 side
   and a W = 1.5, L = 0.15 pull-up whose gate follows AWAKE through 0.36 Mohm and about
   50 fF. nx peaks at 1.985 V and nc at 1.977 V, and the phase margin is unchanged.

Bias cascode node over VDDA at wake
   ndc rose 27 mV over VDDA at the first wake at ff_hot (2.008 V on xmc), kicked by
   WAKE_NEG's rise through the switches. Fix: 0.2 pF from ndc to VDDA, which leaves 2.6 mV.

VBP under VSS at wake
   VBP dipped 25 mV under VSS at every wake at ff_hot, 2.005 V on the eight PMOS devices
   on it. Cause: the footers turned on within about 3 ns, and the long PMOS devices on VBP
   released their gate charge as their drains fell. An extra VBP pull-down on wake_negb
   (W = 0.42, L = 0.5) left the dip as it was and sent the comparator's hs to -1.46 V at
   sleep entry. A W = 4 hold released late gave -14 mV, 3.2 pF on VBP gave -14 mV, a
   W = 8 hold gave -10 mV with its own gate at 2.34 and -0.61 V, and a strong start-up
   clamp gave -19 mV, because the drains fall faster than any clamp answers. Fix: about
   0.17 pF from VBP to WAKE_NEG, which lifts VBP while the drains fall (-3 mV), with a
   thick-oxide hold on WAKE_NEG so that VBP's rise cannot lift the line over VDDA.

Comparator nodes over VDDA at wake
   The comparator's vcd rose 37 mV and comp_cs 22 mV over VDDA at wake at ff_hot. Cause:
   WAKE_NEG rose in 16 ns and the footers turned on at once. Fix: the level shifter's
   output pull-up at L = 2, so that WAKE_NEG rises in 113 ns (10 to 90%). L = 4 and 10
   alone left VBP's dip, and W = 0.84 kicked VSTK to 1.991 V at the second wake.

Bias nodes outside the rails at sleep entry
   The node between the two VSTK pull-ups (nstp) rose 27 mV over VDDA through xstp's gate
   at SLEEP's rise, and wake_negb dipped 69 mV under VSS at WAKE_NEG's fall (xstw 2.003 V).
   A thick-oxide keeper from nstp to VSTK lifted VSTK's sleep level to 1.958 V by xstp's
   leakage. Fix: about 0.2 pF from nstp to VDDA and 0.13 pF from wake_negb to VSS, and
   VBP's pull-down at L = 2 so that VBP falls more slowly at sleep entry.

Comparator vcd over VDDA at sleep entry
   With every repair above the stress figure read 1.995 V at ff_hot, set by xvcg. A
   copy of the sleep deck that saved the comparator's nodes showed vcd 14.7 mV over
   VDDA at sleep entry, 58 ns after AWAKE fell, while o2 rose at about 65 mV/ns. Three
   attempts failed. 50 fF from vcd to VDDA in a copy of the extracted comparator gained
   only 1.5 mV. VBP's pull-down at L = 4 to 8 brought vcd to 1.992 V but took o1 over
   VDDA (1.997 to 2.002 V on xgng). An RC delay on the comparator's AWAKE did not help.
   Cause: in the drawn cell vcd's met2 track in the PMOS row's channel ran between the
   o2 and x tracks, all three out to their spines on the right, and the extraction put
   9.1 fF to o2 and 7.9 fF to x on a node of about 30 fF. vcd has no capacitance of its
   own and its only pull-up, xvcp, is roughly 15 kohm (estimated from its size) while
   VBP falls. The coupling is a current source, so a capacitor to VDDA does little
   unless it slows the node far beyond o2's 10 ns edge. Fix: layout/comparator.py puts
   vcd on that channel's top track with VDDA beside it. The extraction now gives 3.6 fF
   to o2, 3.2 fF to x and 6.3 fF to VDDA, the same copy of the deck shows vcd 4.5 mV
   over VDDA at sleep entry, and ``signoff sim signoff/kahla.toml sleep --corner
   ff_hot`` at 174fa77 read 1.973 V, set by the hysteresis source xhys as VBP starts to
   rise at wake. DRC and LVS pass. At the first wake vcd still rises 9.7 mV over VDDA
   for under 1 ns as AWAKE rises on xvcg's gate, which stays inside the scan's 10 mV
   margin for switching edges.

VSTK over VDDA at wake at ff_passives_high (open)
   With vcd repaired, the sleep bench at the crossed corners (``signoff sim
   sweeps/crossed.toml sleep`` on the tree of 174fa77) read 1.991 V at ff_passives_high,
   on the stack device xs2k. VSTK rises 10.6 mV over VDDA at the second
   and third wakes. Cause, seen in a copy of the sleep deck that saved the bias nodes:
   wake_negb, which turns VSTK's pull-up on, falls while WAKE_NEG rises from about 0.9 to
   1.9 V, so the last part of the line's rise couples onto VSTK through the 0.1 pF
   capacitor faster than the pull-up holds it. The same overshoot reads 1.988 V at
   ff_hot, inside the scan's 10 mV margin. Not repaired yet.

Gated devices over 1.98 V while converting
   The sleep bench holds START low and counts a device only while a node is more than
   10 mV outside the rails, so no ramp release was ever scanned. A bench of the gated
   devices alone, with no margin, through a wake, two conversions and a sleep entry
   (``signoff sim signoff/kahla.toml gated_stress --corner ff_hot`` at a795602, every cell
   extracted) read 1.987 V on the ramp's xrs2 at each ramp release: the reset switch's
   channel charge takes nrm 51 mV and, through the stack device, nrs 7.5 mV under VSS while
   the gate sits at VDDA. WAKE_NEG itself rose 4.6 mV over VDDA at wake, as VBP and VSTK
   rise through their capacitors to the line, and 6.1 mV at sleep entry. A copy of the deck
   that saved the level shifter's nodes placed the last one: the line rises while xb
   rises from VNEG, before xon pulls the line down, and while SLEEP lifts nstp and with it
   VSTK, which couples onto the line through its 0.1 pF capacitor. The two were not
   separated. Each excursion is a few mV and none can be brought to zero with the gate at
   VDDA. Fix: a diode-connected thick-oxide NMOS (w 0.42 um, l 8 um) in the level
   shifter's VNEG p-well holds the line 34 / 46 / 57 mV under VDDA at ss_cold / tt /
   ff_hot. On copies of the ff_hot deck, with the bleeder added to the extracted level
   shifter's netlist at l = 4, 8 and 16 um, it held the line 110, 57 and 29 mV down and
   gave 1.878, 1.930 and 1.958 V. With the drawn bleeder (17af0ec) the row reads 1.931 V.
   Between the fresh-clone runs at 72ed345 and 88cc11e the active power at tt rose from
   32.4 to 35.4 uW, and the sleep current and the INL did not move.

CI cost
-------

Smooth clock without time marks
   A clock with smooth edges and nothing else cut a 150 us cut of the convert deck from 77
   to 48 CPU-s, but the logic saw edges up to 50 ns late (21.6 ns on average), because the
   simulator stepped over the crossings. Fix: a time mark 0.3 ns after each crossing, 40 s.
   With the 20 fF pin capacitor kept, the marks gave 26,050 time points, more than before.
   A trapezoid clock without the pin capacitor saved 27% of the points, but 53 of 760 edges
   were seen 4 ns late, because some end-of-edge breakpoints were never set. A 1 kohm clock
   source gave more points (22,192).

Simulator settings that moved the answer
   Setting xtrtol back to 7 (XSPICE lowers trtol to 1) saved 20% of the CPU but moved the
   trip by 22 ns against a 10 ns maximum-step reference, and xtrtol = 3 saved 16% and moved
   it by 10 ns. method = gear was 28% slower. The model's trip deck at a 100 ns maximum
   step took 40 s instead of 86 s but moved trip levels by up to 0.57 mV, about half a raw
   LSB, and the core bench at a 50 ns step instead of 20 ns moved the signed error from
   +0.29 to -0.27 LSB. None was kept.

Ramp dummies as plain diffusion and poly
   The ramp's dummy devices redrawn without contacts passed DRC, LVS and extraction, but the
   extraction gained 66 floating nodes and 177 coupling capacitors, and a cut of the convert
   deck took 46.9 s instead of 38.1 s. Reverted.
