import itertools
import math
import shutil
import subprocess
import sys

import numpy as np
import pytest
from scipy import special

from budget import link_budget as budget
from scripts import channel, model_params, model_run

CASES = budget.ROOT / "tests" / "cases" / "link_budget"
PARAMS = budget.ROOT / "tests" / "cases" / "model_params_tt.txt"
SCRIPT = budget.ROOT / "budget" / "link_budget.py"
UI = 125e-12


def write_trace(path, amplitudes, latency):
    """Lock-sweep trace: each burst pulls in from 0.3 UI early over 100 UI, then alternates about
    mid-eye by the given peak to peak, and drifts away once its 232 bits have passed."""
    lines = []
    for index, amplitude in enumerate(amplitudes):
        edge_ps = 1000.0 + 40000.0 * index
        lines.append(f"burst {index} {edge_ps:.3f} 0.00 0")
        first_edge = edge_ps * 1e-12 + latency
        for bit in range(232 + 30):
            if bit < 232:
                phase = 0.5 - 0.3 * max(0.0, 1 - bit / 100) + amplitude / 2 * (1 if bit % 2 else -1)
            else:
                phase = 0.5 + 0.01 * (bit - 231)
            lines.append(f"s {(first_edge + (bit + phase) * UI) * 1e12:.3f} {bit % 2}")
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def inputs(tmp_path):
    """The hand-written case with the typical parameter set and a 0.04 UIpp trace at every corner."""
    shutil.copytree(CASES, tmp_path / "case")
    run = tmp_path / "case" / "run"
    latency = model_run.half_step_delay(model_params.read(PARAMS))
    for corner in budget.CORNERS:
        folder = run / "lane" / corner / "model"
        folder.mkdir()
        shutil.copy(PARAMS, folder / "model_params.txt")
        write_trace(folder / "lock.trace", [0.04] * 3, latency)
    return tmp_path / "case"


def run_script(case, monkeypatch, capsys, *extra):
    monkeypatch.setattr(sys, "argv", ["link_budget.py", "--run", str(case / "run"), "--label", "test case",
                                      "--channel", str(case / "channel"), "--blocks", str(case / "blocks"),
                                      *extra])
    code = budget.main()
    return code, capsys.readouterr()


def row(rows, quantity, corner):
    found = [r for r in rows if r[0] == quantity and r[1] == corner]
    assert len(found) == 1
    return found[0]


# Loss and CTLE

def test_loss_of_a_half():
    assert budget.loss_db(0.5) == pytest.approx(6.0206, abs=1e-4)
    assert budget.loss_db(-0.5j) == pytest.approx(6.0206, abs=1e-4)


def test_line_matches_the_channel_module_and_scales_with_termination():
    params = channel.read_params()
    freq = np.array([1e8, 1e9, 4e9, 8e9])
    assert np.allclose(budget.line_s21(freq, params, 50.0, channel.PAD_C), channel.s21(freq, params), atol=1e-12)

    # at DC the pads drop out and the line is its resistance
    line = params["ch_rdc"] * params["ch_length"]
    assert budget.line_s21([0.0], params, 60.0, 150e-15)[0].real == pytest.approx(120 / (110 + line))


def test_ctle_known_pole_and_zero():
    # gm = 2 mS: boost 2, zero 1e9 rad/s, pole 2e9 rad/s, DC gain 0.5, top gain 1
    freq = np.array([0.0, 2e9 / (2 * math.pi), 1e15])
    response = abs(budget.ctle_response(freq, rs=1000.0, cs=1e-12, rl=500.0, gm_rl=1.0))
    assert 20 * np.log10(response[0]) == pytest.approx(-6.0206, abs=1e-3)
    assert 20 * np.log10(response[1] / response[0]) == pytest.approx(3.9794, abs=1e-3)
    assert response[2] == pytest.approx(1.0, rel=1e-4)


def test_element_values_take_the_corner_scales():
    text = "Rdegen src_p src_n {1150*res_scale}\nCdegen src_p src_n {250f*cap_scale}\n"
    scales = {"res_scale": 1.2, "cap_scale": 0.8}
    assert budget.element_value(text, "Rdegen", scales) == pytest.approx(1380.0)
    assert budget.element_value(text, "Cdegen", scales) * 1e15 == pytest.approx(200.0)
    with pytest.raises(budget.BudgetError):
        budget.element_value(text, "Rload_p", scales)
    with pytest.raises(budget.BudgetError):
        budget.element_value("Rw a b {5*wire_scale}\n", "Rw", scales)


# Eye

def shaped_pulse(per_ui=100, length_ui=64, apex_ui=10):
    """Triangle of 1 over +-1 UI, plus 0.4 from 0.5 to 1.5 UI after its apex."""
    t = (np.arange(per_ui * length_ui) / per_ui) - apex_ui
    return np.maximum(0.0, 1 - np.abs(t)) + 0.4 * ((t >= 0.5) & (t < 1.5)), per_ui


def test_peak_distortion_known_eye():
    # opening 0.6 - 2|offset|, so 0.6 at the centre and open over 0.6 UI
    wave, per_ui = shaped_pulse()
    height, width = budget.eye(wave, per_ui, budget.peak_distortion)
    assert height == pytest.approx(0.6, abs=1e-9)
    assert width == pytest.approx(0.6, abs=0.02)

    # the same eye with pre- and post-cursors swapped
    reversed_height, reversed_width = budget.eye(wave[::-1].copy(), per_ui, budget.peak_distortion)
    assert reversed_height == pytest.approx(height)
    assert reversed_width == pytest.approx(width, abs=0.02)


def test_transmitter_pulse_through_a_flat_line():
    # 0.45 Vppd into the matched load is a 0.45 V trapezoid (25 ps edges) that touches no neighbour
    flat = np.ones_like
    wave, per_ui = budget.slicer_pulse(flat, flat)
    assert per_ui == 250
    assert wave.max() == pytest.approx(0.45, abs=2e-3)
    height, width = budget.eye(wave, per_ui, budget.peak_distortion)
    assert height == pytest.approx(0.45, abs=2e-3)
    assert width == pytest.approx(1.0, abs=0.01)


def test_closed_eye_has_no_width():
    wave, per_ui = shaped_pulse()
    wave = wave + 0.7 * np.roll(wave, 2 * per_ui)
    height, width = budget.eye(wave, per_ui, budget.peak_distortion)
    assert height < 0 and width == 0


def test_prbs7_eye_equals_peak_distortion_on_a_short_pulse():
    wave, per_ui = shaped_pulse()
    height, width = budget.eye(wave, per_ui, budget.prbs7_opening)
    assert height == pytest.approx(0.6, abs=1e-9)
    assert width == pytest.approx(0.6, abs=0.02)


def test_prbs7_eye_on_a_tail_longer_than_its_runs():
    taps = np.zeros(40)
    taps[0] = 1.0
    taps[1:9] = 0.05
    taps[-1] = -0.1
    assert budget.peak_distortion(taps) == pytest.approx(0.5)

    # the same opening summed bit by bit over one period
    bits = budget.prbs7()
    symbols = 2 * bits - 1
    delays = [k if k < 20 else k - 40 for k in range(40)]
    levels = np.array([sum(taps[k] * symbols[(n - delays[k]) % 127] for k in range(40)) / 2 for n in range(127)])
    expected = levels[bits == 1].min() - levels[bits == 0].max()
    assert budget.prbs7_opening(taps) == pytest.approx(expected, abs=1e-12)

    # PRBS7 has no eight zeros in a row, so it opens wider than the worst case
    assert expected > 0.5 + 0.05


def test_prbs7_pattern():
    bits = budget.prbs7()
    assert len(bits) == 127 and bits.sum() == 64
    runs = {1: 0, 0: 0}
    for bit, run in itertools.groupby(bits):
        runs[bit] = max(runs[bit], len(list(run)))
    assert runs == {1: 7, 0: 6}


# Loop

def test_planned_steps_and_bandwidth():
    # the architecture's loop: Kvco 2 GHz/V, R 1.2 kohm, C1 16 pF, 43 and 22 uA
    assert budget.phase_step(2e9, 1200.0, 43e-6 * UI) == pytest.approx(0.0258, abs=1e-6)
    assert budget.phase_step(2e9, 1200.0, 22e-6 * UI) == pytest.approx(0.0132, abs=1e-6)
    w3db = budget.loop_bandwidth(2e9, 1200.0, 22e-6 * UI, 0.5)
    assert w3db == pytest.approx(2.1064e9, rel=1e-4)
    assert budget.peaking_db(w3db, 1200.0, 16e-12) == pytest.approx(0.2123, abs=1e-3)


def test_known_second_order_loop():
    # Kpd = 0.5 * 2/(0.02 sqrt(2 pi)) = 19.947 per UI, w3dB = 1e3 * 2e9 * 19.947 * 20e-6 = 7.9788e8 rad/s,
    # peaking 20 log10(1 + 1/(7.9788e8 * 1e3 * 1e-11)) = 1.0256 dB
    w3db = budget.loop_bandwidth(1e9, 1000.0, 20e-6 * UI, 0.5)
    assert w3db == pytest.approx(7.9788e8, rel=1e-4)
    assert budget.peaking_db(w3db, 1000.0, 10e-12) == pytest.approx(1.0256, abs=1e-3)
    assert budget.loop_bandwidth(1e9, 1000.0, 20e-6 * UI, 1.0) == pytest.approx(2 * w3db)
    assert budget.loop_bandwidth(1e9, 1000.0, 20e-6 * UI, 0.5, jitter_ui=0.04) == pytest.approx(w3db / 2)


def test_random_jitter_alone_gives_the_old_kpd_exactly():
    old = 0.5 * 2 / (0.02 * math.sqrt(2 * math.pi))
    assert budget.detector_gain(0.5) == pytest.approx(old, rel=1e-12)
    assert budget.detector_gain(0.5, parts=[budget.point_masses([0.0])]) == pytest.approx(old, rel=1e-12)
    assert budget.loop_bandwidth(1e9, 1000.0, 20e-6 * UI, 0.5, parts=()) == pytest.approx(7.9788e8, rel=1e-4)


@pytest.mark.parametrize("width", [0.01, 0.05, 0.1])
def test_uniform_dither_lowers_kpd_by_the_closed_form(width):
    # Gaussian over uniform at its centre: erf(w/(2 sqrt(2) sigma))/w against 1/(sigma sqrt(2 pi))
    sigma = 0.02
    ratio = sigma * math.sqrt(2 * math.pi) * math.erf(width / (2 * math.sqrt(2) * sigma)) / width
    gain = budget.detector_gain(0.5, sigma, [budget.uniform_masses(width)])
    assert gain / budget.detector_gain(0.5, sigma) == pytest.approx(ratio, rel=1e-4)

    # a constant offset moves the balance point, not the gain
    shifted = budget.detector_gain(0.5, sigma, [budget.uniform_masses(width), budget.point_masses([0.0137])])
    assert shifted == pytest.approx(gain, rel=1e-4)


def test_two_point_and_sinusoidal_spreads():
    sigma = 0.02
    old = budget.detector_gain(1.0, sigma)

    # equal masses at +-a balance at 0, where the density is phi(a/sigma)/sigma
    two = budget.detector_gain(1.0, sigma, [budget.point_masses([-0.03, 0.03])])
    assert two / old == pytest.approx(math.exp(-0.5 * 1.5 ** 2), rel=1e-6)

    # a sinusoid of amplitude a: exp(-x) I0(x) with x = a^2/(4 sigma^2)
    x = 0.025 ** 2 / (4 * sigma ** 2)
    sine = budget.detector_gain(1.0, sigma, [budget.sine_masses(0.025)])
    assert sine / old == pytest.approx(math.exp(-x) * special.i0(x), rel=1e-3)


@pytest.mark.parametrize("call", [
    lambda: budget.point_masses([0.01, float("nan")]),
    lambda: budget.point_masses([]),
    lambda: budget.uniform_masses(-0.02),
    lambda: budget.sine_masses(float("inf")),
    lambda: budget.detector_gain(0.5, 0.0),
    lambda: budget.detector_gain(0.5, parts=[(0, np.array([0.5, 0.6]))]),
    lambda: budget.detector_gain(0.5, parts=[(0, np.array([1.5, -0.5]))]),
])
def test_garbled_spread_fails(call):
    with pytest.raises(budget.BudgetError):
        call()


def test_crossings_of_a_step_without_memory():
    # a 4-point ramp that settles inside the UI leaves every crossing at the half-step time
    params = {"line_step_v": [0.0, 0.1, 0.2, 0.3, 0.4] + [0.4] * 60, "line_step_dt_s": UI / 16,
              "line_delay_s": 100e-12}
    crossings = budget.crossing_jitter(params)
    assert len(crossings) == 64
    assert np.max(np.abs(crossings)) < 1e-9


def test_crossings_of_a_garbled_step_fail():
    params = {"line_step_v": [0.0, 0.1, 0.2, 0.3, 0.4] + [0.4] * 60, "line_step_dt_s": UI / 15.5,
              "line_delay_s": 100e-12}
    with pytest.raises(budget.BudgetError):
        budget.crossing_jitter(params)

    # a tail larger than the step keeps the line from crossing after a long run
    params["line_step_dt_s"] = UI / 16
    params["line_step_v"] = [0.0, 0.4] + [0.4] * 14 + [-0.3] * 200 + [0.4]
    with pytest.raises(budget.BudgetError, match="does not cross"):
        budget.crossing_jitter(params)


def test_crossings_of_the_typical_set():
    crossings = budget.crossing_jitter(model_params.read(PARAMS))
    assert len(crossings) == 64
    assert 0.005 < np.std(crossings) < 0.1


def test_delayed_loop_without_delay_or_integral_is_first_order():
    assert budget.delayed_bandwidth(1e9, 1000.0, 1.0, 0.0) == pytest.approx(1e9, rel=1e-6)
    assert budget.tracking_left(1e9, 1e9, 1000.0, 1.0, 0.0) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert budget.delayed_bandwidth(1e9, 1000.0, 1.0, 1.5) > 1.05e9


def test_dither_for_a_known_delay():
    assert budget.dither_uipp(1.5, 0.013) == pytest.approx(0.039)
    assert budget.dither_uipp(1.0, 0.02) == pytest.approx(0.04)


def test_vote_charge_picks_gain_code_gear_and_pattern():
    late = [(index + 1) * 1e-15 for index in range(32)]
    params = {"pump_q_late_c": late, "pump_q_early_c": [-0.9 * q for q in late],
              "pump_q_late_after_c": late, "pump_q_early_after_c": [-0.9 * q for q in late],
              "pump_q_late_pre_c": [2 * q for q in late], "pump_q_early_pre_c": [-1.8 * q for q in late]}
    assert budget.vote_charge(params, 5, 1, preamble=False) * 1e15 == pytest.approx(20.9)
    assert budget.vote_charge(params, 5, 1, preamble=True) * 1e15 == pytest.approx(41.8)
    assert budget.vote_charge(params, 5, 0, preamble=False) * 1e15 == pytest.approx(5.7)


def test_prbs7_charge_weights_the_after_transition_tables():
    late = [(index + 1) * 1e-15 for index in range(32)]
    params = {"pump_q_late_c": late, "pump_q_early_c": [-q for q in late],
              "pump_q_late_pre_c": [2 * q for q in late], "pump_q_early_pre_c": [-2 * q for q in late],
              "pump_q_late_after_c": [3 * q for q in late], "pump_q_early_after_c": [-3 * q for q in late]}

    # half of PRBS7's transitions follow a transition
    assert budget.after_transition_share() == pytest.approx(0.5)
    assert budget.vote_charge(params, 5, 1, preamble=False) * 1e15 == pytest.approx(2 * 22)
    assert budget.vote_charge(params, 5, 1, preamble=True) * 1e15 == pytest.approx(2 * 22)


def test_kvco_is_the_secant_over_64_codes_about_centre():
    # band b runs (1 + b) GHz/V^2 * ctrl^2, so the secant from v1 to v2 is (1 + b) GHz/V^2 * (v1 + v2)
    grid = np.linspace(0.1, 0.7, 64)
    params = {"dac_v": list(0.2 + 0.0015 * np.arange(256)), "vco_ctrl_v": list(grid),
              "vco_freq_hz": [(1 + band) * 1e9 * v ** 2 for band in range(16) for v in grid]}
    assert budget.kvco_from_table(params, 3, 100) == pytest.approx(4e9 * (0.302 + 0.398), rel=1e-3)
    assert budget.kvco_from_table(params, 3, 10) == pytest.approx(4e9 * (0.2 + 0.296), rel=1e-3)
    assert budget.kvco_from_table(params, 0, 250) == pytest.approx(1e9 * (0.4865 + 0.5825), rel=1e-3)


def test_settled_dither_is_the_median_of_the_bursts(tmp_path):
    params = {"line_step_v": [0.0, 0.5, 1.0], "line_delay_s": 100e-12, "line_step_dt_s": 10e-12}
    for amplitudes in ([0.02, 0.04, 0.09], [0.09, 0.02, 0.04]):
        write_trace(tmp_path / "lock.trace", amplitudes, 110e-12)
        assert budget.settled_dither(tmp_path / "lock.trace", params) == pytest.approx(0.04, abs=1e-4)


def test_short_burst_fails(tmp_path):
    params = {"line_step_v": [0.0, 0.5, 1.0], "line_delay_s": 100e-12, "line_step_dt_s": 10e-12}
    write_trace(tmp_path / "lock.trace", [0.04], 110e-12)
    lines = (tmp_path / "lock.trace").read_text().splitlines()[:40]
    (tmp_path / "lock.trace").write_text("\n".join(lines) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.settled_dither(tmp_path / "lock.trace", params)


# Inputs

def test_command_log_read():
    figures = budget.read_figures(CASES / "run" / "lane" / "tt" / "command.log")
    assert figures["eye_height_mv"] == pytest.approx(247.678)
    assert figures["cp_gain"] == 10


@pytest.mark.parametrize("line", ["eye_width_ui = 0.8x", "Doing analysis at TEMP = 25", "energy_pj =",
                                  "band = 5"])
def test_garbled_or_repeated_line_fails(tmp_path, line):
    text = (CASES / "run" / "lane" / "tt" / "command.log").read_text() + line + "\n"
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(budget.BudgetError):
        budget.read_figures(tmp_path / "command.log")


def test_missing_figure_or_file_fails(tmp_path):
    text = (CASES / "run" / "lane" / "tt" / "command.log").read_text()
    (tmp_path / "command.log").write_text(text.replace("bandwidth_mhz = 163.439\n", ""))
    with pytest.raises(budget.BudgetError, match="bandwidth_mhz"):
        budget.read_figures(tmp_path / "command.log")
    with pytest.raises(budget.BudgetError):
        budget.read_figures(tmp_path / "absent.log")


def test_deck_figure_fails_on_missing_or_failed_measure(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("gain_dc_db = failed\n")
    with pytest.raises(budget.BudgetError):
        budget.deck_figure(log, "gain_dc_db")
    with pytest.raises(budget.BudgetError):
        budget.deck_figure(log, "peaking_db")
    with pytest.raises(budget.BudgetError):
        budget.deck_figure(tmp_path / "absent.log", "peaking_db")


def test_strongarm_power_is_the_worse_code_in_either_order(tmp_path):
    shutil.copytree(CASES / "blocks" / "tt", tmp_path / "tt")
    log = tmp_path / "tt" / "strongarm" / "deck.log"
    for text in ("power_uw = 20\npower_code_m128_uw = 40\n", "power_uw = 40\npower_code_m128_uw = 20\n"):
        log.write_text(text)
        power = {block: drawn for block, _, drawn in budget.block_powers(tmp_path / "tt")}
        assert power["strongarm, four"] == pytest.approx(0.16)


# Whole budget

def test_budget_of_the_case(inputs):
    rows, notes = budget.budget(inputs / "run", inputs / "channel", inputs / "blocks")
    assert row(rows, "channel loss at 4 GHz, via to via (dB)", "all")[2:4] == ("8.00", "8.00")
    assert row(rows, "channel loss at 4 GHz with both pads (dB)", "all")[2:4] == ("8.30", "8.30")
    assert row(rows, "CTLE gain at DC (dB)", "tt")[2:4] == ("-4.11", "-2.75")
    assert row(rows, "energy per bit, sum of block budgets (pJ/bit)", "tt")[2:4] == ("0.606", "0.158")
    assert row(rows, "energy per bit, sum of block-bench powers (pJ/bit)", "tt")[2] == "0.151"
    for corner in budget.CORNERS:
        assert row(rows, "dither at tracking gain, preamble (UIpp)", corner)[3] == "0.0400"
        alone = row(rows, "loop bandwidth, tracking, PRBS7, Kpd from the random jitter alone (MHz)", corner)
        whole = row(rows, "loop bandwidth, tracking, PRBS7, Kpd over the whole phase error (MHz)", corner)
        assert alone[3] == whole[3]
        assert 0.2 * float(alone[2]) < float(whole[2]) < float(alone[2])
    assert len(rows) == 2 + 13 * 3 + 2


def test_script_writes_the_table(inputs, tmp_path, monkeypatch, capsys):
    out = tmp_path / "link_budget.rst"
    code, printed = run_script(inputs, monkeypatch, capsys, "--out", str(out))
    assert code == 0, printed.err
    assert "Link budget of the test case" in printed.out
    text = out.read_text()
    assert text.startswith(".. Generated by ``python3 budget/link_budget.py --run ")
    assert "test case" in text.splitlines()[0]


@pytest.mark.parametrize("missing", ["blocks/tt/bias/deck.log", "blocks/ss/ctle_ac/deck.log",
                                     "channel/channel_ac.log", "run/lane/ff/command.log",
                                     "run/lane/ss/model/model_params.txt", "run/lane/tt/model/lock.trace"])
def test_script_fails_on_a_missing_file(inputs, missing, monkeypatch, capsys):
    (inputs / missing).unlink()
    code, printed = run_script(inputs, monkeypatch, capsys)
    assert code != 0
    assert printed.err.startswith("link_budget:") and missing.split("/")[-1] in printed.err


def test_script_fails_on_a_garbled_line(inputs, monkeypatch, capsys):
    log = inputs / "run" / "lane" / "ss" / "command.log"
    log.write_text(log.read_text().replace("eye_width_ui = 0.852076", "eye_width_ui = open"))
    code, printed = run_script(inputs, monkeypatch, capsys)
    assert code != 0
    assert "unparsed line" in printed.err


def test_script_fails_on_a_garbled_line_step(inputs, monkeypatch, capsys):
    params = inputs / "run" / "lane" / "ss" / "model" / "model_params.txt"
    text = params.read_text()
    assert "line_step_dt_s 0 7.812500000000e-12" in text
    params.write_text(text.replace("line_step_dt_s 0 7.812500000000e-12", "line_step_dt_s 0 8.0e-12"))
    code, printed = run_script(inputs, monkeypatch, capsys)
    assert code != 0
    assert printed.err.startswith("link_budget:") and "line step" in printed.err


def test_script_is_executable_on_its_own():
    done = subprocess.run([sys.executable, str(SCRIPT), "--help"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "--blocks" in done.stdout


def bathtub_file(tmp_path, rows):
    path = tmp_path / "bathtub.csv"
    path.write_text("corner,ratio,left_ui,right_ui,opening_ui\n" + "".join(row + "\n" for row in rows))
    return path


BATHTUB_ROWS = ["tt,1e-12,-0.25000,0.26000,0.51000", "tt,1e-06,-0.33000,0.34000,0.67000",
                "ss,1e-12,-0.20000,0.25000,0.45000", "ss,1e-06,-0.30000,0.32000,0.62000",
                "ff,1e-12,-0.30000,0.31000,0.61000", "ff,1e-06,-0.36000,0.37000,0.73000"]


def test_bathtub_openings_read_by_corner_and_ratio(tmp_path):
    openings = budget.read_bathtub(bathtub_file(tmp_path, BATHTUB_ROWS))
    assert openings["ss", 1e-12] == pytest.approx((-0.2, 0.25, 0.45))
    assert openings["ff", 1e-6][2] == pytest.approx(0.73)
    text = budget.bathtub_rst(openings, "a run")
    assert "Horizontal bathtub" in text and "0.450" in text and "0.730" in text


@pytest.mark.parametrize("rows", [BATHTUB_ROWS[:-1], BATHTUB_ROWS[:2] + ["ss,1e-12,0.25,-0.20,0.45"] + BATHTUB_ROWS[3:],
                                  BATHTUB_ROWS[:1] + ["tt,1e-06,-0.33,0.34"] + BATHTUB_ROWS[2:],
                                  BATHTUB_ROWS[:4] + ["ff,1e-12,-0.30,0.31,0.90"] + BATHTUB_ROWS[5:]])
def test_bathtub_file_missing_a_corner_or_garbled_fails(tmp_path, rows):
    with pytest.raises(budget.BudgetError):
        budget.read_bathtub(bathtub_file(tmp_path, rows))


def test_bathtub_file_without_header_fails(tmp_path):
    path = tmp_path / "bathtub.csv"
    path.write_text("\n".join(BATHTUB_ROWS) + "\n")
    with pytest.raises(budget.BudgetError):
        budget.read_bathtub(path)
