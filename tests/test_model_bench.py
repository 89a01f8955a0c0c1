import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import kahla_model as model  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
HALF = 0.5 / 2.56e6


# RAMP FIT
def test_output_resistance_of_known_line():
    voltage = np.linspace(0, 0.6, 61)
    current, resistance = bench.fit_output_resistance(voltage, 65e-9 - voltage / 100e9)
    assert current == pytest.approx(65e-9)
    assert resistance == pytest.approx(100e9, rel=1e-6)
    _, rising = bench.fit_output_resistance(voltage, 65e-9 + voltage / 100e9)
    assert rising == pytest.approx(-100e9, rel=1e-6)


def test_output_resistance_needs_a_positive_current():
    voltage = np.linspace(0, 0.6, 61)
    with pytest.raises(bench.BenchError):
        bench.fit_output_resistance(voltage, -65e-9 + 0 * voltage)


def test_ramp_fit_recovers_known_ramp():
    truth = model.Ramp(pedestal_v=-0.4e-3, slope_v_per_s=6.5e3, decay_per_s=6.5e3 / (100e9 * 65e-9))
    t = np.linspace(0, 100e-6, 4001)
    ramp, residual = bench.fit_ramp(t, model.ramp_voltage(t, truth), 65e-9, 100e9)
    assert ramp.slope_v_per_s == pytest.approx(6.5e3, rel=1e-4)
    assert ramp.pedestal_v == pytest.approx(-0.4e-3, abs=2e-6)
    assert ramp.decay_per_s == pytest.approx(truth.decay_per_s, rel=1e-3)
    assert residual < 1e-6


def test_ramp_fit_needs_the_range():
    t = np.linspace(0, 10e-6, 100)
    with pytest.raises(bench.BenchError):
        bench.fit_ramp(t, 6.5e3 * t, 65e-9, 100e9)


# COMPARATOR FIT
def test_delay_fit_recovers_known_terms():
    slopes = np.array([3.2e3, 4.8e3, 6.4e3, 9.6e3, 12.8e3])
    levels = 0.26 + 150e-9 * slopes + 3e-5 * np.sqrt(slopes)
    base, delay, root = bench.fit_delay(levels, slopes)
    assert (base, delay, root) == pytest.approx((0.26, 150e-9, 3e-5), rel=1e-6)


def test_delay_fit_needs_three_slopes():
    with pytest.raises(bench.BenchError):
        bench.fit_delay([0.26, 0.27], [3e3, 6e3])


def test_equivalent_levels_scale_the_bend():
    straight = bench.equivalent_levels([40e-6], [0.258], 6.5e3, 0.0, 1.0)
    assert straight[0] == pytest.approx(0.26)
    assert bench.equivalent_levels([40e-6], [0.258], 6.5e3, 0.0, 0.5)[0] == pytest.approx(0.259)
    assert bench.equivalent_levels([40e-6], [0.258], 6.5e3, 0.0, 0.0)[0] == pytest.approx(0.258)


def test_trip_table_removes_delay_and_sorts():
    vins, offsets = bench.trip_table([0.3, 0.1], [0.32, 0.12], 1e4, 1e-6, 0.0)
    assert vins == [0.1, 0.3]
    assert offsets == pytest.approx([0.01, 0.01])


# TRANSISTOR RUN
def clock_wave(periods):
    t, v = [], []
    for n in range(periods):
        start = n * 2 * HALF
        t += [start, start + 2e-9, start + HALF, start + HALF + 2e-9]
        v += [0.0, 1.8, 1.8, 0.0]
    return np.array(t), np.array(v)


def test_crossings_of_known_edges():
    t, v = clock_wave(3)
    rising = bench.crossings(t, v, 0.9, rising=True)
    falling = bench.crossings(t, v, 0.9, rising=False)
    assert rising[:2] == pytest.approx([1e-9, 2 * HALF + 1e-9])
    assert falling[0] == pytest.approx(HALF + 1e-9)


def test_arrivals_take_the_first_point_past_the_level():
    t = np.array([0.0, 20e-9, 20.3e-9, 40e-9, HALF, HALF + 0.3e-9, HALF + 20e-9])
    v = np.array([0.0, 0.0, 1.5, 1.8, 1.8, 0.3, 0.0])
    assert bench.arrivals(t, v, 0.9, rising=True) == pytest.approx([20.3e-9])
    assert bench.arrivals(t, v, 0.9, rising=False) == pytest.approx([HALF + 0.3e-9])
    # a crossing halfway between two points is taken at the later one, not interpolated
    assert bench.crossings(t, v, 0.9, rising=True)[0] < 20.3e-9


def test_code_from_edges_counts_half_periods():
    edges = np.arange(10) * HALF
    assert bench.code_from_edges(2.5 * HALF, edges) == 3
    assert bench.code_from_edges(3.0 * HALF - 1e-12, edges) == 3
    with pytest.raises(bench.BenchError):
        bench.code_from_edges(20 * HALF, edges)


def test_conversion_timing_finds_release_edge_and_trip():
    clock_t, clock = clock_wave(40)
    release = 10 * 2 * HALF + 4.5e-9
    trip = release + 7.4 * HALF
    reset_t = np.array([0, release - 0.1e-9, release + 0.1e-9, 40 * 2 * HALF])
    reset = np.array([1.8, 1.8, 0.0, 0.0])
    comp_t = np.array([0, trip - 0.5e-9, trip + 0.5e-9, 40 * 2 * HALF])
    comp = np.array([0.0, 0.0, 1.8, 1.8])
    waves = (comp_t, comp, comp_t, comp, comp_t, comp, clock_t, clock, reset_t, reset)
    timing = bench.conversion_timing(waves, 1.8)
    assert len(timing) == 1
    assert timing[0]["edge"] == pytest.approx(10 * 2 * HALF + 2e-9)
    assert bench.code_from_edges(timing[0]["trip"], timing[0]["edges"]) == 8


# READERS
def test_figures_are_read():
    figures = bench.parse_figures("far_slope = 6432.1\nnoise here\ntrip_time_s_0 = 2.04E-06\n", "deck")
    assert figures == {"far_slope": 6432.1, "trip_time_s_0": 2.04e-6}


def test_garbled_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_figures("far_slope = fast\n", "deck")


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.need({"far_slope": 1.0}, "far_pedestal_v", "deck")


def test_wrdata_columns_are_read():
    voltage, current = bench.read_columns(CASES / "ramp_iv.txt", 2)
    assert voltage[-1] == pytest.approx(0.6)
    assert current[0] == pytest.approx(65.0e-9)


def test_garbled_wrdata_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "ramp_iv_garbled.txt", 2)
    (tmp_path / "nan.txt").write_text(" 0.0 6.5e-08\n 0.2 nan\n 0.4 6.5e-08\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(tmp_path / "nan.txt", 2)
    with pytest.raises(bench.BenchError):
        bench.read_columns(CASES / "ramp_iv.txt", 4)


def test_trip_sharing_a_time_step_with_an_edge_allows_both_codes():
    edges = np.arange(10) * HALF
    time = np.array([0.0, 2.9 * HALF, 3.0 * HALF - 0.5e-9, 3.0 * HALF + 0.5e-9, 10 * HALF])
    # trip 0.3 ns after edge 3, both inside one time step: the logic may see it at edge 3
    assert bench.possible_codes(3.0 * HALF + 0.3e-9, edges, time) == [3, 4]
    # trip 0.3 ns before edge 3 in the same step: edge 3 or edge 4
    assert bench.possible_codes(3.0 * HALF - 0.3e-9, edges, time) == [3, 4]
    # a time point between edge and trip decides it
    assert bench.possible_codes(2.95 * HALF, edges, time) == [3]
