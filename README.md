# KAHLA

KAHLA is an 8-bit single-slope ADC hard macro on SKY130 for a wearable sensor hub. It
converts 0 to 0.5 V at 8 kS/s from a 2.56 MHz clock and sleeps between bursts with the
gates of its large NMOS devices at VNEG, about -0.24 V, which a series-parallel -1/2 charge
pump makes from the 0.5 V reference. There is no header switch in the supply.

A sample-and-hold captures VIN, a cascoded PMOS mirror charges 10 pF with about 65 nA set
by VREF/R_REF, and a continuous-time comparator stops a counter that runs on both clock
edges. The host corrects the raw code with two calibration conversions. The core (ramp,
sample_hold, comparator) is drawn by layout/core.py and simulated from its extraction.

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

Each figure names whether it comes from the schematic or the extraction. "Extracted" means
that ramp, sample_hold and comparator are simulated from their extraction (capacitance
only) and the other blocks from their schematics, with junction areas and estimated wire
loads. "Model" figures come from the model bench, whose parameters are fitted to block runs
at the same corner. Every figure below is from `bash .ci/run` in a fresh clone at revision
cd73367 with an empty HOME. It exited 0 after 8.9 minutes and 51.8 CPU-minutes
(doc/cpu.rst), and ended SIGNOFF PASS kahla and SIGNOFF OPEN kahla_core, whose one open row
is listed in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | netlist | status |
|---|---|---|---|---|---|---|
| conversion error, three DC inputs | ±2 LSB | 0.64 | 0.47 | 0.39 | extracted core | met |
| conversion error, 4 mismatch samples at tt | ±2 LSB | 0.42 to 0.73 | | | extracted core | met |
| raw codes over 0 to 0.5 V | ≥ 256 | 403 | 487 | 327 | extracted core | met |
| burst from sleep, eight-step staircase | ±2 LSB | 0.77 | | | extracted core | met |
| analog active power | ≤ 150 uW | 32.9 | | | extracted core | met |
| sleep current, VDDA, VREF and the analog blocks' VDDD | ≤ 10 nA | 2.09 | 2.07 | 2.75 | extracted core | met |
| sleep current at typical (stretch) | ≤ 1 nA | 2.09 | | | extracted core | not met, three attempts in doc/failures.rst |
| gated-core leakage ratio, gated line on the pumped VNEG | ≥ 20 | | | 29.2 | extracted core | met |
| gate-oxide stress of every 1.8 V analog device outside the rails | ≤ 1.98 V | 1.82 | 1.64 | 1.97 | extracted core | met |
| conversion 20.0 us after wake from a settled sleep | ±2 LSB | 0 | 0 | 0 | extracted core | met |
| mid-scale shift under 50 mV 1 MHz supply square | ≤ 1 LSB | 0 | 0 | 0 | extracted core | met |
| bias start-up | ≤ 10 us | 5.18 | 5.81 | 4.41 | extracted ramp, schematic bias | met |
| VREF/R_REF loop phase margin | ≥ 45 deg | 74.0 | 75.2 | 73.1 | extracted ramp, schematic ramp_ref | met |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | RTL | met |
| comparator falling threshold at VIN = 0 V (own row) | ≥ 2 mV | 6.65 | 6.09 | 7.78 | extracted comparator | met |
| the same, 4 mismatch samples at tt (own row) | ≥ 2 mV | 4.31 to 7.47 | | | extracted comparator | met |
| COMP falls after RESET with the ramp above the threshold (own row) | ≤ 100 ns | 15.1 | 16.6 | 13.0 | extracted comparator | met |
| the same, 4 mismatch samples at tt (own row) | ≤ 100 ns | 14.2 to 17.4 | | | extracted comparator | met |
| drawn core converting alone (own row core_conversion_extracted) | ±2 LSB | 0.29 | 0.22 | 0.44 | extracted core | met |
| core_conversion_dc of the drawn-core configuration | ±2 LSB | 0.29 | 0.22 | 0.50 | schematic, as signoff judges it | open, row in signoff/pending |
| DRC (KLayout and Magic) and LVS of ramp, sample_hold, comparator | 0 errors, match | 0, match | | | layout | met |
| INL over 0 to 0.5 V after two-point correction, in raw LSB | ±1 LSB | 0.81 | 0.72 | 0.90 | model | met |
| INL (stretch) | ±0.5 LSB | 0.81 | 0.72 | 0.90 | model | not met |
| DNL, in raw LSB | ±0.5 LSB | 0.009 | 0.007 | 0.010 | model | met |
| model against transistor codes at 10, 250 and 490 mV | ≤ 1 LSB | 0.64 | 0.53 | 0 | model, extracted core | met |
| model trip time against the transistors' (own row) | ≤ 0.5 raw codes | 0.11 | 0.06 | 0.16 | model, extracted core | met |
| transistor trips on the clock edges against the logic's codes (own row) | 0 misses | 0 | 0 | 0 | extracted core | met |
| logic flow: routed violations, worst setup and hold slack over ss and ff cells with a 5% derate | 0, ≥ 0 ns, ≥ 0 ns | 0, 116.78, 0.089 | | | routed logic | met |
| logic bench failures, reset unknowns on the synthesized netlist (own rows) | 0, 0 | 0, 0 | | | gate-level | met |

In sleep VNEG settles at -0.237, -0.239 and -0.234 V (tt, ss_cold, ff_hot), within 25 mV
of -VREF/2. The p-well junctions at VNEG sit on the pumped node. signoff labels every
figure of the macro configuration "on the schematic", because bias, ramp_ref, the pump and
the level shifter are not drawn, although ramp, sample_hold and comparator are simulated
from their extraction in every macro bench.

The stress row scans gate to drain and gate to source of every 1.8 V device of the analog
blocks, wherever a node of the device is more than 10 mV outside the rails or its gate is
on the gated line below VSS. At ff_hot it reads 1.973 V, set by the comparator's hysteresis
source xhys as VBP starts to rise at wake. The repairs that brought the figure down from
2.15 V, the last of them a track of the drawn comparator moved beside VDDA, are in
doc/failures.rst.

The drawn-core row core_conversion_dc stands in signoff/pending, because signoff holds it to
the schematic while bias, ramp_ref and core_wells have no layout. The macro configuration's
own row core_conversion_extracted runs the same bench on the extraction.

## Commands

| command | what it does |
|---|---|
| `make` | builds the logic image for the co-simulation and checks that Yosys synthesises it |
| `make flow` | runs the control logic through the kit's OpenROAD flow into build/flow |
| `make flow-bench` | the flow bench of signoff: the flow, its figures and the logic benches on its netlist |
| `make layout` | draws ramp, sample_hold and comparator into build/gds |
| `make layout-png` | redraws the committed picture of the core, doc/core_layout.png |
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
| spice/ | one hand-written subcircuit for each block; kahla.sp, the macro with its logic in co-simulation; core_wells.sp, the well junctions of the drawn cells; models/, the wrapper of the kit's n-well diode |
| layout/ | core.py and the klayout.db scripts that draw ramp, sample_hold and comparator |
| rtl/ | kahla_ctrl.sv, the control logic |
| benches/ | ngspice decks, one for each bench; include/ holds the macro's bench fixture, post/ the code correction |
| model/ | kahla_model.py, the behavioural model; bench.py, the model bench; decks/, its block decks |
| flow/ | the flow's configuration, SDC, per-corner report and run script for the control logic |
| scripts/ | the logic bench and flow bench commands |
| tests/ | unit tests with their inputs (cases/), the logic testbenches (rtl/) and planted faults (faults/) |
| signoff/ | the macro and drawn-core configurations, the locked limits and the pending list |
| sweeps/ | configurations of the crossed corners, run outside CI |
| doc/ | datasheet, model, logic flow, architecture changes, design review, design failures, crossed corners, mismatch, CPU cost and the core picture; figures/, the datasheet's plot script and its pictures |
