#!/usr/bin/env python3
"""Routed rx_digital from the stock OpenROAD flow: violations, slack at slow and fast, power at tt."""
import argparse
import json
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "run.sh"
PLACE = Path("asap7") / "narvo" / "base"
BIT_RATE = 8e9
TIME_TO_NS = {"1fs": 1e-6, "1ps": 1e-3, "1ns": 1.0}
POWER_TO_UW = {"Watts": 1e6, "mW": 1e3, "uW": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what} line, found {len(found)}")
    return found[0]


def time_scale(report):
    """Nanoseconds per reported time unit, from report_units."""
    unit = one(r"^\s*time\s+(\S+)\s*$", report, "time unit")
    if unit not in TIME_TO_NS:
        raise FlowError(f"unknown time unit {unit}")
    return TIME_TO_NS[unit]


def corner_slack(report, corner):
    """Worst setup and hold slack in ns from one corner's report."""
    named = one(r"^corner\s+(\S+)\s*$", report, "corner")
    if named != corner:
        raise FlowError(f"report is for corner {named}, not {corner}")
    scale = time_scale(report)
    setup = one(rf"^worst slack max\s+({NUMBER})\s*$", report, "worst slack max")
    hold = one(rf"^worst slack min\s+({NUMBER})\s*$", report, "worst slack min")
    return float(setup) * scale, float(hold) * scale


def power_uw(report):
    """Total power at the typical corner in uW, from report_power's Total row."""
    named = one(r"^corner\s+(\S+)\s*$", report, "corner")
    if named != "typical":
        raise FlowError(f"power report is for corner {named}, not typical")
    header = one(r"^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*\n\s*Power\s+Power\s+Power\s+Power\s+\((\w+)\)",
                 report, "power header")
    if header not in POWER_TO_UW:
        raise FlowError(f"unknown power unit {header}")
    total = one(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+", report, "Total power")
    return float(total) * POWER_TO_UW[header]


def route_violations(metrics):
    """Detailed-route DRC errors and antenna-violating nets from the route stage's metrics."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    counts = {}
    for key, name in (("detailedroute__route__drc_errors", "drc"),
                      ("detailedroute__antenna__violating__nets", "antenna")):
        if key not in data:
            raise FlowError(f"route metrics lack {key}")
        value = data[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"route metric {key} is {value!r}")
        counts[name] = value
    return counts


def figures(work):
    """Every figure of the bench from a finished flow run in work."""
    work = Path(work)
    reports = work / "reports" / PLACE
    logs = work / "logs" / PLACE
    counts = route_violations(read(logs / "5_2_route.json"))
    slow = read(reports / "narvo_slow.rpt")
    fast = read(reports / "narvo_fast.rpt")
    setup_slow, hold_slow = corner_slack(slow, "slow")
    setup_fast, hold_fast = corner_slack(fast, "fast")
    power = power_uw(read(reports / "narvo_typical.rpt"))
    return {
        "route_violations": counts["drc"] + counts["antenna"],
        "route_drc_errors": counts["drc"],
        "route_antenna_nets": counts["antenna"],
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
        "logic_power_uw": power,
        "logic_energy_pj": power * 1e-6 / BIT_RATE * 1e12,
    }


def run(work, flow=FLOW):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    if "FLOW_HOME" not in os.environ:
        raise FlowError("FLOW_HOME is not set")
    # Two threads unless FLOW_CORES says otherwise. signoff counts the bench as one core, so
    # .ci/run takes the extra threads off signoff's own count.
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(["bash", str(flow), str(work / "orfs")], stdout=log,
                              stderr=subprocess.STDOUT, cwd=ROOT,
                              env={**os.environ, "FLOW_CORES": os.environ.get("FLOW_CORES", "2")})
    if done.returncode != 0:
        raise FlowError(f"flow exited with {done.returncode}; see {work / 'flow.log'}")
    return figures(work / "orfs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--reports", help="read a finished flow run's folder instead of running the flow")
    args = parser.parse_args()
    started = clock.monotonic()
    try:
        if args.reports:
            found = figures(args.reports)
        elif args.dir:
            found = run(args.dir)
        else:
            raise FlowError("no run folder (--dir or SIGNOFF_DIR)")
    except FlowError as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    corners.print_bench_times(started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
