#!/usr/bin/env python3
# ============================================================================
# flow_figures.py     sequencer through the stock flow, routing and slack
# ============================================================================
"""Run the sequencer through the kit's OpenROAD flow and print its figures.

Usage: flow_figures.py [--reports-only]

Run from the project root. The flow works in build/logic/flow, which is
emptied first, so that no report of an earlier run can stand in for a missing
one. --reports-only reads the reports of the last run without running again.
Prints route_violations, setup_slack_ns (slow corner) and hold_slack_ns (fast
corner), and exits non-zero with no figure when anything is missing.
"""

import math
import os
import re
import shutil
import subprocess
import sys

WORK = "build/logic/flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
CORNER_LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 25
STA_MINUTES = 5


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def parse_slack_report(text, corner):
    """Worst setup and hold slack in ns from a report of sta_corner.tcl."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != f"corner {corner}":
        raise FigureError(f"slack report is not for corner {corner}")
    slack = {}
    for line in lines[1:]:
        match = re.fullmatch(r"worst slack (max|min) " + NUMBER, line)
        if match is None:
            raise FigureError(f"unreadable line in {corner} slack report: {line!r}")
        kind = match.group(1)
        if kind in slack:
            raise FigureError(f"worst slack {kind} given twice for {corner}")
        value = float(match.group(2))
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FigureError(f"worst slack {kind} of {value} ns for {corner}")
        slack[kind] = value
    for kind in ("max", "min"):
        if kind not in slack:
            raise FigureError(f"no worst slack {kind} for {corner}")
    return slack["max"], slack["min"]


def parse_route_log(text):
    """Violations left by the detailed router, from its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FigureError("detailed route log gives no violation count")
    if "Detailed routing" not in text and "detailed_route" not in text:
        raise FigureError("route log is not a detailed routing log")
    return int(counts[-1])


def count_drc_report(text):
    """Violations listed in the router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", text, flags=re.MULTILINE))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
def run(command, log_path, minutes, environment=None):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                    env=environment, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FigureError(f"{command[0]} timed out, see {log_path}")
    if result.returncode != 0:
        raise FigureError(f"{command[0]} exited {result.returncode}, see {log_path}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError:
        raise FigureError(f"missing {path}")


def run_flow(root, work):
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FigureError("FLOW_HOME is not set")
    command = ["make", "-C", work, "-f", os.path.join(flow_home, "Makefile"),
               f"DESIGN_CONFIG={root}/flow/config.mk", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    run(command, os.path.join(work, "flow.log"), FLOW_MINUTES)


def run_sta(root, work, results, corner):
    platform = os.path.join(os.environ["FLOW_HOME"], "platforms", PLATFORM)
    report = os.path.join(work, f"sta_{corner}.rpt")
    environment = dict(os.environ,
                       STA_CORNER=corner,
                       STA_LIBS=os.path.join(platform, "lib", CORNER_LIBRARIES[corner]),
                       STA_ODB=os.path.join(results, "6_final.odb"),
                       STA_SPEF=os.path.join(results, "6_final.spef"),
                       STA_SDC=os.path.join(root, "flow", "constraint.sdc"),
                       STA_REPORT=report)
    for name in ("STA_ODB", "STA_SPEF"):
        if not os.path.isfile(environment[name]):
            raise FigureError(f"missing {environment[name]}")
    if os.path.exists(report):
        os.remove(report)
    command = ["openroad", "-exit", "-no_init", "-no_splash",
               os.path.join(root, "flow", "sta_corner.tcl")]
    run(command, os.path.join(work, f"sta_{corner}.log"), STA_MINUTES, environment)
    return parse_slack_report(read(report), corner)


def figures(root, rerun=True):
    work = os.path.join(root, WORK)
    if rerun:
        run_flow(root, work)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", PLATFORM, DESIGN, "base")

    violations = parse_route_log(read(os.path.join(logs, "5_2_route.log")))
    listed = count_drc_report(read(os.path.join(reports, "5_route_drc.rpt")))
    if listed != violations:
        raise FigureError(f"router log gives {violations} violations, "
                          f"its report lists {listed}")

    setup_slow, hold_slow = run_sta(root, work, results, "slow")
    setup_fast, hold_fast = run_sta(root, work, results, "fast")
    return violations, setup_slow, hold_fast


def main(argv):
    rerun = "--reports-only" not in argv[1:]
    unknown = [a for a in argv[1:] if a != "--reports-only"]
    if unknown:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        violations, setup, hold = figures(os.getcwd(), rerun)
    except (FigureError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
