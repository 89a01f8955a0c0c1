Architecture changes
====================

The plan of record is the KAHLA architecture note. This page holds the changes made to it
since the first cut, each with its reason. Every change was given, with the specification,
to a reader who had no part in it and whose task was to break it, before it was built.

Sleep levels of the gated branches
----------------------------------

In the first cut every gated nfet_01v8 sat under a stack device whose gate was at VDDA in
sleep. The gated drain then floated up to VDDA - Vt, 1.65 to 1.77 V at ff_hot, and the
diode-connection switches had lines near VDDA on both sides. With VNEG at -0.25 V this put
1.90 to 2.02 V across 1.8 V devices (the specification allows 1.98 V).

* The stack devices take their gate from a new line, VSTK, instead of VDDA. The bias block
  makes VSTK from SLEEP: a pfet_01v8 to VDDA while awake, an nfet_01v8 to VREF in sleep.
  Awake, nothing changes. In sleep the gated drain stays below VREF (0.5 V), so the gated
  device sees well under 1 V from gate to drain, while the stack device, with 0.5 V on its
  gate, still passes the open-gate leakage at ff_hot, so the gated device alone blocks
  each branch. VSTK draws only the off-state leakage of its pull-up from VREF.
* The switches that open diode connections in sleep block no path to VSS: every line they
  join reaches only gates and its own pull-up. They are single nfet_01v8 devices gated by
  AWAKE, the logic-level complement of SLEEP from the kit inverter on VDDD, and their stack
  devices are removed. Their gates go to 0 V in sleep, so they are ordinary devices with at
  most VDDA across them.
* The ramp reset switch keeps RESET on its gate. RESET stays at VDDD in sleep, so a stack
  device on VSTK is added between the reset switch and the gated pair.

The ports change accordingly: bias gains VREF, AWAKE and VSTK; ramp_ref and comparator gain
AWAKE and VSTK; ramp gains VSTK.

Well junctions
--------------

Magic's extraction makes no well junctions, so the p-well to deep n-well and deep n-well to
substrate junctions of the drawn cells (ramp, comparator) move from the cells to
spice/core_wells.sp, beside them in the core, with the areas of the drawn wells. The n-well
to substrate junctions of every PMOS well are added as the kit's ps2nw diode, in
core_wells for the drawn cells and in each block's own file elsewhere.

Macro hierarchy
---------------

The macro is split into kahla_control (logic, kit buffers, level shifters, pump) and
kahla_core (bias, ramp_ref, ramp, sample_hold, comparator and the core's well junctions).
Nothing changes electrically. The split lets the leakage bench power the core from its own
supply while its gated line comes from the macro's own level shifter on the pumped VNEG.

Pump gate drive
---------------

The two phase level shifters are replaced by a gate drive inside the pump, one for each
phase line (PH1_NEG, PH2_NEG). Each is a pair of cross-coupled nfet_g5v0d10v5 pull-downs to
VNEG in the pump's p-well, with a thick-oxide PMOS pull-up to VDDA on each side gated from
VDDD, as in the static shifter. The phase line is one node of the pair and has no output
inverter. A MIM capacitor couples the logic-level phase onto the line, and a smaller one
couples its complement onto the other node.

On each edge the coupled step, about 85% of VDDD, carries both nodes past the pair's trip
point before the pull-downs can fight the pull-ups. The pair then only tops the line up
to VDDA or down to VNEG. The static path still sets the state from the logic level, so the
drive has a defined state at power-up and holds it between edges. The step is smaller
than VDDA - VNEG at every corner, so neither node leaves the rails.

We made this change because each static shifter took about 110 fC from VDDA per refresh
and passed it to VNEG. About a third was the line's full swing, VDDA - VNEG, and the rest
was crowbar through the slow flip of the current-limited latch. VNEG then sat 27 to
32 mV above -VREF/2, where 25 mV is allowed. With the coupled step only the remainder of
the swing, about 0.5 V, passes from VDDA to VNEG, which should bring each line to 10 to
20 fC per refresh. The coupled part is drawn from VDDD by the phase buffers, which are the
logic's, and returns to VSS, so it adds about 25 fC per line per refresh to the logic
current and none to VNEG.

WAKE_NEG keeps the static level shifter. It switches only at sleep entry and wake, and its
line carries about 1 pF of gates, which would need a coupling capacitor well above 1 pF.
