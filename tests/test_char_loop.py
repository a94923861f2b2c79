import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scripts import char_loop as loop
from scripts import measure
from scripts.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VDD = 0.7


def square(time, period, delay=0.0, edge=10e-12, high=VDD):
    """Trapezoidal clock: rising edge centred at delay + k*period, duty 50 %."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


# corner header

HEADER = "* tt\n.include models.pm\n.temp 25\n.param vdd=0.7\n.param res_scale=1.2\n.param cap_scale=0.8\n"


def test_header_values():
    assert loop.header_param(HEADER, "res_scale") == 1.2
    assert loop.header_param(HEADER, "cap_scale") == 0.8
    assert loop.header_temp(HEADER) == 25
    assert loop.header_temp(loop.shifted_header(HEADER, 40)) == 65
    assert loop.header_temp(loop.shifted_header(HEADER, -40)) == -15


def test_header_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        loop.header_param(HEADER.replace("res_scale=1.2", "res_scale=abc"), "res_scale")
    with pytest.raises(MeasureError):
        loop.header_temp(HEADER.replace(".temp 25\n", ""))
    with pytest.raises(MeasureError):
        loop.header_param(HEADER + ".param cap_scale=1\n", "cap_scale")


# clocks

def test_clock_frequency_known_answer():
    time = np.arange(0, 3e-9, 0.5e-12)
    period = 1 / 3.9e9
    pairs = [(square(time, period, 10e-12), square(time, period, 10e-12 + period / 2)),
             (square(time, period, 75e-12), square(time, period, 75e-12 + period / 2))]
    value = loop.clock_frequency(time, pairs, 0.5e-9, 1.0e-9)
    assert value == pytest.approx(3.9e9, rel=2e-4)
    doubled = loop.clock_frequency(np.arange(0, 3e-9, 0.5e-12), [
        (square(time, period / 2), square(time, period / 2, period / 4))], 0.5e-9, 1.0e-9)
    assert doubled == pytest.approx(7.8e9, rel=2e-4)


def test_clock_frequency_without_edges_fails():
    time = np.arange(0, 1e-9, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        loop.clock_frequency(time, [(flat, flat + VDD)], 0, 1e-9)


def test_common_period_needs_edges():
    assert loop.common_period([[0, 1, 2, 3], [0.5, 1.5, 2.5]]) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        loop.common_period([[0, 1]])
    with pytest.raises(MeasureError):
        loop.common_period([[3, 2, 1, 0], [5, 4]])


def test_follow_delay_rising_and_falling():
    time = np.arange(0, 2e-9, 0.25e-12)
    period = 250e-12
    reference = square(time, period) - VDD / 2
    output = square(time, period, 30e-12)
    assert loop.follow_delay(time, reference, output, 0, VDD / 2, 0.2e-9, 1.5e-9) == pytest.approx(30e-12, abs=0.2e-12)
    inverted = square(time, period, 30e-12 + period / 2)
    falling = loop.follow_delay(time, -reference, inverted, 0, VDD / 2, 0.2e-9, 1.5e-9)
    assert falling == pytest.approx(30e-12, abs=0.2e-12)
    wrong = loop.follow_delay(time, reference, inverted, 0, VDD / 2, 0.2e-9, 1.5e-9)
    assert wrong == pytest.approx(155e-12, abs=0.2e-12)


def test_divider_delay_known_answer_and_wrong_edge():
    time = np.arange(0, 4e-9, 0.25e-12)
    clk0 = square(time, 250e-12, 100e-12)
    clk1g = square(time, 1e-9, 130e-12)
    assert loop.divider_delay(time, clk0, clk1g, VDD / 2, 0.5e-9, 3.5e-9) == pytest.approx(30e-12, abs=0.2e-12)
    inverted = VDD - clk0
    assert loop.divider_delay(time, inverted, clk1g, VDD / 2, 0.5e-9, 3.5e-9) == pytest.approx(155e-12, abs=0.2e-12)
    with pytest.raises(MeasureError):
        loop.divider_delay(time, clk0, np.zeros_like(time), VDD / 2, 0.5e-9, 3.5e-9)


def test_buffer_delay_mean_of_four_outputs():
    time = np.arange(0, 2e-9, 0.25e-12)
    period = 250e-12
    stage1 = square(time, period) - VDD / 2
    stage3 = square(time, period, period / 4) - VDD / 2
    data = np.column_stack((time, square(time, period, 20e-12), square(time, period, period / 4 + 22e-12),
                            square(time, period, period / 2 + 24e-12), square(time, period, 3 * period / 4 + 26e-12),
                            stage1, stage3))
    assert loop.buffer_delay(data, VDD / 2, 0.2e-9, 1.5e-9) == pytest.approx(23e-12, abs=0.2e-12)


# slicer timing

def slicer_waves_for_test(delays, cycles=8):
    values, _ = loop.slicer_pattern(cycles, VDD)
    time = np.arange(0, 100e-12 + cycles * 250e-12 + 100e-12, 0.25e-12)
    clk = square(time, 250e-12, 100e-12)
    q = np.zeros_like(time)
    qb = np.full_like(time, VDD)
    for index, value in enumerate(values):
        edge = 100e-12 + index * 250e-12
        size = "small" if abs(value) < 0.05 else "large"
        up = value > 0
        q_at = edge + delays[("q", "rise" if up else "fall", size)]
        qb_at = edge + delays[("qb", "fall" if up else "rise", size)]
        q = np.where(time >= q_at, VDD if up else 0.0, q) if index else np.where(time >= q_at, VDD * up, q)
        qb = np.where(time >= qb_at, 0.0 if up else VDD, qb)
    ramp = 8e-12
    kernel = np.ones(int(ramp / 0.25e-12)) / int(ramp / 0.25e-12)
    q = np.convolve(q, kernel, "same")
    qb = np.convolve(qb, kernel, "same")
    return time, clk, q, qb, values


DELAYS = {("q", "rise", "small"): 20e-12, ("q", "fall", "small"): 22e-12, ("q", "rise", "large"): 14e-12,
          ("q", "fall", "large"): 15e-12, ("qb", "rise", "small"): 21e-12, ("qb", "fall", "small"): 19e-12,
          ("qb", "rise", "large"): 13e-12, ("qb", "fall", "large"): 12e-12}


def test_clock_to_q_known_answer():
    time, clk, q, qb, values = slicer_waves_for_test(DELAYS)
    result = loop.clock_to_q(time, clk, q, qb, VDD, values)
    for key, value in DELAYS.items():
        assert result[key] == pytest.approx(value, abs=0.3e-12), key
    assert result[("out", "rise", "small")] == pytest.approx(19.5e-12, abs=0.3e-12)
    assert result["edge"] == pytest.approx(8e-12, rel=0.1)


def test_clock_to_q_fails_on_fast_small_input_or_missing_edge():
    swapped = dict(DELAYS)
    swapped[("q", "rise", "small")], swapped[("q", "rise", "large")] = 14e-12, 20e-12
    time, clk, q, qb, values = slicer_waves_for_test(swapped)
    with pytest.raises(MeasureError):
        loop.clock_to_q(time, clk, q, qb, VDD, values)
    time, clk, q, qb, values = slicer_waves_for_test(DELAYS)
    with pytest.raises(MeasureError):
        loop.clock_to_q(time, clk, np.zeros_like(q), qb, VDD, values)


# decisions and charge

def test_decision_classes_and_edge_samples():
    bits = [0, 1, 1, 0, 0, 1]
    late = [True, False, False, False, True, False]
    classes = loop.decisions(bits, late)
    assert classes == ["late", "none", "early", "none", "late"]
    assert loop.edge_samples(bits, classes) == [1, 1, 1, 0, 1]
    with pytest.raises(MeasureError):
        loop.decisions([0, 2, 1], late)
    with pytest.raises(MeasureError):
        loop.decisions([1], late)


def test_slicer_waves_timing():
    timing = {("out", "rise", "small"): 18e-12, ("out", "fall", "small"): 19e-12,
              ("out", "rise", "large"): 14e-12, ("out", "fall", "large"): 15e-12, "edge": 8e-12}
    bits = [0, 0, 0, 1, 1, 1]
    classes = loop.decisions(bits, [False, False, True, False, False])
    waves = loop.slicer_waves(bits, classes, timing, 1e-9, VDD)
    # e90 takes the new bit (late) at 2.5 UI with a small input
    points = waves["e90"]
    assert points[0] == (0.0, 0.0)
    assert points[1][0] + timing["edge"] / 2 == pytest.approx(1e-9 + 2.5 * 125e-12 + 18e-12)
    assert len(points) == 3
    # d180 takes bit 3 at 3 UI with a large input; its complement falls at the same time
    assert waves["d180"][1][0] + 4e-12 == pytest.approx(1e-9 + 3 * 125e-12 + 14e-12)
    assert waves["d180b"][1] == (waves["d180"][1][0], VDD)
    assert waves["d0"][1][0] + 4e-12 == pytest.approx(1e-9 + 4 * 125e-12 + 14e-12)
    # e270 sees no transition at 3.5 UI, so it moves with the full-swing clock to Q
    assert waves["e270"][1][0] + 4e-12 == pytest.approx(1e-9 + 3.5 * 125e-12 + 14e-12)


def test_window_charges():
    time = np.linspace(0, 1e-9, 1001)
    current = np.full_like(time, 40e-6)
    charges = loop.window_charges(time, current, [0.1e-9, 0.5e-9], 125e-12)
    assert charges == pytest.approx([5e-15, 5e-15])
    with pytest.raises(MeasureError):
        loop.window_charges(time, current, [0.95e-9], 125e-12)


def synthetic_slots(classes, kernels, first, count):
    slots = np.zeros(count)
    for row in range(count):
        for lag in range(loop.LAGS):
            kind = classes[first + row - lag]
            if kind in kernels:
                slots[row] += kernels[kind][lag]
    return slots


def test_attribute_recovers_kernels_on_prbs():
    rng = np.random.default_rng(3)
    bits, late, segments = loop.charge_pattern(rng)
    classes = loop.decisions(bits, late)
    kernels = {"late": [1e-15, 2.5e-15, 0.5e-15, 0], "early": [-2e-15, -3e-15, 0.2e-15, 0],
               "none": [0.1e-15, -0.05e-15, 0, 0]}
    start, count = segments["prbs"]
    slots = synthetic_slots(classes, kernels, start, count)
    totals, residual = loop.attribute(slots, classes, start, ["late", "early", "none"])
    assert totals["late"] == pytest.approx(4e-15, rel=1e-6)
    assert totals["early"] == pytest.approx(-4.8e-15, rel=1e-6)
    assert totals["none"] == pytest.approx(0.05e-15, rel=1e-5)
    assert residual < 1e-20


def test_attribute_on_preamble_and_swapped_classes():
    rng = np.random.default_rng(3)
    bits, late, segments = loop.charge_pattern(rng)
    classes = loop.decisions(bits, late)
    kernels = {"late": [2e-15, 3e-15, 0, 0], "early": [-1e-15, -4e-15, -1e-15, 0]}
    start, count = segments["pre"]
    slots = synthetic_slots(classes, kernels, start, count)
    totals, _ = loop.attribute(slots, classes, start, ["late", "early"])
    assert totals["late"] == pytest.approx(5e-15, rel=1e-6)
    assert totals["early"] == pytest.approx(-6e-15, rel=1e-6)
    swapped = ["early" if kind == "late" else "late" if kind == "early" else kind for kind in classes]
    wrong, _ = loop.attribute(slots, swapped, start, ["late", "early"])
    assert wrong["late"] == pytest.approx(-6e-15, rel=1e-6)


def test_attribute_fails_when_classes_cannot_be_told_apart():
    classes = ["late"] * 40
    with pytest.raises(MeasureError):
        loop.attribute(np.ones(30), classes, 5, ["late", "early"])
    with pytest.raises(MeasureError):
        loop.attribute(np.ones(30), classes, 1, ["late"])


# pump currents

def sweep_rows(up, dn):
    rows = []
    for count in range(64):
        gray = count ^ (count >> 1)
        table = dn if count & 32 else up
        rows.append((count + 0.5, table[(gray >> 4) & 1][gray & 15]))
    return np.array(rows)


def test_pump_table_from_gray_sweep():
    up = np.array([30e-6 + 2e-6 * np.arange(16), 15e-6 + 1e-6 * np.arange(16)])
    dn = -up * 1.01
    table = loop.pump_table(sweep_rows(up, dn))
    assert np.allclose(table["up"], up)
    assert np.allclose(table["dn"], dn)


def test_pump_table_garbled_fails():
    up = np.array([30e-6 + 2e-6 * np.arange(16), 15e-6 + 1e-6 * np.arange(16)])
    with pytest.raises(MeasureError):
        loop.pump_table(sweep_rows(up, -up)[:60])
    with pytest.raises(MeasureError):
        loop.pump_table(sweep_rows(up, up))
    rows = sweep_rows(up, -up)
    rows[3, 0] = 3.2
    with pytest.raises(MeasureError):
        loop.pump_table(rows)


def test_scale_charges_by_current():
    up = np.array([30e-6 + 2e-6 * np.arange(16), 15e-6 + 1e-6 * np.arange(16)])
    currents = {"up": up, "dn": -up}
    values = loop.scale_charges([4e-15, 2e-15], currents)
    assert len(values) == 32
    assert values[loop.CHARGE_CODE] == pytest.approx(4e-15)
    assert values[0] == pytest.approx(4e-15 * 30 / 44)
    assert values[16 + 15] == pytest.approx(2e-15 * 30 / 22)


def test_choose_gain_picks_nearest_product():
    up = np.array([44e-6 + 3.5e-6 * np.arange(16), (44e-6 + 3.5e-6 * np.arange(16)) / 3])
    currents = {"up": up, "dn": -up}
    assert loop.choose_gain(currents, 1.955e9) == 7
    assert loop.choose_gain(currents, 2.5e9) == 3
    assert loop.choose_gain(currents, 1.5e9) == 13


# preset

def test_settling_tau():
    time = np.linspace(0, 150e-9, 1501)
    value = 0.38 + 0.05 * np.exp(-time / 25e-9)
    assert loop.settling_tau(time, value, 0.38) == pytest.approx(25e-9, rel=1e-3)
    below = 0.38 - 0.05 * np.exp(-time / 40e-9)
    assert loop.settling_tau(time, below, 0.38) == pytest.approx(40e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        loop.settling_tau(time, 0.38 + 0.05 * np.exp(time / 25e-9), 0.38)


# VCO table

def test_fill_band_spline_and_shape():
    grid = np.linspace(0.2, 0.55, loop.GRID)
    true = 3e9 + 2e9 * (grid - 0.2) + 1e9 * (grid - 0.2) ** 2
    fine = np.linspace(0, loop.GRID - 1, loop.FINE_POINTS).astype(int)
    assert np.allclose(loop.fill_band(grid, fine, true[fine]), true, rtol=1e-9)
    coarse = np.linspace(0, loop.GRID - 1, loop.COARSE_POINTS).astype(int)
    other = 0.2e9 + 0.3e9 * grid + 1.1 * true
    assert np.allclose(loop.fill_band(grid, coarse, other[coarse], true), other, rtol=1e-9)
    with pytest.raises(MeasureError):
        loop.fill_band(grid, coarse, other[coarse], 1e9 * grid)
    with pytest.raises(MeasureError):
        loop.fill_band(grid, coarse, other[coarse])


def test_fill_band_not_rising_fails():
    grid = np.linspace(0.2, 0.55, loop.GRID)
    fine = np.linspace(0, loop.GRID - 1, loop.FINE_POINTS).astype(int)
    falling = 4e9 - 1e9 * grid[fine]
    with pytest.raises(MeasureError):
        loop.fill_band(grid, fine, falling)


def test_nearest_bands_both_orders():
    assert loop.nearest_bands([3.5e9, 3.9e9, 4.2e9, 4.6e9], 2) == [1, 2]
    assert loop.nearest_bands([4.6e9, 4.2e9, 3.9e9, 3.5e9], 2) == [2, 1]
    assert loop.nearest_bands([3.5e9, 4.05e9, 3.9e9], 1) == [1]
    with pytest.raises(MeasureError):
        loop.nearest_bands([4e9], 2)


def test_crossing_ctrl_and_kvco():
    grid = np.linspace(0.2, 0.55, loop.GRID)
    freqs = 3.6e9 + 2e9 * (grid - 0.2)
    assert loop.crossing_ctrl(grid, freqs) == pytest.approx(0.4)
    assert loop.kvco_at(grid, freqs, 0.4) == pytest.approx(2e9)
    with pytest.raises(MeasureError):
        loop.crossing_ctrl(grid, freqs + 1e9)
    with pytest.raises(MeasureError):
        loop.crossing_ctrl(grid, freqs[::-1])


# VCO table from the lane's start

def test_window_mean_known_answer():
    time = np.linspace(0, 4.2e-9, 841)
    ramp = 0.35 + 0.3e6 * time
    assert loop.window_mean(time, ramp, 2.5e-9, 4e-9) == pytest.approx(0.35 + 0.3e6 * 3.25e-9, abs=1e-9)
    uneven = np.sort(np.concatenate((time, [2.5003e-9, 3.1234e-9])))
    assert loop.window_mean(uneven, np.full(len(uneven), 0.4), 2.5e-9, 4e-9) == pytest.approx(0.4)


def test_window_mean_missing_or_garbled_fails():
    time = np.linspace(0, 4.2e-9, 841)
    value = np.full(len(time), 0.4)
    with pytest.raises(MeasureError):
        loop.window_mean(time[time < 3e-9], value[time < 3e-9], 2.5e-9, 4e-9)
    with pytest.raises(MeasureError):
        loop.window_mean(time, np.where(time > 3e-9, np.nan, value), 2.5e-9, 4e-9)
    with pytest.raises(MeasureError):
        loop.window_mean(time[::-1], value, 2.5e-9, 4e-9)
    with pytest.raises(MeasureError):
        loop.window_mean(time[:-1], value, 2.5e-9, 4e-9)
    with pytest.raises(MeasureError):
        loop.window_mean(np.array([0.0, 5e-9]), np.array([0.4, 0.4]), 2.5e-9, 4e-9)


def test_start_codes_nearest_and_clipped():
    grid = np.linspace(0.2, 0.55, loop.GRID)
    assert loop.start_codes(grid, [0.2, 0.55, 0.3763, 0.19, 0.6]) == [0, 255, 128, 0, 255]


def test_start_shift_through_measured_levels():
    levels = np.linspace(0.2, 0.55, loop.FINE_POINTS)
    measured = levels[::4]
    offsets = 1.4e-3 + 10e-3 * (measured - 0.2) + 5e-3 * (measured - 0.2) ** 2
    expected = 1.4e-3 + 10e-3 * (levels - 0.2) + 5e-3 * (levels - 0.2) ** 2
    assert np.allclose(loop.start_shift(levels, measured, offsets), expected, atol=1e-9)
    with pytest.raises(MeasureError):
        loop.start_shift(levels, measured, offsets[:2])
    with pytest.raises(MeasureError):
        loop.start_shift(levels, measured[:2], offsets[:2])
    with pytest.raises(MeasureError):
        loop.start_shift(levels, measured, [1e-3, float("nan"), 2e-3])
    with pytest.raises(MeasureError):
        loop.start_shift(levels, measured, [1e-3, 0.05, 2e-3])


def test_lane_start_points_shift_and_scale():
    levels = np.linspace(0.2, 0.55, loop.FINE_POINTS)
    stepped = 3e9 + 2.2e9 * (levels - 0.2) + 1e9 * (levels - 0.2) ** 2
    shift = np.full(len(levels), 2e-3)
    true = 3e9 + 2.2e9 * (0.4 - 0.2) + 1e9 * (0.4 - 0.2) ** 2
    points = loop.lane_start_points(levels, stepped, shift, true * 1.0002, 0.4)
    moved = levels + 2e-3
    expected = (3e9 + 2.2e9 * (moved - 0.2) + 1e9 * (moved - 0.2) ** 2) * 1.0002
    assert np.allclose(points, expected, rtol=1e-9)
    with pytest.raises(MeasureError):
        loop.lane_start_points(levels, stepped[::-1], shift, true, 0.4)
    with pytest.raises(MeasureError):
        loop.lane_start_points(levels, stepped, shift, true * 1.05, 0.4)


def test_vco_stimulus_follows_ctrl_wave():
    wave = [(0.0, 0.351), (50e-12, 0.3512), (100e-12, 0.3515)]
    text = loop.vco_stimulus(VDD, [(0.0, 6, 0.351, 1.0)], ctrl_wave=wave)
    line = text[text.index("vctrl"):].split("vsupply")[0]
    assert "5.000000e-11 0.351200" in line and "1.000000e-10 0.351500" in line


def test_start_ctrl_without_dac_operating_point_fails(tmp_path, monkeypatch):
    setup = loop.Setup(tmp_path, HEADER, "* no cells\n", VDD)
    monkeypatch.setattr(loop.lane, "initial_state",
                        lambda corner, logic, idle: (".ic v(xrx.ctrl)=0.35\n", 0.0))
    with pytest.raises(MeasureError):
        loop.start_ctrl(setup, 104, "start")


# loop delay

def test_delay_points_place_the_edge_on_either_side():
    late = loop.delay_points(1e-9, True)
    early = loop.delay_points(1e-9, False)
    assert [t for t, _ in late] == [t for t, _ in early]
    late_cross = np.interp(0.0, [v for _, v in late[1:3]], [t for t, _ in late[1:3]])
    early_cross = np.interp(0.0, [v for _, v in early[3:5]], [t for t, _ in early[3:5]])
    assert late_cross == pytest.approx(1e-9 - loop.DELAY_OFFSET)
    assert early_cross == pytest.approx(1e-9 + loop.DELAY_OFFSET)
    assert late[-1][1] == early[-1][1] == loop.SWING


def ramp_edges(start, slope, sign=-1):
    edges_early, edges_late = {}, {}
    for number, key in enumerate([("clk0", True), ("clk90", True), ("clk0", False), ("clk90", False)]):
        early = 0.2e-9 + number * 62.5e-12 + np.arange(12) * 250e-12
        shift = sign * slope * np.clip(early - start, 0, 200e-12)
        edges_early[key] = early
        edges_late[key] = early + shift
    return edges_late, edges_early


def test_parting_line_extrapolates_to_the_start():
    late, early = ramp_edges(1.0e-9, 0.02)
    pairs = loop.parting(late, early, 0.1e-9)
    start, slope = loop.slope_change(pairs)
    assert start == pytest.approx(1.0e-9, abs=1e-12)
    assert slope == pytest.approx(0.02, rel=1e-6)
    later, early = ramp_edges(1.2e-9, 0.02)
    assert loop.slope_change(loop.parting(later, early, 0.1e-9))[0] == pytest.approx(1.2e-9, abs=1e-12)


def test_parting_wrong_sign_or_missing_fails():
    late, early = ramp_edges(1.0e-9, 0.02, sign=1)
    with pytest.raises(MeasureError):
        loop.slope_change(loop.parting(late, early, 0.1e-9))
    late, early = ramp_edges(1.0e-9, 0.02)
    del early[("clk0", True)]
    with pytest.raises(MeasureError):
        loop.parting(late, early, 0.1e-9)


def test_check_decisions():
    time = np.linspace(0, 2e-9, 2001)
    instant = 1e-9
    table = np.zeros((len(time), 12))
    table[:, 0] = time
    table[:, 8] = np.where(time > instant + 20e-12, VDD, 0)
    table[:, 9] = np.where(time > instant + 80e-12, VDD, 0)
    loop.check_decisions(table, instant, 1, VDD / 2)
    with pytest.raises(MeasureError):
        loop.check_decisions(table, instant, 0, VDD / 2)


# parameters and command line

def test_check_params_sizes():
    params = {key: 0.0 for key in loop.KEYS}
    for key in loop.KEYS:
        if key.startswith("pump_q"):
            params[key] = [0.0] * 32
    params["vco_ctrl_v"] = [0.0] * loop.GRID
    params["vco_freq_hz"] = [0.0] * (16 * loop.GRID)
    params["dac_v"] = [0.0] * 256
    loop.check_params(params)
    short = dict(params, dac_v=[0.0] * 255)
    with pytest.raises(MeasureError):
        loop.check_params(short)
    missing = dict(params)
    del missing["loop_delay_s"]
    with pytest.raises(MeasureError):
        loop.check_params(missing)
    with pytest.raises(MeasureError):
        loop.check_params(dict(params, loop_delay_s=float("nan")))


def test_command_line_fails_on_unknown_corner(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "char_loop.py"), "--corner", "nokit",
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_failed_simulation_is_an_error(tmp_path):
    setup = loop.Setup(tmp_path, HEADER, "* no cells\n", VDD)
    with pytest.raises(MeasureError):
        loop.vco_run(setup, "broken", [(5, 0.38, 1.0, 0.5e-9, 0.3e-9)])


def capacitance_log(values, start=1e6):
    lines = ["Index   frequency       cap"]
    for index, value in enumerate(values):
        lines.append(f"{index}\t{start * 10 ** (index / 4):.6e}\t{value:.6e},\t0.000000e+00\t")
    return "\n".join(lines) + "\n"


def test_parse_capacitance():
    # 10 fF behind a resistor with a 30 MHz corner, 1 fF directly on the node
    freqs = 1e6 * 10 ** (np.arange(17) / 4)
    values = 1e-15 + 10e-15 / (1 + (freqs / 30e6) ** 2)
    direct, total = loop.parse_capacitance(capacitance_log(values))
    assert direct == pytest.approx(1e-15, rel=2e-3)
    assert total == pytest.approx(11e-15, rel=2e-3)
    with pytest.raises(MeasureError):
        loop.parse_capacitance(capacitance_log(-values))
    with pytest.raises(MeasureError):
        loop.parse_capacitance(capacitance_log(values[:16]))
    rising = values[::-1]
    with pytest.raises(MeasureError):
        loop.parse_capacitance(capacitance_log(rising))




def test_gain_error_against_the_target():
    target = loop.KVCO_ICP_TARGET
    assert measure.gain_error_pct(66.7e-6, 2e9, 1.0) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_error_pct(66.7e-6 * 0.67, 2e9, 1.0) == pytest.approx(33.0, rel=1e-6)
    assert measure.gain_error_pct(target / 1.5e9 * 1.1, 1.5e9, 1.0) == pytest.approx(10.0, rel=1e-6)
    # a current raised by a low resistor is no error
    assert measure.gain_error_pct(66.7e-6 / 0.8, 2e9, 0.8) == pytest.approx(0.0, abs=1e-9)
    assert measure.gain_error_pct(66.7e-6, 2e9, 1.2) == pytest.approx(20.0, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.gain_error_pct(-66.7e-6, 2e9, 1.0)
    with pytest.raises(MeasureError):
        measure.gain_error_pct(66.7e-6, float("nan"), 1.0)
    with pytest.raises(MeasureError):
        measure.gain_error_pct(66.7e-6, 2e9, 0.0)


def test_acquisition_currents_are_the_down_current():
    currents = {"up": np.array([[90e-6, 100e-6], [20e-6, 23e-6]]),
                "dn": np.array([[-62e-6, -72e-6], [-21e-6, -25e-6]])}
    assert loop.acquisition_currents(currents) == pytest.approx([62e-6, 72e-6])
    assert loop.choose_gain(currents, 2e9) == 0
    assert loop.choose_gain(currents, 1.8e9) == 1
