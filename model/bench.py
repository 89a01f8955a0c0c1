#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches" / "post"))

import kahla_model as model  # noqa: E402
from adc_codes import SEQUENCES, CodeError, latched_codes, read_wave  # noqa: E402

DECKS = ROOT / "model" / "decks"
LOGIC_THRESHOLD_V = 0.9       # the logic's input bridges switch here
BRIDGE_HALF_EDGE_S = 0.5e-9   # 50% point of the output bridge's 1 ns edge
HOLD_CAPACITANCE_F = 15.2e-12  # 87 x 87 um of MIM in sample_hold, for kT/C only
NOISE_LOW_HZ = 1e2            # slower drift is shared with the calibration pair
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


# DECKS
def resolve(text):
    """Deck text with $ROOT expanded, project includes that use $ROOT inlined."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = Path(match.group(1).strip("\"'"))
            if target.is_file() and str(target).startswith(str(ROOT)) and "$ROOT" in target.read_text():
                lines.append(f"* {target.relative_to(ROOT)}, inlined")
                lines.extend(resolve(target.read_text()).splitlines())
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def compose(deck, work, name, replace=()):
    """Run deck: the title line, then the corner's header and netlist, then the deck's body."""
    text = deck if isinstance(deck, str) else deck.read_text()
    for pattern, value in replace:
        text, count = re.subn(pattern, value, text, flags=re.MULTILINE)
        if count == 0:
            raise BenchError(f"{name}: nothing to replace for {pattern}")
    title, _, body = text.partition("\n")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    path = work / f"{name}.sp"
    path.write_text(f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{resolve(body)}")
    return path


def simulate(path):
    """ngspice on one thread; the figures it printed as name = value."""
    work = path.parent
    log = work / f"{path.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{path.name}: ngspice exited with {result.returncode}, see {log}")
    for marker in ("Error", "error:", "failed", "Timestep too small"):
        for line in text.splitlines():
            if marker in line and "gmin" not in line.lower():
                raise BenchError(f"{path.name}: {line.strip()}")
    return parse_figures(text, path.name)


def parse_figures(text, source):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{source}: {match.group(1)} is not a number: {match.group(2)}")
    return figures


def need(figures, name, source):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{source}: figure {name} missing")
    return figures[name]


def read_columns(path, count):
    """Numeric columns of a wrdata file."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number row")
        if len(values) != count:
            raise BenchError(f"{path}:{number}: expected {count} columns, found {len(values)}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < 3:
        raise BenchError(f"{path}: no data")
    return np.array(rows).T


# RAMP FIT
def fit_output_resistance(voltage, current):
    """Ramp current against ramp voltage, I = I0 - V/Rout; returns I0 and Rout."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = voltage <= 0.55 + 1e-9
    if np.count_nonzero(inside) < 5 or np.any(current[inside] <= 0):
        raise BenchError("ramp current sweep is short or not positive")
    gradient, intercept = np.polyfit(voltage[inside], current[inside], 1)
    resistance = math.inf if gradient == 0 else -1.0 / gradient
    return float(intercept), float(resistance)


def fit_ramp(time, voltage, current, resistance, low_v=0.02, high_v=0.30):
    """V0 and S0 of V = V0 + S0 (1 - exp(-c t))/c, with c = 1/(Rout C) and C = I0/S0."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    inside = (voltage >= low_v) & (voltage <= high_v)
    if np.count_nonzero(inside) < 20 or voltage.max() < high_v or voltage.min() > low_v:
        raise BenchError("ramp wave does not cover its range")
    t, v = time[inside], voltage[inside]
    decay = 0.0
    for _ in range(3):
        basis = t if decay == 0.0 else -np.expm1(-decay * t) / decay
        matrix = np.column_stack([np.ones_like(t), basis])
        (pedestal, slope), *_ = np.linalg.lstsq(matrix, v, rcond=None)
        if slope <= 0:
            raise BenchError("ramp does not rise")
        decay = 0.0 if math.isinf(resistance) else slope / (resistance * current)
    error = v - matrix @ np.array([pedestal, slope])
    ramp = model.Ramp(pedestal_v=float(pedestal), slope_v_per_s=float(slope), decay_per_s=float(decay))
    return ramp, float(np.max(np.abs(error)))


# COMPARATOR FIT
def fit_delay(levels, slopes):
    """Trip level against slope at one input: L = L0 + t0 S + k sqrt(S)."""
    levels = np.asarray(levels, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    if levels.size < 3 or np.any(slopes <= 0):
        raise BenchError("delay fit needs three or more positive slopes")
    matrix = np.column_stack([np.ones_like(slopes), slopes, np.sqrt(slopes)])
    (base, delay, root), *_ = np.linalg.lstsq(matrix, levels, rcond=None)
    return float(base), float(delay), float(root)


def equivalent_levels(times, actual, far_slope, far_pedestal, ratio):
    """Trip levels placed on the straight ramp, before the pair's load bends it.

    Near balance the pair's gate takes extra charge from the ramp, so a ramp from a current
    source arrives later than its straight line says. The bend is scaled from the bench's
    capacitance to the ramp cell's by ratio.
    """
    straight = far_pedestal + far_slope * np.asarray(times, dtype=float)
    actual = np.asarray(actual, dtype=float)
    return actual + (straight - actual) * ratio


def trip_table(vins, levels, slope, delay, root):
    """Static trip offset at each input, the slope's delay taken out."""
    vins = np.asarray(vins, dtype=float)
    order = np.argsort(vins)
    offsets = np.asarray(levels, dtype=float) - vins - slope * (delay + root / math.sqrt(slope))
    return [float(x) for x in vins[order]], [float(x) for x in offsets[order]]


# TRANSISTOR RUN
def crossing_points(value, level, rising):
    """Indices of the last time points before each crossing of the level in one direction."""
    above = value >= level
    if rising:
        return np.nonzero(~above[:-1] & above[1:])[0]
    return np.nonzero(above[:-1] & ~above[1:])[0]


def crossings(time, value, level, rising):
    """Interpolated instants at which the wave crosses the level in one direction."""
    index = crossing_points(value, level, rising)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def arrivals(time, value, level, rising):
    """First time points past the level in one direction.

    The logic's input bridges act at the analog time points, so the logic takes a clock edge
    at the first point past its threshold. The bench fixture puts a time mark there, 0.3 ns
    after each crossing of VDD/2.
    """
    return time[crossing_points(value, level, rising) + 1]


def conversion_timing(waves, swing):
    """Release edge, release and trip of each conversion of the transistor run."""
    ramp_t, _, _, _, comp_t, comp, clock_t, clock, reset_t, reset = waves
    releases = crossings(reset_t, reset, 0.5 * swing, rising=False)
    trips = crossings(comp_t, comp, LOGIC_THRESHOLD_V, rising=True)
    rising = arrivals(clock_t, clock, LOGIC_THRESHOLD_V, rising=True)
    falling = arrivals(clock_t, clock, LOGIC_THRESHOLD_V, rising=False)
    conversions = []
    for release in releases:
        before = rising[rising <= release]
        after = trips[trips > release]
        if before.size == 0 or after.size == 0:
            continue
        edges = np.sort(np.concatenate([rising[rising >= before[-1]], falling[falling > before[-1]]]))
        conversions.append({"edge": before[-1], "release": release, "trip": after[0], "edges": edges,
                            "time": comp_t})
    return conversions


def code_from_edges(trip, edges):
    """Index of the first sample edge after the trip, counted from the release edge."""
    later = np.nonzero(edges > trip)[0]
    if later.size == 0:
        raise BenchError("trip after the last clock edge")
    return int(later[0])


def possible_codes(trip, edges, time):
    """Codes that the logic may latch for a trip, given the simulator's time points.

    The logic's input bridges act at the analog time points, so a clock edge and a trip that
    fall between the same two points reach the logic at once, and either order is possible.
    """
    code = code_from_edges(trip, edges)
    step = np.searchsorted(time, trip)
    codes = [code]
    if code > 0 and np.searchsorted(time, edges[code - 1]) == step:
        codes.insert(0, code - 1)
    if np.searchsorted(time, edges[code]) == step:
        codes.append(code + 1)
    return codes


# BENCH
def characterise(work, temperature):
    simulate(compose(DECKS / "noise.sp", work, "noise"))
    voltage, current = read_columns(work / "ramp_iv.txt", 2)
    ramp_current, resistance = fit_output_resistance(voltage, current)
    print(f"ramp_current_na = {ramp_current * 1e9:.4f}")
    print(f"ramp_output_resistance_gohm = {resistance * 1e-9:.3f}")

    ramp_figures = simulate(compose(DECKS / "ramp.sp", work, "ramp"))
    time, wave = read_columns(work / "ramp_wave.txt", 2)
    release = need(ramp_figures, "release_us", "ramp") * 1e-6
    after = time >= release
    ramp, residual = fit_ramp(time[after] - release, wave[after], ramp_current, resistance)
    ramp_capacitance = ramp_current / ramp.slope_v_per_s
    print(f"ramp_slope_mv_us = {ramp.slope_v_per_s * 1e-3:.5f}")
    print(f"ramp_pedestal_mv = {ramp.pedestal_v * 1e3:.4f}")
    print(f"ramp_capacitance_pf = {ramp_capacitance * 1e12:.4f}")
    print(f"ramp_fit_residual_mv = {residual * 1e3:.4f}")

    slope = ramp.slope_v_per_s
    trips = simulate(compose(DECKS / "trip.sp", work, "trip", replace=[
        (r"^\.param slope = .*$", f".param slope = {slope:.6e}"),
        (r"^let slope = .*$", f"let slope = {slope:.6e}"),
    ]))
    count = sum(1 for name in trips if name.startswith("trip_vin_v_"))
    if count < 16:
        raise BenchError(f"trip: {count} inputs, 16 or more needed")
    far_slope = need(trips, "far_slope", "trip")
    far_pedestal = need(trips, "far_pedestal_v", "trip")
    ratio = (slope * 10e-12 / far_slope) / ramp_capacitance

    vins = [need(trips, f"trip_vin_v_{k}", "trip") for k in range(count)]
    levels = equivalent_levels([need(trips, f"trip_time_s_{k}", "trip") for k in range(count)],
                               [need(trips, f"trip_level_v_{k}", "trip") for k in range(count)],
                               far_slope, far_pedestal, ratio)
    speeds = [need(trips, f"delay_speed_{j}", "trip") for j in range(5)]
    delay_levels = [float(equivalent_levels(need(trips, f"delay_time_s_{j}", "trip"),
                                            need(trips, f"delay_level_v_{j}", "trip"),
                                            far_slope * speeds[j], far_pedestal, ratio)) for j in range(5)]
    _, delay, root = fit_delay(delay_levels, [far_slope * speed for speed in speeds])
    table_vin, table_offset = trip_table(vins, levels, far_slope, delay, root)
    comparator = model.Comparator(delay_s=delay, delay_root=root, trip_vin_v=table_vin, trip_offset_v=table_offset)
    comparator_delay = float(model.comparator_delay(slope, comparator))
    print(f"comparator_delay_ns = {1e9 * comparator_delay:.3f}")
    print(f"trip_offset_spread_mv = {1e3 * (max(table_offset) - min(table_offset)):.4f}")

    ripple = model.Ripple(ramp_delay_s=need(ramp_figures, "ripple_delay_ns", "ramp") * 1e-9,
                          trip_shift_v=far_slope * (need(trips, "ripple_time_s", "trip")
                                                    - need(trips, "delay_time_s_0", "trip")))
    noise = model.Noise(
        comparator_v=comparator_noise_v(work, comparator_delay),
        ramp_v=model.integrated_charge_v(*read_columns(work / "ramp_noise.txt", 2), ramp_capacitance,
                                         float(model.ramp_time(0.25, ramp))),
        hold_v=model.hold_noise_v(HOLD_CAPACITANCE_F, temperature))
    clock = model.Clock(release_delay_s=BRIDGE_HALF_EDGE_S + need(ramp_figures, "inverter_delay_ns", "ramp") * 1e-9)
    return model.Params(ramp=ramp, comparator=comparator, clock=clock, noise=noise, ripple=ripple)


def comparator_noise_v(work, delay):
    """Input-referred noise from 100 Hz to the noise bandwidth of a first-order stage as slow as the delay."""
    if delay <= 0:
        raise BenchError(f"comparator delay {delay:.3e} s is not positive")
    frequency, _, _, density = read_columns(work / "comparator_noise.txt", 4)
    band = (frequency >= NOISE_LOW_HZ) & (frequency <= 1.0 / (4.0 * delay))
    if np.count_nonzero(band) < 2:
        raise BenchError("comparator noise spectrum does not cover its band")
    return model.integrated_rms(frequency[band], density[band])


def transistor_run(work):
    text = (ROOT / "benches" / "convert.sp").read_text()
    body = text[:text.index(".control")] + (DECKS / "convert_control.inc").read_text()
    simulate(compose(body, work, "convert"))
    return work


def main():
    if not all(name in os.environ for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
        sys.stderr.write("model bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set\n")
        return 2
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    swing = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temperature = float(os.environ.get("SIGNOFF_TEMP", "25"))

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            transistor = pool.submit(transistor_run, work)
            params = characterise(work, temperature)
            transistor.result()
        params.to_json(work / "model_params.json")
        report(work, params, swing)
    except (BenchError, CodeError, model.ModelError, OSError) as error:
        sys.stderr.write(f"model bench: {error}\n")
        return 1
    return 0


def report(work, params, swing):
    for name, value in model.figures(params).items():
        print(f"{name} = {value:.4f}")

    codes = latched_codes(read_wave(work / "codes.txt"), swing)
    sequence = SEQUENCES["convert"]
    if len(codes) != len(sequence):
        raise BenchError(f"convert: expected {len(sequence)} conversions, found {len(codes)}")
    waves = read_columns(work / "convert_waves.txt", 10)
    timing = conversion_timing(waves, swing)
    if len(timing) != len(sequence):
        raise BenchError(f"convert: {len(timing)} releases with a trip, expected {len(sequence)}")

    half = 0.5 / params.clock.frequency_hz
    vins = [vin for _, vin in sequence]
    predicted = model.trip_time(vins, params)
    errors, grid_misses, near_edges = [], 0, 0
    for index, (conversion, code) in enumerate(zip(timing, codes)):
        measured = conversion["trip"] - conversion["release"]
        errors.append((predicted[index] - measured) / half)
        possible = possible_codes(conversion["trip"], conversion["edges"], conversion["time"])
        grid_misses += code not in possible
        near_edges += len(possible) > 1
        print(f"trip_error_codes_{index + 1} = {errors[-1]:.4f}")
    release_delays = [c["release"] - c["edge"] for c in timing]
    print(f"release_delay_ns = {1e9 * float(np.mean(release_delays)):.3f}")
    print(f"model_release_delay_ns = {1e9 * params.clock.release_delay_s:.3f}")
    print(f"trip_error_codes = {max(abs(e) for e in errors):.4f}")
    print(f"grid_misses = {grid_misses}")
    print(f"trips_at_an_edge = {near_edges}")

    model_codes = model.raw_code(vins, params)
    for index, code in enumerate(model_codes, 1):
        print(f"model_code_{index} = {code}")
        print(f"transistor_code_{index} = {codes[index - 1]}")
    roles = [role for role, _ in sequence]
    code_a, code_b = codes[roles.index("cal_a")], codes[roles.index("cal_b")]
    tests = [index for index, role in enumerate(roles) if role == "test"]
    print(f"agreement_lsb = {model.agreement(model_codes[tests], np.array(codes)[tests], code_a, code_b):.4f}")


if __name__ == "__main__":
    sys.exit(main())
