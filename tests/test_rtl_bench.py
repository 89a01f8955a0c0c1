import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import rtl_bench  # noqa: E402

DUT = "`timescale 1ns/1ps\nmodule dut; endmodule\n"


def bench(tmp_path, body):
    rtl = tmp_path / "dut.sv"
    rtl.write_text(DUT)
    tests = tmp_path / "tests"
    tests.mkdir(exist_ok=True)
    (tests / "tb.sv").write_text(f"`timescale 1ns/1ps\nmodule tb; initial begin {body} $finish; end endmodule\n")
    return rtl, tests


@pytest.fixture
def work(tmp_path, monkeypatch):
    def setup(body):
        rtl, tests = bench(tmp_path, body)
        monkeypatch.setattr(rtl_bench, "RTL", rtl)
        monkeypatch.setattr(rtl_bench, "TESTS", tests)
        out = tmp_path / "out"
        out.mkdir(exist_ok=True)
        return out
    return setup


def test_figure_passes_through(work, capsys):
    out = work('$display("failures = 3");')
    assert rtl_bench.run_bench(out, "tb", "failures")
    assert capsys.readouterr().out.strip() == "failures = 3"


def test_missing_figure_fails(work):
    out = work('$display("all good");')
    assert not rtl_bench.run_bench(out, "tb", "failures")


def test_garbled_figure_fails(work):
    out = work('$display("failures = three");')
    assert not rtl_bench.run_bench(out, "tb", "failures")


def test_repeated_figure_fails(work):
    out = work('$display("failures = 0"); $display("failures = 1");')
    assert not rtl_bench.run_bench(out, "tb", "failures")


def test_compile_error_fails(work):
    out = work("this is not verilog;")
    assert not rtl_bench.run_bench(out, "tb", "failures")
