#!/usr/bin/env python3
"""Jitter tolerance over sinusoidal-jitter frequency and the horizontal bathtub on the model, with the
datasheet's table and plots."""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from statistics import NormalDist

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import model_params, model_run  # noqa: E402
from scripts.measure import MeasureError  # noqa: E402
from scripts.model_params import ParamsError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODES = ("tolerance_sweep", "bathtub")
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}

# An error at an eye edge needs a transition there, 64 in every 127 bits of PRBS7.
PRBS7_DENSITY = 64 / 127
# Fit rule: at least 10 errors (a count's own scatter within about 30 %), at most 1e-2
# (above it the channel's ISI at the eye's edge sets the ratio rather than the random
# tail), and every sample matched to a sent bit (the clock did not run off).
MIN_ERRORS = 10
MAX_RATIO = 1e-2
TARGETS = (1e-12, 1e-6)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOLERANCE_LINE = re.compile(
    rf"tolerance_sweep_point freq_hz=(?P<freq>{NUMBER}) passed_uipp=(?P<passed>{NUMBER}|none) "
    rf"failed_uipp=(?P<failed>{NUMBER}|none) bound_uipp=(?P<bound>{NUMBER}) bits=(?P<bits>\d+) "
    rf"points=(?P<points>\d+) rj_rms_ui=(?P<rj>{NUMBER}) other_noise=(?P<noise>\w+)")
BATHTUB_LINE = re.compile(
    rf"bathtub_point offset_ui=(?P<offset>{NUMBER}) bits=(?P<bits>\d+) errors=(?P<errors>\d+) "
    rf"unmatched=(?P<unmatched>\d+) rj_rms_ui=(?P<rj>{NUMBER}) other_noise=(?P<noise>\w+)")


class JitterError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tolerance:
    """One frequency of the sweep. passed is None when errors came without SJ, and failed is
    None when the bound passed."""
    freq_hz: float
    passed_uipp: float | None
    failed_uipp: float | None
    bound_uipp: float
    bits: int
    points: int
    rj_rms_ui: float
    other_noise: str

    @property
    def at_bound(self):
        return self.failed_uipp is None

    def cell(self):
        if self.passed_uipp is None:
            return "0 (errors without SJ)"
        if self.at_bound:
            return f"≥ {self.bound_uipp:.2f} (bound)"
        return f"{self.passed_uipp:.2f} / {self.failed_uipp:.2f}"


@dataclass(frozen=True)
class Tail:
    """Q = intercept + slope * offset over the fitted points of one side."""
    side: str
    slope: float
    intercept: float
    offsets: tuple

    @property
    def sigma_ui(self):
        return 1 / abs(self.slope)

    @property
    def mean_ui(self):
        """The offset where Q is zero, the mean of the edge that this tail belongs to."""
        return -self.intercept / self.slope

    def edge_ui(self, ratio, density=PRBS7_DENSITY):
        return (q_of(ratio, density) - self.intercept) / self.slope


def q_of(ratio, density=PRBS7_DENSITY):
    """Q of an error ratio under a Gaussian tail: ratio = density * P(N(0, 1) > Q)."""
    if not 0 < ratio < density:
        raise JitterError(f"error ratio {ratio:g} has no Q below a transition density of {density:.3f}")
    return -NormalDist().inv_cdf(ratio / density)


def ratio_of(q, density=PRBS7_DENSITY):
    return density * NormalDist().cdf(-q)


def number(text, what):
    value = float(text)
    if not math.isfinite(value):
        raise JitterError(f"{what} {text} is not finite")
    return value


def tagged_lines(text, tag, pattern):
    """Every line that starts with tag, each matched whole; a garbled one fails."""
    found = []
    for line in text.splitlines():
        if not line.startswith(tag):
            continue
        match = pattern.fullmatch(line.strip())
        if not match:
            raise JitterError(f"garbled point line: {line!r}")
        found.append(match)
    return found


def parse_tolerance(text, figures):
    """The sweep's points from the bench log, checked against the count, bits, bound and RJ it printed."""
    points = []
    for match in tagged_lines(text, "tolerance_sweep_point ", TOLERANCE_LINE):
        passed = None if match["passed"] == "none" else number(match["passed"], "passed amplitude")
        failed = None if match["failed"] == "none" else number(match["failed"], "failed amplitude")
        point = Tolerance(number(match["freq"], "frequency"), passed, failed, number(match["bound"], "bound"),
                          int(match["bits"]), int(match["points"]), number(match["rj"], "random jitter"),
                          match["noise"])
        if passed is None and failed != 0:
            raise JitterError(f"{point.freq_hz:.4g} Hz: no passing amplitude, yet the first failure is {failed}")
        if failed is None and passed != point.bound_uipp:
            raise JitterError(f"{point.freq_hz:.4g} Hz: no failing amplitude, yet the bound did not pass")
        if passed is not None and failed is not None and not 0 <= passed < failed <= point.bound_uipp:
            raise JitterError(f"{point.freq_hz:.4g} Hz: passed {passed} and failed {failed} out of order")
        if passed is not None and failed is not None and failed - passed > figures["tolerance_sweep_step_uipp"] + 1e-6:
            raise JitterError(f"{point.freq_hz:.4g} Hz: bisection stopped {failed - passed:.3f} UIpp apart")
        points.append(point)
    expected = {"bits": figures["tolerance_sweep_bits"], "bound_uipp": figures["tolerance_sweep_bound_uipp"],
                "rj_rms_ui": figures["tolerance_sweep_rj_rms_ui"]}
    check_points(points, figures["tolerance_sweep_points"], expected, "freq_hz", "tolerance")
    return points


def parse_bathtub(text, figures):
    """The bathtub's points as arrays of offset, bits, errors and unmatched samples."""
    rows = []
    for match in tagged_lines(text, "bathtub_point ", BATHTUB_LINE):
        row = {"offset_ui": number(match["offset"], "offset"), "bits": int(match["bits"]),
               "errors": int(match["errors"]), "unmatched": int(match["unmatched"]),
               "rj_rms_ui": number(match["rj"], "random jitter")}
        if not row["unmatched"] <= row["errors"] <= row["bits"]:
            raise JitterError(f"bathtub point at {row['offset_ui']} UI counts {row['errors']} errors "
                              f"and {row['unmatched']} unmatched in {row['bits']} bits")
        rows.append(row)
    expected = {"bits": figures["bathtub_bits"], "rj_rms_ui": figures["bathtub_rj_rms_ui"]}
    check_points(rows, figures["bathtub_points"], expected, "offset_ui", "bathtub")
    return {key: np.array([row[key] for row in rows]) for key in ("offset_ui", "bits", "errors", "unmatched")}


def check_points(points, count, expected, order, what):
    if len(points) != int(count):
        raise JitterError(f"{what} log holds {len(points)} of {count:.0f} points")

    def field(point, name):
        return point[name] if isinstance(point, dict) else getattr(point, name)

    for point in points:
        for name, value in expected.items():
            if abs(field(point, name) - value) > 1e-9 * max(1.0, abs(value)):
                raise JitterError(f"{what} point with {name} {field(point, name)}, the bench printed {value}")
    steps = np.diff([field(point, order) for point in points])
    if np.any(steps <= 0):
        raise JitterError(f"{what} points are not in rising {order}")


def fit_side(offsets, errors, bits, unmatched, side, density=PRBS7_DENSITY):
    """Q against offset over one side's points that pass the fit rule."""
    offsets, errors, bits, unmatched = (np.asarray(values, dtype=float) for values in (offsets, errors, bits, unmatched))
    ratio = errors / bits
    keep = (errors >= MIN_ERRORS) & (ratio <= MAX_RATIO) & (unmatched == 0)
    if np.count_nonzero(keep) < 2:
        raise JitterError(f"{side} tail has {np.count_nonzero(keep)} points with at least {MIN_ERRORS} errors "
                          f"and a ratio of at most {MAX_RATIO:g}, too few to fit")
    q = np.array([q_of(value, density) for value in ratio[keep]])
    slope, intercept = np.polyfit(offsets[keep], q, 1)
    if (side == "left" and slope <= 0) or (side == "right" and slope >= 0):
        raise JitterError(f"{side} tail's Q does not rise toward the eye (slope {slope:.3g} per UI)")
    return Tail(side, float(slope), float(intercept), tuple(float(x) for x in np.sort(offsets[keep])))


def bathtub_figures(points, density=PRBS7_DENSITY, targets=TARGETS):
    """Both tails, the edges and the opening at each target ratio.

    The eye's middle is the middle of the longest run of points at the lowest
    ratio; every point left of it belongs to the left tail and every point right
    of it to the right tail, whatever order the points come in.
    """
    order = np.argsort(points["offset_ui"])
    offsets, bits, errors, unmatched = (np.asarray(points[key], dtype=float)[order]
                                        for key in ("offset_ui", "bits", "errors", "unmatched"))
    ratio = errors / bits
    best = ratio.min()
    if best > MAX_RATIO:
        raise JitterError(f"no offset counts an error ratio below {MAX_RATIO:g}: the eye is closed")
    runs, start = [], None
    for index, lowest in enumerate(np.append(ratio == best, False)):
        if lowest and start is None:
            start = index
        elif not lowest and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    _, first, last = max(runs)
    middle = 0.5 * (offsets[first] + offsets[last])
    left = offsets < middle
    right = offsets > middle
    tails = {side: fit_side(offsets[mask], errors[mask], bits[mask], unmatched[mask], side, density)
             for side, mask in (("left", left), ("right", right))}
    figures = {"middle_ui": middle, "lowest_ratio": best, "lowest_span_ui": offsets[last] - offsets[first],
               "tails": tails}
    for target in targets:
        low = tails["left"].edge_ui(target, density)
        high = tails["right"].edge_ui(target, density)
        figures[target] = (low, high, max(0.0, high - low))
    return figures


def corner_mode(name, mode, params_file, folder, binary):
    """Bring-up then one mode at a parameter set in a folder of its own: the points and the printed figures."""
    try:
        params = model_params.read(params_file)
        sub = Path(folder) / name / mode
        figures = model_run.run(params, sub, modes=["bringup", mode], binary=binary,
                                comment=[f"from {params_file}"])
        text = (sub / f"{mode}.log").read_text()
    except (model_run.RunError, ParamsError, MeasureError, OSError) as error:
        raise JitterError(f"{name} {mode}: {error}") from error
    figures["verilator_cpu_s"] = verilator_cpu(text)
    if mode == "tolerance_sweep":
        return parse_tolerance(text, figures), figures
    return parse_bathtub(text, figures), figures


def verilator_cpu(text):
    """The simulation's own CPU seconds from Verilator's closing report, NaN if it printed none."""
    match = re.search(r"Verilator: cpu ([0-9.]+) s", text)
    return float(match.group(1)) if match else math.nan


def first_comment(path):
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            return line.lstrip("# ").strip()
        if line.strip():
            break
    return "no comment line"


def ratio_text(ratio):
    """A ratio as 1e-6 rather than Python's 1e-06."""
    return f"{ratio:.0e}".replace("e-0", "e-")


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(w) for w in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def table_text(tolerance, bathtub, summary):
    """The generated tables: tolerance a frequency, bathtub figures a corner."""
    names = list(tolerance)
    frequencies = [point.freq_hz for point in tolerance[names[0]]]
    for name in names[1:]:
        if [point.freq_hz for point in tolerance[name]] != frequencies:
            raise JitterError(f"{name} swept other frequencies than {names[0]}")
    rows = [[f"{freq / 1e6:.1f}"] + [tolerance[name][index].cell() for name in names]
            for index, freq in enumerate(frequencies)]
    text = list_table("Sinusoidal jitter tolerated (UIpp, passing / first failing amplitude)",
                      ["SJ frequency (MHz)"] + names, rows, [20] + [20] * len(names))

    def each(cell):
        return [cell(bathtub[name]) for name in names]

    def tail(found, side):
        return f"{found['tails'][side].mean_ui:+.3f}, {found['tails'][side].sigma_ui:.4f}"

    rows = [
        ["Zero-error span counted (UI)"] + each(lambda b: f"{b['lowest_span_ui']:.2f}" if b["lowest_ratio"] == 0
                                                else "none"),
        ["Left tail: mean edge, sigma (UI)"] + each(lambda b: tail(b, "left")),
        ["Right tail: mean edge, sigma (UI)"] + each(lambda b: tail(b, "right")),
        ["Points fitted, left and right"] + each(lambda b: f"{len(b['tails']['left'].offsets)}, "
                                                           f"{len(b['tails']['right'].offsets)}"),
    ]
    for target in sorted(TARGETS, reverse=True):
        rows.append([f"Edges at {ratio_text(target)} (UI)"] + each(lambda b: f"{b[target][0]:+.3f}, {b[target][1]:+.3f}"))
        rows.append([f"Opening at {ratio_text(target)} (UI)"] + each(lambda b: f"{b[target][2]:.3f}"))
    text += "\n" + list_table("Horizontal bathtub, offset of the data slicers from the recovered clock",
                              ["Figure"] + names, rows, [40] + [20] * len(names))
    text += (f"\nEach tolerance point counts {summary['tolerance_bits']} bits, bisected to "
             f"{summary['step_uipp']:.2f} UIpp below a bound of {summary['bound_uipp']:.2f} UIpp. Each bathtub "
             f"point counts {summary['bathtub_bits']} bits at {summary['bathtub_points']} offsets across the UI. "
             f"Both take {summary['rj_rms_ui']:.3f} UI rms random jitter at the transmitter and no other noise. "
             f"Each tail is taken as Gaussian, with Q fitted as a straight line in the offset over the points "
             f"with at least {MIN_ERRORS} errors, a ratio of at most {MAX_RATIO:g} and no unmatched sample, "
             f"and a transition density of 64/127.\n")
    return text


def plot_tolerance(tolerance, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker
    from doc.plots.plot_eye import save_small

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=80)
    reached = False
    for name, points in tolerance.items():
        colour = COLOURS.get(name, "tab:gray")
        freq = np.array([point.freq_hz / 1e6 for point in points])
        value = np.array([point.passed_uipp if point.passed_uipp else np.nan for point in points])
        bound = np.array([point.at_bound for point in points])
        axes.loglog(freq, value, "o-", color=colour, markersize=3.5, lw=1.0, label=name)
        if bound.any():
            axes.plot(freq[bound], value[bound], "^", color=colour, markersize=9, markerfacecolor="none")
            reached = True
    if reached:
        axes.plot([], [], "^", color="0.3", markerfacecolor="none", label="bound passed, tolerance above it")
    bound = max(point.bound_uipp for points in tolerance.values() for point in points)
    axes.axhline(bound, color="0.4", lw=0.7, ls="--")
    axes.text(11, bound * 0.88, f"bound {bound:.2f} UIpp", color="0.3", fontsize=7)
    axes.set_ylim(0.3, bound * 1.3)
    axes.set_yticks([0.3, 0.5, 0.7, 1, 2, 3, 5])
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("tolerated SJ (UIpp)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7)
    axes.set_title("Zero errors as the pass, 0.02 UI rms random jitter, PRBS7, tracking gain", fontsize=8)
    figure.suptitle(f"Jitter tolerance of the model, run: {run}", fontsize=8)
    save_small(figure, out)


def plot_bathtub(bathtub, points, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from doc.plots.plot_eye import save_small

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=80)
    for name, found in bathtub.items():
        colour = COLOURS.get(name, "tab:gray")
        counted = points[name]
        ratio = counted["errors"] / counted["bits"]
        seen = ratio > 0
        axes.semilogy(counted["offset_ui"][seen], ratio[seen], "o", color=colour, markersize=3,
                      markerfacecolor="none", label=f"{name}: counted, opening {found[1e-12][2]:.3f} UI at 1e-12")
        for tail in found["tails"].values():
            inner = tail.edge_ui(1e-13)
            outer = tail.offsets[0] if tail.side == "left" else tail.offsets[-1]
            span = np.linspace(outer, inner, 60)
            axes.semilogy(span, [ratio_of(tail.intercept + tail.slope * x) for x in span], "-", color=colour, lw=1.0)
            used = np.isin(counted["offset_ui"], tail.offsets)
            axes.semilogy(counted["offset_ui"][used], ratio[used], "o", color=colour, markersize=3)
    axes.axhline(1e-12, color="tab:red", lw=0.8, ls=":")
    axes.text(-0.48, 2e-12, "1e-12", color="tab:red", fontsize=7)
    axes.plot([], [], "-", color="0.3", label="Gaussian tail fitted on the filled points")
    axes.set_xlim(-0.5, 0.5)
    axes.set_ylim(1e-13, 1)
    axes.set_xlabel("data-slicer offset from the recovered clock (UI)")
    axes.set_ylabel("bit error ratio")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, loc="lower center")
    axes.set_title("PRBS7, 0.02 UI rms random jitter, no other noise", fontsize=8)
    figure.suptitle(f"Horizontal bathtub of the model, run: {run}", fontsize=8)
    save_small(figure, out)


def summary_csv(bathtub):
    """The openings as the link budget reads them: corner, target ratio, left and right edge, opening."""
    lines = ["corner,ratio,left_ui,right_ui,opening_ui"]
    for name, figures in bathtub.items():
        for target in TARGETS:
            low, high, opening = figures[target]
            lines.append(f"{name},{target:.0e},{low:.5f},{high:.5f},{opening:.5f}")
    return "\n".join(lines) + "\n"


def parse_sets(items):
    sets = {}
    for item in items:
        name, _, path = item.partition("=")
        if not name or not path:
            raise JitterError(f"parameter set {item!r} is not CORNER=FILE")
        if name in sets:
            raise JitterError(f"corner {name} given twice")
        sets[name] = Path(path)
    return sets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", nargs="+", required=True, metavar="CORNER=FILE",
                        help="a model parameter set for each corner, for example tt=build/tt.txt")
    parser.add_argument("--dir", default=str(ROOT / "build" / "runs" / "jitter"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "jitter_table.rst"))
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"), help="folder for tolerance.png and bathtub.png")
    parser.add_argument("--run", help="the command that ran this script, named in the table and the plots")
    args = parser.parse_args()
    command = "python3 scripts/jitter.py " + " ".join(sys.argv[1:])
    try:
        sets = parse_sets(args.params)
        folder = Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        binary = model_run.build(folder)
        with ThreadPoolExecutor(max_workers=corners.workers(2)) as pool:
            jobs = {(name, mode): pool.submit(corner_mode, name, mode, path, folder, binary)
                    for name, path in sets.items() for mode in MODES}
            results = {key: job.result() for key, job in jobs.items()}
        tolerance = {name: results[name, "tolerance_sweep"][0] for name in sets}
        counted = {name: results[name, "bathtub"][0] for name in sets}
        bathtub = {name: bathtub_figures(counted[name]) for name in sets}
        printed = {name: {**results[name, "tolerance_sweep"][1], **results[name, "bathtub"][1]} for name in sets}
        first = printed[next(iter(sets))]
        summary = {"tolerance_bits": int(first["tolerance_sweep_bits"]), "step_uipp": first["tolerance_sweep_step_uipp"],
                   "bound_uipp": first["tolerance_sweep_bound_uipp"], "bathtub_bits": int(first["bathtub_bits"]),
                   "bathtub_points": int(first["bathtub_points"]), "rj_rms_ui": first["bathtub_rj_rms_ui"]}
        sources = ", ".join(f"{name}: ``{path}`` ({first_comment(path)})" for name, path in sets.items())
        made = f"``{args.run}``, which ran ``{command}``," if args.run else f"``{command}``"
        header = f".. Generated by {made} from the parameter sets {sources}. Rerun it rather than editing.\n\n"
        Path(args.out).write_text(header + table_text(tolerance, bathtub, summary))
        (folder / "bathtub.csv").write_text(summary_csv(bathtub))
        plots = Path(args.plots)
        plot_tolerance(tolerance, plots / "tolerance.png", args.run or command)
        plot_bathtub(bathtub, counted, plots / "bathtub.png", args.run or command)
    except (JitterError, model_run.RunError, OSError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for name in sets:
        print(f"{name}: simulation CPU {results[name, 'tolerance_sweep'][1]['verilator_cpu_s']:.1f} s for the "
              f"tolerance, {results[name, 'bathtub'][1]['verilator_cpu_s']:.1f} s for the bathtub")
        for point in tolerance[name]:
            print(f"{name}: {point.freq_hz / 1e6:8.1f} MHz  {point.cell()}")
        for target in TARGETS:
            low, high, opening = bathtub[name][target]
            print(f"{name}: opening at {ratio_text(target)} = {opening:.3f} UI ({low:+.3f} to {high:+.3f})")
    print(Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
