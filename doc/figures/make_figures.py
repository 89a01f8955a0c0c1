#!/usr/bin/env python3
# This script generated the PNGs in doc/figures/.
import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/kahla.toml"
GIDL_OUT = "build/signoff/figures_gidl"
GIDL_CORNER = "ff_hot"

WORST_ROW = "inl"
WAVE_VECTORS = ["ramp", "hold", "comp", "clk", "reset"]  # order of convert_waves.txt
TRIP_CONVERSION = 3        # 250 mV, after the 62.5 mV and 10 mV conversions
WINDOW_S = 2e-6

FIGURES = ["blocks", "gidl", "transfer", "trip"]
SIZE_IN = (6.0, 4.0)
DPI = 100


class FigureError(Exception):
    pass


# READERS
def read_values(path, row):
    """Value of one row at every place it was judged, from a signoff values.csv."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file; run `make test` or point --values at a run")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise FigureError(f"{path}: no column {', '.join(sorted(missing))}")
        entries = []
        for number, record in enumerate(reader, 2):
            if record["row"] != row:
                continue
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise FigureError(f"{path}:{number}: row {row} has no number: {record['value']!r}")
            if not math.isfinite(value):
                raise FigureError(f"{path}:{number}: row {row} is {record['value']}")
            if any(where == record["where"] for where, _ in entries):
                raise FigureError(f"{path}:{number}: row {row} twice at {record['where']}")
            entries.append((record["where"], value))
    if not entries:
        raise FigureError(f"{path}: no row {row}")
    return entries


def worst_place(entries):
    """Place and value of the largest value; the first of equal ones."""
    if not entries:
        raise FigureError("nothing to choose from")
    return max(entries, key=lambda entry: entry[1])


def read_wrdata(path, vectors):
    """Pairs of columns of an ngspice wrdata file, one (scale, values) pair for each vector."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    columns = [[] for _ in range(2 * vectors)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(values) != 2 * vectors:
            raise FigureError(f"{path}:{number}: expected {2 * vectors} columns, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise FigureError(f"{path}:{number}: value not finite: {line.strip()[:60]}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise FigureError(f"{path}: fewer than two rows")
    return [(columns[2 * index], columns[2 * index + 1]) for index in range(vectors)]


def read_printed(path, name):
    """Last value that a run log prints as 'name = number'."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, path.read_text().splitlines()) if match]
    if not found:
        raise FigureError(f"{path}: no line '{name} = ...'")
    try:
        value = float(found[-1])
    except ValueError:
        raise FigureError(f"{path}: {name} is not a number: {found[-1]}")
    if not math.isfinite(value):
        raise FigureError(f"{path}: {name} is {found[-1]}")
    return value


def read_param(deck, name):
    """A .param value, or the .temp value for name 'temp', of a deck that signoff wrote."""
    deck = Path(deck)
    if not deck.is_file():
        raise FigureError(f"{deck}: no such file")
    if name == "temp":
        pattern = re.compile(r"^\.temp\s+(\S+)\s*$", re.IGNORECASE)
    else:
        pattern = re.compile(rf"^\.param\s.*?\b{re.escape(name)}\s*=\s*([^\s{{}}']+)", re.IGNORECASE)
    for line in deck.read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                return float(match.group(1))
            except ValueError:
                raise FigureError(f"{deck}: {name} is not a number: {match.group(1)}")
    raise FigureError(f"{deck}: no {name}")


# WAVEFORM EVENTS
def crossings(times, values, level, direction):
    """Interpolated instants at which values cross level, rising (+1), falling (-1) or both (0)."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        rising = before < 0 <= after
        falling = before >= 0 > after
        if (rising and direction >= 0) or (falling and direction <= 0):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def find_trip(waves, conversion):
    """Ramp release and COMP rise of one conversion, counted from the first release."""
    clk_time, clk = waves[WAVE_VECTORS.index("clk")]
    reset_time, reset = waves[WAVE_VECTORS.index("reset")]
    comp_time, comp = waves[WAVE_VECTORS.index("comp")]
    level = 0.5 * max(clk)
    if level <= 0:
        raise FigureError("the clock never rises")
    releases = crossings(reset_time, reset, level, -1)
    if len(releases) < conversion:
        raise FigureError(f"{len(releases)} ramp releases in the waves, conversion {conversion} needed")
    release = releases[conversion - 1]
    trips = [instant for instant in crossings(comp_time, comp, level, +1) if instant > release]
    if not trips:
        raise FigureError(f"COMP never rises after the release of conversion {conversion}")
    return release, trips[0]


def window(scale, values, start, stop):
    pairs = [(x, y) for x, y in zip(scale, values) if start <= x <= stop]
    if len(pairs) < 2:
        raise FigureError(f"fewer than two points between {start:.3e} and {stop:.3e} s")
    return [x for x, _ in pairs], [y for _, y in pairs]


# INPUTS
def model_folder(runs, corner):
    folder = Path(runs) / "model" / corner
    if not folder.is_dir():
        raise FigureError(f"{folder}: no model run at the worst corner {corner}")
    return folder


def load_params(folder):
    sys.path.insert(0, str(ROOT / "model"))
    try:
        import kahla_model
    except ImportError as error:
        raise FigureError(f"model/kahla_model.py cannot be imported ({error})")
    path = folder / "model_params.json"
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    try:
        return kahla_model.Params.from_json(path)
    except (kahla_model.ModelError, ValueError) as error:
        raise FigureError(f"{path}: {error}")


def run_gidl():
    command = ["signoff", "sim", CONFIG, "gidl", "--corner", GIDL_CORNER, "--out", GIDL_OUT]
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise FigureError(f"{' '.join(command)}: {error}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise FigureError(f"{' '.join(command)} exited with {result.returncode}\n{tail}")
    return ROOT / GIDL_OUT / "spec" / "gidl" / GIDL_CORNER


# DRAWING
def new_figure(rows=1, sharex=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8})
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=sharex)
    return plt, figure, axes


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def draw_transfer(params, corner, row_value, path):
    import numpy as np
    import kahla_model

    try:
        codes, levels = kahla_model.transitions(params)
        inl, dnl = kahla_model.linearity(levels)
        code_a, code_b = kahla_model.raw_code([kahla_model.CAL_A_V, kahla_model.CAL_B_V], params)
        vin = np.linspace(0.0, 0.5, 4001)
        corrected = kahla_model.corrected(kahla_model.raw_code(vin, params), code_a, code_b)
    except kahla_model.ModelError as error:
        raise FigureError(f"model at {corner}: {error}")

    plt, figure, (top, bottom) = new_figure(2)
    top.plot(1e3 * vin, corrected, drawstyle="steps-post", linewidth=0.8, label="model, corrected code D")
    top.plot(1e3 * vin, vin / kahla_model.LSB_V, linestyle="--", linewidth=0.6, color="grey",
             label="VIN / LSB")
    top.set_xlabel("VIN (mV)")
    top.set_ylabel("D (LSB)")
    top.set_xlim(0, 500)
    top.legend(loc="upper left")
    zoom = top.inset_axes([0.62, 0.1, 0.35, 0.45])
    middle = (vin > 0.245) & (vin < 0.255)
    zoom.plot(1e3 * vin[middle], corrected[middle], drawstyle="steps-post", linewidth=0.8)
    zoom.plot(1e3 * vin[middle], vin[middle] / kahla_model.LSB_V, linestyle="--", linewidth=0.6,
              color="grey")
    zoom.tick_params(labelsize=6)
    top.set_title(f"Model at {corner}, the corner of the largest INL ({row_value:.3g} LSB in values.csv)")

    bottom.plot(codes, inl, linewidth=0.8, label=f"INL, worst {np.max(np.abs(inl)):.3f}")
    bottom.plot(codes[:-1], dnl, linewidth=0.8, label=f"DNL, worst {np.max(np.abs(dnl)):.3f}")
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_xlabel("raw code")
    bottom.set_ylabel("raw LSB")
    bottom.legend(loc="upper right")
    save(plt, figure, path)


def draw_gidl(sweep, vneg, deck, path):
    gate, current = sweep
    plt, figure, axes = new_figure()
    axes.semilogy(gate, current, linewidth=1.0,
                  label=f"nfet_01v8 W={deck['wg']:g} L={deck['lg']:g}, drain at {deck['vdd']:g} V")
    axes.axhline(current[0], color="grey", linestyle=":", linewidth=0.8,
                 label=f"drain-junction floor, {current[0]:.3f} pA")
    axes.axvline(vneg, color="tab:red", linewidth=0.8, label=f"VNEG in sleep, {vneg:.3f} V")
    axes.axvline(-deck["vref"] / 2, color="tab:green", linestyle="--", linewidth=0.8,
                 label=f"-VREF/2, {-deck['vref'] / 2:.3f} V")
    axes.set_xlabel("gate voltage (V)")
    axes.set_ylabel("drain current (pA)")
    axes.set_xlim(min(gate), max(gate))
    axes.set_title(f"Gated device drain current at {GIDL_CORNER}, {deck['temp']:g} C")
    axes.legend(loc="upper left")
    axes.grid(True, which="major", linewidth=0.3)
    save(plt, figure, path)


def draw_trip(waves, corner, path):
    release, trip = find_trip(waves, TRIP_CONVERSION)
    start, stop = trip - WINDOW_S, trip + WINDOW_S

    def near(name):
        scale, values = waves[WAVE_VECTORS.index(name)]
        times, levels = window(scale, values, start, stop)
        return [1e6 * (time - trip) for time in times], levels

    clk_time, clk = waves[WAVE_VECTORS.index("clk")]
    edges = [1e6 * (edge - trip) for edge in crossings(clk_time, clk, 0.5 * max(clk), 0)
             if start <= edge <= stop]

    ramp_time, ramp = near("ramp")
    hold_time, hold = near("hold")

    # The top panel is scaled to the ramp before the trip, so that the trip offset shows and
    # the ramp's reset runs off the bottom.
    before = [level for time, level in zip(ramp_time, ramp) if time <= 0] + hold
    low, high = 1e3 * min(before), 1e3 * max(ramp)
    margin = 0.1 * (high - low)

    plt, figure, (top, bottom) = new_figure(2, sharex=True)
    for axes in (top, bottom):
        for edge in edges:
            axes.axvline(edge, color="0.85", linewidth=0.6)
    top.plot(ramp_time, [1e3 * level for level in ramp], linewidth=1.0, label="RAMP")
    top.plot(hold_time, [1e3 * level for level in hold], linewidth=1.0, label="HOLD")
    top.set_ylim(low - margin, high + margin)
    top.set_ylabel("mV")
    top.legend(loc="upper left")
    top.set_title(f"Conversion {TRIP_CONVERSION} (250 mV) at {corner}, "
                  f"COMP rises {1e6 * (trip - release):.2f} us after ramp release")
    bottom.plot(*near("comp"), linewidth=1.0, color="tab:red", label="COMP")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from COMP rising (us); grey lines are clock edges")
    bottom.set_xlim(-1e6 * WINDOW_S, 1e6 * WINDOW_S)
    bottom.legend(loc="upper left")
    save(plt, figure, path)


def draw_blocks(path):
    from matplotlib.patches import FancyArrowPatch, Rectangle

    plt, figure, axes = new_figure()
    axes.set_xlim(0, 12)
    axes.set_ylim(0, 8)
    axes.axis("off")

    def box(x, y, width, height, text, dashed=False):
        axes.add_patch(Rectangle((x, y), width, height, fill=False, linewidth=0.9,
                                 linestyle="--" if dashed else "-"))
        axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=7)

    def arrow(points, text="", offset=(0, 0.15), dashed=False):
        for start, stop in zip(points[:-2], points[1:-1]):
            axes.plot([start[0], stop[0]], [start[1], stop[1]], color="black", linewidth=0.8,
                      linestyle="--" if dashed else "-")
        axes.add_patch(FancyArrowPatch(points[-2], points[-1], arrowstyle="-|>", mutation_scale=8,
                                       linewidth=0.8, linestyle="--" if dashed else "-", color="black"))
        if text:
            middle = points[-2] if len(points) > 2 else points[0]
            x = (middle[0] + points[-1][0]) / 2 + offset[0]
            y = (middle[1] + points[-1][1]) / 2 + offset[1]
            axes.text(x, y, text, ha="center", va="bottom", fontsize=6)

    # SIGNAL PATH
    box(1.4, 6.3, 2.0, 0.8, "sample_hold\n15 pF")
    box(1.4, 4.4, 2.0, 0.8, "ramp_ref\nVREF/R_REF loop")
    box(4.2, 4.4, 2.0, 0.8, "ramp\n10 pF, reset")
    box(7.0, 5.3, 1.6, 0.9, "comparator")
    box(9.2, 4.6, 1.8, 2.0, "kahla_ctrl\n(logic)")
    arrow([(0.3, 6.7), (1.4, 6.7)], "VIN")
    arrow([(0.3, 4.8), (1.4, 4.8)], "VREF")
    arrow([(3.4, 6.7), (7.8, 6.7), (7.8, 6.2)], "HOLD", offset=(-1.6, 0.05))
    arrow([(3.4, 4.8), (4.2, 4.8)], "VG")
    arrow([(6.2, 4.8), (6.6, 4.8), (6.6, 5.5), (7.0, 5.5)], "RAMP", offset=(0.15, -0.5))
    arrow([(8.6, 5.75), (9.2, 5.75)], "COMP")

    # HOST
    arrow([(10.1, 7.7), (10.1, 6.6)], "CLK RST_N WAKE START", offset=(0, 0.35))
    arrow([(11.0, 5.6), (11.95, 5.6)], "CODE[9:0]\nDONE OVR\nREADY", offset=(0, 0.1))

    # BIAS AND SLEEP
    box(1.4, 2.5, 2.0, 0.8, "bias\nbeta multiplier")
    arrow([(2.4, 3.3), (2.4, 4.4)], "VBP VBN VCAS VSTK", offset=(0.9, -0.1))
    arrow([(3.4, 2.9), (5.2, 2.9), (5.2, 4.4)])
    arrow([(5.2, 2.9), (7.8, 2.9), (7.8, 5.3)])
    box(1.4, 0.6, 2.0, 0.8, "pump\n-1/2 of VREF")
    box(4.2, 0.6, 2.0, 0.8, "level_shifter")
    arrow([(0.3, 1.0), (1.4, 1.0)], "VREF")
    arrow([(3.4, 1.0), (4.2, 1.0)], "VNEG")
    arrow([(6.2, 1.0), (8.3, 1.0)], "WAKE_NEG")
    axes.text(8.4, 1.0, "gated footers of\nbias, ramp_ref,\nramp, comparator", va="center", fontsize=6)

    # CONTROL LINES
    box(9.2, 2.5, 1.8, 0.8, "kit buffers\non VDDD", dashed=True)
    arrow([(10.1, 4.6), (10.1, 3.3)], dashed=True)
    axes.text(11.15, 2.9, "SAMPLE\nRESET\nSLEEP\nAWAKE\nPH1 PH2", va="center", fontsize=6)
    save(plt, figure, path)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet figures of KAHLA.")
    parser.add_argument("--values", default="build/signoff/kahla/spec/values.csv",
                        help="values.csv of a signoff run")
    parser.add_argument("--runs", default="build/signoff/kahla/spec",
                        help="run folders of the same signoff run")
    parser.add_argument("--out", default="doc/figures", help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=FIGURES, default=FIGURES,
                        help="draw these figures and read only their inputs")
    options = parser.parse_args(argv)
    values = ROOT / options.values
    runs = ROOT / options.runs
    out = ROOT / options.out
    wanted = set(options.only)

    try:
        # INPUTS, ALL READ BEFORE ANY PNG IS WRITTEN
        if wanted & {"transfer", "trip"}:
            corner, row_value = worst_place(read_values(values, WORST_ROW))
            folder = model_folder(runs, corner)
        if "transfer" in wanted:
            params = load_params(folder)
        if "trip" in wanted:
            waves = read_wrdata(folder / "convert_waves.txt", len(WAVE_VECTORS))
            find_trip(waves, TRIP_CONVERSION)
        if "gidl" in wanted:
            vneg = read_printed(runs / "sleep" / GIDL_CORNER / "run.log", "vneg_v")
            gidl = run_gidl()
            sweep = read_wrdata(gidl / "gidl_sweep.txt", 1)[0]
            deck = {name: read_param(gidl / "run.sp", name) for name in ("vref", "vdd", "temp", "wg", "lg")}

        out.mkdir(parents=True, exist_ok=True)
        if "blocks" in wanted:
            draw_blocks(out / "block_diagram.png")
        if "gidl" in wanted:
            draw_gidl(sweep, vneg, deck, out / "gidl_sweep.png")
        if "transfer" in wanted:
            draw_transfer(params, corner, row_value, out / "transfer_inl_dnl.png")
        if "trip" in wanted:
            draw_trip(waves, corner, out / "trip_window.png")
    except FigureError as error:
        sys.stderr.write(f"make_figures: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
