import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

LSB_V = 0.5 / 256
CAL_A_V = 0.0625
CAL_B_V = 0.4375
CLOCK_HZ = 2.56e6
FIRST_CODE = 0
LAST_CODE = 610        # last trip index whose sample pair is seen before the window ends
CODE_OVER = 1023
BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


# PARAMETERS
@dataclass
class Ramp:
    pedestal_v: float          # ramp level just after release
    slope_v_per_s: float       # slope at release
    decay_per_s: float         # 1/(Rout C); positive when the current falls as the ramp rises


@dataclass
class Comparator:
    delay_s: float             # fixed part of the delay
    delay_root: float          # delay = delay_s + delay_root/sqrt(slope)
    trip_vin_v: list           # inputs of the trip-level table
    trip_offset_v: list        # static trip level minus VIN, delay taken out


@dataclass
class Clock:
    frequency_hz: float = CLOCK_HZ
    duty: float = 0.5          # share of the period that CLK is high
    release_delay_s: float = 0.0   # release edge to the ramp's start


@dataclass
class Noise:
    comparator_v: float = 0.0  # input-referred, from .noise of the comparator
    ramp_v: float = 0.0        # ramp voltage noise at mid-scale, from .noise of the ramp source
    hold_v: float = 0.0        # kT/C of the hold capacitor


@dataclass
class Ripple:
    ramp_delay_s: float = 0.0      # later arrival of the ramp at mid-scale under the square
    trip_shift_v: float = 0.0      # higher trip level at mid-scale under the square


@dataclass
class Params:
    ramp: Ramp
    comparator: Comparator
    clock: Clock = field(default_factory=Clock)
    noise: Noise = field(default_factory=Noise)
    ripple: Ripple = field(default_factory=Ripple)

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=2)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        try:
            return cls(ramp=Ramp(**data["ramp"]), comparator=Comparator(**data["comparator"]),
                       clock=Clock(**data.get("clock", {})), noise=Noise(**data.get("noise", {})),
                       ripple=Ripple(**data.get("ripple", {})))
        except (KeyError, TypeError) as error:
            raise ModelError(f"{path}: incomplete parameters ({error})")


# RAMP
# A current that falls linearly with the ramp voltage, I = I0 - V/Rout, charging C:
#   V(t) = V0 + S0 (1 - exp(-c t)) / c,  c = 1/(Rout C)
def ramp_voltage(t, ramp):
    t = np.asarray(t, dtype=float)
    c = ramp.decay_per_s
    if abs(c) * 1e-3 < 1e-9:
        return ramp.pedestal_v + ramp.slope_v_per_s * t
    return ramp.pedestal_v + ramp.slope_v_per_s * -np.expm1(-c * t) / c


def ramp_slope(t, ramp):
    return ramp.slope_v_per_s * np.exp(-ramp.decay_per_s * np.asarray(t, dtype=float))


def ramp_time(v, ramp):
    """Time after release at which the ramp reaches v; inf where it never does."""
    rise = np.asarray(v, dtype=float) - ramp.pedestal_v
    c = ramp.decay_per_s
    if abs(c) * 1e-3 < 1e-9:
        return rise / ramp.slope_v_per_s
    argument = 1.0 - c * rise / ramp.slope_v_per_s
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(argument > 0, -np.log(np.where(argument > 0, argument, 1.0)) / c, np.inf)


def ramp_bow_v(ramp, top_v=0.55):
    """Largest deviation of the ramp from the straight line through its ends."""
    end = float(ramp_time(top_v, ramp))
    t = np.linspace(0.0, end, 2001)
    v = ramp_voltage(t, ramp)
    line = v[0] + (v[-1] - v[0]) * t / end
    return float(np.max(np.abs(v - line)))


# COMPARATOR
# A single-pole first stage integrating the overdrive of a ramp of slope S trips after
#   t_d = t0 + k / sqrt(S)
def comparator_delay(slope, comparator):
    return comparator.delay_s + comparator.delay_root / np.sqrt(np.asarray(slope, dtype=float))


def trip_offset(vin, comparator):
    table_vin = np.asarray(comparator.trip_vin_v, dtype=float)
    table_offset = np.asarray(comparator.trip_offset_v, dtype=float)
    vin = np.asarray(vin, dtype=float)
    if np.any(vin < table_vin[0] - 1e-9) or np.any(vin > table_vin[-1] + 1e-9):
        raise ModelError(f"input outside the trip-level table ({table_vin[0]} to {table_vin[-1]} V)")
    return np.interp(vin, table_vin, table_offset)


def trip_level(vin, slope, comparator):
    """Ramp level at which COMP crosses the logic threshold, for a straight ramp of this slope."""
    return np.asarray(vin, dtype=float) + trip_offset(vin, comparator) + slope * comparator_delay(slope, comparator)


# CONVERSION
def trip_time(vin, params):
    """COMP's rise after ramp release: the ramp crosses the static trip level, then the delay at its slope."""
    crossing = ramp_time(np.asarray(vin, dtype=float) + trip_offset(vin, params.comparator), params.ramp)
    slope = ramp_slope(np.where(np.isfinite(crossing), crossing, 0.0), params.ramp)
    return crossing + comparator_delay(slope, params.comparator)


def sample_times(count, clock):
    """Half-cycle sample instants after the release edge (index 0, a rising edge)."""
    index = np.arange(count)
    period = 1.0 / clock.frequency_hz
    return (index // 2) * period + (index % 2) * clock.duty * period


def trip_index(samples):
    """First index of two consecutive high samples, or None."""
    samples = list(samples)
    for index in range(len(samples) - 1):
        if samples[index] and samples[index + 1]:
            return index
    return None


def raw_code(vin, params):
    """Code of the dual-edge counter for each input: the first sample that sees COMP high."""
    vin = np.atleast_1d(np.asarray(vin, dtype=float))
    edges = sample_times(LAST_CODE + 2, params.clock)
    arrival = params.clock.release_delay_s + trip_time(vin, params)
    codes = []
    for instant in arrival:
        index = trip_index(edges > instant) if np.isfinite(instant) else None
        codes.append(CODE_OVER if index is None or index > LAST_CODE else FIRST_CODE + index)
    return np.array(codes, dtype=int)


def corrected(code, code_a, code_b):
    """Host's two-point correction onto the 8-bit scale."""
    if code_b <= code_a:
        raise ModelError(f"calibration codes do not rise: {code_a} then {code_b}")
    return 32 + 192 * (np.asarray(code, dtype=float) - code_a) / (code_b - code_a)


def _solve_input(arrival, params, low, high):
    """Inputs at which COMP arrives at the given instants, by bisection."""
    arrival = np.asarray(arrival, dtype=float)
    low = np.full_like(arrival, low)
    high = np.full_like(arrival, high)
    for _ in range(60):
        middle = 0.5 * (low + high)
        late = params.clock.release_delay_s + trip_time(middle, params) >= arrival
        high = np.where(late, middle, high)
        low = np.where(late, low, middle)
    return 0.5 * (low + high)


def transitions(params, low_v=0.0, high_v=0.5):
    """Transition levels T[k] between raw codes k-1 and k that fall inside the sweep."""
    edges = sample_times(LAST_CODE + 2, params.clock)
    start = params.clock.release_delay_s + float(trip_time(low_v, params))
    stop = params.clock.release_delay_s + float(trip_time(high_v, params))
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ModelError("the transfer does not rise over the sweep")
    inside = np.nonzero((edges > start) & (edges < stop))[0]
    if inside.size < 3:
        raise ModelError("fewer than three transitions in the sweep")
    if inside[-1] + 1 > LAST_CODE:
        raise ModelError("the sweep reaches past the conversion window")
    levels = _solve_input(edges[inside], params, low_v, high_v)
    return inside + 1, levels


# LINEARITY, IEEE STD 1241 TERMINAL-BASED
def linearity(levels):
    """INL and DNL of a list of transition levels, in units of the average code width."""
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ModelError("too few or broken transition levels")
    width = (levels[-1] - levels[0]) / (levels.size - 1)
    if width <= 0:
        raise ModelError("transition levels do not rise")
    ideal = levels[0] + width * np.arange(levels.size)
    inl = (levels - ideal) / width
    dnl = np.diff(levels) / width - 1.0
    return inl, dnl


def rounded_levels(params, codes, levels):
    """Transition levels of the corrected code rounded to 8 bits, with the model's own calibration pair."""
    code_a, code_b = raw_code([CAL_A_V, CAL_B_V], params)
    rounded = np.rint(corrected(codes, code_a, code_b))
    below = np.rint(corrected(codes - 1, code_a, code_b))
    return levels[rounded != below]


def figures(params, low_v=0.0, high_v=0.5):
    """Model figures over the full sweep."""
    codes, levels = transitions(params, low_v, high_v)
    inl, dnl = linearity(levels)
    _, dnl_rounded = linearity(rounded_levels(params, codes, levels))
    return {
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "dnl_rounded_lsb": float(np.max(np.abs(dnl_rounded))),
        "codes_full_scale": float(0.5 * (codes[-1] - codes[0]) / (levels[-1] - levels[0])),
        "bow_mv": 1e3 * ramp_bow_v(params.ramp),
        "noise_lsb": noise_rms_v(params.noise) / LSB_V,
        "ripple_shift_lsb": ripple_shift_v(params) / LSB_V,
    }


# AGREEMENT WITH THE TRANSISTORS
def agreement(model_codes, transistor_codes, code_a, code_b):
    """Worst |model minus transistor| of the corrected codes, both with the transistor run's pair."""
    model_codes = np.asarray(model_codes, dtype=float)
    transistor_codes = np.asarray(transistor_codes, dtype=float)
    if model_codes.size == 0 or model_codes.shape != transistor_codes.shape:
        raise ModelError("model and transistor codes do not pair up")
    difference = corrected(model_codes, code_a, code_b) - corrected(transistor_codes, code_a, code_b)
    return float(np.max(np.abs(difference)))


# NOISE, AN ESTIMATE FROM .NOISE
def integrated_rms(frequency, density):
    """rms over the band of a one-sided density given per root hertz."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(power)):
        raise ModelError("noise spectrum is not a rising frequency list with finite values")
    return float(math.sqrt(np.trapezoid(power, frequency)))


def integrated_charge_v(frequency, current_density, capacitance, duration):
    """rms voltage that a noise current leaves on C after integrating for a duration."""
    frequency = np.asarray(frequency, dtype=float)
    window = (np.sin(np.pi * frequency * duration) / (np.pi * frequency * capacitance)) ** 2
    return float(math.sqrt(np.trapezoid(np.asarray(current_density) ** 2 * window, frequency)))


def hold_noise_v(capacitance, temperature_c):
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def noise_rms_v(noise):
    return math.sqrt(noise.comparator_v ** 2 + noise.ramp_v ** 2 + noise.hold_v ** 2)


# SUPPLY RIPPLE
def ripple_shift_v(params):
    """Input-referred move of the mid-scale trip: a late ramp and a high trip level both raise the code."""
    middle = float(ramp_time(0.25, params.ramp))
    return float(ramp_slope(middle, params.ramp)) * params.ripple.ramp_delay_s + params.ripple.trip_shift_v
