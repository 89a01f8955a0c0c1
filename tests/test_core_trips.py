import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
import core_trips  # noqa: E402
from adc_codes import CodeError  # noqa: E402

INPUTS = [0.0625, 0.010, 0.250, 0.490, 0.4375]
HALF = core_trips.HALF_PERIOD_US

# IDEAL CORE: the trip comes 12 + 640 * VIN raw codes after release


def printout(delays_codes, release_first=10.0, spacing=125.0):
    lines = ["Circuit: core", "release = 1e-05"]
    for index, code in enumerate(delays_codes, 1):
        release = release_first + spacing * (index - 1)
        lines.append(f"release_us_{index} = {release:.6f}")
        lines.append(f"trip_us_{index} = {release + code * HALF:.6f}")
    return "\n".join(lines) + "\n"


def ideal(vin):
    return 12 + 640 * vin


def test_linear_core_has_no_error():
    codes = core_trips.raw_codes(core_trips.read_times(printout([ideal(v) for v in INPUTS])))
    assert codes == pytest.approx([ideal(v) for v in INPUTS], abs=1e-3)
    result = core_trips.figures(codes)
    assert result["error_lsb"] == pytest.approx(0, abs=1e-3)
    assert result["codes_full_scale"] == pytest.approx(320.0, rel=1e-4)


def test_late_trip_gives_known_error_and_sign():
    # the 250 mV trip comes 2.5 raw codes late: 2.5/640 V, in 0.5/256 V LSB
    codes = [ideal(v) for v in INPUTS]
    codes[2] += 2.5
    result = core_trips.figures(core_trips.raw_codes(core_trips.read_times(printout(codes))))
    assert result["error_lsb"] == pytest.approx(2.5 / 640 / (0.5 / 256), rel=1e-3)
    assert result["error_signed_lsb"] > 0
    codes[2] -= 5.0
    result = core_trips.figures(core_trips.raw_codes(core_trips.read_times(printout(codes))))
    assert result["error_signed_lsb"] == pytest.approx(-2.5 / 640 / (0.5 / 256), rel=1e-3)


def test_worst_of_unequal_errors_in_both_orders():
    for first, second in ((1.0, -3.0), (-3.0, 1.0)):
        codes = [ideal(v) for v in INPUTS]
        codes[1] += first
        codes[3] += second
        result = core_trips.figures(core_trips.raw_codes(core_trips.read_times(printout(codes))))
        assert result["error_signed_lsb"] == pytest.approx(-3.0 / 640 / (0.5 / 256), rel=1e-3)


def test_swapped_calibration_fails():
    codes = [ideal(v) for v in reversed(INPUTS)]
    with pytest.raises(CodeError):
        core_trips.figures(core_trips.raw_codes(core_trips.read_times(printout(codes))))


def test_missing_trip_fails():
    text = printout([ideal(v) for v in INPUTS]).replace("trip_us_4", "other_4")
    with pytest.raises(CodeError):
        core_trips.read_times(text)


def test_garbled_time_fails():
    text = printout([ideal(v) for v in INPUTS]).replace("trip_us_2 = ", "trip_us_2 = x")
    with pytest.raises(CodeError):
        core_trips.read_times(text)


def test_trip_before_release_fails():
    # a failed measure keeps its old value, so a stale trip lands before its release
    codes = [ideal(v) for v in INPUTS]
    codes[3] = -5
    with pytest.raises(CodeError):
        core_trips.raw_codes(core_trips.read_times(printout(codes)))
