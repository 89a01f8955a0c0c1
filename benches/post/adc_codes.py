#!/usr/bin/env python3
import os
import sys
from pathlib import Path

LSB_V = 0.5 / 256
CAL_A_V = 0.0625
CAL_B_V = 0.4375
THRESHOLD = 0.5  # share of the logic swing

# CONVERSION ORDER OF EACH BENCH
# role, input voltage; the decks convert in exactly this order
SEQUENCES = {
    "convert": [("cal_a", CAL_A_V), ("test", 0.010), ("test", 0.250), ("test", 0.490), ("cal_b", CAL_B_V)],
    "burst": [("cal_a", CAL_A_V), ("cal_b", CAL_B_V)]
    + [("test", 0.030 + 0.060 * step) for step in range(8)],
    "wake": [("wake", 0.250), ("cal_a", CAL_A_V), ("cal_b", CAL_B_V), ("settled", 0.250)],
    "ripple": [("cal_a", CAL_A_V), ("cal_b", CAL_B_V), ("quiet", 0.250)]
    + [("ripple", 0.250)] * 4,
}


class CodeError(Exception):
    pass


def read_wave(path):
    """Columns of an ngspice wrdata file of time, done and code (each vector with its own time)."""
    text = Path(path).read_text()
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise CodeError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
        if len(values) != 4:
            raise CodeError(f"{path}:{number}: expected 4 columns, found {len(values)}")
        rows.append((values[0], values[1], values[3]))
    if len(rows) < 2:
        raise CodeError(f"{path}: no waveform")
    return rows


def latched_codes(rows, swing):
    """Code held at each falling edge of DONE."""
    level = THRESHOLD * swing
    codes = []
    previous = rows[0][1]
    for _, done, code in rows[1:]:
        if previous >= level > done:
            codes.append(round(code))
        previous = done
    return codes


def corrected(code, code_a, code_b):
    if code_b <= code_a:
        raise CodeError(f"calibration codes do not rise: {code_a} then {code_b}")
    return 32 + 192 * (code - code_a) / (code_b - code_a)


def codes_full_scale(code_a, code_b):
    return 0.5 * (code_b - code_a) / (CAL_B_V - CAL_A_V)


def worst(values):
    """Value of largest magnitude, sign kept."""
    if not values:
        raise CodeError("nothing to judge")
    return max(values, key=abs)


def figures(bench, codes):
    sequence = SEQUENCES[bench]
    if len(codes) != len(sequence):
        raise CodeError(f"{bench}: expected {len(sequence)} conversions, found {len(codes)}")
    by_role = {}
    for (role, vin), code in zip(sequence, codes):
        by_role.setdefault(role, []).append((vin, code))
    code_a = by_role["cal_a"][0][1]
    code_b = by_role["cal_b"][0][1]
    result = {"codes_full_scale": codes_full_scale(code_a, code_b)}

    if bench in ("convert", "burst"):
        errors = [corrected(code, code_a, code_b) - vin / LSB_V for vin, code in by_role["test"]]
        result["error_lsb"] = abs(worst(errors))
        result["error_signed_lsb"] = worst(errors)
    elif bench == "wake":
        first = corrected(by_role["wake"][0][1], code_a, code_b)
        settled = corrected(by_role["settled"][0][1], code_a, code_b)
        result["error_lsb"] = abs(first - settled)
    elif bench == "ripple":
        quiet = corrected(by_role["quiet"][0][1], code_a, code_b)
        shifts = [corrected(code, code_a, code_b) - quiet for _, code in by_role["ripple"]]
        result["shift_lsb"] = abs(worst(shifts))
    return result


def main(argv):
    if len(argv) != 2 or argv[1] not in SEQUENCES:
        sys.stderr.write(f"usage: adc_codes.py {{{','.join(SEQUENCES)}}}\n")
        return 2
    bench = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    swing = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        codes = latched_codes(read_wave(folder / "codes.txt"), swing)
        for index, code in enumerate(codes, 1):
            print(f"raw_code_{index} = {code}")
        for name, value in figures(bench, codes).items():
            print(f"{name} = {value:.4f}")
    except (CodeError, OSError) as error:
        sys.stderr.write(f"adc_codes: {error}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
