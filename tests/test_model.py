import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import kahla_model as model  # noqa: E402

HALF = 0.5 / 2.56e6


def straight(slope=6.5e3, offsets=(0.0, 0.0), vins=(0.0, 0.55), delay=0.0, root=0.0, duty=0.5):
    return model.Params(
        ramp=model.Ramp(pedestal_v=0.0, slope_v_per_s=slope, decay_per_s=0.0),
        comparator=model.Comparator(delay_s=delay, delay_root=root, trip_vin_v=list(vins),
                                    trip_offset_v=list(offsets)),
        clock=model.Clock(duty=duty))


# RAMP AND COUNTER GRID
def test_straight_ramp_codes():
    params = straight()
    # 0.25 V at 6.5 mV/us is 38.46 us, 196.9 half periods, so the first high sample is 197
    assert model.raw_code(0.25, params)[0] == 197
    assert model.figures(params)["codes_full_scale"] == pytest.approx(0.5 / 6.5e3 / HALF, rel=1e-3)


def test_slower_ramp_gives_more_codes():
    assert model.raw_code(0.25, straight(slope=3.25e3))[0] == 394


def test_pedestal_lowers_the_code():
    params = straight()
    params.ramp.pedestal_v = 0.0065
    # 6.5 mV of pedestal is 1 us, 5.12 half periods earlier
    assert model.raw_code(0.25, params)[0] == 192


def test_ramp_time_inverts_voltage():
    ramp = model.Ramp(pedestal_v=0.001, slope_v_per_s=6.5e3, decay_per_s=400.0)
    t = np.linspace(0, 80e-6, 9)
    assert np.allclose(model.ramp_time(model.ramp_voltage(t, ramp), ramp), t, rtol=0, atol=1e-12)


def test_bow_gives_known_inl():
    params = straight()
    params.ramp.decay_per_s = 500.0
    # chord deviation of S0 (t - c t^2 / 2) is S0 c T^2 / 8, with T the time to full scale
    total = float(model.ramp_time(0.5, params.ramp))
    width = 0.5 / (total / HALF)
    expected = 6.5e3 * 500.0 * total ** 2 / 8 / width
    assert model.figures(params)["inl_lsb"] == pytest.approx(expected, rel=0.05)


def test_bow_sign_does_not_change_magnitude():
    rising = straight()
    rising.ramp.decay_per_s = 300.0
    falling = straight()
    falling.ramp.decay_per_s = -300.0
    assert model.figures(rising)["inl_lsb"] == pytest.approx(model.figures(falling)["inl_lsb"], rel=0.05)


def test_duty_cycle_alternates_code_widths():
    for duty in (0.4, 0.6):
        figures = model.figures(straight(duty=duty))
        assert figures["dnl_lsb"] == pytest.approx(0.2, abs=0.01)


def test_trip_filter_skips_a_lone_sample():
    assert model.trip_index([False, True, False, True, True]) == 3
    assert model.trip_index([True, True]) == 0
    assert model.trip_index([False, True, False]) is None


def test_trip_beyond_window_is_overrange():
    assert model.raw_code(0.5, straight(slope=1e3))[0] == model.CODE_OVER


# TRIP LEVEL AND DELAY
def test_gain_error_of_trip_level_is_removed():
    vins = np.linspace(0, 0.55, 17)
    params = straight(offsets=0.01 + 0.02 * vins, vins=vins)
    assert model.figures(params)["inl_lsb"] < 0.02


def test_bent_trip_level_gives_known_inl():
    vins = np.linspace(0, 0.55, 17)
    params = straight(offsets=0.032 * (vins - 0.25) ** 2, vins=vins)
    width = 6.5e3 * HALF
    # chord deviation of a (v - 0.25)^2 over 0 to 0.5 V is a 0.25^2 at mid-scale, less the grid
    assert model.figures(params)["inl_lsb"] == pytest.approx(0.032 * 0.0625 / width, rel=0.1)


def test_comparator_delay_against_slope():
    comparator = model.Comparator(delay_s=100e-9, delay_root=2e-5, trip_vin_v=[0, 0.55], trip_offset_v=[0, 0])
    assert model.comparator_delay(4e4, comparator) == pytest.approx(200e-9)
    assert model.comparator_delay(1e4, comparator) == pytest.approx(300e-9)


def test_delay_moves_the_trip_later():
    early = model.trip_time(0.25, straight())
    late = model.trip_time(0.25, straight(delay=1e-6))
    assert late - early == pytest.approx(1e-6)


def test_input_outside_table_fails():
    with pytest.raises(model.ModelError):
        model.trip_offset(0.6, straight().comparator)


# AGREEMENT
def test_agreement_picks_worst_in_both_orders():
    # a pair 192 codes apart makes one raw code one LSB
    assert model.agreement([110, 200], [111, 200], 100, 292) == pytest.approx(1.0)
    assert model.agreement([200, 110], [200, 111], 100, 292) == pytest.approx(1.0)
    assert model.agreement([110, 200], [110, 198], 100, 292) == pytest.approx(2.0)
    assert model.agreement([110, 198], [110, 200], 100, 292) == pytest.approx(2.0)


def test_agreement_rejects_unpaired_codes():
    with pytest.raises(model.ModelError):
        model.agreement([1, 2], [1], 0, 10)
    with pytest.raises(model.ModelError):
        model.agreement([1], [1], 10, 10)


# LINEARITY
def test_linearity_of_known_levels():
    inl, dnl = model.linearity([0.0, 1.0, 2.5, 3.0, 4.0])
    assert np.max(np.abs(dnl)) == pytest.approx(0.5)
    assert np.max(np.abs(inl)) == pytest.approx(0.5)


def test_linearity_rejects_broken_levels():
    with pytest.raises(model.ModelError):
        model.linearity([0.0, 1.0])
    with pytest.raises(model.ModelError):
        model.linearity([3.0, 2.0, 1.0])
    with pytest.raises(model.ModelError):
        model.linearity([0.0, float("nan"), 2.0])


# NOISE AND RIPPLE
def test_white_noise_integrates_to_known_rms():
    frequency = np.linspace(0, 1e4, 1001)
    assert model.integrated_rms(frequency, np.full_like(frequency, 1e-8)) == pytest.approx(1e-6)


def test_white_current_on_capacitor():
    frequency = np.linspace(1.0, 2e8, 2_000_001)
    density = np.full_like(frequency, 1e-13)
    # sin^2(pi f T) / (pi f)^2 integrates to T/2 over f from 0 to infinity
    expected = math.sqrt(1e-26 * 40e-6 / 2) / 10e-12
    assert model.integrated_charge_v(frequency, density, 10e-12, 40e-6) == pytest.approx(expected, rel=0.02)


def test_noise_spectrum_must_rise():
    with pytest.raises(model.ModelError):
        model.integrated_rms([10.0, 1.0], [1.0, 1.0])


def test_ripple_shift_adds_ramp_and_trip():
    params = straight()
    params.ripple = model.Ripple(ramp_delay_s=10e-9, trip_shift_v=100e-6)
    assert model.ripple_shift_v(params) == pytest.approx(165e-6)
    params.ripple = model.Ripple(ramp_delay_s=-10e-9, trip_shift_v=0.0)
    assert model.ripple_shift_v(params) == pytest.approx(-65e-6)


# PARAMETER FILES
def test_parameters_round_trip(tmp_path):
    params = straight(delay=50e-9)
    params.to_json(tmp_path / "p.json")
    again = model.Params.from_json(tmp_path / "p.json")
    assert again.comparator.delay_s == pytest.approx(50e-9)
    assert model.raw_code(0.3, again)[0] == model.raw_code(0.3, params)[0]


def test_incomplete_parameters_fail(tmp_path):
    (tmp_path / "p.json").write_text(json.dumps({"ramp": {"pedestal_v": 0.0}}))
    with pytest.raises(model.ModelError):
        model.Params.from_json(tmp_path / "p.json")
