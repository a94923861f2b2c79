from pathlib import Path

import numpy as np
import pytest

from scripts import char_gear as gear
from scripts import measure
from scripts.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
UI = gear.UI
PERIOD = gear.PERIOD
STEP = 1e-12
# clk0 rises at 100 ps and every period after, clk180 half a period later
CLK0 = 100e-12
CLOCK_TO_Q = 30e-12


def square(time, period, delay, edge=10e-12):
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def preamble(time, first):
    """Static 0, then 1010 from the first edge, as a differential input."""
    bit = np.floor((time - first) / UI)
    return np.where(time < first, -0.075, np.where(np.mod(bit, 2) == 0, 0.075, -0.075))


def slicer(time, line, edges):
    """Held decisions, each CLOCK_TO_Q after its clock edge."""
    output = np.zeros_like(time)
    for edge in edges:
        level = VDD if np.interp(edge, time, line) > 0 else 0.0
        output[time >= edge + CLOCK_TO_Q] = level
    return output


def waves(first, track_at, period=PERIOD, stop=3.1e-9):
    time = np.arange(0, stop, STEP)
    line = preamble(time, first)
    zero_edges = CLK0 + period * np.arange(int(stop / period))
    half_edges = zero_edges + period / 2
    clk0 = square(time, period, CLK0)
    clk180 = square(time, period, CLK0 + period / 2)
    d0 = slicer(time, line, zero_edges)
    d180 = slicer(time, line, half_edges)
    track = np.clip((time - track_at) / 10e-12 + 0.5, 0, 1) * VDD
    return np.column_stack([time, line, clk180, d0, d180, track, clk0])


# known answers

# The first 1 is D180's at 1225 ps when the line rises at 1110 ps, and the next pair completes
# the start at 1475 ps. At 1240 ps D180 still reads the static 0, so the start completes a cycle later.
@pytest.mark.parametrize("first_edge, start", [(1110e-12, 1475e-12), (1240e-12, 1725e-12)])
def test_start_seen_first_by_either_slicer(first_edge, start):
    track_at = start + 6 * UI + gear.GEAR_AT * PERIOD + 70e-12
    rise, latency = gear.phase_figures(waves(first_edge, track_at), VDD)
    assert rise == pytest.approx((track_at - first_edge) / UI, abs=0.01)
    assert latency == pytest.approx(6 * UI + 70e-12, abs=1e-12)


def test_gear_code_comes_off_the_latency():
    track_at = 1475e-12 + 6 * UI + 2 * PERIOD + 70e-12
    _, latency = gear.phase_figures(waves(1110e-12, track_at), VDD, gear_at=2)
    assert latency == pytest.approx(6 * UI + 70e-12, abs=1e-12)


# wrong inputs caught

def test_clock_at_half_the_rate_fails():
    with pytest.raises(MeasureError):
        gear.phase_figures(waves(1110e-12, 2.6e-9, period=2 * PERIOD, stop=6e-9), VDD)


def test_track_before_the_start_fails():
    with pytest.raises(MeasureError):
        gear.phase_figures(waves(1110e-12, 1.3e-9), VDD)


def test_track_falling_instead_of_rising_fails():
    data = waves(1110e-12, 2.5e-9)
    data[:, 5] = VDD - data[:, 5]
    with pytest.raises(MeasureError):
        gear.phase_figures(data, VDD)


def test_static_line_never_starts():
    data = waves(1110e-12, 2.5e-9)
    data[:, 3] = data[:, 4]
    with pytest.raises(MeasureError):
        gear.phase_figures(data, VDD)


def test_deck_and_waveform_must_agree():
    gear.check_agreement(11.50, 11.48)
    with pytest.raises(MeasureError):
        gear.check_agreement(11.60, 11.48)


# summary over phases

def test_spread_picks_both_ends_in_either_order():
    assert gear.spread([10.6, 12.4]) == (10.6, 12.4, pytest.approx(11.5))
    assert gear.spread([12.4, 10.6]) == (10.6, 12.4, pytest.approx(11.5))


def test_spread_of_nothing_fails():
    with pytest.raises(MeasureError):
        gear.spread([])
    with pytest.raises(MeasureError):
        gear.spread([11.0, float("nan")])


# log

def log_text():
    return (CASES / "gear_log.txt").read_text()


def test_log_figures():
    figures = gear.parse_figures(log_text())
    assert figures["track_ui_3"] == pytest.approx(11.263)
    assert figures["no_start_idle"] == 1
    assert figures["power_uw"] == pytest.approx(9.81)


def test_log_missing_figure_fails():
    text = "\n".join(line for line in log_text().splitlines()
                     if not line.startswith("no_start_zero"))
    with pytest.raises(MeasureError, match="no_start_zero"):
        gear.parse_figures(text)


def test_log_garbled_value_fails():
    with pytest.raises(MeasureError, match="unparsed"):
        gear.parse_figures(log_text().replace("track_ui_5 = 11.8", "track_ui_5 = 11.8.1"))


def test_log_repeated_figure_fails():
    with pytest.raises(MeasureError, match="twice"):
        gear.parse_figures(log_text() + "power_uw = 9.81\n")


def test_log_flag_must_be_zero_or_one():
    with pytest.raises(MeasureError, match="flag"):
        gear.parse_figures(log_text().replace("no_start_one = 1", "no_start_one = 0.5"))


def test_every_transient_must_finish():
    gear.check_runs(log_text())
    short = log_text().replace("No. of Data Rows : 2278\n", "", 1)
    with pytest.raises(MeasureError, match="11 of 12"):
        gear.check_runs(short)


def test_failed_measure_fails():
    text = log_text().replace("rise_preset         =  4.712300e-09",
                              "Error: measure  rise_preset  when(WHEN) : out of interval")
    with pytest.raises(MeasureError, match="rise_preset"):
        gear.check_runs(text)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "waves_0"
    path.write_text("0 1 2\n1e-12 1 x\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, gear.COLUMNS)


# the model's one-phase deck

def test_model_deck_keeps_one_start_phase():
    text = "title\n.include cells.spice\n.control\nforeach phase 0 1 2\nend\nquit\n.endc\n.end\n"
    deck = gear.model_deck(text)
    assert "foreach" not in deck and deck.count(".control") == 1
    assert f"wrdata waves_{gear.MODEL_PHASE} " in deck
    assert deck.startswith("title\n.include cells.spice\n") and deck.rstrip().endswith(".end")


def test_model_deck_without_one_control_block_fails():
    with pytest.raises(MeasureError):
        gear.model_deck("title\n.end\n")
    with pytest.raises(MeasureError):
        gear.model_deck(".control\nquit\n.endc\n.control\nquit\n.endc\n")


def test_coded_deck_drives_the_code_bits():
    text = "title\n.param gear0=1 gear1=0 gear2=0\n.end\n"
    assert ".param gear0=0 gear1=1 gear2=1\n" in gear.coded_deck(text, 6)
    assert ".param gear0=1 gear1=0 gear2=0\n" in gear.coded_deck(text, 1)
    with pytest.raises(MeasureError):
        gear.coded_deck("title\n.end\n")


def test_bench_deck_carries_one_code_line():
    assert gear.coded_deck(gear.DECK.read_text()).count(".param gear0=") == 1
