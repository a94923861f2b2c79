import shutil

import numpy as np
import pytest

from scripts import char_line, channel, corner, measure
from scripts.measure import MeasureError

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")
DT = char_line.STEP_DT


# Logs

def test_value_is_read_once():
    assert char_line.read_value("x\nthreshold_v = 1.5e-3\n", "threshold_v") == 1.5e-3
    assert char_line.read_value("  clk_to_q_rise_s = -2.0E-11\n", "clk_to_q_rise_s") == -2e-11


@pytest.mark.parametrize("text", ["", "threshold_v = 1\nthreshold_v = 2\n", "threshold_v = abc\n",
                                  "threshold_v = nan\n", "threshold_v_mv = 1\n"])
def test_missing_doubled_or_garbled_value_fails(text):
    with pytest.raises(MeasureError):
        char_line.read_value(text, "threshold_v")


def test_threshold_with_failed_transients_fails():
    good = "threshold_v = 0.01\nresolution_v = 5e-5\nsim_failures = 0\n"
    assert char_line.read_threshold(good) == (0.01, 5e-5)
    with pytest.raises(MeasureError):
        char_line.read_threshold(good.replace("sim_failures = 0", "sim_failures = 2"))
    with pytest.raises(MeasureError):
        char_line.read_threshold(good.replace("resolution_v = 5e-5", "resolution_v = 0"))


def test_currents_need_their_count():
    text = "i(vground) = 1.0e-05\ni(vground) = 1.1e-05\n"
    assert char_line.read_currents(text, 2) == [1e-5, 1.1e-5]
    with pytest.raises(MeasureError):
        char_line.read_currents(text, 3)
    with pytest.raises(MeasureError):
        char_line.read_currents(text + "i(vground) = nan\n", 3)


def test_header_gives_res_scale():
    assert char_line.res_scale(".temp 25\n.param res_scale=1.2\n") == 1.2
    with pytest.raises(MeasureError):
        char_line.res_scale(".temp 25\n")


# Transmitter

def test_step_source_is_differential_about_the_common_mode():
    text = char_line.step_stimulus(0.45, 1e-9)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("vemf")}
    high_p = float(lines["vemfp"].rstrip(")").split()[-1])
    high_n = float(lines["vemfn"].rstrip(")").split()[-1])
    assert high_p - high_n == pytest.approx(0.45)
    assert (high_p + high_n) / 2 == pytest.approx(char_line.COMMON_MODE)


def test_bits_source_swings_both_ways_from_idle():
    text = char_line.bits_stimulus([1, 0, 0, 1], 1e-9, 2e-9, swing=0.2)
    points = text.splitlines()[0].split("pwl(")[1].rstrip(")").split()
    levels = np.array(points[1::2], dtype=float) - char_line.COMMON_MODE
    assert levels[0] == 0
    assert sorted(set(np.round(levels * 2, 6))) == [-0.2, 0.0, 0.2]
    times = np.array(points[0::2], dtype=float)
    assert times[1] == pytest.approx(1e-9 - char_line.EDGE / 2)


# Line measurements

def test_superposition_doubles_a_data_transition():
    table = np.ones(64)
    times = np.array([0.5e-9, 1.0e-9 + 0.5e-9, 2.0e-9 + 0.5e-9, -1e-9])
    bits = [1, 0, 0]
    total = char_line.superpose(bits, 0.0, 0.1e-9, table, times, dt=DT)
    # idle to 1 is one step, 1 to 0 is minus two
    edges = 0.0 + np.arange(3) * char_line.UI
    assert edges[1] < times[0]
    assert total[-1] == 0.0
    assert total[0] == pytest.approx(-1.0)
    early = char_line.superpose(bits, 0.0, 0.1e-9, table, np.array([0.11e-9]), dt=DT)
    assert early[0] == pytest.approx(1.0)


def test_linear_step_and_cubic_are_recovered():
    linear = np.linspace(0.0, 0.3, 50)
    for cubic in (0.8, -0.4):
        half = linear / 2 - cubic * linear ** 3 / 8
        full = linear - cubic * linear ** 3
        found, fitted = char_line.linear_step(half, full)
        assert np.allclose(found, linear)
        assert fitted == pytest.approx(cubic)
    with pytest.raises(MeasureError):
        char_line.linear_step(half[:10], full)


def test_swapped_half_and_full_swing_give_no_plausible_step():
    linear = np.linspace(0.0, 0.3, 50)
    half = linear / 2 - 0.8 * linear ** 3 / 8
    full = linear - 0.8 * linear ** 3
    found, _ = char_line.linear_step(full, half)
    assert not np.allclose(found, linear, rtol=0.5)


def test_cubic_fit_over_runs():
    linear = np.sin(np.linspace(0, 20, 400)) * 0.25
    runs = [(1.0, linear - 0.6 * linear ** 3), (0.5, linear / 2 - 0.6 * (linear / 2) ** 3)]
    assert char_line.fit_cubic(linear, runs) == pytest.approx(0.6)
    assert char_line.fit_cubic(linear, [(1.0, linear)]) == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(MeasureError):
        char_line.fit_cubic(linear, [(1.0, linear[:-1])])
    with pytest.raises(MeasureError):
        char_line.fit_cubic(np.zeros(10), [(1.0, np.zeros(10))])


def test_onset_is_the_grid_point_before_the_rise():
    times = np.arange(0, 1e-9, DT)
    step = np.where(times > 0.3e-9, 0.15, 0.0)
    delay = char_line.onset_delay(times, step)
    assert delay < 0.3e-9 <= delay + 2 * DT
    assert delay / DT == pytest.approx(round(delay / DT))
    with pytest.raises(MeasureError):
        char_line.onset_delay(times, np.zeros_like(times))
    with pytest.raises(MeasureError):
        char_line.onset_delay(times, np.full_like(times, 0.1))


def test_pad_step_settles_at_the_dc_loss():
    step, settled = char_line.pad_step(DT, 1 << 16, 50.0)
    assert settled == pytest.approx(abs(channel.s21(0.0)[0]) / 2)
    assert step[0] == pytest.approx(0.0, abs=1e-3)
    assert step[-1] == pytest.approx(settled, rel=1e-3)
    assert 0.95 * settled < step[int(10e-9 / DT)] < 0.97 * settled
    heavier, _ = char_line.pad_step(DT, 1 << 12, 100.0)
    assert heavier[int(10e-9 / DT)] > step[int(10e-9 / DT)]


def test_extension_follows_the_creep_times_the_gain():
    creep_times = np.arange(4096) * DT
    creep = 1 - np.exp(-creep_times / 5e-9)
    times = np.arange(20, int(3e-9 / DT)) * DT
    step = 0.1 + 2 * creep[20:len(times) + 20]
    table, final, misfit, gain = char_line.extend_step(times, step, times[-1], 1.5e-9, creep_times,
                                                       creep, 1.0, 2000)
    assert gain == pytest.approx(2.0)
    assert misfit < 1e-9
    assert final == pytest.approx(2.1)
    assert table[-1] == pytest.approx(0.1 + 2 * creep[2019])
    with pytest.raises(MeasureError):
        char_line.extend_step(times, step, times[-1], 4e-9, creep_times, creep, 1.0, 2000)


def test_extension_pinned_to_a_final_value_scales_the_creep():
    creep_times = np.arange(4096) * DT
    creep = 1 - np.exp(-creep_times / 5e-9)
    times = np.arange(20, int(3e-9 / DT)) * DT
    step = 0.1 + 2 * creep[20:len(times) + 20]
    at_join = float(step[-1])
    table, final, misfit, gain = char_line.extend_step(times, step, times[-1], 1.5e-9, creep_times,
                                                       creep, 1.0, 4000, final=at_join + 0.5 * (2.1 - at_join))
    assert gain == pytest.approx(1.0, rel=1e-6)
    assert final == pytest.approx(at_join + 0.5 * (2.1 - at_join))
    assert table[-1] == pytest.approx(at_join + creep[20 + 3999] - creep[20 + len(times) - 1], rel=1e-9)
    assert misfit > 1e-3


def test_dc_level_inverts_the_cubic():
    assert char_line.dc_level(0.5, 0.15 - 0.5 * 0.15 ** 3) == pytest.approx(0.15)
    assert char_line.dc_level(0.0, 0.12) == pytest.approx(0.12)


def synthetic_waves(linear_step, cubic, offset):
    """Runs of a memoryless cubic on a known linear step, as analyse_line reads them."""
    time = np.arange(0, 6e-9, 0.5e-12)
    bits = measure.prbs7(char_line.PRBS_BITS)

    def stepped(scale):
        x = scale * linear_step(time - char_line.STEP_EDGE)
        return time, offset + x - cubic * x ** 3

    def prbs(scale):
        x = np.zeros_like(time)
        levels = np.concatenate(([0.0], np.where(bits > 0, 1.0, -1.0)))
        for index, change in enumerate(np.diff(levels)):
            x += change * linear_step(time - char_line.PRBS_EDGE - index * char_line.UI)
        x *= scale
        return time, offset + x - cubic * x ** 3

    def static(sign):
        x = sign * float(linear_step(np.array([1.0]))[0])
        return time[:41], np.full(41, offset + x - cubic * x ** 3)

    waves = {"step_half": stepped(0.5), "step_full": stepped(1.0),
             "prbs_full": prbs(1.0), "prbs_half": prbs(0.5), "dc_high": static(1), "dc_low": static(-1)}
    stops = (time[-1], time[-1])
    return waves, bits, stops


def known_step(t):
    rise = np.clip((t - 0.2e-9) / 60e-12, 0, None)
    return np.where(t > 0.2e-9, 0.15 * (1 - np.exp(-rise)) + 0.05 * rise * np.exp(-rise), 0.0)


def test_line_analysis_recovers_a_known_line():
    waves, bits, stops = synthetic_waves(known_step, 0.7, 2e-3)
    step_stop = char_line.STEP_EDGE + char_line.SIMULATED
    params, figures = char_line.analyse_line(waves, bits, 50.0, (step_stop, stops[1]))
    assert params["ctle_offset_v"] == pytest.approx(2e-3)
    assert params["ctle_cubic_per_v2"] == pytest.approx(0.7, rel=0.02)
    assert 0.17e-9 < params["line_delay_s"] <= 0.2e-9
    table = np.array(params["line_step_v"])
    grid = params["line_delay_s"] + DT * np.arange(len(table))
    assert np.allclose(table[:300], known_step(grid[:300]), atol=1e-4)
    assert len(table) == char_line.TABLE_POINTS
    assert table[-1] == pytest.approx(0.15, rel=1e-3)
    assert figures["line_dc_mv"] == pytest.approx((0.15 - 0.7 * 0.15 ** 3) * 1e3, rel=1e-6)
    assert figures["prbs_rms_error_mv"] < 0.1
    assert figures["prbs_linear_worst_error_mv"] > 1.0


def test_line_analysis_needs_the_static_levels():
    waves, bits, stops = synthetic_waves(known_step, 0.7, 0.0)
    del waves["dc_low"]
    with pytest.raises(MeasureError):
        char_line.analyse_line(waves, bits, 50.0, stops)


def test_line_analysis_catches_an_offset_between_runs():
    waves, bits, stops = synthetic_waves(known_step, 0.7, 0.0)
    time, wave = waves["prbs_half"]
    waves["prbs_half"] = (time, wave + 5e-3)
    with pytest.raises(MeasureError):
        char_line.analyse_line(waves, bits, 50.0, stops)


def test_short_or_missing_line_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        char_line.read_line(tmp_path, 1e-9)
    (tmp_path / "waves.txt").write_text("0 0.5 0.5\n1e-10 0.5 0.49\n2e-10 0.5 0.48\n")
    with pytest.raises(MeasureError):
        char_line.read_line(tmp_path, 1e-9)
    time, wave = char_line.read_line(tmp_path, 2e-10)
    assert wave[-1] == pytest.approx(0.02)


# Slicer

def linear_currents(lsb=0.5e-6, base=10e-6):
    """Ground current of an ideal sign-magnitude DAC with its half unit always on."""
    return {code: base + lsb * (code + 0.5 if code >= 0 else -code - 0.5) for code in range(-128, 128)}


def test_signed_current_changes_sign_at_zero():
    signed = char_line.signed_currents(linear_currents())
    assert signed[0] == pytest.approx(0.25e-6)
    assert signed[-1] == pytest.approx(-0.25e-6)
    assert signed[127] == pytest.approx(63.75e-6)
    assert signed[-128] == pytest.approx(-63.75e-6)


def test_fill_reproduces_a_straight_transfer():
    currents = linear_currents()
    measured = {code: 2e-3 * code + 1e-3 for code in (-128, -64, -1, 0, 1, 64, 127)}
    table = char_line.fill_thresholds(measured, currents)
    assert np.allclose(table, 2e-3 * np.arange(-128, 128) + 1e-3)


def test_fill_keeps_each_code_current_step():
    currents = linear_currents()
    currents.update({code: value + 0.2e-6 for code, value in currents.items() if code >= 64})
    measured = {code: 2e-3 * code for code in (-128, -1, 0, 1, 127)}
    table = char_line.fill_thresholds(measured, currents)
    steps = np.diff(table)
    assert steps[64 + 128 - 1] > 1.2 * steps[63 + 128 - 1]


def test_fill_refuses_a_non_monotonic_dac():
    currents = linear_currents()
    currents[40], currents[41] = currents[41], currents[40]
    measured = {code: 2e-3 * code for code in (-128, -1, 0, 127)}
    with pytest.raises(MeasureError):
        char_line.fill_thresholds(measured, currents)
    currents = linear_currents()
    currents[-40], currents[-41] = currents[-41], currents[-40]
    with pytest.raises(MeasureError):
        char_line.fill_thresholds(measured, currents)


def test_fill_refuses_falling_thresholds_and_missing_codes():
    currents = linear_currents()
    with pytest.raises(MeasureError):
        char_line.fill_thresholds({-128: 0.2, -1: 0.0, 0: 0.001, 127: -0.2}, currents)
    with pytest.raises(MeasureError):
        char_line.fill_thresholds({-128: -0.2, 0: 0.0, 127: 0.2}, currents)
    del currents[5]
    with pytest.raises(MeasureError):
        char_line.fill_thresholds({-128: -0.2, -1: -0.001, 0: 0.0, 127: 0.2}, currents)


def test_bracket_centres_on_the_prediction():
    currents = linear_currents()
    measured = {code: 2e-3 * code for code in (-128, -64, 0, 64, 127)}
    centre, half, steps = char_line.bracket(32, measured, currents)
    assert centre == pytest.approx(64e-3, rel=0.02)
    assert half == pytest.approx(char_line.BRACKET_FLOOR + char_line.BRACKET_SHARE * centre, rel=0.02)
    assert 2 * half / 2 ** steps <= 2 * char_line.RESOLUTION
    assert char_line.bracket(-32, measured, currents)[0] == pytest.approx(-64e-3, rel=0.02)


# Against ngspice

def deck_folder(tmp_path, text):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


@needs_ngspice
def test_finished_deck_runs_and_an_unfinished_one_fails(tmp_path):
    body = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n{}quit\n.endc\n.end\n"
    folder = deck_folder(tmp_path, body.format("echo all_done\n"))
    text, seconds = char_line.run_deck(folder, "all_done")
    assert "v(b) = 5.0" in text and seconds >= 0
    with pytest.raises(MeasureError):
        char_line.run_deck(folder.parent / "run", "never_printed")


@needs_ngspice
def test_failed_measure_fails(tmp_path):
    body = ("divider\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a 0 1k\n.control\ntran 0.1n 5n\n"
            "meas tran never when v(a)=5 rise=1\necho all_done\nquit\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        char_line.run_deck(deck_folder(tmp_path, body), "all_done")


@needs_ngspice
def test_slicer_clock_to_q_at_tt(tmp_path):
    header = corner.header("tt")
    netlist = (char_line.ROOT / "spice" / "strongarm.sp").read_text()
    folder = char_line.lane.stage(tmp_path / "timing", char_line.SLICER_DECK, header, netlist,
                                  char_line.slicer_stimulus(2, 0.7, q_start=0.0))
    text, _ = char_line.run_deck(folder, "char_slicer_done")
    rise = char_line.read_value(text, "clk_to_q_rise_s")
    assert 10e-12 < rise < 40e-12


def test_codes_past_the_span_are_held_at_its_end():
    currents = linear_currents()
    measured = {code: 4e-3 * code for code in (-64, -1, 0, 1, 64)}
    table = char_line.fill_thresholds(measured, currents, beyond=[-128, 127, 96])
    assert table[0] == -char_line.SPAN
    assert np.all(table[96 + 128:] == char_line.SPAN)
    assert 0.256 < table[95 + 128] < char_line.SPAN
    assert np.all(np.diff(table[:96 + 128]) > 0)
    with pytest.raises(MeasureError):
        char_line.fill_thresholds(measured, currents, beyond=[127])


def test_no_prediction_outside_the_measured_codes():
    currents = linear_currents()
    measured = {code: 2e-3 * code for code in (-64, 0, 64)}
    assert char_line.predict(96, measured, currents) is None
    assert char_line.bracket(96, measured, currents) == (0.0, char_line.SPAN, char_line.FULL_STEPS)
    assert char_line.predict(32, measured, currents) == pytest.approx(64e-3, rel=0.02)


def test_run_group_drops_code_and_retry():
    assert char_line.run_group("trim_current_-64") == "trim_current"
    assert char_line.run_group("trim_current_-64_shunted") == "trim_current"
    assert char_line.run_group("trim_current_-128_-79") == "trim_current"
    assert char_line.run_group("trim_current_-128_-79_shunted") == "trim_current"
    assert char_line.run_group("threshold_127") == "threshold"
    assert char_line.run_group("clk_to_q") == "clk_to_q"


def test_slicer_stimulus_names_the_shunt():
    assert ".csparam shunt=0\n" in char_line.slicer_stimulus(1, 0.7, -64, -1)
    assert ".csparam shunt=1\n" in char_line.slicer_stimulus(1, 0.7, -64, -1, shunt=True)
