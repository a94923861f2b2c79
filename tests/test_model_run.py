import math

import numpy as np
import pytest

from scripts import model_run
from scripts.model_run import RunError
from tests.model_nominal import nominal_params

UI = 125e-12


def test_parse_figures():
    text = "- S i m u l a t i o n\nband = 7\ntrim_d0 = -3\ntolerance_point = 0.320 0\nmode_done = 1\n"
    figures = model_run.parse_figures(text, ["band", "trim_d0"])
    assert figures == {"band": 7.0, "trim_d0": -3.0, "mode_done": 1.0}


@pytest.mark.parametrize("text", ["band = 7\n", "band = 7\ncentre = x12\n", "band = 7\ncentre = 1\ncentre = 2\n",
                                  "band = 7\ncentre = \n"])
def test_parse_figures_rejects_missing_garbled_and_repeated(text):
    with pytest.raises(RunError):
        model_run.parse_figures(text, ["band", "centre"])


def settling_burst(lock_ui, start=0.3, first_edge=10e-9, count=260):
    """Data instants whose phase falls linearly from start to 0 over lock_ui UI after first_edge."""
    times = first_edge - 20 * UI + np.arange(count) * UI
    ui_after = (times - first_edge) / UI
    offset = np.where(ui_after < 0, start, np.clip(start * (1 - ui_after / lock_ui), 0, None))
    return times + offset * UI


def test_lock_figures_known_time_and_worst_in_either_order():
    # from 0.3 UI down to 0 over 20 UI enters +-0.05 at 20 * 5/6 UI
    fast = ([0, 10e3, 0.30, 5e6], settling_burst(20.0))
    slow = ([1, 10e3, -0.20, -5e6], settling_burst(30.0))
    for bursts in ([fast, slow], [slow, fast]):
        result, unsettled = model_run.lock_figures(bursts, 0.0)
        assert result["lock_ui"] == pytest.approx(25.0, abs=0.1)
        assert result["lock_worst_target_phase_ui"] == -0.20
        assert result["lock_worst_offset_mhz"] == -5
        assert result["lock_worst_start_phase_ui"] == pytest.approx(0.3, abs=0.01)
        assert unsettled == []


def test_lock_figures_counts_a_burst_that_never_settles():
    times = settling_burst(20.0)
    times[-30::2] += 0.08 * UI
    result, unsettled = model_run.lock_figures([([0, 10e3, 0.1, 0], settling_burst(20.0)),
                                                ([1, 10e3, 0.2, 0], times)], 0.0)
    assert result["lock_unsettled_bursts"] == 1 and len(unsettled) == 1


def test_phase_figures_worst_lock_and_track_times():
    first_edge = 10e-9
    bursts = [([0, first_edge * 1e12, 0.40, 0, (first_edge + 11 * UI) * 1e12], settling_burst(20.0)),
              ([1, first_edge * 1e12, -0.50, 5e6, (first_edge + 13.5 * UI) * 1e12], settling_burst(30.0)),
              ([2, first_edge * 1e12, 0.45, -5e6, -1.0], settling_burst(10.0))]
    result, unsettled = model_run.phase_figures(bursts, 0.0)
    assert result["phases_lock_ui"] == pytest.approx(25.0, abs=0.1)
    assert result["phases_worst_target_phase_ui"] == -0.50
    assert result["phases_worst_offset_mhz"] == 5
    assert result["phases_no_track_bursts"] == 1
    assert result["phases_track_earliest_ui"] == pytest.approx(11.0)
    assert result["phases_track_latest_ui"] == pytest.approx(13.5)
    assert unsettled == []


def test_zero_idle_figures_track_before_the_preamble_and_c1_move():
    first_edge = 10e-9
    bursts = [([0, first_edge * 1e12, 0.0, 0, (first_edge - 20 * UI) * 1e12, 3e6], settling_burst(20.0)),
              ([1, first_edge * 1e12, 0.33, 0, -1.0, -9e6], settling_burst(30.0))]
    result = model_run.zero_idle_figures(bursts, 0.0)
    assert result["zero_idle_lock_ui"] == pytest.approx(25.0, abs=0.1)
    assert result["zero_idle_track_earliest_ui"] == pytest.approx(-20.0)
    assert result["zero_idle_no_track_bursts"] == 1
    assert result["zero_idle_c1_moved_mhz"] == pytest.approx(-9.0)


def test_payload_wander_is_peak_to_peak_over_the_payload_only():
    first_edge = 10e-9
    times = first_edge + (np.arange(400) + 0.5) * UI
    ui_after = (times - first_edge) / UI
    # a large excursion inside the preamble, then a 0.06-UI triangle on the payload
    offset = np.where(ui_after < 32, 0.2, 0.03 * np.abs(((ui_after - 32) % 40) / 20 - 1))
    assert model_run.payload_wander(times + offset * UI, first_edge, 300) == pytest.approx(0.03, abs=2e-3)
    with pytest.raises(RunError):
        model_run.payload_wander(times, first_edge, 2000)


def modulated(gain, freq, amplitude=0.05, periods=40, noise=0.0):
    count = int(periods / freq / UI) + 4
    grid = 1e-6 + np.arange(count) * UI
    rng = np.random.default_rng(1)
    phase = gain * amplitude / 2 * np.sin(2 * np.pi * freq * grid + 0.7) + noise * rng.standard_normal(count)
    return grid + 0.3 * UI + phase * UI


def test_transfer_gain_known_answer():
    for gain in (1.2, 0.5):
        measured, noise = model_run.transfer_gain(modulated(gain, 100e6), 100e6, 0.05, 40)
        assert measured == pytest.approx(gain, rel=0.01)
        assert noise < 0.01


def test_transfer_gain_noise_from_side_bins():
    _, noise = model_run.transfer_gain(modulated(1.0, 100e6, noise=0.02), 100e6, 0.05, 40)
    assert 0.01 < noise < 0.2


def test_transfer_gain_rejects_short_record():
    with pytest.raises(RunError):
        model_run.transfer_gain(modulated(1.0, 100e6, periods=10), 100e6, 0.05, 40)


def test_transfer_figures_peaking_and_bandwidth_in_either_order():
    points = [(10e6, 1.0), (100e6, 1.122), (200e6, 0.8), (400e6, 0.6), (800e6, 0.3)]
    for order in (points, points[::-1]):
        result = model_run.transfer_figures(order)
        assert result["peaking_db"] == pytest.approx(1.0, abs=0.01)
        # -3 dB between 200 and 400 MHz, interpolated in log frequency
        fraction = (0.8 - 1 / math.sqrt(2)) / 0.2
        assert result["bandwidth_mhz"] == pytest.approx(200 * 2 ** fraction, rel=1e-6)


def test_transfer_figures_no_peaking_reads_zero_and_no_crossing_fails():
    assert model_run.transfer_figures([(1e7, 0.99), (1e8, 0.9), (1e9, 0.2)])["peaking_db"] == 0.0
    with pytest.raises(RunError):
        model_run.transfer_figures([(1e7, 1.0), (1e8, 0.9), (1e9, 0.8)])


def test_peaking_formula_matches_the_architecture_figure():
    params = nominal_params()
    for kind, sign in (("late", 1), ("early", -1)):
        params[f"pump_q_{kind}_c"] = [sign * 20e-6 * UI] * 32
        params[f"pump_q_{kind}_after_c"] = [sign * 24e-6 * UI] * 32
    codes = {"cp_gain": 5}
    assert model_run.peaking_formula_db(params, codes, 2e9) == pytest.approx(0.212, abs=0.002)
    # twice the gain, half the excess
    assert model_run.peaking_formula_db(params, codes, 4e9) == pytest.approx(0.107, abs=0.002)


def test_kvco_from_the_sequencer_count():
    params = nominal_params()
    assert model_run.kvco_hz_per_v(params, {"centre": 128}, 216) == pytest.approx(2.401e9, rel=1e-3)
    assert model_run.kvco_hz_per_v(params, {"centre": 250}, 216) == pytest.approx(2.401e9, rel=1e-3)


def test_scan_height_in_millivolts():
    params = nominal_params()
    codes = {"trim_d0": 2, "trim_d180": -4}
    assert model_run.scan_height_mv(params, codes, -58, 52) == pytest.approx(198.0)
    with pytest.raises(RunError):
        model_run.scan_height_mv(params, {"trim_d0": 100, "trim_d180": 0}, -58, 52)


def test_scan_height_takes_the_slicer_that_moved_furthest():
    params = nominal_params()
    # a convex table, 1 mV a code near zero and steeper further out
    params["trim_threshold_v"] = [1e-3 * (k + k * abs(k) / 64) for k in range(-128, 128)]
    table = lambda k: params["trim_threshold_v"][k + 128]
    up = table(33 + 38) - table(33)
    down = table(-3) - table(-3 - 55)
    for codes in ({"trim_d0": 33, "trim_d180": -3}, {"trim_d0": -3, "trim_d180": 33}):
        assert model_run.scan_height_mv(params, codes, -55, 38) == pytest.approx(1e3 * (up + down))
    # the mean over the slicers would give less
    mean = (table(71) - table(-22) + table(35) - table(-58)) / 2
    assert 1e3 * (up + down) > 1e3 * mean + 20


def test_half_step_delay():
    params = nominal_params()
    params["line_step_v"] = [0.0, 0.1, 0.2, 0.2]
    params["line_step_dt_s"] = 10e-12
    params["line_delay_s"] = 100e-12
    assert model_run.half_step_delay(params) == pytest.approx(110e-12)


def eye_rows(bits, first_edge_ps=1000.0, high=0.1):
    """Rectangular NRZ at the slicers, bit k over [first_edge + k UI, first_edge + (k+1) UI)."""
    rows = [("first_edge", [first_edge_ps])]
    step = UI * 1e12 / 16
    for index in range(16 * len(bits)):
        t = first_edge_ps + index * step
        level = high if bits[index // 16] else -high
        rows.append(("w", [t, level]))
    for index in range(2, len(bits) - 2):
        rows.append(("s", [first_edge_ps + (index + 0.5) * UI * 1e12, bits[index]]))
    rows += [("b", [b]) for b in bits]
    return rows


def test_eye_figures_known_eye():
    bits = np.random.default_rng(3).integers(0, 2, 200)
    result = model_run.eye_figures(eye_rows(bits), 0.0)
    assert result["model_eye_height_mv"] == pytest.approx(200.0)
    assert result["model_eye_width_ui"] > 0.9
    assert result["model_eye_errors"] == 0


def test_eye_figures_rejects_garbled_trace():
    rows = eye_rows(np.random.default_rng(3).integers(0, 2, 200))
    with pytest.raises(RunError):
        model_run.eye_figures([r for r in rows if r[0] != "first_edge"], 0.0)
    with pytest.raises(RunError):
        model_run.eye_figures(rows + [("x", [1.0])], 0.0)


def test_read_trace_garbled_and_missing(tmp_path):
    path = tmp_path / "t.trace"
    path.write_text("s 100.0 1\ns 2x0 1\n")
    with pytest.raises(RunError):
        model_run.read_trace(path)
    with pytest.raises(RunError):
        model_run.read_trace(tmp_path / "absent.trace")


def test_groups_rejects_samples_before_a_header():
    with pytest.raises(RunError):
        model_run.groups([("s", [1.0, 1.0])], "burst", 4)


def test_build_without_logic_or_verilator_fails(tmp_path, monkeypatch):
    with pytest.raises(RunError):
        model_run.build(tmp_path, tmp_path / "empty")
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "x.sv").write_text("module x; endmodule\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError):
        model_run.build(tmp_path, tmp_path / "rtl")


def bringup_lines():
    """A bring-up trace that ends in band 5, centre 74, cp_gain 10 and trims -3, -3, 0, 0, done."""
    lines = ["codes 16000 8 128 6 0 0 0 0 0", "codes 44000 0 128 6 0 0 0 0 128"]
    time = 44000
    for band in range(16):
        time += 5000
        lines.append(f"count {time} 0 0 1024 {1500 + 160 * band} 1")
        if band < 15:
            lines.append(f"codes {time + 4} {band + 1} 128 6 0 0 0 0 128")
    lines.append(f"codes {time + 4} 5 128 6 0 0 0 0 128")
    for centre, count in [(128, 2128), (64, 2037), (96, 2077), (80, 2056), (72, 2045), (76, 2050), (74, 2048),
                          (73, 2047)]:
        time += 5000
        lines += [f"codes {time} 5 {centre} 6 0 0 0 0 128", f"count {time + 4000} 1 0 1024 {count} 1"]
    for centre, count, window in [(73, 8189, 4096), (74, 8193, 4096), (106, 4186, 2048), (42, 4033, 2048)]:
        time += 10000
        lines += [f"codes {time} 5 {centre} 6 0 0 0 0 128", f"count {time + 9000} 1 0 {window} {count} 1"]
    time += 10000
    lines.append(f"codes {time} 5 74 10 0 0 0 0 128")
    for trims in ["-1 0 0 0", "-3 0 0 0", "-3 -1 0 0", "-3 -3 0 0", "-3 -3 -1 0", "-3 -3 0 0", "-3 -3 0 -1",
                  "-3 -3 0 0"]:
        time += 200
        lines += [f"codes {time} 5 74 10 {trims} 128", f"count {time + 150} 2 1 32 64 1"]
    lines.append(f"codes {time + 300} 5 74 10 -3 -3 0 0 1")
    return lines


BRINGUP_PRINTED = {"band": 5, "centre": 74, "cp_gain": 10, "trim_d0": -3, "trim_d180": -3, "trim_e90": 0,
                   "trim_e270": 0, "status": 1, "kvco_count": 153}


def write_lines(tmp_path, lines):
    path = tmp_path / "bringup.trace"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bringup_steps_known_trace(tmp_path):
    steps = model_run.bringup_steps(write_lines(tmp_path, bringup_lines()), BRINGUP_PRINTED)
    band = steps["band"]
    assert band.shape == (16, 4)
    assert list(band[:, 1]) == list(range(16))
    assert band[0].tolist() == pytest.approx([49000e-12, 0, 1500, 2048])
    assert band[15, 2] == 1500 + 160 * 15
    centre = steps["centre"]
    assert centre[:, 1].tolist() == [128, 64, 96, 80, 72, 76, 74, 73, 73, 74]
    assert centre[:, 3].tolist() == [2048] * 8 + [8192] * 2
    assert centre[-1, 2] == 8193
    # the Kvco count is the upper code's count less the lower's
    assert steps["gain"][:, 1].tolist() == [106, 42]
    assert steps["gain"][0, 2] - steps["gain"][1, 2] == 153
    assert len(steps["offset"]) == 8
    codes = steps["codes"]
    assert codes[0].tolist() == pytest.approx([16e-9, 8, 128, 6, 0, 0, 0, 0, 0])
    assert codes[-1, 1:].tolist() == [5, 74, 10, -3, -3, 0, 0, 1]
    assert np.all(np.diff(codes[:, 0]) >= 0)


@pytest.mark.parametrize("change", [
    lambda lines: lines[:-1],
    lambda lines: [line for line in lines if not line.startswith("count 49000 ")],
    lambda lines: [line for line in lines if " 1 0 2048 4033 " not in line],
    lambda lines: [line.replace(" 1 0 2048 4033 ", " 1 0 2048 4034 ") for line in lines],
])
def test_bringup_steps_missing_or_wrong_line_fails(tmp_path, change):
    with pytest.raises(RunError):
        model_run.bringup_steps(write_lines(tmp_path, change(bringup_lines())), BRINGUP_PRINTED)


@pytest.mark.parametrize("line", ["codes 49002 5 74 10 -3 -3 0 x 128", "codes 49002 5 74 10 -3 -3 0 128",
                                  "codes 49002 5 300 10 -3 -3 0 0 128", "codes 49002 5 74.5 10 -3 -3 0 0 128",
                                  "count 49002 1 0 1024 2048", "count 49002 3 0 1024 2048 1",
                                  "count 49002 2 0 1024 2048 1", "trace 49002 1", "codes 10 5 74 10 -3 -3 0 0 128"])
def test_bringup_steps_garbled_line_fails(tmp_path, line):
    lines = bringup_lines()
    lines.insert(3, line)
    with pytest.raises(RunError):
        model_run.bringup_steps(write_lines(tmp_path, lines))


def test_bringup_steps_missing_file_or_count_first_fails(tmp_path):
    with pytest.raises(RunError):
        model_run.bringup_steps(tmp_path / "absent.trace")
    with pytest.raises(RunError):
        model_run.bringup_steps(write_lines(tmp_path, ["count 100 0 0 1024 2048 1"] + bringup_lines()))
