# KAHLA

KAHLA is an 8-bit single-slope ADC hard macro on SKY130 for a wearable sensor hub. It
converts 0 to 0.5 V at 8 kS/s from a 2.56 MHz clock and sleeps between bursts with the
gates of its large NMOS devices at VNEG, about -0.24 V, which a series-parallel -1/2 charge
pump makes from the 0.5 V reference. There is no header switch in the supply.

A sample-and-hold captures VIN, a cascoded PMOS mirror charges 10 pF with about 65 nA set
by VREF/R_REF, and a continuous-time comparator stops a counter that runs on both clock
edges. The host corrects the raw code with two calibration conversions. Every analog cell
is drawn by a klayout.db script (layout/core.py draws them all) and simulated from its
extraction in every bench.

| cell | size (um) | contents |
|---|---|---|
| bias | 93.7 x 71.5 | beta multiplier on res_high_po, start-up, sleep levels, VSTK, decoupling |
| ramp_ref | 137.2 x 79.1 | VREF/R_REF loop, matched resistor array, 6.5 pF compensation |
| ramp | 110.2 x 102.3 | common-centroid PMOS mirror, cascodes, 10 pF ramp capacitor, reset |
| sample_hold | 94.1 x 88.0 | sampling switch and hold capacitor |
| comparator | 101.9 x 109.0 | two-stage comparator, common-centroid input pair |
| pump | 104.0 x 176.3 | two 5 pF flying capacitors, 20 pF reservoir, thick-oxide switches and drive |
| level_shifter | 30.1 x 12.5 | thick-oxide WAKE_NEG latch, driver and bleeder |

```
 VIN ──► sample_hold ──HOLD──►┐
                              comparator ──COMP──► kahla_ctrl (SV) ──► CODE[9:0] DONE OVR READY
 VREF ─► ramp_ref ──VG──► ramp ──RAMP──►┘             │ SAMPLE RESET_N AWAKE PH1 PH2
          (V/R loop)      (10 pF, reset)               ▼ (kit buffers on VDDD)
 bias (beta multiplier, start-up, VSTK) ──VBP VBN VCAS VSTK──► ramp_ref, ramp, comparator
 VREF ─► pump (-1/2, own gate drive) ──VNEG──► level_shifter ──WAKE_NEG──► gated devices
```

In sleep every path from VDDA to VSS passes through a gated nfet_01v8 whose gate is at
VNEG, under a stack device whose gate (VSTK) sits a threshold below VDDA. The deep n-well
islands of the gated devices are tied to VSS. doc/architecture.rst lists the changes to the
plan since the first cut.

## Results

Each figure names whether it comes from the model, the schematic or the extraction.
"Extracted" means that every analog cell (bias, ramp_ref, ramp, sample_hold, comparator,
pump, level_shifter) is simulated from its extraction (capacitance only), with its well
junctions beside it and estimated wire loads only on the nets between cells. "Model"
figures come from the model bench, whose parameters are fitted to block runs at the same
corner. Every figure below is from `bash .ci/run` in a fresh clone at revision c62d78d with
an empty HOME. It exited 0 after 19.4 minutes and 110.9 CPU-minutes (doc/cpu.rst), and ended
SIGNOFF PASS kahla, SIGNOFF PASS kahla_core and SIGNOFF PASS kahla_sleep, with
signoff/pending empty.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| conversion error, three DC inputs | ±2 LSB | 0.64 | 0.47 | 0.39 | extracted | met |
| conversion error, 4 mismatch samples at tt | ±2 LSB | 0.38 to 0.67 | | | extracted | met |
| raw codes over 0 to 0.5 V | ≥ 256 | 403 | 487 | 327 | extracted | met |
| burst from sleep, eight-step staircase | ±2 LSB | 0.77 | | | extracted | met |
| analog active power | ≤ 150 uW | 35.4 | | | extracted | met |
| sleep current, VDDA, VREF and the analog blocks' VDDD | ≤ 10 nA | 2.66 | 2.49 | 3.02 | extracted | met |
| sleep current at typical (stretch) | ≤ 1 nA | 2.66 | | | extracted | not met, three attempts in doc/failures.rst |
| gated-core leakage ratio, gated line on the pumped VNEG | ≥ 20 | | | 29.2 | extracted | met |
| gate-oxide stress of 1.8 V analog devices outside the rails, through sleep entry, sleep and wake with no conversion | ≤ 1.98 V | 1.818 | 1.637 | 1.975 | extracted | met |
| gated devices, gate to drain and source with no margin, through a wake, two conversions and a sleep entry (own row) | ≤ 1.98 V | | | 1.931 | extracted | met |
| conversion 20.0 us after wake from a settled sleep | ±2 LSB | 0 | 0 | 0 | extracted | met |
| mid-scale shift under 50 mV 1 MHz supply square | ≤ 1 LSB | 0 | 0 | 0 | extracted | met |
| bias start-up | ≤ 10 us | 5.38 | 6.13 | 4.61 | extracted | met |
| VREF/R_REF loop phase margin | ≥ 45 deg | 67.7 | 68.6 | 67.6 | extracted | met |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | RTL | met |
| comparator falling threshold at VIN = 0 V (own row) | ≥ 2 mV | 6.61 | 6.06 | 7.71 | extracted | met |
| the same, 4 mismatch samples at tt (own row) | ≥ 2 mV | 6.43 to 7.69 | | | extracted | met |
| COMP falls after RESET with the ramp above the threshold (own row) | ≤ 100 ns | 15.7 | 16.4 | 13.5 | extracted | met |
| the same, 4 mismatch samples at tt (own row) | ≤ 100 ns | 13.1 to 16.5 | | | extracted | met |
| drawn core converting alone (own row core_conversion_extracted) | ±2 LSB | 0.27 | 0.22 | 0.44 | extracted | met |
| core_conversion_dc of the drawn-core configuration | ±2 LSB | 0.27 | 0.22 | 0.47 | extracted, as signoff judges it | met |
| VNEG that the drawn pump holds in sleep (negative-rail configuration) | ≤ -0.225 V | -0.234 | -0.237 | -0.229 | extracted | met |
| pump drive started in its wrong state recovers (own row) | ≤ 1 us | 0.007 | 0.174 | 0.003 | extracted | met |
| DRC (KLayout and Magic) and LVS of the seven analog cells | 0 errors, match | 0, match | | | layout | met |
| INL over 0 to 0.5 V after two-point correction, in raw LSB | ±1 LSB | 0.86 | 0.70 | 0.89 | model | met |
| INL (stretch) | ±0.5 LSB | 0.86 | 0.70 | 0.89 | model | not met |
| DNL, in raw LSB | ±0.5 LSB | 0.008 | 0.008 | 0.010 | model | met |
| model against transistor codes at 10, 250 and 490 mV | ≤ 1 LSB | 0.64 | 0 | 0 | model, extracted | met |
| model trip time against the transistors' (own row) | ≤ 0.5 raw codes | 0.12 | 0.04 | 0.16 | model, extracted | met |
| transistor trips on the clock edges against the logic's codes (own row) | 0 misses | 0 | 0 | 0 | extracted | met |
| logic flow: routed violations, worst setup and hold slack over ss and ff cells with a 5% derate | 0, ≥ 0 ns, ≥ 0 ns | 0, 116.78, 0.089 | | | routed logic | met |
| logic bench failures, reset unknowns on the synthesized netlist (own rows) | 0, 0 | 0, 0 | | | gate-level | met |

In sleep VNEG settles at -0.235, -0.237 and -0.230 V (tt, ss_cold, ff_hot) in the macro,
within 25 mV of -VREF/2. The p-well junctions at VNEG sit on the pumped node. signoff labels
every figure of the macro configuration "on the schematic", because that configuration is of
kind models, although every analog cell is simulated from its extraction in every macro
bench (each run's cells.spice says so). The drawn-core and negative-rail configurations
label theirs "layout".

The stress row scans gate to drain and gate to source of every 1.8 V device of the analog
blocks, wherever a node of the device is more than 10 mV outside the rails or its gate is on
the gated line below VSS. It comes from the sleep bench, which runs sleep entry, sleep and
wake with START low and converts nothing. During a conversion at ff_hot the comparator's
output inverter (xop, xon) and the ramp's reset stack device (xrs3) exceed 1.98 V for a few
ns at each trip and each ramp release. Neither is a gated device, which the specification
bounds; the gated devices have their own row, which covers conversions. At ff_hot the stress
row reads 1.975 V, set by the comparator's hysteresis source xhys as VBP starts to rise at
wake. The repairs that brought the figure down from 2.15 V are in doc/failures.rst. At the
crossed corner ff_passives_high, outside CI, it reads 1.991 V on the comparator's stack
device xs2k, because VSTK overshoots VDDA at wake (doc/crossed_corners.rst). That is not
repaired yet.

With every cell extracted the sleep current at tt rose from 2.09 nA (fresh-clone run at
cd73367, ramp, sample_hold and comparator extracted) to 2.66 nA (run above), almost all of it
in the drawn pump, whose kicked nodes carry about 5 fF of wiring each. The pump's VNEG at
ff_hot is -0.229 V in the run above (extracted), 3.8 mV inside its limit.

## Commands

| command | what it does |
|---|---|
| `make` | builds the logic image for the co-simulation and checks that Yosys synthesises it |
| `make flow` | runs the control logic through the kit's OpenROAD flow into build/flow |
| `make flow-bench` | the flow bench of signoff: the flow, its figures and the logic benches on its netlist |
| `make layout` | draws the seven analog cells into build/gds |
| `make layout-png` | redraws the committed picture of the drawn cells, doc/layout.png |
| `make figures` | redraws the datasheet figures in doc/figures from the last `make test` |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/ |
| `make sim BENCH=convert CORNER=ff_hot` | one bench at one corner while designing |
| `make mismatch` | the comparator over 30 and the conversion over 10 mismatch samples at tt |
| `make crossed` | each block's shortest bench and the sleep bench at the crossed corners of sweeps/ |

CI runs `bash .ci/run`, which installs what it needs and runs `make test`.

## Tools

- ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 (libvvp), for the whole macro with
  its logic.
- Yosys with read_slang, to check that the logic synthesises.
- OpenROAD and OpenROAD-flow-scripts (`$FLOW_HOME`), which place and route the logic.
- Python 3 with pytest, NumPy and the klayout module, which draws the core, and matplotlib,
  which draws the datasheet figures.
- Magic, Netgen and KLayout, which signoff runs for DRC, LVS and extraction.
- The SKY130A PDK under `$PDK_ROOT`.
- `signoff`, the sign-off command of the project. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.

## Repository

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit for each block; kahla.sp, the macro with its logic in co-simulation; the well junctions of the drawn cells beside them (core_wells.sp for ramp and comparator, CELL_wells.sp for the others); models/, the wrappers of the kit's well diodes |
| layout/ | core.py, devices.py (devices, taps, wells, capacitors and resistors), channels.py and columns.py (the tracks that the cells share) and one klayout.db script for each analog cell |
| rtl/ | kahla_ctrl.sv, the control logic |
| benches/ | ngspice decks, one for each bench; include/ holds the macro's bench fixture, post/ the code correction |
| model/ | kahla_model.py, the behavioural model; bench.py, the model bench; decks/, its block decks |
| flow/ | the flow's configuration, SDC, per-corner report and run script for the control logic |
| scripts/ | the logic bench and flow bench commands |
| tests/ | unit tests with their inputs (cases/), the logic testbenches (rtl/) and planted faults (faults/) |
| signoff/ | the macro, drawn-core and negative-rail configurations, the locked limits and the pending list |
| sweeps/ | configurations of the crossed corners, run outside CI |
| doc/ | datasheet, model, logic flow, architecture changes, design review, design failures, crossed corners, mismatch, CPU cost and the layout picture; figures/, the datasheet's plot script and its pictures |
