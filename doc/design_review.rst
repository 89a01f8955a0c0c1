Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
specification and the plan alone. They worked concrete cases through it and reported only
faults they could show. A second reading of the plan found three more cases (R16 to R18).
Each fault is kept here with the fix that was made and the run that covers it.

Status is taken from the schematic run of ``signoff run signoff/kahla.toml`` at revision
ddba0cb and from the block benches named in each row (``signoff sim``). "Open" means the fault is not yet closed by a passing run, and
its row stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - READY rose 52 cycles after WAKE, so a START 20.0 us after WAKE was ignored and the
       wake row had no code.
     - serious
     - READY 46 cycles after the synchronized WAKE, at most 18.75 us after the pin.
     - rtl bench, four WAKE phases with START at 20.0 us; wake bench at every corner.
     - closed: rtl failures 0; READY 18.52 us after WAKE at tt; wake error 0 LSB at all
       three corners. The planted fault logic_ready_late (52 cycles) is caught.
   * - R2
     - PMOS lines at VDDA in sleep left every path blocked by an off pfet, so the gated
       leakage ratio would be near 1.
     - serious
     - Every sleep path through a gated nfet_01v8 under a stack device; PMOS lines pulled
       to VSS.
     - leak bench at ff_hot.
     - closed: ratio 22.0 (38.3 pA gated, 845 pA open). NMOS lines are driven up in
       sleep, so the gated device alone blocks each branch.
   * - R3
     - Devices joining a VDDA line to a VNEG line saw 2.05 to 2.23 V.
     - serious
     - Stack devices over every gated device; VNEG-side devices thick oxide;
       gate_drain_max_v over every gated device.
     - sleep bench at every corner, through entry, sleep and wake.
     - closed with little margin: 1.95 V at ff_hot on the middle node of a bias opening
       switch, 1.72 V at tt and 1.53 V at ss_cold.
   * - R4
     - Diode-connected NMOS on gated lines had drains at VNEG, which shifted thresholds and
       mirror ratios.
     - serious
     - Diode connections opened in sleep; no signal-side NMOS terminal reaches VNEG.
     - bias bench from dead with VNEG at 0 V; convert active power at tt.
     - closed: start-up at most 5.07 us; active power 29.0 uW at tt.
   * - R5
     - Standard pfet pairs had no tail headroom at ss_cold; an lvt pair with diode loads
       sat in triode at ff_hot; a one-stage ramp_ref amplifier could not reach its pass gate.
     - serious
     - lvt pairs with the n-well on the common source; folded comparator; two-stage
       ramp_ref amplifier.
     - comparator bench (trip level at 17 inputs, tail and pair margins); ramp_ref bench;
       convert at every corner.
     - closed for the comparator: tail margin 0.38 V at ss_cold, pair margin 80 mV at
       ff_hot. The ramp_ref output reaches 1.15 V at ff_hot, not the planned 1.3 V, with
       110 mV above its operating point.
   * - R6
     - The model left out the trip level against VIN.
     - serious
     - Trip level at 16 or more inputs for each corner in the model.
     - model bench at every corner: trip level at 17 inputs from 0 to 0.55 V.
     - closed: the trip level carries the model's INL (0.82 / 0.70 / 0.87 raw LSB at tt /
       ss_cold / ff_hot, model bench at 97299a6), and the model's codes equal the
       transistors' at 10 mV at every corner.
   * - R7
     - Codes corrected separately and quantized could read 1.08 LSB of model disagreement.
     - serious
     - One calibration pair of the same transistor run corrects every code of a row.
     - benches/post/adc_codes.py and its tests; model bench with the counter grid and
       latency, and tests of the agreement measure with unequal codes in both orders.
     - closed: trip-time error under 0.17 raw codes, counter grid equal to the logic's code
       in every conversion, agreement 0 / 0 / 0 LSB (model bench at 97299a6).
   * - R8
     - A ripple budget of 0.6 LSB exceeded one raw code at ss_cold, and a dropout after the
       trip moved the code by two samples.
     - serious
     - True shift under one raw code; 2 to 5 mV hysteresis; ripple on VDDA and VDDD; four
       phases.
     - ripple bench at every corner, four phases; comparator bench hysteresis.
     - closed: shift 0 raw codes at all three corners with 50 mV measured on both rails;
       hysteresis 3.0 to 3.3 mV (make test at 4adb2d9).
   * - R9
     - Rounding D to 8 bits gives DNL up to 0.68.
     - moderate
     - D kept with a fractional bit; IEEE 1241 on raw transitions.
     - model bench prints the raw-code INL and DNL and the rounded-code DNL at every
       corner.
     - closed: DNL at most 0.01 raw LSB; rounded-code DNL 0.37 / 0.48 / 0.58, stated in
       the datasheet.
   * - R10
     - The VNEG load budget left out shifter and flying-plate charge, so VNEG drooped by
       27 to 41 mV.
     - moderate
     - Every charge that lands on VNEG counted; two 5 pF flying capacitors.
     - sleep bench vneg_v.
     - VNEG settles at -0.218 V at ff_hot, 32 mV above the nominal -0.25 V, because the
       two phase shifters take about 2.2 nA. Sleep current still meets its limit.
   * - R11
     - The reservoir let VNEG step 0.1 to 0.2 V at sleep entry and recover slowly.
     - moderate
     - Reservoir sized by charge; CLK/16 refresh for 16 periods after reset and sleep
       entry; figures averaged once VNEG is within 5 mV.
     - rtl bench checks the fast refresh; sleep bench prints vneg_drift_mv.
     - closed: rtl failures 0; VNEG moves 0.1 mV between the two measured periods at
       ff_hot.
   * - R12
     - Burst, wake and sleep runs did not fit the CPU budget at the assumed cost per cycle.
     - moderate
     - .ic on the reservoir; the measured cost per cycle sets each bench's length.
     - doc/cpu.rst.
     - closed: see doc/cpu.rst.
   * - R13
     - The comparator's second stage floated in sleep and its inverter could draw 10 uA.
     - moderate
     - Every node defined in sleep; COMP rests low.
     - comparator block run at ff_hot; sleep bench.
     - closed: COMP low in sleep; the comparator's VDDD inverter leaks 3.5 pA at ff_hot.
   * - R14
     - The nfet model has no GIDL, so the sweep finds the drain junction floor.
     - moderate
     - Sweep with drain areas; gated devices sized with the floor in view.
     - gidl bench at ff_hot.
     - closed: the floor is the drain junction (0.135 pA for W=1); the current reaches
       twice the floor at -0.257 V, so VNEG = -0.25 V sits at the knee.
   * - R15
     - Buffers on VDDA would leak about 0.5 nA each at 70 C.
     - moderate
     - Logic-to-analog buffers on VDDD.
     - sleep bench measures VDDA and VDDD apart.
     - closed: VDDD draws 2.8 nA at ff_hot in sleep, outside the analog figure.
   * - R16
     - With +5 mV effective offset and 5 mV hysteresis the comparator stays high after the
       ramp resets at VIN = 0 V, and the next conversion latches about three raw codes low.
     - serious
     - Designed offset near +15 mV; the falling threshold at VIN = 0 V at least 2 mV above
       the reset ramp at every corner and mismatch sample.
     - comparator bench, rows comparator_release and comparator_release_mismatch.
     - closed: at least 6.11 mV over the corners and 4.47 mV over four mismatch samples
       (make test at 4adb2d9); 2.10 mV at worst over 30 samples at tt.
   * - R17
     - A host could not tell when START was accepted again, and an over-range conversion
       gave no DONE.
     - moderate
     - READY low from an accepted START to cycle 319; DONE also at cycle 316 with OVR; the
       next accepted START clears OVR.
     - rtl bench (odd START times, over-range, OVR clearing).
     - closed: rtl failures 0.
   * - R18
     - A ripple row calibrated under ripple cancels the gain shift it should measure.
     - moderate
     - The calibration pair and the reference mid-scale code are converted on a quiet
       supply, and that pair corrects all four rippled codes.
     - ripple bench.
     - closed: the bench converts the pair and the reference before the ripple starts.

Review of the first cut
-----------------------

The netlists and benches of the first cut (revision 7b692f3) were read, and runs were made
on them at the corners named. A second reading, aimed at faults between the parts, found
R24. The fixes changed the plan, and each change was written into the architecture changes
note and read by a reviewer with no part in it before it was built. That reading found R25
to R29.

Figures below are from ``make test`` (``signoff run`` on both configurations) at revision
83188f7, with ramp, sample_hold and comparator simulated from their extraction and every
other block from its schematic, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R19
     - The leakage bench drove the gated line from an ideal -0.25 V while the pump made
       -0.218 V at ff_hot, where the same bench read 19.56.
     - serious
     - The bench runs the macro's own control part asleep (logic, pump, level shifter) and
       takes the gated line from it, with the core's supply read apart. Bias PMOS diode
       switches gated again (R26), deep n-well islands on VSS.
     - leak bench at ff_hot.
     - closed: ratio 30.3 (26.7 pA gated, 806.9 pA open) with the gated line at the
       pumped -0.234 V; the gated current is 26.6 and 26.7 pA in the two averaged periods.
   * - R20
     - VNEG sat 27 to 32 mV short of -VREF/2; the two phase shifters took about 110 fC each
       a refresh.
     - serious
     - The pump drives its switches from a latch whose one node is the phase line, kicked
       on each edge through a small MIM capacitor; the phase shifters are removed.
     - sleep bench vneg_v at every corner; pump bench.
     - closed: VNEG -0.237 / -0.239 / -0.234 V at tt / ss_cold / ff_hot, at most 16 mV
       short. Sleep current 1.94 / 1.87 / 2.18 nA, so the stretch row (1 nA at tt) is still
       missed after three recorded attempts (design failures, sleep current at typical).
   * - R21
     - With VNEG at -0.2545 V, gate_drain_max_v was 1.984 V on a bias switch node at ff_hot.
     - serious
     - Switches on lines pulled up in sleep take AWAKE; stack gates on VSTK, which sits a
       threshold under VDDA in sleep.
     - sleep bench at every corner; at ff_hot with VREF at 0.575 V once outside CI.
     - closed: 1.854 V at ff_hot (xref.nos), 1.717 V at tt, 1.487 V at ss_cold. With VREF
       at 0.575 V (``signoff sim ... sleep --corner ff_hot --at vref=0.575`` at 63f6adf)
       VNEG is -0.270 V and the figure 1.867 V.
   * - R22
     - n-well to substrate junctions of the PMOS wells were in no netlist.
     - moderate
     - The kit's ps2nw diode on every n-well, drawn areas in core_wells, estimates elsewhere.
     - sleep and leak benches.
     - closed: included in every sleep and leak figure above.
   * - R23
     - Well diodes inside cells to be drawn: Magic extracts none, so LVS would fail and the
       extraction would lose their leakage.
     - moderate
     - The drawn cells' well junctions move to subcircuits beside the cells
       (spice/core_wells.sp for ramp and comparator, spice/CELL_wells.sp for the others),
       sized from the drawn wells; each input pair's n-well on its common source through a
       port of the cell.
     - tests/test_wells.py; kind-analog LVS.
     - closed: LVS matches for all seven analog cells in the fresh-clone CI run at 72ed345;
       the test compares every junction with the drawing within 1%.
   * - R24
     - Benches said to start asleep took their operating point awake.
     - moderate
     - The logic drives AWAKE and RESET_N, low in reset, so the operating point is a settled
       sleep; the wake bench prints VBN and the gated line before WAKE.
     - wake bench at every corner.
     - closed: VBN 1.54 / 1.32 / 1.69 V and the gated line at -0.23 V before WAKE at tt /
       ss_cold / ff_hot; wake error 0 LSB at all three corners.
   * - R25
     - With the stack gates at VREF in sleep the open-gate current fell from 848 to 227 pA,
       so the ratio was 4.8 at ff_hot.
     - serious
     - VSTK at VDDA while awake and a threshold under VDDA in sleep, which keeps the gated
       drains at 1.4 to 1.6 V.
     - leak bench at ff_hot.
     - closed: see R19.
   * - R26
     - The switches of the bias PMOS diodes on AWAKE sat in ungated paths from VDDA to VSS,
       6.3 pA each at ff_hot.
     - serious
     - Both are gated devices again, under stack devices on VSTK.
     - leak bench at ff_hot.
     - closed: see R19.
   * - R27
     - The rewritten leakage bench started its gated core awake and still charging, so it
       read 0.57.
     - serious
     - Operating point in a settled sleep (R24); the bench prints the gated current of each
       averaged period.
     - leak bench at ff_hot.
     - closed: see R19.
   * - R28
     - The stress window (gate below 95% of VDDA) caught a device turning on (1.877 V).
     - moderate
     - Stress counted where the gate line is below VSS or a terminal above VDDA; the rest
       printed apart.
     - sleep bench.
     - closed: see R21.
   * - R29
     - A pump drive left in its wrong state with its phase high stayed stuck (8.6 uA at
       ss_cold).
     - moderate
     - The line's pull-up at W=2, which wins in DC; the pump bench starts a second drive in
       that state.
     - pump bench at every corner.
     - closed: the line recovers within 0.11 us at tt, ss_cold and ff_hot. On the drawn
       pump at 72ed345 it recovers within 0.17 us, held by the row pump_latch_recovery of
       the negative-rail configuration.

Review of the finished specification
------------------------------------

Runs at revision 68db856, where the macro configuration passed, found R30 to R36. Figures
below are from ``bash .ci/run`` in a fresh clone at revision cd73367 (run A), with ramp,
sample_hold and comparator simulated from their extraction and every other block from its
schematic, unless the row names another run. The 30 comparator samples
and the crossed corners are from ``make mismatch`` at 174fa77 and ``make crossed`` at
174fa77 unless a row names a later run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R30
     - VSTK rose to 2.024 V at every wake at ff_hot, about 16 ns after SLEEP fell, because
       its pull-up was already on when WAKE_NEG rose and kicked it through the 0.1 pF MIM.
       Stack devices with their sources near 0 V saw up to 2.021 V for about 25 ns. The
       sleep bench scanned only the gated devices against WAKE_NEG and did not see it.
     - serious
     - The pull-up waits for WAKE_NEG through a thick-oxide inverter, the capacitor from
       VSTK to VSS grew to 0.72 pF so that the entry kick is about 0.19 V, and 50 fF holds
       the start-up node. The stress scan covers gate to drain and gate to source of every
       1.8 V device of the analog blocks through two sleep entries and three wakes. The
       wider scan found more: WAKE_NEG now rises in 113 ns, 0.17 pF from VBP to WAKE_NEG
       lifts VBP at wake, a pull-up holds ramp_ref's nx at VDDA in sleep, and capacitors
       hold three bias nodes.
     - sleep bench at every corner.
     - closed: the stress row reads 1.818 / 1.637 / 1.973 V at tt / ss_cold / ff_hot in
       run A, with every 1.8 V analog device scanned. VSTK peaks at 1.980 to 1.988 V at the
       three wakes at ff_hot, inside the scan's 10 mV window. The last cause was
       the comparator's vcd, lifted 15 mV over VDDA at sleep entry by the o2 and x tracks
       beside it in the drawn cell. Its track now runs beside VDDA (Design failures,
       section Wake, stress and release). At the crossed corner ff_passives_high VSTK
       still rises 10.6 mV over VDDA at the second and third wakes (1.991 V on xs2k,
       Crossed corners, section What failed), which is not repaired yet.
   * - R31
     - The pump's kick inverters were driven outside the rails by the hold node through the
       9 fF kick capacitor (ph1b from -0.060 to 2.117 V in the pump bench at ff_hot), which
       put 2.158 V across the minimum 1.8 V inverters.
     - moderate
     - The kick inverters and the level shifter's input inverter are thick-oxide devices.
       A wider 1.8 V inverter and a capacitor on the node were tried first (doc/failures).
     - pump and sleep benches.
     - closed: the kick inverters are thick oxide and out of the 1.8 V scan. In
       ``signoff sim signoff/kahla.toml pump --corner ff_hot`` at 749b9f4 their node swings
       from -0.136 to 2.107 V, and in run A the thick devices see at most 2.04 V.
   * - R32
     - A START edge inside the setup and hold window could split the 14 flops that
       ``start && ready_q`` fed, leaving busy, READY and SAMPLE in a state that only WAKE or
       RST_N left.
     - serious
     - START passes a two-flop synchronizer, and the idle branch sets SAMPLE, RESET and
       READY on every cycle, so every state returns to READY.
     - rtl bench: START at 16 clock phases, RST_N released at six phases, START just before
       READY, and the split state forced; the same bench on the routed netlist.
     - closed: rtl failures 0 and reset unknowns 0 on the RTL and on the routed netlist in
       run A. The forced split state returns to READY on the next edge. The planted fault
       logic_ready_late is still caught (88 failures).
   * - R33
     - The sleep figure counted VDDA and VREF only, and left out the analog blocks' VDDD
       current (pump kick inverters, level shifter input, comparator output).
     - moderate
     - The analog blocks take VDDD through a 0 V meter in the macro netlist, and the sleep
       figure adds its current. The logic and its kit buffers are printed apart.
     - sleep bench at every corner.
     - closed: 2.09 / 2.07 / 2.75 nA at tt / ss_cold / ff_hot in run A, of which
       0.11 / 0.09 / 0.41 nA is the analog blocks' VDDD. The logic's kit buffers draw
       0.29 / 0.42 / 0.79 nA apart.
   * - R34
     - The comparator fell again at the ramp reset only by its falling threshold at 0 V,
       7.26 mV on average with a sigma of 1.89 mV over 30 samples, about 2.5 sigma from the
       2 mV needed.
     - serious
     - A clamp on the first stage's output, gated by RESET, turns the second stage and the
       hysteresis off while the ramp is reset, so COMP falls at every reset whatever the
       thresholds. New rows comparator_reset_release and comparator_reset_release_mismatch.
     - comparator bench at every corner and 4 samples; 30 samples and the crossed corners
       outside CI.
     - closed: COMP falls 15.1 / 16.6 / 13.0 ns after RESET at tt / ss_cold / ff_hot and
       14.2 to 17.4 ns over the four samples in run A. Over 30 samples at tt it falls within
       18.3 ns at 174fa77 and 18.6 ns at 72ed345, and within 22.0 ns at the crossed corners
       (21.8 ns at 2a93942). The falling threshold at 0 V is
       still judged (6.65 / 6.09 / 7.78 mV, samples 4.31 to 7.47 mV).
   * - R35
     - The p-well junctions at VNEG sat on an ideal follower of VNEG in the sleep and pump
       benches.
     - moderate
     - The junctions sit on the pumped node in the macro netlist, through the kit's model
       card without its series resistance, and the followers are gone.
     - sleep, pump and leak benches.
     - closed: VNEG -0.237 / -0.239 / -0.234 V with the junctions on the pumped node in
       run A; the leakage ratio at ff_hot is 29.2. With every cell extracted at 72ed345,
       -0.235 / -0.237 / -0.230 V and 29.2.
   * - R36
     - The pending row of the drawn core called a documented behaviour of signoff a tool
       fault.
     - moderate
     - The row's reason names bias, ramp_ref and core_wells as the cells with no layout.
     - signoff/pending.
     - closed: reworded. The row left signoff/pending at 72ed345, where bias and ramp_ref
       are drawn and core_conversion_dc reads 0.27 / 0.22 / 0.47 LSB on the extraction.

Gated devices while converting
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 25 22 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R38
     - Gated gates at VDDA saw 1.987 V at ff_hot at ramp releases, wake and sleep entry
       (a795602).
     - moderate
     - A bleeder holds WAKE_NEG 57 mV under VDDA.
     - gated_stress_converting, ff_hot.
     - closed: 1.931 V, fresh-clone run at c62d78d.
   * - R39
     - The stress row claimed every 1.8 V device, including conversions; the VIN note
       allowed 30 kOhm at every corner.
     - moderate
     - Both narrowed: sleep and wake only; 30 kOhm at typical.
     - documents only.
     - closed.
