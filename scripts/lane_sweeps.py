#!/usr/bin/env python3
"""Longer transistor-lane runs kept out of CI: start phases, doubled wire loads and supply drift."""
import argparse
import sys
import traceback
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import lane  # noqa: E402
from scripts import model_run  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FAILURES = (MeasureError, model_run.RunError, OSError, KeyError, ValueError)
LANE_KEYS = ["errors", "bits_compared", "eye_height_mv", "eye_width_ui", "lane_lock_ui",
             "lane_start_phase_ui", "vco_error_mhz"]


def attempt(job, *args, **kwargs):
    """A run's figures, or its failure as text, so one failed run does not hide the others."""
    try:
        return job(*args, **kwargs)
    except FAILURES as error:
        return {"failure": f"{type(error).__name__}: {error}".splitlines()[0][:160]}


def trained(name, folder, wire_scale=None):
    """Characterisation and bring-up on the model at a corner: (corner, params, figures)."""
    corner = lane.Corner(name, folder, wire_scale)
    params, figures = lane.model_bench(corner)
    return corner, params, figures


def lane_at(name, folder, params, figures, wire_scale=None, overrides=None, **options):
    corner = lane.Corner(name, folder, wire_scale, overrides=overrides)
    return lane.lane_bench(corner, params, figures, **options)


def worst(rows):
    """The worst run: most errors, then a failure, then the lowest eye height."""
    def badness(row):
        if "failure" in row:
            return (np.inf, np.inf)
        return (row["errors"], -row["eye_height_mv"])
    if not rows:
        raise MeasureError("no runs to pick the worst of")
    return max(rows, key=badness)


def cell(row, key, form):
    if "failure" in row:
        return "failed"
    value = row.get(key)
    if value is None:
        raise MeasureError(f"figure {key} missing from a run")
    return format(value, form)


def table(title, columns, rows):
    """An RST grid table; columns are (heading, function of the row)."""
    body = [[heading for heading, _ in columns]] + [[str(get(row)) for _, get in columns] for row in rows]
    widths = [max(len(line[index]) for line in body) for index in range(len(columns))]
    rule = lambda mark: "+" + "+".join(mark * (width + 2) for width in widths) + "+"  # noqa: E731
    lines = [title, "~" * len(title), "", rule("-")]
    for number, line in enumerate(body):
        lines.append("| " + " | ".join(text.ljust(width) for text, width in zip(line, widths)) + " |")
        lines.append(rule("=" if number == 0 else "-"))
    return "\n".join(lines) + "\n"


def lane_columns():
    return [("errors / bits", lambda r: "failed" if "failure" in r else f"{r['errors']} / {r['bits_compared']}"),
            ("eye mV", lambda r: cell(r, "eye_height_mv", ".0f")),
            ("eye UI", lambda r: cell(r, "eye_width_ui", ".2f")),
            ("lock UI", lambda r: cell(r, "lane_lock_ui", ".1f")),
            ("start phase UI", lambda r: cell(r, "lane_start_phase_ui", "+.2f")),
            ("VCO error MHz", lambda r: cell(r, "vco_error_mhz", "+.1f"))]


def failures(rows):
    return "".join(f"* {row['label']}: {row['failure']}\n" for row in rows if "failure" in row)


def phases(args):
    """The lane from evenly spaced start phases across the half-rate clock period."""
    delays = [2.0 * index / args.count for index in range(args.count)]
    sections = []
    summary = []
    for name in args.corners:
        base = Path(args.dir) / name
        corner, params, figures = trained(name, base)
        with ThreadPoolExecutor(args.jobs) as pool:
            jobs = [pool.submit(attempt, lane_at, name, base / f"phase{index}", params, figures,
                                delay_ui=delay, compare=False) for index, delay in enumerate(delays)]
            rows = [job.result() for job in jobs]
        for delay, row in zip(delays, rows):
            row["label"] = f"{name}, first edge {delay:.2f} UI after preset"
            row["delay"] = delay
        columns = [("first edge after preset, UI", lambda r: f"{r['delay']:.2f}")] + lane_columns()
        sections.append(table(f"{name}: band {figures['band']}, centre {figures['centre']}, "
                              f"gain {figures['cp_gain']}", columns, rows) + failures(rows))
        bad = worst(rows)
        summary.append(f"* {name}: worst start {bad['delay']:.2f} UI after preset, "
                       + ("failed" if "failure" in bad else
                          f"{bad['errors']} errors of {bad['bits_compared']} bits, eye {bad['eye_height_mv']:.0f} mV "
                          f"and {bad['eye_width_ui']:.2f} UI, lock {bad['lane_lock_ui']:.1f} UI")
                       + "\n")
    return "\n".join(sections) + "\nWorst start phase at each corner (most errors, then the smallest eye):\n\n" + "".join(summary)


def wires(args):
    """The slow corner with its own wire loads and with every wire load doubled."""
    cases = [("ss", None), ("ss", 2.0)]

    def one(name, scale):
        folder = Path(args.dir) / (name if scale is None else f"{name}_wire{scale:g}")
        corner, params, figures = trained(name, folder, scale)
        found = dict(figures)
        table_hz = np.asarray(params["vco_freq_hz"], dtype=float)
        found["vco_top_ghz"] = float(table_hz.max()) / 1e9
        found["loop_delay_ui"] = params["loop_delay_s"] / lane.UI
        found.update(attempt(lane.lane_bench, corner, params, figures))
        return found

    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(attempt, one, name, scale) for name, scale in cases]
        rows = [job.result() for job in jobs]
    for (name, scale), row in zip(cases, rows):
        row["label"] = f"{name}, wire loads x{scale or 1:g}"
    columns = [("case", lambda r: r["label"]),
               ("codes band/centre/gain", lambda r: "failed" if "band" not in r
                else f"{r['band']:.0f}/{r['centre']:.0f}/{r['cp_gain']:.0f}"),
               ("VCO top GHz", lambda r: cell(r, "vco_top_ghz", ".2f")),
               ("Kvco GHz/V", lambda r: "failed" if "kvco_hz_per_v" not in r else f"{r['kvco_hz_per_v'] / 1e9:.2f}"),
               ("loop delay UI", lambda r: cell(r, "loop_delay_ui", ".3f")),
               ("model lock UI", lambda r: "failed" if "lock_ui" not in r else f"{r['lock_ui']:.1f}")] + lane_columns()
    return table("Slow corner, wire loads as drawn and doubled", columns, rows) + failures(rows)


def drift(args):
    """The typical lane at 2 % lower supply, on the codes trained at nominal and after re-centring."""
    name = "tt"
    base = Path(args.dir) / name
    corner, params, figures = trained(name, base)
    codes = {key: figures[key] for key in model_run.CODES}
    moved = model_run.recentre(params, base / "recentre", codes, -0.02, Path(figures["binary"]))
    supply = {"vdd": round(lane.corners.values(name)["vdd"] * 0.98, 4)}
    cases = [("codes as trained", {}), ("after re-centring", {"band": moved["recentred_band"],
                                                               "centre": moved["recentred_centre"]})]
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(attempt, lane_at, name, base / f"drift{index}", params, figures,
                            overrides=supply, codes=codes_moved, compare=False)
                for index, (_, codes_moved) in enumerate(cases)]
        rows = [job.result() for job in jobs]
    for (label, codes_moved), row in zip(cases, rows):
        row["label"] = label
        row["band_centre"] = f"{codes_moved.get('band', codes['band']):.0f}/{codes_moved.get('centre', codes['centre']):.0f}"
    columns = [("case", lambda r: r["label"]), ("band/centre", lambda r: r["band_centre"])] + lane_columns()
    note = (f"Trained at {name} ({corner.vdd} V): band {codes['band']}, centre {codes['centre']}. "
            f"Lane at {supply['vdd']} V. Re-centring on the model gave centre {moved['recentred_centre']} "
            f"with {moved['recentre_error_before_mhz']:+.1f} MHz before and "
            f"{moved['recentre_error_after_mhz']:+.1f} MHz after, on the model.\n\n")
    return table("Typical corner, supply 2 % low", columns, rows) + "\n" + note + failures(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=["phases", "wires", "drift"])
    parser.add_argument("--dir", default=str(ROOT / "build" / "runs" / "sweeps"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--count", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    command = "python3 scripts/lane_sweeps.py " + " ".join(sys.argv[1:])
    try:
        text = {"phases": phases, "wires": wires, "drift": drift}[args.sweep](args)
    except FAILURES as error:
        traceback.print_exc()
        print(f"lane_sweeps: {error}", file=sys.stderr)
        return 1
    header = (f".. Generated by ``{command}`` (schematic lane, model for codes and lock); "
              "rerun it rather than editing.\n\n")
    Path(args.out).write_text(header + text)
    print(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
