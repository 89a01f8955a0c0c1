#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import rtl_bench

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "run.sh"
STAGE = Path("sky130hd") / "kahla_ctrl" / "base"
CORNERS = ("slow", "fast")
CELLS = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"

# Flops get a unit delay of 1 ps. The customary 1 ns would move every flop output to the
# instant, 1 ns after the clock edge, at which the testbenches sample. 1 ps still orders each
# flop after its clock edge and stays inside the testbenches' 10 ps tolerance.
GATE_OPTIONS = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.001"]

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


# The last line with the message's code must read in full, so that a garbled final count
# never falls back on an earlier one.
def last_count(text, code, pattern, where):
    lines = [line.strip() for line in text.splitlines() if code in line]
    if not lines:
        raise ReportError(f"{where}: no {code} line")
    found = re.fullmatch(pattern, lines[-1])
    if not found:
        raise ReportError(f"{where}: unreadable line '{lines[-1]}'")
    return int(found.group(1))


def only_count(text, pattern, where):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{where}: expected one line matching '{pattern}', found {len(found)}")
    return int(found[0])


# ROUTING CHECKS
# The DRC count is the last DRT-0199 line of 5_2_route.log, and 5_route_drc.rpt, which is
# empty when clean, must hold as many markers. The antenna count is the nets of the last
# ANT-0002 line of the same log, from check_antennas after the last repair. The slew,
# capacitance and fanout counts come from 6_finish.rpt.
def routing_violations(orfs):
    logs = orfs / "logs" / STAGE
    reports = orfs / "reports" / STAGE

    route_log = logs / "5_2_route.log"
    route = read(route_log)
    drc = last_count(route, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    markers = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    if markers != drc:
        raise ReportError(f"{reports / '5_route_drc.rpt'}: {markers} markers, but the route log counts {drc}")
    antenna = last_count(route, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)

    finish_report = reports / "6_finish.rpt"
    finish = read(finish_report)
    electrical = sum(only_count(finish, rf"^max {check} violation count (\d+)\s*$", finish_report)
                     for check in ("slew", "cap", "fanout"))
    return drc + antenna + electrical


# SLACK
# 6_corner_slack.rpt holds, for each corner and for max (setup, recovery) and min (hold,
# removal), one slack per path group.
def corner_slacks(text, where):
    slacks = {}
    block = None
    for line in text.splitlines():
        line = line.strip()
        heading = re.match(r"^corner (\S+) (max|min)$", line)
        if heading:
            block = (heading.group(1), heading.group(2))
            if block in slacks:
                raise ReportError(f"{where}: corner {block[0]} {block[1]} given twice")
            slacks[block] = []
            continue
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        row = re.match(rf"^(\S+)\s+{NUMBER}$", line)
        if block is None or not row:
            raise ReportError(f"{where}: unreadable line '{line}'")
        slacks[block].append(float(row.group(2)))

    named = sorted({corner for corner, _ in slacks})
    if named != sorted(CORNERS):
        raise ReportError(f"{where}: corners {', '.join(named)}, expected {', '.join(CORNERS)}")
    worst = {}
    for delay in ("max", "min"):
        for corner in CORNERS:
            if not slacks.get((corner, delay)):
                raise ReportError(f"{where}: no {delay} slack at corner {corner}")
        worst[delay] = min(min(slacks[(corner, delay)]) for corner in CORNERS)
    return worst["max"], worst["min"]


def derate_present(orfs):
    sdc_path = orfs / "results" / STAGE / "6_final.sdc"
    sdc = read(sdc_path)
    for side, value in (("early", r"0\.95"), ("late", r"1\.05")):
        if not re.search(rf"^set_timing_derate -{side} {value}0*\s*$", sdc, re.MULTILINE):
            raise ReportError(f"{sdc_path}: no {side} derate of 5%")


def flow_figures(orfs):
    violations = routing_violations(orfs)
    derate_present(orfs)
    report = orfs / "reports" / STAGE / "6_corner_slack.rpt"
    setup, hold = corner_slacks(read(report), report)
    return violations, setup, hold


# GATE-LEVEL LOGIC RUN
def run_gates(work):
    netlist = work / "orfs" / "results" / STAGE / "1_2_yosys.v"
    if not netlist.is_file():
        sys.stderr.write(f"{netlist}: missing\n")
        return False
    cells = Path(os.environ["PDK_ROOT"]) / CELLS
    gates = work / "gates"
    gates.mkdir(exist_ok=True)
    sources = [cells / "primitives.v", cells / "sky130_fd_sc_hd.v", netlist]
    passed = True
    for bench, figure in rtl_bench.BENCHES:
        passed = rtl_bench.run_bench(gates, bench, figure, sources, GATE_OPTIONS, "gate_") and passed
    return passed


def main():
    work, scratch = rtl_bench.work_folder("kahla_flow_")

    passed = True
    with open(work / "flow.log", "w") as log:
        result = subprocess.run([str(FLOW), str(work / "orfs")], stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        sys.stderr.write(f"flow exited with {result.returncode}, see {work / 'flow.log'}\n")
        passed = False
    else:
        try:
            violations, setup, hold = flow_figures(work / "orfs")
            print(f"violations = {violations}")
            print(f"setup_slack_ns = {setup:.4f}")
            print(f"hold_slack_ns = {hold:.4f}")
        except ReportError as error:
            sys.stderr.write(f"{error}\n")
            passed = False
        passed = run_gates(work) and passed

    if scratch is not None:
        scratch.cleanup()
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
