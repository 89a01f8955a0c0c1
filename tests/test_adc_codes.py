import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "post"))
import adc_codes  # noqa: E402

# IDEAL CONVERTER: raw code = 40 + 640 * VIN, so one raw code is 1/640 V


def ideal(vin):
    return round(40 + 640 * vin)


def wave(codes, swing=1.8, period=1e-6):
    """DONE pulses with the code held through each pulse, as the deck writes them."""
    rows = [(0.0, 0.0, 0.0, 0.0)]
    time = 0.0
    for code in codes:
        for done in (0.0, swing, swing, 0.0):
            time += period / 4
            rows.append((time, done, time, float(code)))
    return "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"


def test_known_codes_give_known_error(tmp_path):
    # calibration codes are exact, the 250 mV code is 3 raw codes high
    codes = [ideal(0.0625), ideal(0.010), ideal(0.250) + 3, ideal(0.490), ideal(0.4375)]
    path = tmp_path / "codes.txt"
    path.write_text(wave(codes))
    latched = adc_codes.latched_codes(adc_codes.read_wave(path), 1.8)
    assert latched == [round(code) for code in codes]
    result = adc_codes.figures("convert", latched)
    # 3 raw codes of 1/640 V each, in 0.5/256 V LSB
    assert result["error_lsb"] == pytest.approx(3 / 640 / (0.5 / 256), abs=1e-9)
    assert result["error_signed_lsb"] > 0
    assert result["codes_full_scale"] == pytest.approx(320.0)


def test_sign_of_error_follows_code():
    low = [ideal(0.0625), ideal(0.010), ideal(0.250) - 6, ideal(0.490), ideal(0.4375)]
    result = adc_codes.figures("convert", low)
    assert result["error_signed_lsb"] == pytest.approx(-6 / 640 / (0.5 / 256))


def test_worst_picks_largest_magnitude_in_both_orders():
    assert adc_codes.worst([0.5, -1.5]) == -1.5
    assert adc_codes.worst([-1.5, 0.5]) == -1.5
    assert adc_codes.worst([2.0, -0.1]) == 2.0
    assert adc_codes.worst([-0.1, 2.0]) == 2.0


def test_ripple_shift_against_quiet_code():
    base = [ideal(0.0625), ideal(0.4375), ideal(0.25)]
    shifted = base + [ideal(0.25), ideal(0.25) + 1, ideal(0.25) - 2, ideal(0.25)]
    result = adc_codes.figures("ripple", shifted)
    assert result["shift_lsb"] == pytest.approx(2 / 640 / (0.5 / 256))


def test_wake_compares_first_and_settled_codes():
    codes = [ideal(0.25) + 4, ideal(0.0625), ideal(0.4375), ideal(0.25)]
    result = adc_codes.figures("wake", codes)
    assert result["error_lsb"] == pytest.approx(4 / 640 / (0.5 / 256))


def test_wrong_conversion_count_fails():
    with pytest.raises(adc_codes.CodeError):
        adc_codes.figures("convert", [100, 200, 300])


def test_falling_calibration_fails():
    with pytest.raises(adc_codes.CodeError):
        adc_codes.figures("convert", [300, 100, 200, 250, 100])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 0 0 0\n1e-6 x 1e-6 5\n")
    with pytest.raises(adc_codes.CodeError):
        adc_codes.read_wave(path)
    path.write_text("0 0 0\n")
    with pytest.raises(adc_codes.CodeError):
        adc_codes.read_wave(path)


def test_missing_file_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert adc_codes.main(["adc_codes.py", "convert"]) == 1
