#!/usr/bin/env python3
"""Leaf-block benches at the locked corners and their crossings, held against the block budgets."""
import argparse
import hashlib
import math
import re
import resource
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import corner as corners  # noqa: E402
from scripts import lane  # noqa: E402
from scripts import offset  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
LOCKED = ["tt", "ss", "ff"]
CASES = LOCKED + list(corners.CROSSINGS)
TYPICAL = "tt"
ABORTS = (r"(?im)^\s*error\b.*$", r"(?i)simulation interrupted", r"(?i)timestep too small",
          r"(?i)no convergence", r"(?i)op failed", r"(?i)could not be simulated",
          r"(?i)simulation\(s\) aborted")
VALUE_LINE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILED_MEASURE = re.compile(r"(?im)^\s*error: measure\s+(\w+)")


class FigureError(RuntimeError):
    pass


# Log parsing

def parse_log(text):
    """Every printed 'name = value' of an ngspice log, as name -> list of texts in order."""
    found = {}
    for name, value in VALUE_LINE.findall(text):
        found.setdefault(name.lower(), []).append(value)
    return found


def failed_measures(text):
    """Measures that ngspice reported as failed, by either of its messages."""
    names = {name.lower() for name in FAILED_MEASURE.findall(text)}
    names |= {name.lower() for name, value in VALUE_LINE.findall(text) if value.lower() == "failed"}
    return names


def log_errors(text):
    """Error and abort messages of a log, first line of each."""
    errors = []
    for pattern in ABORTS:
        errors += [match.group(0).strip() for match in re.finditer(pattern, text)]
    return errors


def lookup(values, name):
    """One printed number: a failed, missing, repeated or garbled value is a FigureError."""
    texts = values.get(name.lower(), [])
    if not texts:
        raise FigureError(f"{name} missing")
    if len(texts) > 1:
        raise FigureError(f"{name} printed {len(texts)} times")
    if texts[0].lower() == "failed":
        raise FigureError(f"{name} failed")
    try:
        number = float(texts[0])
    except ValueError:
        raise FigureError(f"{name} unreadable ({texts[0]})") from None
    if not math.isfinite(number):
        raise FigureError(f"{name} not finite")
    return number


# Budgets

@dataclass
class Check:
    block: str
    figure: str
    budget: str
    evaluate: object
    typical_only: bool = False


@dataclass
class Row:
    case: str
    block: str
    figure: str
    value: str
    budget: str
    met: bool


def numeric(block, figure, budget, compute, unit, digits, low=None, high=None, typical_only=False):
    """A check of one computed number against an inclusive low and high limit."""
    def evaluate(get, setting):
        number = compute(get, setting)
        met = (low is None or number >= low) and (high is None or number <= high)
        return f"{number:.{digits}f} {unit}".rstrip(), met
    return Check(block, figure, budget, evaluate, typical_only)


def single(name, scale=1.0):
    return lambda get, setting: get(name) * scale


def worst(names, scale=1.0):
    return lambda get, setting: max(abs(get(name)) for name in names) * scale


def divider_clear(get, setting):
    levels = [get("clk2g_wake_v"), get("clk1g_wake_v"), get("clk1gb_wake_v")]
    vdd = setting["vdd"]
    met = levels[0] <= 0.1 * vdd and levels[1] <= 0.1 * vdd and levels[2] >= 0.9 * vdd
    return "{:.3f}, {:.3f}, {:.3f} V".format(*levels), met


DIVIDER_DELAYS = ["delay_clk1g_ps", "delay_clk1gb_ps", "delay_clk2g_ps", "delay_clk2gb_ps",
                  "delay_clk2g_fall_ps", "delay_clk2gb_rise_ps", "delay_clk1g_fall_ps",
                  "delay_clk1gb_rise_ps"]


def divider_delays(get, setting):
    delays = [get(name) for name in DIVIDER_DELAYS]
    return f"{min(delays):.1f} to {max(delays):.1f} ps", min(delays) >= 10 and max(delays) <= 60


# clk_count toggles on every eighth clk rise: rise k follows clk rise 16k-15, fall k clk rise 16k-7
CLK_PERIOD_PS = 250
COUNT_RISES = {1: 1, 2: 17, 3: 33, 4: 49}
COUNT_FALLS = {1: 9, 2: 25, 3: 41}


def count_edges(get, setting):
    """clk_count low before the first edge, then each edge within one clk period of the clk
    rise that makes it, so no edge is missed or added."""
    level = get("count_wake_v")
    delays = [(get(f"t_count_rise_{k}") - get(f"t_clk_{edge}")) * 1e12
              for k, edge in COUNT_RISES.items()]
    delays += [(get(f"t_count_fall_{k}") - get(f"t_clk_{edge}")) * 1e12
               for k, edge in COUNT_FALLS.items()]
    low = level <= 0.1 * setting["vdd"]
    met = low and all(0 < delay < CLK_PERIOD_PS for delay in delays)
    return (f"{'low' if low else f'{level:.3f} V'}, then {min(delays):.1f} to {max(delays):.1f} ps",
            met)


def count_periods(get, setting):
    rises = [get(f"t_count_rise_{k}") * 1e12 for k in COUNT_RISES]
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    return (f"{min(periods):.1f} to {max(periods):.1f} ps",
            all(abs(period - 16 * CLK_PERIOD_PS) <= 5 for period in periods))


def count_duty(get, setting):
    duties = [100 * (get(f"t_count_fall_{k}") - get(f"t_count_rise_{k}"))
              / (get(f"t_count_rise_{k + 1}") - get(f"t_count_rise_{k}")) for k in COUNT_FALLS]
    return f"{min(duties):.2f} to {max(duties):.2f} %", all(45 <= duty <= 55 for duty in duties)


def deserialiser_errors(get, setting):
    errors, words = get("errors"), get("words")
    return f"{errors:g} in {16 * words:g} bits", errors == 0 and words == DESER_WORDS


def held_decision(get, setting):
    level = min(get("q_hold_min_v"), get("qb_hold_min_m128_v"))
    return f"{level:.3f} V", level > setting["vdd"] / 2


def quadrature(get, setting):
    names = ["qerr_0_90", "qerr_90_180", "qerr_180_270", "qerr_270_0"]
    error = max(abs(get(name)) for name in names) * 1e12
    return f"{error:.2f} ps (ring at {get('freq') / 1e9:.2f} GHz)", error <= 3


GEAR_PHASES = 8


def gear_track(get, setting):
    rises = [get(f"track_ui_{phase}") for phase in range(GEAR_PHASES)]
    held = all(get(f"track_held_{phase}") == 1 for phase in range(GEAR_PHASES))
    text = f"{min(rises):.2f} to {max(rises):.2f} UI" + ("" if held else ", track fell again")
    return text, held and min(rises) >= 10 and max(rises) <= 13


def gear_quiet(name):
    def evaluate(get, setting):
        quiet = get(f"no_start_{name}")
        return ("no start" if quiet == 1 else "started"), quiet == 1
    return evaluate


# The equal pair clears run one cycle after it is read and the start needs two differing pairs
# again, so track comes four half-rate cycles later than on the whole preamble.
GEAR_BREAK_UI = 8.0


def gear_break(get, setting):
    """A doubled bit between the start and track clears run, and track follows the next two
    differing pairs, four half-rate cycles later than on the whole preamble, within a UI."""
    whole, broken = get("break_track_ui_0"), get("break_track_ui_1")
    cleared, kept = get("break_run_cleared_1"), get("break_run_cleared_0")
    late = broken - whole
    text = f"track {late:+.1f} UI against the whole preamble, run {'cleared' if cleared == 1 else 'kept'}"
    return text, cleared == 1 and kept == 0 and abs(late - GEAR_BREAK_UI) <= 1


def gear_preset(get, setting):
    quiet = get("no_start_preset")
    after = get("track_after_release_ui")
    return (f"{'no start' if quiet == 1 else 'started'}, track {after:.1f} UI after release",
            quiet == 1)


def bias_start(get, setting):
    return f"{get('start_delay_ps'):.0f} ps", True


# the drain's extremes: ctrl 0.25 V less and 0.44 V plus the pulse's Icp*R jump
PULSE_MISMATCH = [f"pulse_mismatch_{kind}_{level}" for kind in ("code7", "code15", "track")
                  for level in (250, 440)]
SETTLING = [f"error_{code}_{way}" for code in ("low", "mid", "high") for way in ("up", "dn")]
DESER_WORDS = 27
# the ends of the ctrl window in which the charge pump keeps its headroom
VCO_TOP = (15, 0.44)
VCO_BOTTOM = (0, 0.25)
# Band 0 at the bottom of the window runs near 2 GHz at ss, too slow for five periods inside the bench's 4.1 ns,
# so the bottom run is stretched to 8 ns. The measures and their windows stay as they are.
VCO_BOTTOM_STOP = "8n"


def vco_point(band, ctrl, stop=None):
    """Deck lines that set the band code, the control voltage and the transient's end."""
    edits = {r"\.param band_code=\S+": f".param band_code={band}",
             r"\.param ctrl_v=\S+": f".param ctrl_v={ctrl}"}
    if stop:
        edits[r"\.tran 1p \S+ uic"] = f".tran 1p {stop} uic"
    return edits


@dataclass
class Bench:
    deck: str
    cells: list
    checks: list
    edits: dict = None
    crossings_only: bool = False


BENCHES = {
    "rx_frontend": Bench("rx_frontend.sp", ["rx_frontend", "ctle", "bias"], [
        numeric("rx_frontend", "vterm, pads open", "0.45 V ±25 mV", single("vterm"), "V", 4,
                0.425, 0.475),
        numeric("rx_frontend", "return loss, worst to 4 GHz", "-10 dB at most",
                single("return_loss_max_db"), "dB", 1, high=-10),
        numeric("rx_frontend", "power", "0.2 mW", single("power_mw"), "mW", 3, high=0.2,
                typical_only=True),
    ]),
    "ctle_ac": Bench("ctle_ac.sp", ["rx_frontend", "ctle", "bias"], [
        numeric("ctle", "peaking, 4 GHz over DC", "7 to 9 dB", single("peaking_db"), "dB", 2, 7, 9),
        numeric("ctle", "output common mode", "0.45 V at least", single("out_cm"), "V", 4, 0.45),
        numeric("ctle", "peaking, input common mode 0.42 V", "7 to 9 dB", single("low_peaking_db"),
                "dB", 2, 7, 9),
        numeric("ctle", "output common mode, input 0.42 V", "0.45 V at least", single("low_out_cm"),
                "V", 4, 0.45),
        numeric("ctle", "power", "1.0 mW", single("power_mw"), "mW", 3, high=1.0,
                typical_only=True),
    ]),
    "strongarm": Bench("strongarm.sp", ["strongarm"], [
        numeric("strongarm", "clock to Q at 20 mV, worst edge", "35 ps at most",
                single("tcq_worst_ps"), "ps", 1, high=35),
        Check("strongarm", "decision held through reset, lowest", "above vdd/2", held_decision),
        numeric("strongarm", "power, code 0 or -128", "0.1 mW",
                worst(["power_uw", "power_code_m128_uw"], 1e-3), "mW", 4, high=0.1,
                typical_only=True),
    ]),
    "strongarm_trim": Bench("strongarm_trim.sp", ["strongarm"], [
        numeric("strongarm", "threshold at trim code -128", "-200 mV or lower",
                single("thr_m128_mv"), "mV", 1, high=-200),
        numeric("strongarm", "threshold at trim code +127", "+200 mV or higher",
                single("thr_p127_mv"), "mV", 1, low=200),
        numeric("strongarm", "trim transients stopped short", "0", single("sim_failures"), "", 0,
                high=0),
    ]),
    "offset": Bench("strongarm_offset.sp", ["strongarm"], [
        numeric("strongarm", f"residual offset after trim, worst of {offset.SEEDS} seeds and "
                "the carry draw",
                "8 mV at most", single("residual_mv"), "mV", 2, high=8),
    ], crossings_only=True),
    "pd_cp_pulse": Bench("pd_cp_pulse.sp", ["bias", "alexander_pd", "charge_pump", "loop_filter",
                                            "vco"], [
        numeric("charge_pump", "UP/DN mismatch with the pulse, codes 7, 15, track, ctrl 0.25 and "
                "0.44 V", "5 % at most", worst(PULSE_MISMATCH, 100), "%", 2, high=5),
    ]),
    "pd_cp": Bench("pd_cp.sp", ["alexander_pd", "charge_pump"], [
        numeric("alexander_pd", "DN over UP charge, d0 = d180 with the edge samples apart",
                "0.1 at most", single("invalid_dn_over_up"), "", 4, high=0.1),
        numeric("alexander_pd", "power", "0.1 mW", single("p_pd", 1e3), "mW", 4, high=0.1,
                typical_only=True),
        numeric("charge_pump", "power", "0.15 mW", single("p_cp", 1e3), "mW", 4, high=0.15,
                typical_only=True),
    ]),
    "preset": Bench("preset.sp", ["centring_dac", "loop_filter"], [
        numeric("centring_dac", "LSB, codes 0 to 255", "2 mV at most",
                lambda get, setting: (get("dac_high") - get("dac_low")) / 255 * 1e3, "mV", 3,
                high=2),
        numeric("centring_dac", "C1 error 200 ns after preset, from 50 mV off",
                "1 mV at most", worst(SETTLING, 1e3), "mV", 3, high=1),
    ]),
    "vco_top": Bench("vco.sp", ["vco", "clock_buffer", "divider"], [
        numeric("vco", f"frequency, band {VCO_TOP[0]} at ctrl {VCO_TOP[1]} V",
                "4 GHz or higher", single("freq", 1e-9), "GHz", 3, low=4),
    ], edits=vco_point(*VCO_TOP)),
    "vco_bottom": Bench("vco.sp", ["vco", "clock_buffer", "divider"], [
        numeric("vco", f"frequency, band {VCO_BOTTOM[0]} at ctrl {VCO_BOTTOM[1]} V",
                "4 GHz or lower", single("freq", 1e-9), "GHz", 3, high=4),
    ], edits=vco_point(*VCO_BOTTOM, VCO_BOTTOM_STOP)),
    "clock_buffer": Bench("clock_buffer.sp", ["vco", "clock_buffer", "divider"], [
        Check("clock_buffer", "quadrature error, worst of four", "3 ps at most", quadrature),
        numeric("clock_buffer", "power, four", "0.6 mW", single("p_buf", 1e3), "mW", 3, high=0.6,
                typical_only=True),
    ]),
    "divider": Bench("divider.sp", ["divider"], [
        Check("divider", "clk2g, clk1g, clk1gb before the first edge", "low, low, high",
              divider_clear),
        numeric("divider", "clk_1g period, 4 GHz in", "1000 ps ±5 ps", single("period_clk1g_ps"),
                "ps", 1, 995, 1005),
        Check("divider", "output delay after clk, eight edges", "10 to 60 ps", divider_delays),
        Check("divider", "clk_count edges after their clk edge, four rises and three falls",
              "low before the first edge, then 0 to 250 ps", count_edges),
        Check("divider", "clk_count period, 4 GHz in, three periods", "4000 ps ±5 ps",
              count_periods),
        Check("divider", "clk_count duty cycle, three periods", "45 to 55 %", count_duty),
        numeric("divider", "power", "0.4 mW", single("power_uw", 1e-3), "mW", 3, high=0.4,
                typical_only=True),
    ]),
    "deser4": Bench("deser4.sp", ["deser4", "strongarm", "alexander_pd", "clock_buffer", "divider",
                                  "bias"], [
        Check("deser4", "bit errors, clk_1g loaded 0, 8 and 16 fF", "0 in 432 bits",
              deserialiser_errors),
        numeric("deser4", "power, four", "0.5 mW", single("power_uw", 1e-3), "mW", 3, high=0.5,
                typical_only=True),
    ]),
    "gear_timer": Bench("gear_timer.sp", ["gear_timer", "strongarm", "alexander_pd", "clock_buffer",
                                          "divider", "bias"], [
        Check("gear_timer", "track after the first preamble edge, eight start phases",
              "10 to 13 UI", gear_track),
        Check("gear_timer", "static line at 1, 40 UI", "no start", gear_quiet("one")),
        Check("gear_timer", "static line at 0, 40 UI", "no start", gear_quiet("zero")),
        Check("gear_timer", "line idle at zero differential, 40 UI", "no start", gear_quiet("idle")),
        Check("gear_timer", "preamble while preset is high", "no start", gear_preset),
        Check("gear_timer", "doubled bit between start and track, gear code 3",
              "run cleared, track 8 UI later, within 1 UI", gear_break),
        numeric("gear_timer", "track_force to track", "at once, within half a UI",
                single("track_force_delay_ps"), "ps", 1, high=62.5),
        numeric("gear_timer", "power, preamble and payload", "0.05 mW", single("power_uw", 1e-3),
                "mW", 4, high=0.05, typical_only=True),
    ]),
    "bias": Bench("bias.sp", ["bias"], [
        Check("bias", "vbn up to 0.3 V after wake", "starts", bias_start),
        numeric("bias", "power", "0.2 mW", single("power_uw", 1e-3), "mW", 3, high=0.2,
                typical_only=True),
    ]),
}
# longest runs first, so the pool ends together; the table keeps the order above
ORDER = ["gear_timer", "deser4", "offset", "pd_cp_pulse", "strongarm_trim", "pd_cp", "vco_top", "vco_bottom", "clock_buffer",
         "strongarm", "rx_frontend", "divider", "preset", "bias", "ctle_ac"]


def judge(case, bench, log, setting):
    """Table rows of one bench run from its log text; a failed run fails every figure."""
    values = parse_log(log)
    failed = failed_measures(log)
    errors = log_errors(log)
    rows = []
    block = bench.checks[0].block
    if failed:
        rows.append(Row(case, block, "measures reported failed", ", ".join(sorted(failed)),
                        "none", False))
    errors = [line for line in errors if not FAILED_MEASURE.match(line)]
    if errors:
        rows.append(Row(case, block, "ngspice errors", errors[0], "none", False))

    def get(name):
        if name.lower() in failed:
            raise FigureError(f"{name} failed")
        return lookup(values, name)

    for check in bench.checks:
        if check.typical_only and case != TYPICAL:
            continue
        try:
            text, met = check.evaluate(get, setting)
        except FigureError as error:
            text, met = f"no result: {error}", False
        rows.append(Row(case, check.block, check.figure, text, check.budget, met))
    return rows


def aborted(case, bench, reason):
    rows = [Row(case, bench.checks[0].block, "bench run", f"aborted: {reason}", "completes", False)]
    rows += [Row(case, check.block, check.figure, "no result", check.budget, False)
             for check in bench.checks if not check.typical_only or case == TYPICAL]
    return rows


# Runs

def deck_text(bench):
    """The bench deck, with the lines of its edits replaced; each must be found exactly once."""
    text = (ROOT / "benches" / bench.deck).read_text()
    for pattern, line in (bench.edits or {}).items():
        text, count = re.subn(rf"(?m)^{pattern}$", line, text)
        if count != 1:
            raise FigureError(f"{bench.deck}: '{line}' replaced {count} times")
    return text


def offset_log(result):
    return "".join(f"{key} = {value}\n" for key, value in result.items())


def run_deck(run_folder, bench, header, netlist):
    """Stages one bench deck with its edits and runs it: the log's text and ngspice's exit code."""
    text = deck_text(bench)
    lane.stage(run_folder, ROOT / "benches" / bench.deck, header, netlist)
    (run_folder / "deck.sp").write_text(text)
    with open(run_folder / "deck.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    return (run_folder / "deck.log").read_text(errors="replace"), result.returncode


def run_case(case, name, folder, netlists):
    bench = BENCHES[name]
    setting = corners.values(case)
    header = corners.header(case)
    netlist = "".join(netlists[cell] for cell in bench.cells)
    run_folder = Path(folder) / case / name
    started = clock.monotonic()
    try:
        if name == "offset":
            log = offset_log(offset.run(run_folder, header, netlist))
        else:
            log, code = run_deck(run_folder, bench, header, netlist)
            if code != 0:
                return aborted(case, bench, f"ngspice exited {code}")
    except (offset.OffsetError, lane.MeasureError, FigureError, OSError) as error:
        reason = str(error).replace(str(ROOT) + "/", "")
        if isinstance(error, lane.MeasureError) and (run_folder / "deck.log").is_file():
            # the offset script names the pattern it caught, and the log says what happened
            errors = log_errors((run_folder / "deck.log").read_text(errors="replace"))
            reason = errors[0] if errors else reason
        return aborted(case, bench, reason)
    finally:
        print(f"{case} {name}: {clock.monotonic() - started:.0f} s", file=sys.stderr)
    return judge(case, bench, log, setting)


def blob_hash(path):
    data = Path(path).read_bytes()
    return hashlib.sha1(b"blob %d\0" % len(data) + data).hexdigest()[:10]


# Table

def table(rows):
    heads = ["case", "block", "figure", "value", "budget", "result"]
    cells = [[row.case, row.block, row.figure, row.value, row.budget,
              "met" if row.met else "missed"] for row in rows]
    widths = [max(len(text) for text in column) for column in zip(heads, *cells)]
    rule = "  ".join("=" * width for width in widths)
    heading = "  ".join(head.ljust(width) for head, width in zip(heads, widths)).rstrip()
    lines = [rule, heading, rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
              for line in cells]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def document(command, rows, cases, seconds, vco_blob):
    missed = [row for row in rows if not row.met]
    crossings = ", ".join(f"{name} ({corners.CROSSINGS[name][0]} with "
                          + ", ".join(f"{key} {value}" for key, value
                                      in corners.CROSSINGS[name][1].items()) + ")"
                          for name in cases if name in corners.CROSSINGS)
    title = "Block benches at the crossed corners"
    text = [f".. Generated by: {command}", "", title, "=" * len(title), ""]
    text += [
        "Each leaf block's bench was run at the locked corners and at the crossings of "
        f"supply, temperature and passives: {crossings}. The offset bench ran its "
        f"{offset.SEEDS} fixed seeds and its carry draw at the crossings only. Power budgets "
        "hold at the typical corner, so power is judged there alone. The VCO ran at the ends "
        "of its tuning range "
        f"(band {VCO_TOP[0]} at ctrl {VCO_TOP[1]} V and band {VCO_BOTTOM[0]} at ctrl "
        f"{VCO_BOTTOM[1]} V, the latter run to {VCO_BOTTOM_STOP[:-1]} ns so that a ring near 2 GHz "
        "still gives five periods) from spice/vco.sp as it stood at the start of the run "
        f"(blob {vco_blob}). A measure that ngspice reports as failed, or that is missing, "
        "fails its figure.", "",
        f"Corners run: {', '.join(cases)}.", "",
        table(rows),
        f"{len(rows) - len(missed)} of {len(rows)} figures met, {len(missed)} missed. "
        f"The runs took {seconds:.0f} CPU seconds.", ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=str(ROOT / "build" / "runs" / "crossed"))
    parser.add_argument("--out", help="RST file for the table")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once")
    parser.add_argument("--cases", default=",".join(CASES))
    parser.add_argument("--benches", default=",".join(ORDER))
    args = parser.parse_args()
    cases = [name for name in args.cases.split(",") if name]
    names = [name for name in args.benches.split(",") if name]
    unknown = [name for name in cases if name not in CASES] + [n for n in names if n not in BENCHES]
    if unknown or args.jobs < 1:
        parser.error(f"unknown case or bench: {', '.join(unknown)}" if unknown else "--jobs < 1")

    # netlists read once, so every case sees the same files
    cells = sorted({cell for name in names for cell in BENCHES[name].cells})
    netlists = {cell: (ROOT / "spice" / f"{cell}.sp").read_text() + "\n" for cell in cells}
    vco_blob = blob_hash(ROOT / "spice" / "vco.sp")

    jobs = [(case, name) for name in sorted(names, key=ORDER.index) for case in cases
            if not (BENCHES[name].crossings_only and case not in corners.CROSSINGS)]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(run_case, *job, args.dir, netlists) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime

    rows = [row for case in cases for name in BENCHES if (case, name) in results
            for row in results[(case, name)]]
    command = "python3 scripts/crossed.py " + " ".join(
        arg.replace(str(ROOT) + "/", "") for arg in sys.argv[1:])
    text = document(command, rows, cases, seconds, vco_blob)
    print(table(rows))
    print(f"CPU time of the ngspice runs: {seconds:.0f} s")
    if args.out:
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text(text)
    return 0 if all(row.met for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
