#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

from adc_codes import CAL_A_V, CAL_B_V, LSB_V, CodeError, codes_full_scale, corrected, worst

HALF_PERIOD_US = 0.5 / 2.56  # one raw code
WINDOW_US = 307 * 2 * HALF_PERIOD_US

# CONVERSION ORDER OF THE CORE BENCH
SEQUENCE = [("cal_a", CAL_A_V), ("test", 0.010), ("test", 0.250), ("test", 0.490), ("cal_b", CAL_B_V)]

FIGURE = re.compile(r"^\s*(release|trip)_us_(\d+)\s*=\s*(\S+)\s*$")


def read_times(text):
    """Release and trip time of each conversion, in us, from the deck's printout."""
    times = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        kind, index, value = match.group(1), int(match.group(2)), match.group(3)
        try:
            times[(kind, index)] = float(value)
        except ValueError:
            raise CodeError(f"{kind} time of conversion {index} is not a number: {value}")
    pairs = []
    for index in range(1, len(SEQUENCE) + 1):
        if ("release", index) not in times or ("trip", index) not in times:
            raise CodeError(f"conversion {index}: release or trip time missing")
        pairs.append((times[("release", index)], times[("trip", index)]))
    return pairs


def raw_codes(pairs):
    """Trip time after ramp release in raw codes, kept as real numbers."""
    codes = []
    for index, (release, trip) in enumerate(pairs, 1):
        delay = trip - release
        if not 0 < delay < WINDOW_US:
            raise CodeError(f"conversion {index}: trip {delay:.3f} us after release, outside the window")
        codes.append(delay / HALF_PERIOD_US)
    return codes


def figures(codes):
    if len(codes) != len(SEQUENCE):
        raise CodeError(f"expected {len(SEQUENCE)} conversions, found {len(codes)}")
    code_a, code_b = codes[0], codes[-1]
    errors = [corrected(code, code_a, code_b) - vin / LSB_V
              for (role, vin), code in zip(SEQUENCE, codes) if role == "test"]
    return {
        "codes_full_scale": codes_full_scale(code_a, code_b),
        "error_signed_lsb": worst(errors),
        "error_lsb": abs(worst(errors)),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        codes = raw_codes(read_times((folder / "run.log").read_text()))
        for index, code in enumerate(codes, 1):
            print(f"raw_code_{index} = {code:.3f}")
        for name, value in figures(codes).items():
            print(f"{name} = {value:.4f}")
    except (CodeError, OSError) as error:
        sys.stderr.write(f"core_trips: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
