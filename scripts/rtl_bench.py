#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "kahla_ctrl.sv"
TESTS = ROOT / "tests" / "rtl"

# testbench, figure it prints once at its end
# RTL_INTERNALS lets the testbench force the logic's inner state, which the netlist has not.
BENCHES = [
    ("kahla_ctrl_tb", "failures"),
    ("kahla_ctrl_reset_tb", "unknown_outputs"),
]


def run_bench(work, bench, figure, sources=None, options=(), prefix=""):
    sources = [RTL] if sources is None else sources
    image = work / f"{bench}.vvp"
    compile_cmd = ["iverilog", "-g2012", "-Wall", *options, "-o", str(image),
                   *[str(source) for source in sources], str(TESTS / f"{bench}.sv")]
    result = subprocess.run(compile_cmd, capture_output=True, text=True)
    (work / f"{bench}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.stderr.write(f"{bench}: iverilog failed\n")
        return False

    result = subprocess.run(["vvp", "-n", str(image)], cwd=work, capture_output=True, text=True)
    (work / f"{bench}.log").write_text(result.stdout + result.stderr)
    pattern = re.compile(rf"^{figure} = (\d+)\s*$")
    lines = [line for line in result.stdout.splitlines() if pattern.match(line)]
    for line in result.stdout.splitlines():
        if line.startswith("FAIL"):
            sys.stderr.write(f"{bench}: {line}\n")
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        sys.stderr.write(f"{bench}: vvp exited with {result.returncode}\n")
        return False
    if len(lines) != 1:
        sys.stderr.write(f"{bench}: expected one '{figure} = N' line, found {len(lines)}\n")
        return False
    print(prefix + lines[0].strip())
    return True


def work_folder(prefix):
    """signoff's run folder, or a scratch folder when the script runs alone."""
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    if signoff_dir:
        work = Path(signoff_dir).resolve()
        work.mkdir(parents=True, exist_ok=True)
        return work, None
    scratch = tempfile.TemporaryDirectory(prefix=prefix)
    return Path(scratch.name), scratch


def main():
    work, scratch = work_folder("kahla_rtl_")

    passed = True
    for bench, figure in BENCHES:
        passed = run_bench(work, bench, figure, options=["-DRTL_INTERNALS"]) and passed

    if scratch is not None:
        scratch.cleanup()
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
