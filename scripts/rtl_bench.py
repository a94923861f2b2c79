#!/usr/bin/env python3
"""Self-checking bench of rx_digital closed around the real-number model at tt."""
import argparse
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import model_run  # noqa: E402
from scripts import corner as corners  # noqa: E402
from scripts.model_run import child_seconds  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
TOP = "rtl_bench"

# One simulator run a group, the groups side by side. The cases of a group share one lane,
# so a case that needs a lane trained at nominal knobs reuses the bring-up before it.
GROUPS = [
    ["bringup", "sleep_wake", "arrival_sweep", "sync_extremes", "prbs7_errors", "prbs31_errors",
     "apb_unmapped", "burst_during_recentre"],
    ["drift_no_recentre", "drift_recentre", "drift_close_bursts"],
    ["band_edge", "unreachable"],
    ["margin_scan"],
    ["offset_range", "band_timeout"],
    ["pd_stuck_up", "pd_stuck_dn"],
    ["kvco_1500", "kvco_2000", "kvco_2500"],
    ["scan_refused", "scan_poll_tie", "scan_short", "dwell_stall", "measure_stall", "step_timeout"],
    ["walk_up_traffic", "burst_in_walk", "recentre_walk"],
    ["walk_down_traffic", "walk_no_band"],
    ["centre_update"],
    ["rerun_fail", "reset_sync"],
    ["checker_long_lead", "checker_idle_tail", "dead_lane_zero", "dead_lane_one", "errors_clear_increment",
     "long_lead_centre"],
    ["band_top_9g"],
]

CASE_LINE = re.compile(r"case (\w+): (pass|FAIL)(?: (.+))?")
COUNT_LINE = re.compile(r"(failures|cases) = (\S*)")


class BenchError(RuntimeError):
    pass


def parse(text):
    """Case results of one bench log, as {name: (passed, note)}, checked against its own counts."""
    results = {}
    counts = {}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith(("failures", "cases ", "cases=")):
            match = COUNT_LINE.fullmatch(line)
            if not match or not re.fullmatch(r"\d+", match.group(2)):
                raise BenchError(f"garbled count line: {line!r}")
            key = match.group(1)
            if key in counts:
                raise BenchError(f"{key} printed twice")
            counts[key] = int(match.group(2))
        elif line.startswith("case"):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"garbled case line: {line!r}")
            name, verdict, note = match.groups()
            note = note or ""
            if verdict == "FAIL" and not note:
                raise BenchError(f"case {name} failed without a reason")
            if verdict == "pass" and note and not (note.startswith("(") and note.endswith(")")):
                raise BenchError(f"garbled case line: {line!r}")
            if name in results:
                raise BenchError(f"case {name} reported twice")
            results[name] = (verdict == "pass", note)
    for key in ("failures", "cases"):
        if key not in counts:
            raise BenchError(f"no '{key} =' line")
    failed = sum(1 for passed, _ in results.values() if not passed)
    if counts["cases"] != len(results):
        raise BenchError(f"cases = {counts['cases']} but {len(results)} case lines")
    if counts["failures"] != failed:
        raise BenchError(f"failures = {counts['failures']} but {failed} failed case lines")
    return results


def merge(logs, groups):
    """Every group's log parsed, each naming exactly the cases it was asked for."""
    results = {}
    for log, group in zip(logs, groups):
        found = parse(log)
        if sorted(found) != sorted(group):
            raise BenchError(f"run of {', '.join(group)} reported {', '.join(found) or 'nothing'}")
        results.update(found)
    return results


def build(folder):
    """Verilator binary of the bench with the logic and the model, in folder/obj."""
    try:
        return model_run.build(folder, top=TOP)
    except model_run.RunError as error:
        raise BenchError(str(error)) from error


def run_group(binary, folder, group, params):
    name = group[0]
    command = [str(binary), f"+params={params}", f"+case={','.join(group)}"]
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise BenchError(f"bench run {name} exited {done.returncode}, see {log}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR")
                        or str(ROOT / "build" / "rtl_bench"))
    parser.add_argument("--params", default=str(PARAMS))
    parser.add_argument("--case", action="append", help="run only this case (repeatable)")
    parser.add_argument("--jobs", type=int, default=corners.workers(4))
    args = parser.parse_args()

    groups = GROUPS
    if args.case:
        known = {case for group in GROUPS for case in group}
        unknown = sorted(set(args.case) - known)
        if unknown:
            print(f"rtl_bench: unknown case {', '.join(unknown)}", file=sys.stderr)
            return 1
        groups = [[c for c in group if c in args.case] for group in GROUPS]
        groups = [group for group in groups if group]

    folder = Path(args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    wall = clock.monotonic()
    started = child_seconds()
    try:
        params = Path(args.params).resolve()
        if not params.is_file():
            raise BenchError(f"no parameter file {params}")
        binary = build(folder)
        built = child_seconds()
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            logs = list(pool.map(lambda g: run_group(binary, folder, g, params), groups))
        results = merge(logs, groups)
    except (BenchError, OSError, ValueError) as error:
        print(f"rtl_bench: {error}", file=sys.stderr)
        return 1
    finished = child_seconds()

    for group in groups:
        for name in group:
            passed, note = results[name]
            print(f"case {name}: {'pass' if passed else 'FAIL'}{' ' + note if note else ''}")
    print(f"failures = {sum(1 for passed, _ in results.values() if not passed)}")
    print(f"cases = {len(results)}")
    print(f"build_cpu_s = {built - started:.1f}")
    print(f"run_cpu_s = {finished - built:.1f}")
    corners.print_bench_times(wall)
    return 0


if __name__ == "__main__":
    sys.exit(main())
