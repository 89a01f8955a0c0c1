# KAHLA

KAHLA is an 8-bit single-slope ADC hard macro on SKY130 for a wearable sensor hub. It
converts 0 to 0.5 V at 8 kS/s from a 2.56 MHz clock and sleeps between bursts with the
gates of its large NMOS devices at VNEG, about -0.25 V, which a series-parallel -1/2 charge
pump makes from the 0.5 V reference. There is no header switch in the supply.

A sample-and-hold captures VIN, a cascoded PMOS mirror charges 10 pF with about 65 nA set
by VREF/R_REF, and a continuous-time comparator stops a counter that runs on both clock
edges. The host corrects the raw code with two calibration conversions.

```
 VIN ──► sample_hold ──HOLD──►┐
                              comparator ──COMP──► kahla_ctrl (SV) ──► CODE[9:0] DONE OVR READY
 VREF ─► ramp_ref ──VG──► ramp ──RAMP──►┘             │ SAMPLE RESET SLEEP PH1 PH2
          (V/R loop)      (10 pF, reset)               ▼ (kit buffers on VDDD)
 bias (beta multiplier, start-up) ──VBP VBN VCAS──► ramp_ref, ramp, comparator
 VREF ─► pump (-1/2) ──VNEG──► level_shifter ×3 ──WAKE_NEG PH1_NEG PH2_NEG──► footers, pump switches
```

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, in
the run `signoff run signoff/kahla.toml` of revision ddba0cb (CI's `make test`). No layout
is drawn yet, and there is no model yet.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| conversion error, three DC inputs | ±2 LSB | 0.64 | 0.26 | 0.39 | met |
| conversion error, 4 mismatch samples at tt | ±2 LSB | 0.37 to 0.65 | | | met |
| raw codes over 0 to 0.5 V | ≥ 256 | 400 | 484 | 327 | met |
| burst from sleep, eight-step staircase | ±2 LSB | 0.64 | | | met |
| analog active power | ≤ 150 uW | 29.0 | | | met |
| sleep current, VDDA plus VREF | ≤ 10 nA | 3.83 | 3.77 | 4.02 | met |
| sleep current at typical (stretch) | ≤ 1 nA | 3.83 | | | not met |
| gated-core leakage ratio | ≥ 20 | | | 22.0 | met |
| gate-to-drain stress of gated devices | ≤ 1.98 V | 1.72 | 1.53 | 1.95 | met |
| conversion 20.0 us after wake | ±2 LSB | 0 | 0 | 0 | met |
| mid-scale shift under 50 mV 1 MHz supply square | ≤ 1 LSB | 0 | 0 | 0 | met |
| bias start-up | ≤ 10 us | 4.75 | 5.07 | 4.01 | met |
| VREF/R_REF loop phase margin | ≥ 45 deg | 56.5 | 58.7 | 59.0 | met |
| logic bench failures, reset unknowns | 0, 0 | 0, 0 | | | met |
| comparator falling threshold at VIN = 0 V (own row) | ≥ 2 mV | 5.99 | 5.56 | 6.82 | met |
| the same, 4 mismatch samples at tt (own row) | ≥ 2 mV | 3.42 to 7.42 | | | met |
| INL, DNL, model agreement | | | | | model not built |
| logic flow: violations, slack | | | | | flow not built |

The last two lines stand in signoff/pending with the parts that are not built yet. VNEG
settles at -0.218 V at ff_hot in sleep, and the comparator draws 9.2 uA at tt.

## Commands

| command | what it does |
|---|---|
| `make` | builds the logic image for the co-simulation and checks that Yosys synthesises it |
| `make test` | the project's own tests, then `signoff run` on every configuration in signoff/ |
| `make sim BENCH=convert CORNER=ff_hot` | one bench at one corner while designing |
| `make sweep-blocks` | the comparator and GIDL benches, which carry no row, at their corners |

CI runs `bash .ci/run`, which installs what it needs and runs `make test`.

## Tools

- ngspice 45 with XSPICE d_cosim and Icarus Verilog 13 (libvvp), for the whole macro with
  its logic.
- Yosys with read_slang, to check that the logic synthesises.
- Python 3 with pytest.
- The SKY130A PDK under `$PDK_ROOT`.
- `signoff`, the sign-off command of the project. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
  signoff/pending.

## Repository

| path | contents |
|---|---|
| spice/ | one hand-written subcircuit for each block, and kahla.sp, the macro with its logic in co-simulation and the gated core |
| rtl/ | kahla_ctrl.sv, the control logic |
| benches/ | ngspice decks, one for each bench; include/ holds the macro's bench fixture, post/ the code correction |
| scripts/ | the logic bench command |
| tests/ | unit tests, the logic testbenches (rtl/) and planted faults (faults/) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures and CPU cost |
