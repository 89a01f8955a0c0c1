import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import core  # noqa: E402

SPICE = ROOT / "spice"
WELLS = SPICE / "core_wells.sp"
TOLERANCE = 0.01

# the core's drawn cells share one deck, every other drawn cell has its own beside it
CORE_CELLS = ("ramp", "comparator", "sample_hold")


def deck(cell):
    return WELLS if cell in CORE_CELLS else SPICE / f"{cell}_wells.sp"


def parse(text):
    """Instances of a well-junction deck: name -> (nodes, model, parameters)."""
    instances = {}
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise ValueError(f"not an instance: {line}")
        parameters = {}
        names = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = float(value)
            else:
                names.append(word)
        if len(names) != 3:
            raise ValueError(f"expected anode, cathode and model: {line}")
        instances[words[0].lower()] = (names[0], names[1], names[2], parameters)
    return instances


def mismatches(text, table):
    """Every disagreement between drawn junctions and the deck, as readable lines."""
    problems = []
    instances = parse(text)
    prefixes = set()
    for cell, junction in table:
        name = junction["name"].lower()
        prefixes.add(name.split("_")[0] + "_")
        if name not in instances:
            problems.append(f"{cell}: {name} missing")
            continue
        anode, cathode, model, parameters = instances[name]
        if (anode, cathode, model) != (junction["anode"], junction["cathode"], junction["model"]):
            problems.append(f"{cell}: {name} is {anode} {cathode} {model}")
        for key in ("area", "perim"):
            value = parameters.get(key)
            if value is None or abs(value - junction[key]) > TOLERANCE * junction[key]:
                problems.append(f"{cell}: {name} {key}={value}, drawn {junction[key]:.3f}")
    drawn = {junction["name"].lower() for _, junction in table}
    for name in instances:
        if any(name.startswith(prefix) for prefix in prefixes) and name not in drawn:
            problems.append(f"{name} is not drawn")
    return problems


@pytest.fixture(scope="module")
def drawn():
    rows = core.well_table()
    assert rows, "no drawn cell has well junctions"
    return rows


@pytest.fixture(scope="module")
def table(drawn):
    return drawn


def test_deck_matches_drawn_wells(table):
    for path in sorted({deck(cell) for cell, _ in table}):
        rows = [(cell, junction) for cell, junction in table if deck(cell) == path]
        assert mismatches(path.read_text(), rows) == [], path.name


def test_every_drawn_cell_has_its_deck(table):
    drawn = {name for name, _ in core.modules()}
    assert {"ramp", "comparator"} <= drawn
    for cell in drawn - set(CORE_CELLS):
        assert deck(cell).exists(), cell
        assert any(row_cell == cell for row_cell, _ in table), f"{cell} reports no well"


def test_ramp_wells_are_all_there(table):
    names = {junction["name"] for cell, junction in table if cell == "ramp"}
    assert {"xramp_pw", "xramp_dnw"} <= names
    assert any(name.startswith("xramp_nw") for name in names)


def test_comparator_wells_are_all_there(table):
    rows = {junction["name"]: junction for cell, junction in table if cell == "comparator"}
    assert {"xcomp_pw", "xcomp_dnw", "xcomp_nw_vdda", "xcomp_nw_vddd", "xcomp_nw_ring"} <= set(rows)
    assert all(junction["cathode"] == "VSS" for name, junction in rows.items() if name in ("xcomp_pw", "xcomp_dnw", "xcomp_nw_ring"))


def test_pair_well_is_drawn_on_cs(drawn):
    pair = [junction for cell, junction in drawn if junction["name"] == "xcomp_nw_cs"]
    assert [junction["cathode"] for junction in pair] == ["cs"]
    assert pair[0]["area"] > 0


def test_island_rings_on_vss(table):
    rings = [junction for cell, junction in table if cell in CORE_CELLS and "ring" in junction["about"]]
    assert len(rings) == 2
    assert all(junction["cathode"] == "VSS" for junction in rings)


def test_changed_area_is_caught(table):
    _, junction = next(row for row in table if row[0] == "ramp")
    table = [row for row in table if deck(row[0]) == WELLS]
    text = WELLS.read_text()
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(junction["name"] + " "):
            line = line.replace("area=", "area=1", 1)
        lines.append(line)
    assert mismatches("\n".join(lines), table)


def test_garbled_deck_fails(table):
    text = WELLS.read_text().replace("area=", "area ", 1)
    with pytest.raises(ValueError):
        mismatches(text + "\nxbroken VSS\n", table)


def test_stale_line_is_caught(table):
    table = [row for row in table if deck(row[0]) == WELLS]
    text = WELLS.read_text().replace(".ends", "xramp_nw9 VSS VDDA sky130_fd_pr__model__parasitic__diode_ps2nw area=1 perim=4\n.ends")
    assert any("xramp_nw9" in problem for problem in mismatches(text, table))
