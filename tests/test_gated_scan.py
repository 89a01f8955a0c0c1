"""Tests of the gated devices' stress scan, benches/include/gated_scan.inc.

Each case is a small ngspice deck of PWL sources whose answer is known: the gated line at
1.98 V with a drain or source pushed under VSS at a chosen time."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCAN = ROOT / "benches" / "include" / "gated_scan.inc"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")

# the wake at 2 us, the sleep entry at 20 us, in a 24 us run
HEAD = """gated scan case
vg g 0 pwl(0 -0.23 2u -0.23 2.1u 1.98 20u 1.98 20.1u -0.23)
rg g 0 1meg
"""


def run(tmp_path, sources, gated_list):
    deck = HEAD + "".join(f"{line}\n" for line in sources) + f"""
.control
set num_threads=1
set gated_list = ( {gated_list} )
tran 10n 24u 0 10n
let gate = v(g)
let t_wake = 2e-6
let t_sleep = 20e-6
.endc
.include {SCAN}
.end
"""
    path = tmp_path / "case.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, flags=re.M)}
    worst = re.search(r"^worst gated device: (\S+) at (\S+) us$", output, flags=re.M)
    return figures, worst, output


def dip(name, node, time_us, level):
    """A node at 0 V that dips to `level` for 100 ns at `time_us`."""
    t = time_us * 1e-6
    return [f"v{name} {node} 0 pwl(0 0 {t:.9g} 0 {t + 50e-9:.9g} {level} {t + 100e-9:.9g} 0)", f"r{name} {node} 0 1meg"]


def test_drain_under_vss_in_conversion(tmp_path):
    figures, worst, _ = run(tmp_path, dip("d", "d", 10, -0.05), "dev.a v(d) vss")
    assert figures["gated_max_v"] == pytest.approx(2.03, abs=1e-4)
    assert figures["gated_convert_max_v"] == pytest.approx(2.03, abs=1e-4)
    assert figures["gated_wake_max_v"] == pytest.approx(1.98, abs=1e-4)
    assert worst.group(1) == "dev.a"
    assert float(worst.group(2)) == pytest.approx(10.05, abs=0.02)


def test_gate_to_source_counts(tmp_path):
    sources = dip("s", "s", 12, -0.1) + ["vd d 0 0", "rd d 0 1meg"]
    figures, worst, _ = run(tmp_path, sources, "dev.a v(d) v(s)")
    assert figures["gated_max_v"] == pytest.approx(2.08, abs=1e-4)
    assert float(worst.group(2)) == pytest.approx(12.05, abs=0.02)


@pytest.mark.parametrize("order", ["ab", "ba"])
def test_worst_device_in_either_order(tmp_path, order):
    sources = dip("a", "da", 8, -0.03) + dip("b", "db", 15, -0.06)
    entries = {"a": "dev.a v(da) vss", "b": "dev.b v(db) vss"}
    figures, worst, _ = run(tmp_path, sources, " ".join(entries[key] for key in order))
    assert figures["gated_max_v"] == pytest.approx(2.04, abs=1e-4)
    assert worst.group(1) == "dev.b"


def test_phases_are_kept_apart(tmp_path):
    # a wake dip at 3 us (inside 2 us of the wake) and a sleep-entry dip at 19.5 us
    sources = dip("w", "dw", 3, -0.02) + dip("e", "de", 19.5, -0.04)
    figures, _, _ = run(tmp_path, sources, "dev.w v(dw) vss dev.e v(de) vss")
    assert figures["gated_wake_max_v"] == pytest.approx(2.00, abs=1e-4)
    assert figures["gated_sleep_entry_max_v"] == pytest.approx(2.02, abs=1e-4)
    assert figures["gated_convert_max_v"] == pytest.approx(1.98, abs=1e-4)


def test_missing_node_fails(tmp_path):
    figures, _, output = run(tmp_path, ["vd d 0 0", "rd d 0 1meg"], "dev.a v(nowhere) vss")
    assert "rror" in output
    assert figures["gated_max_v"] >= 1e3


def test_garbled_list_fails(tmp_path):
    # a device with no source node: the next entry's name falls in as a node
    figures, _, output = run(tmp_path, ["vd d 0 0", "rd d 0 1meg"], "dev.a v(d) dev.b v(d) vss")
    assert "rror" in output
    assert figures["gated_max_v"] >= 1e3
