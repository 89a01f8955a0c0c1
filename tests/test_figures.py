import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc" / "figures"))
import make_figures  # noqa: E402
from make_figures import FigureError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "figures"
HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


# VALUES.CSV
def test_worst_corner_is_the_largest_value_in_both_orders(tmp_path):
    for order in ((0.31, 0.74), (0.74, 0.31)):
        path = values_file(tmp_path, [
            "inl_stretch,ff_hot,9.0,LSB,model",
            f"inl,tt,{order[0]},LSB,model",
            f"inl,ff_hot,{order[1]},LSB,model",
            "dnl,tt,5.0,LSB,model",
        ])
        where, value = make_figures.worst_place(make_figures.read_values(path, "inl"))
        assert value == pytest.approx(0.74)
        assert where == ("ff_hot" if order[1] > order[0] else "tt")


def test_worst_is_by_value_not_magnitude(tmp_path):
    path = values_file(tmp_path, ["inl,tt,-0.9,LSB,model", "inl,ss_cold,0.2,LSB,model"])
    assert make_figures.worst_place(make_figures.read_values(path, "inl")) == ("ss_cold", 0.2)


def test_missing_row_fails(tmp_path):
    path = values_file(tmp_path, ["dnl,tt,0.1,LSB,model"])
    with pytest.raises(FigureError, match="no row inl"):
        make_figures.read_values(path, "inl")


def test_garbled_value_fails(tmp_path):
    for value in ("0.4x", "", "nan"):
        path = values_file(tmp_path, ["inl,tt,0.2,LSB,model", f"inl,ff_hot,{value},LSB,model"])
        with pytest.raises(FigureError):
            make_figures.read_values(path, "inl")


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        make_figures.read_values(tmp_path / "values.csv", "inl")
    path = tmp_path / "values.csv"
    path.write_text("row,value\ninl,0.2\n")
    with pytest.raises(FigureError, match="no column where"):
        make_figures.read_values(path, "inl")


# WRDATA
def test_wrdata_pairs_of_columns():
    first, second = make_figures.read_wrdata(CASES / "sweep_two_vectors.txt", 2)
    assert first == ([-0.2, 0.0, 0.2], [0.15, 25.0, 1250.0])
    assert second == ([-0.2, 0.0, 0.2], [-3.0, -1.0, 4.0])


def test_wrdata_garbled_or_wrong_width_fails():
    with pytest.raises(FigureError, match=":2:"):
        make_figures.read_wrdata(CASES / "sweep_garbled.txt", 2)
    with pytest.raises(FigureError, match="expected 2 columns"):
        make_figures.read_wrdata(CASES / "sweep_two_vectors.txt", 1)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        make_figures.read_wrdata(tmp_path / "gidl_sweep.txt", 1)


# RUN LOG
def test_printed_figure_takes_the_last_line(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("vneg_v              =  -2.370000e-01\nvneg_v_first = 1\nvneg_v = -0.237\n")
    assert make_figures.read_printed(path, "vneg_v") == pytest.approx(-0.237)


def test_printed_figure_missing_or_failed(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("current_na = 2.1\n")
    with pytest.raises(FigureError, match="no line"):
        make_figures.read_printed(path, "vneg_v")
    path.write_text("vneg_v = failed\n")
    with pytest.raises(FigureError, match="not a number"):
        make_figures.read_printed(path, "vneg_v")


# DECK
def test_deck_parameters_and_temperature(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at ff\n.temp 70\n.param vdd=1.98\n.param wg=1 lg=0.15\n.param vref=0.5\n")
    assert make_figures.read_param(deck, "temp") == 70
    assert make_figures.read_param(deck, "lg") == pytest.approx(0.15)
    assert make_figures.read_param(deck, "vref") == pytest.approx(0.5)
    with pytest.raises(FigureError, match="no vneg"):
        make_figures.read_param(deck, "vneg")


# TRIP OF A CONVERSION
def waves(trips, period=1.0, step=0.25):
    """RAMP, HOLD, COMP, CLK and RESET as wrdata pairs, RESET low from 10 + 100 n to the trip."""
    times = [index * step for index in range(int(100 * (len(trips) + 1) / step))]
    releases = [10.0 + 100.0 * index for index in range(len(trips))]
    reset, comp = [], []
    for time in times:
        ramping = any(release <= time < release + trip for release, trip in zip(releases, trips))
        tripped = any(release + trip <= time < release + trip + 2 for release, trip in zip(releases, trips))
        reset.append(0.0 if ramping else 1.8)
        comp.append(1.8 if tripped else 0.0)
    clk = [1.8 if (time % period) < period / 2 else 0.0 for time in times]
    flat = [0.0] * len(times)
    return [(times, flat), (times, flat), (times, comp), (times, clk), (times, reset)]


def test_trip_of_the_third_conversion():
    release, trip = make_figures.find_trip(waves([30.0, 5.0, 47.0, 12.0]), 3)
    # crossings sit halfway between the samples either side of the step
    assert release == pytest.approx(210.0 - 0.125)
    assert trip == pytest.approx(257.0 - 0.125)


def test_trip_missing_fails():
    with pytest.raises(FigureError, match="releases"):
        make_figures.find_trip(waves([30.0, 5.0]), 3)
    broken = waves([30.0, 5.0, 47.0])
    broken[2] = (broken[2][0], [0.0] * len(broken[2][0]))
    with pytest.raises(FigureError, match="COMP never rises"):
        make_figures.find_trip(broken, 3)
