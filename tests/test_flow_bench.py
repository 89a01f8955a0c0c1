import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow_bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"

# where the flow leaves each file under its work folder
PLACES = {
    "5_2_route.log": "logs",
    "5_route_drc.rpt": "reports",
    "6_finish.rpt": "reports",
    "6_corner_slack.rpt": "reports",
    "6_final.sdc": "results",
}


@pytest.fixture
def orfs(tmp_path):
    for name, kind in PLACES.items():
        folder = tmp_path / kind / flow_bench.STAGE
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, folder / name)
    return tmp_path


def place(orfs, name):
    return orfs / PLACES[name] / flow_bench.STAGE / name


def edit(orfs, name, old, new):
    path = place(orfs, name)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_answer(orfs):
    # 3 DRC markers, 2 antenna nets, 1 slew, 0 capacitance and 4 fanout violations
    violations, setup, hold = flow_bench.flow_figures(orfs)
    assert violations == 10
    assert setup == pytest.approx(12.5)
    assert hold == pytest.approx(-0.0421)


def test_worst_corner_in_either_order(orfs):
    path = place(orfs, "6_corner_slack.rpt")
    blocks = path.read_text().split("corner ")[1:]
    path.write_text("".join("corner " + block for block in blocks[2:] + blocks[:2]))
    violations, setup, hold = flow_bench.flow_figures(orfs)
    assert setup == pytest.approx(12.5)
    assert hold == pytest.approx(-0.0421)


def test_worst_setup_at_the_fast_corner(orfs):
    edit(orfs, "6_corner_slack.rpt", "25.0000", "6.2500")
    assert flow_bench.flow_figures(orfs)[1] == pytest.approx(6.25)


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(orfs, name):
    place(orfs, name).unlink()
    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(orfs)


def test_missing_corner_fails(orfs):
    path = place(orfs, "6_corner_slack.rpt")
    path.write_text(path.read_text().split("corner fast min")[0])
    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(orfs)


def test_unknown_corner_fails(orfs):
    edit(orfs, "6_corner_slack.rpt", "corner fast min", "corner typical min")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(orfs)


@pytest.mark.parametrize("name, old, new", [
    ("6_corner_slack.rpt", "12.5000", "12.5OOO"),
    ("6_finish.rpt", "max fanout violation count 4", "max fanout violation count four"),
    ("5_2_route.log", "Number of violations = 3.", "Number of violations = ?."),
    ("5_2_route.log", "Found 2 net violations.", "Found net violations."),
])
def test_garbled_number_fails(orfs, name, old, new):
    edit(orfs, name, old, new)
    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(orfs)


def test_drc_markers_must_match_the_route_log(orfs):
    edit(orfs, "5_2_route.log", "Number of violations = 3.", "Number of violations = 0.")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(orfs)


def test_derate_must_be_set(orfs):
    edit(orfs, "6_final.sdc", "set_timing_derate -late 1.0500", "")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.flow_figures(orfs)
