#!/usr/bin/env python3
"""Routed rx_digital from the stock OpenROAD flow: constraints, violations, slack at slow and fast,
power at tt without and with the switching of a burst."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import cell_models  # noqa: E402
from scripts import model_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow" / "run.sh"
PLACE = Path("asap7") / "narvo" / "base"
BIT_RATE = 8e9
TIME_TO_NS = {"1fs": 1e-6, "1ps": 1e-3, "1ns": 1.0}
POWER_TO_UW = {"Watts": 1e6, "mW": 1e3, "uW": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
BENCH = "rtl_bench"
DUMP_CASE = "prbs7_errors"
SCOPE = ("rtl_bench", "dut")
VCD_TO_FS = {"s": 1e15, "ms": 1e12, "us": 1e9, "ns": 1e6, "ps": 1e3, "fs": 1.0}
CONSTRAINT_WARNING = re.compile(r"Warning: There (?:is|are) (\d+) ([a-z][a-z_ /-]*)\.")
DUMPED = re.compile(rf"dumped burst from ({NUMBER}) ps to ({NUMBER}) ps, (\d+) bits, (\d+) errors, (\d+) ones")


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


def power_table(report, what):
    """Total power in uW and each group's, from report_power's table in one report."""
    header = one(r"^\s*Group\s+Internal\s+Switching\s+Leakage\s+Total\s*\n\s*Power\s+Power\s+Power\s+Power\s+\((\w+)\)",
                 report, f"{what} header")
    if header not in POWER_TO_UW:
        raise FlowError(f"unknown {what} unit {header}")
    groups = {}
    for group in ("Sequential", "Combinational", "Clock", "Total"):
        value = one(rf"^{group}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+", report, f"{what} {group}")
        groups[group.lower()] = float(value) * POWER_TO_UW[header]
    return groups


def activity_power(report):
    """Power with the burst's activity in uW by group, and the share of pins the dump annotated."""
    named = one(r"^corner\s+(\S+)\s*$", report, "corner")
    if named != "typical":
        raise FlowError(f"activity report is for corner {named}, not typical")
    block = one(r"^annotation\n((?:.*\n)*?)end of annotation$", report, "annotation block")
    counts = {}
    for line in block.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s+(\d+)\s*", line)
        if not match or match.group(1) in counts:
            raise FlowError(f"garbled annotation line {line!r}")
        counts[match.group(1)] = int(match.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise FlowError("annotation lacks its vcd or unannotated count")
    pins = sum(counts.values())
    if pins == 0:
        raise FlowError("annotation counts no pin")
    found = power_table(report, "activity power")
    found["annotated_pct"] = 100.0 * counts["vcd"] / pins
    found["unannotated_pins"] = counts["unannotated"]
    return found


def plain(name):
    return name.replace("\\", "")


def cell_powers(text):
    """{instance: total power in W} from report_power -instances."""
    header = one(r"^\s*Internal\s+Switching\s+Leakage\s+Total\s*\n\s*Power\s+Power\s+Power\s+Power\s+\((\w+)\)",
                 text, "cell power header")
    if header not in POWER_TO_UW:
        raise FlowError(f"unknown cell power unit {header}")
    cells = {}
    body = text[text.index("-----"):].splitlines()[1:]
    for line in body:
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+({NUMBER})\s+(\S+)\s*", line)
        if not match:
            raise FlowError(f"garbled cell power line {line!r}")
        cells[plain(match.group(2))] = float(match.group(1)) * POWER_TO_UW[header]
    if not cells:
        raise FlowError("cell power report lists no cell")
    return cells


def breakdown(cells, clocks):
    """Power in uW of each clock's registers and of each block, from the cell report and the
    register list. Cells outside a named block (the logic between registers, the clock tree,
    buffers, fill) count as other."""
    domain = {}
    for line in clocks.splitlines():
        parts = line.split()
        if len(parts) != 2:
            raise FlowError(f"garbled register line {line!r}")
        domain[plain(parts[1])] = parts[0]
    if not domain:
        raise FlowError("register list is empty")
    missing = sorted(set(domain) - set(cells))
    if missing:
        raise FlowError(f"register {missing[0]} has no power row")
    by_clock = {}
    by_block = {}
    for name, power in cells.items():
        if name in domain:
            by_clock[domain[name]] = by_clock.get(domain[name], 0.0) + power
        block = name.split(".")[0] if name.startswith("u_") and "." in name else "other"
        by_block[block] = by_block.get(block, 0.0) + power
    return by_clock, by_block


def constraint_count(report):
    """Unconstrained ports, endpoints and unclocked registers that check_setup listed."""
    lines = report.rstrip("\n").split("\n")
    if not lines or lines[0] != "constraint check" or lines[-1] != "end of constraint check":
        raise FlowError("constraint report lacks its first or last line")
    total = 0
    expected = None
    listed = 0
    for line in lines[1:-1] + ["Warning: There are 0 ends."]:
        match = CONSTRAINT_WARNING.fullmatch(line)
        if match:
            if expected is not None and listed != expected:
                raise FlowError(f"constraint warning lists {listed} of {expected} items")
            expected = int(match.group(1))
            listed = 0
            total += expected
        elif line.startswith((" ", "\t")) and line.strip() and expected is not None:
            listed += 1
        else:
            raise FlowError(f"unparsed constraint line {line!r}")
    return total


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


def stage_cpu(log, stage):
    """User and system CPU seconds of one flow stage, from the timing line that closes its log."""
    user, system = one(rf"^Elapsed time: \S+\[h:\]min:sec\. CPU time: user ({NUMBER}) sys ({NUMBER}) \(",
                       log, f"{stage} CPU time")
    return float(user) + float(system)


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
    constraints = constraint_count(read(reports / "narvo_constraints.rpt"))
    route_cpu = stage_cpu(read(logs / "5_2_route.log"), "detailed route")
    return {
        "constraint_warnings": constraints,
        "route_violations": counts["drc"] + counts["antenna"],
        "route_drc_errors": counts["drc"],
        "route_antenna_nets": counts["antenna"],
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns": hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns": hold_fast,
        "logic_power_uw": power,
        "logic_energy_pj": power * 1e-6 / BIT_RATE * 1e12,
        "route_cpu_s": route_cpu,
    }


def activity_figures(work):
    """Figures of the power session that read the burst's dump."""
    reports = Path(work) / "reports" / PLACE
    found = activity_power(read(reports / "narvo_activity.rpt"))
    by_clock, by_block = breakdown(cell_powers(read(reports / "narvo_activity_cells.rpt")),
                                   read(reports / "narvo_activity_clocks.rpt"))
    figures = {
        "logic_power_burst_uw": found["total"],
        "logic_energy_burst_pj": found["total"] * 1e-6 / BIT_RATE * 1e12,
        "burst_power_sequential_uw": found["sequential"],
        "burst_power_combinational_uw": found["combinational"],
        "burst_power_clock_tree_uw": found["clock"],
        "activity_annotated_pct": found["annotated_pct"],
        "activity_unannotated_pins": found["unannotated_pins"],
    }
    for clock, power in sorted(by_clock.items()):
        figures[f"burst_power_{clock}_registers_uw"] = power
    for block, power in sorted(by_block.items()):
        figures[f"burst_power_{block}_uw"] = power
    return figures


def dumped_window(log):
    """Start and end in ps of the dumped burst, which must have locked on the routed netlist."""
    found = DUMPED.findall(log)
    if len(found) != 1:
        raise FlowError(f"expected one dumped burst line, found {len(found)}")
    start, end, bits, errors, ones = found[0]
    start, end = float(start), float(end)
    bits, errors, ones = int(bits), int(errors), int(ones)
    if not end > start:
        raise FlowError(f"dumped burst ends at {end} ps, not after {start} ps")
    if bits < 127 or errors != 0 or not bits / 4 < ones < 3 * bits / 4:
        raise FlowError(f"routed netlist's burst did not lock: {errors} of {bits} bits wrong, {ones} ones")
    return start, end


def crop_dump(source, target, end_ps):
    """The logic's wires and registers from a bench dump, up to end_ps. Everything outside the
    logic (the model's reals, the bench's events) is dropped, because OpenSTA reads no such type."""
    depth = []
    kept = set()
    scale = None
    with open(source) as handle, open(target, "w") as out:
        header = []
        for line in handle:
            words = line.split()
            if words[:1] == ["$enddefinitions"]:
                break
            header.append(words)
        else:
            raise FlowError(f"{source} has no end of definitions")
        text = " ".join(" ".join(words) for words in header)
        match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
        if not match:
            raise FlowError(f"{source} has no timescale")
        scale = int(match.group(1)) * VCD_TO_FS[match.group(2)]
        out.write(f"$timescale {match.group(1)}{match.group(2)} $end\n")
        for words in header:
            if words[:1] == ["$scope"]:
                depth.append(words[2])
                if tuple(depth[:2]) == SCOPE[:len(depth[:2])]:
                    out.write(" ".join(words) + "\n")
            elif words[:1] == ["$upscope"]:
                if tuple(depth[:2]) == SCOPE[:len(depth[:2])]:
                    out.write("$upscope $end\n")
                depth.pop()
            elif words[:1] == ["$var"] and tuple(depth[:2]) == SCOPE and words[1] in ("wire", "reg"):
                kept.add(words[3])
                out.write(" ".join(words) + "\n")
        if not kept:
            raise FlowError(f"{source} holds no wire of {'.'.join(SCOPE)}")
        out.write("$enddefinitions $end\n")
        end = round(end_ps * 1e3 / scale)
        last = None
        for line in handle:
            if line.startswith("#"):
                time = int(line[1:])
                if time > end:
                    break
                last = time
                out.write(line)
            elif line[:1] in "bBrR":
                if line.split()[1] in kept:
                    out.write(line)
            elif line.strip() and line[1:].strip() in kept:
                out.write(line)
        if last is None:
            raise FlowError(f"{source} holds no change before {end_ps} ps")
        out.write(f"#{end}\n")
    return len(kept)


def dump_burst(work, folder):
    """One burst of the logic bench on the routed netlist, dumped for the power session."""
    folder.mkdir(parents=True, exist_ok=True)
    results = Path(work) / "results" / PLACE
    libraries = read(Path(work) / "reports" / PLACE / "narvo_typical_libs.txt").split()
    if not libraries:
        raise FlowError("no typical Liberty listed")
    netlist = results / "6_final.v"
    try:
        models = cell_models.models(read(netlist), [cell_models.read_text(p) for p in libraries], "rx_digital")
    except cell_models.CellError as error:
        raise FlowError(str(error)) from error
    (folder / "cells.v").write_text(models)
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    sources = model_run.sources(ROOT / "rtl", ROOT / "tb" / f"{BENCH}.sv")
    sources = [s for s in sources if s.parent != ROOT / "rtl"]
    sources[1:1] = [folder / "cells.v", netlist]
    command = ["verilator", "--binary", "--timing", "--trace", "--trace-underscore", "-j",
               os.environ.get("FLOW_CORES", "2"), "--top-module", BENCH, "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "+define+GATE_NETLIST", "--Mdir", str(objects), "-o", BENCH,
               f"+incdir+{ROOT / 'tb'}"] + [str(s) for s in sources]
    with open(folder / "build.log", "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (objects / BENCH).is_file():
        raise FlowError(f"gate-level build failed, see {folder / 'build.log'}")
    raw = folder / "burst_raw.vcd"
    with open(folder / "burst.log", "w") as log:
        done = subprocess.run([str(objects / BENCH), f"+params={PARAMS}", f"+case={DUMP_CASE}", f"+dump={raw}"],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"gate-level burst exited {done.returncode}, see {folder / 'burst.log'}")
    _, end = dumped_window(read(folder / "burst.log"))
    crop_dump(raw, folder / "burst.vcd", end)
    raw.unlink()
    return folder / "burst.vcd"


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
    found = figures(work / "orfs")
    dump = dump_burst(work / "orfs", work / "burst")
    with open(work / "power.log", "w") as log:
        done = subprocess.run(["bash", str(flow), str(work / "orfs"), "power", str(dump)], stdout=log,
                              stderr=subprocess.STDOUT, cwd=ROOT,
                              env={**os.environ, "FLOW_CORES": os.environ.get("FLOW_CORES", "2")})
    if done.returncode != 0:
        raise FlowError(f"power session exited with {done.returncode}; see {work / 'power.log'}")
    found.update(activity_figures(work / "orfs"))
    return found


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
            found.update(activity_figures(args.reports))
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
