Architecture changes
====================

The plan of record is the KAHLA architecture note. This page holds the changes made to it
since the first cut, each with its reason. Its figures come from ``signoff sim`` runs at
ff_hot made while each change was built, with the blocks as schematics and the drawn cells
extracted once they were drawn; the design review gives the figures of the finished runs. Every change was given, with the specification,
to a reader who had no part in it and whose task was to break it, before it was built.

Sleep levels of the gated branches
----------------------------------

In the first cut every gated nfet_01v8 sat under a stack device whose gate was at VDDA in
sleep. The gated drain then floated up to VDDA - Vt, 1.65 to 1.71 V at ff_hot, and the
diode-connection switches had lines near VDDA on both sides. With VNEG at -0.25 V this put
1.90 to 2.02 V across 1.8 V devices (the specification allows 1.98 V).

* The stack devices take their gate from a new line, VSTK, instead of VDDA. The bias block
  holds VSTK at VDDA through a pfet_01v8 while awake. In sleep a diode-connected nfet_01v8
  from VDDA holds it a threshold under VDDA from below, so the gated drains float up to
  about VDDA - 2 Vt (1.38 to 1.62 V at ff_hot) instead of VDDA - Vt. Nothing could pull
  VSTK down from VDDA at sleep entry, so a 0.1 pF MIM capacitor from the gated line kicks
  it down by about 0.19 V when the line falls by VDDA - VNEG, against 0.72 pF to VSS. The
  line's rise at wake gives that charge back. With the pull-up already on, that kick took
  VSTK 44 mV over VDDA at ff_hot, so the pull-up now waits for WAKE_NEG through a
  thick-oxide inverter. VSTK draws no static current. A VSTK held by the
  diode alone sagged at wake by the stack devices' gate charge and starved the ramp_ref
  pass device at ff_hot, which is why it is switched to VDDA while awake.
* The gated drain must not be held much lower than that. The open-gate leakage that the
  leakage ratio compares against falls with the gated device's drain voltage (drain-induced
  barrier lowering at L = 0.15 um): a stack gate at VREF held the drains near 0.4 V and cut
  the open-gate current from 850 pA to 227 pA at ff_hot, which left a ratio of 4.8.
* The ramp_ref pass device under the driver (xos1) also takes VSTK. It was made an
  nfet_01v8_lvt while VSTK still sat a threshold under VDDA when awake, so that VG could
  reach its operating point. With VSTK at VDDA when awake that reason is gone, and the low
  threshold now raises its source in sleep: it is the worst gate-to-drain node (1.85 V at
  ff_hot). An nfet_01v8 there has not been tried.
* Switches that open diode connections on lines pulled up in sleep (VBN, the comparator's
  sink and cascode lines, the ramp_ref load line) block no path to VSS, because every line
  they join reaches only gates and its own pull-up. They are single nfet_01v8 devices gated
  by AWAKE, the logic-level complement of SLEEP from a kit buffer on VDDD, and their stack
  devices are removed. Their gates go to 0 V in sleep, so they are ordinary devices with at
  most VDDA across them. The switches of the bias PMOS diodes join VDDA-side nodes to VBP
  and VCAS, which are pulled to VSS in sleep, so they stay gated devices under stack
  devices on VSTK.
* The ramp reset switch keeps RESET on its gate. RESET stays at VDDD in sleep, so a stack
  device on VSTK is added between the reset switch and the gated pair.

The ports change accordingly: bias gains AWAKE and VSTK; ramp_ref and comparator gain AWAKE
and VSTK; ramp gains VSTK. The comparator also brings out cs, for its pair's n-well junction
(see well junctions below).

Deep n-well on VSS
------------------

The specification puts every NMOS with a terminal at VNEG in deep n-well, and a gated device
has its gate there. The deep n-well islands and their n-well rings are tied to VSS instead
of VDDA. The gated devices' p-well is at VSS, so the p-well and the substrate are both at
the island's potential, its junctions are unbiased and leak nothing. Tied to VDDA they
leaked about 17 pA at ff_hot, a third of the gated core's sleep current. The VNEG p-wells of
the pump and level shifters stay reverse biased by |VNEG| against an island on VSS.

Logic outputs low in reset
--------------------------

The control logic's outputs to the analog are all low in reset: it drives AWAKE and the
active-low RESET_N instead of SLEEP and RESET, and kit inverters on VDDD restore SLEEP and
RESET. Outputs that are low before the logic runs, at power-up or in the simulator's
operating point, then leave the macro asleep with its ramp held in reset.

Well junctions
--------------

Magic's extraction makes no well junctions, so every drawn cell holds none. Its p-well to
deep n-well, deep n-well to substrate and n-well to substrate junctions sit in a subcircuit
beside it, with the areas and perimeters of the drawn wells, which each layout script
reports and a unit test compares with the subcircuit. The ramp and the comparator share
spice/core_wells.sp, and bias, ramp_ref, the pump and the level shifter each have their own
file (for example spice/pump_wells.sp). The p-wells at VNEG use the kit's junction without
its series resistance, which loses charge on a pumped node in the transient.

The comparator's input pair has its n-well on its common source, cs, and so has ramp_ref's.
That node is a port of each cell for this reason alone, so that the pair's well junction
(652.6 um2 of n-well in the comparator, from the drawing) and its capacitance sit beside the
cell.

The drawn-core configuration loads these subcircuits through ``[spice] include``, because a
listed cell without a layout would hold every row to the schematic. The negative rail has a
configuration of its own, signoff/kahla_sleep.toml, whose pump bench loads the WAKE_NEG line
with the drawn core asleep, so that it lists the core's cells as well.

Drawn cells
-----------

Every analog cell is drawn by its own script in layout/, on the helpers of
layout/devices.py, with the matching that the block needs:

* bias: the 1:4 NMOS mirror of the beta multiplier is one row, dummy, two units, xmn1, two
  units, dummy, so the unit sits at the centroid of the four. The PMOS pair xmp1 and xmp2 is
  drawn as two W = 2 fingers about a shared VDDA source between W = 2 dummies, which is
  symmetric but not common-centroid. A quad of W = 1 units would have been, but W = 1 falls
  in another bin of the pfet_01v8 model than the W = 2 loads that VBP drives, and the copied
  current fell by a third. xrb is two 35.5 um segments of res_high_po.
* ramp_ref: the lvt input pair is two units a side in the order A B B A between dummies, in
  its own n-well on CS. R_REF and the 0.36 Mohm resistor from VG to VSS are eleven 120 um
  segments of one array, with the VG segments at positions 2, 5 and 8 and a dummy at each
  end. The compensation capacitor sits under the array.
* pump and level shifter: every switch and pull-down with a terminal at VNEG is a
  thick-oxide nfet_g5v0d10v5 in a p-well at VNEG, inside a deep n-well whose n-well ring is
  tied to VSS. Each kick capacitor sits over its hold node's pull-up, so that the hold node,
  whose charge is most of the sleep current, stays one short column.
* The gated devices of bias and ramp_ref sit in deep n-well islands tied to VSS, as in the
  ramp and comparator.

The estimated wire loads inside each drawn cell were removed, because the extraction gives
them. The loads on the nets between cells stay in spice/kahla.sp until the macro is
assembled.

Macro hierarchy
---------------

The macro is split into kahla_control (logic, kit buffers, level shifters, pump) and
kahla_core (bias, ramp_ref, ramp, sample_hold, comparator and the core's well junctions).
Nothing changes electrically. The split lets the leakage bench power the core from its own
supply while its gated line comes from the macro's own level shifter on the pumped VNEG.

Pump gate drive
---------------

The two phase level shifters are replaced by a gate drive inside the pump, one for each
phase line (PH1_NEG, PH2_NEG). Each is a latch of two nfet_g5v0d10v5 pull-downs to VNEG,
in the pump's p-well, and two thick-oxide PMOS pull-ups to VDDA, gated from VDDD by the
phase and its complement as in the static shifter. The phase line is one node of the latch
and has no output inverter. The other node (the hold node) carries only the gate of the
line's pull-down and two drains.

A MIM capacitor of about 9 fF couples the complement of the phase onto the hold node, so
that each edge moves the hold node by about 80% of VDDD before the latch can resist:

* When the phase rises, the hold node is pushed towards VNEG, which turns off the line's
  pull-down before the line's PMOS turns on. The line then rises with no crowbar.
* When the phase falls, the hold node is pushed up, which turns on the line's pull-down at
  once. The hold node's own pull-down has L=2, so that it cannot pull the kicked node back
  before the line has fallen.

The static path sets the state from the logic level, so the drive has a defined state at
power-up and holds it between edges. The line's PMOS is W = 2 um, so that it wins over the
line's pull-down in DC even if a kick is missed with the phase high. The kick never takes
the hold node outside VNEG to VDDA.

We made this change because each static shifter took about 110 fC from VDDA per refresh
and passed it to VNEG. Most of it was crowbar through the slow flip of the current-limited
latch and the swing of its two internal nodes and output inverter. The line's own swing,
VDDA - VNEG on about 11 fF, cannot be avoided by any drive that takes the line from VDDA
and returns it to VNEG. A coupling capacitor on the line itself does not reduce it,
because the line swings further than the logic and the capacitor's charge must change by
the difference. The new drive takes about 33 fC per line per refresh from VDDA, 23 fC for
the line and 10 fC for the hold node and its capacitor.

The complement of each phase comes from an inverter on VDDD. The hold node finishes its
swing after the kick and couples back through the 9 fF onto that inverter's output, which
left the rails by up to 0.14 V on every edge, so the two kick inverters are thick-oxide
devices. The level shifter's input inverter is thick oxide for the same reason.

WAKE_NEG keeps the static level shifter. It switches only at sleep entry and wake, and its
line carries about 1 pF of gates.

Wake and sleep entry edges
--------------------------

Through sleep entry, sleep and wake, every 1.8 V device of the analog blocks is to stay
within 1.98 V from gate to drain and from gate to source whenever one of its nodes leaves
the rails. Conversions are the exception: there the comparator's output inverter (xop, xon)
and the ramp's reset stack device (xrs3), neither of them gated, exceed 1.98 V for a few ns
at each trip and each ramp release at ff_hot. At wake the footers once turned on within 3
ns, and long devices pushed their charge onto light nodes, which took nodes of the
comparator up to 37 mV over VDDA and VBP 25 mV under VSS. Four changes address this:

* WAKE_NEG rises in about 113 ns (10 to 90%), through an output pull-up at L = 2 in the
  level shifter, so that the footers turn on gradually. A thick-oxide device in the bias
  block holds the line up once it is up.
* About 0.17 pF from VBP to WAKE_NEG lifts VBP while the PMOS drains fall at wake.
* A pull-up holds ramp_ref's output node nx at VDDA in sleep, with the zero resistor on the
  first stage's side. Before, the compensation capacitor carried the first stage's rise at
  sleep entry onto nx and took it to 2.16 V at ff_hot.
* Capacitors hold the bias nodes that were left isolated at sleep entry (nst, nstp,
  wake_negb) and the cascode node ndc at wake.

The gated devices must stay within 1.98 V with no margin, awake as well as asleep. A gated
gate held at VDDA meets that limit exactly, and every edge puts it over: the reset switch's
charge takes the ramp's nrs about 7.5 mV under VSS at each ramp release, and WAKE_NEG is
coupled 4.6 mV over VDDA at wake and 6.1 mV at sleep entry (as the level shifter's xb rises
and SLEEP lifts VSTK through nstp), all at ff_hot in the gated_stress bench at a795602,
before the fix below, every cell extracted. No holder brings these to zero, so a diode-connected
thick-oxide NMOS in the level shifter's VNEG p-well draws current from the line's pull-ups
while it is high and holds it 34 / 46 / 57 mV under VDDA at ss_cold / tt / ff_hot
(wake_neg_under_vdda_mv of ``signoff sim signoff/kahla.toml gated_stress`` at each corner
at 2fbb02a, every cell extracted). The analog active power at
tt rose by 3.0 uW, about 1.7 uA, between the fresh-clone runs at 72ed345 and 88cc11e. In
sleep its gate and source are both at VNEG and it is off. The row
gated_stress_converting holds this at ff_hot over a wake, two conversions and a sleep entry.

Sleep entry raises the comparator's o2 by about 1.8 V in 40 ns, while the cascode bias
node vcd is already at VDDA through the weak xvcp. In the drawn cell vcd's track ran between
the o2 and x tracks and rose 15 mV over VDDA, so it now runs on the channel's top track
beside VDDA, which leaves about 4.5 mV at ff_hot.

Supply of the analog blocks
---------------------------

The pump's kick inverters, the level shifter's input inverter and the comparator's output
stage run from VDDD. In the macro netlist they take VDDD through a 0 V meter of their own,
so that the sleep figure counts them with the analog blocks and the control logic's kit
buffers are read apart.

Control logic
-------------

START passes a two-flop synchronizer, as WAKE does, and the idle state sets SAMPLE, RESET
and READY on every cycle. An unregistered START had reached about 14 flops, and an edge
inside their setup window could leave the logic with no conversion running and READY low.
The comparator takes RESET, which holds its output stage off while the ramp is reset, so
COMP falls at every reset whatever the comparator's thresholds.
