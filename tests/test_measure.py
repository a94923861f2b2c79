import numpy as np
import pytest

from scripts import lane, lane_lock, measure

UI = 125e-12


def nrz(bits, amplitude, ui=UI, rise=25e-12, shifts=None, points=50):
    """Piecewise-linear NRZ with each transition centred on a bit boundary."""
    shifts = np.zeros(len(bits) + 1) if shifts is None else shifts
    time = [0.0]
    value = [amplitude * (2 * bits[0] - 1)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            centre = index * ui + shifts[index]
            time += [centre - rise / 2, centre + rise / 2]
            value += [amplitude * (2 * bits[index - 1] - 1), amplitude * (2 * bits[index] - 1)]
    time.append(len(bits) * ui)
    value.append(amplitude * (2 * bits[-1] - 1))
    grid = np.linspace(0, len(bits) * ui, len(bits) * points + 1)
    return grid, np.interp(grid, time, value)


def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    for period in range(1, 127):
        assert not np.array_equal(bits[:127 - period], bits[period:127])


def test_prbs7_rejects_zero_seed():
    with pytest.raises(measure.MeasureError):
        measure.prbs7(10, seed=0)


def test_compare_counts_errors_at_shifted_latency():
    sent = measure.prbs7(200)
    received = np.concatenate((np.zeros(9, dtype=np.int8), sent))
    received[9 + 50] ^= 1
    received[9 + 120] ^= 1
    errors, latency = measure.compare(received, sent, 40, 127, range(21))
    assert (errors, latency) == (2, 9)


def test_compare_never_inverts():
    sent = measure.prbs7(200)
    errors, _ = measure.compare(1 - sent, sent, 0, 127, [0])
    assert errors == 127


def test_compare_picks_best_latency_in_either_order():
    sent = measure.prbs7(160)
    early = np.concatenate((np.zeros(3, dtype=np.int8), sent))
    late = np.concatenate((np.zeros(12, dtype=np.int8), sent))
    assert measure.compare(early, sent, 10, 127, range(16)) == (0, 3)
    assert measure.compare(late, sent, 10, 127, range(16)) == (0, 12)


def test_compare_rejects_short_window():
    sent = measure.prbs7(50)
    with pytest.raises(measure.MeasureError):
        measure.compare(sent, sent, 0, 127, range(5))


def test_serialise_order():
    even = [[1, 1, 1, 1], [0, 0, 0, 0]]
    odd = [[0, 0, 0, 0], [1, 1, 1, 1]]
    assert list(measure.serialise(even, odd)) == [1, 0] * 4 + [0, 1] * 4
    assert list(measure.serialise(even, odd, even_first=False)) == [0, 1] * 4 + [1, 0] * 4


def test_eye_known_height_and_width():
    bits = measure.prbs7(127)
    shifts = np.zeros(len(bits) + 1)
    shifts[1::4] = 10e-12
    shifts[3::4] = -10e-12
    time, value = nrz(bits, 0.05, shifts=shifts)
    instants = (np.arange(1, 126) + 0.5) * UI
    height, width = measure.eye(time, value, instants, bits[1:126], UI, steps=201)
    assert height == pytest.approx(0.100, rel=0.01)
    assert width == pytest.approx(1 - 20e-12 / UI, abs=0.01)


def test_eye_off_centre_instants_lose_height():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 0.05, rise=100e-12)
    instants = (np.arange(1, 126) + 0.5) * UI + 0.4 * UI
    height, _ = measure.eye(time, value, instants, bits[1:126], UI)
    assert height < 0.05


def test_eye_swapped_bits_is_closed():
    bits = measure.prbs7(127)
    time, value = nrz(bits, 0.05)
    instants = (np.arange(1, 126) + 0.5) * UI
    height, width = measure.eye(time, value, instants, 1 - bits[1:126], UI)
    assert height < 0 and width == 0


def test_eye_takes_worst_one_in_either_order():
    bits = np.array([1, 0] * 20)
    time, value = nrz(bits, 0.05)
    instants = (np.arange(40) + 0.5) * UI
    for weak in (2, 36):
        dented = value.copy()
        dented[np.abs(time - instants[weak]) < 5e-12] = 0.01
        height, _ = measure.eye(time, dented, instants, bits, UI)
        assert height == pytest.approx(0.06, rel=0.01)


def test_frequency_of_known_clock():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 4e9 * time)
    assert measure.frequency(time, value, 0, 1e-9, 9e-9) == pytest.approx(4e9, rel=1e-3)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, np.zeros_like(time), 0.3, 0, 1e-9)


def test_energy_of_constant_current():
    time = np.linspace(0, 20e-9, 101)
    current = np.full_like(time, 1e-3)
    energy = measure.energy_per_bit(time, current, 0.7, 5e-9, 15e-9, 80)
    assert energy == pytest.approx(0.7e-3 * 10e-9 / 80, rel=1e-6)


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-12 x 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(garbled, 3)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-12 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, 3)


# Lock and start phase

GRID = 4.1e-9


def clock(deviation, settled=0.5, count=240, grid=GRID, ui=UI, first=-4):
    """Sampling instants, one a UI, whose phase at time t is settled + deviation(t in UI)."""
    index = np.arange(first, count)
    instants = grid + (index + settled) * ui
    for _ in range(50):
        elapsed = np.maximum((instants - grid) / ui, 0)
        instants = grid + (index + settled + deviation(elapsed)) * ui
    return instants


def pull_in(start, tau):
    return lambda x: start * np.exp(-x / tau)


def test_sampling_phase_of_late_and_early_clock():
    late = measure.sampling_phase(GRID + (np.arange(50) + 0.6) * UI, GRID, UI)
    early = measure.sampling_phase(GRID + (np.arange(50) + 0.4) * UI, GRID, UI)
    assert late == pytest.approx(np.full(50, 0.6))
    assert early == pytest.approx(np.full(50, 0.4))
    before = measure.sampling_phase(GRID + (np.arange(50) - 0.2) * UI, GRID, UI)
    assert before == pytest.approx(np.full(50, 0.8))


def test_sampling_phase_unwraps_a_slow_clock_across_the_boundary():
    for drift, start in ((1e-3, 0.9), (-1e-3, 0.1)):
        count = np.arange(300)
        edges = GRID + start * UI + count * UI * (1 + drift)
        phase = measure.sampling_phase(edges, GRID, UI)
        assert phase == pytest.approx(start + drift * count, abs=1e-9)
        assert np.all(np.abs(np.diff(phase)) < 2e-3)


def test_sampling_phase_depends_on_the_ui():
    edges = GRID + (np.arange(50) + 0.3) * UI
    assert measure.sampling_phase(edges[::2], GRID, 2 * UI) == pytest.approx(np.full(25, 0.15))
    with pytest.raises(measure.MeasureError):
        measure.sampling_phase(edges, GRID, 2 * UI)


def test_sampling_phase_rejects_garbled_instants():
    edges = GRID + (np.arange(50) + 0.3) * UI
    with pytest.raises(measure.MeasureError):
        measure.sampling_phase(edges[:1], GRID, UI)
    with pytest.raises(measure.MeasureError):
        measure.sampling_phase(edges[::-1], GRID, UI)
    jumped = edges.copy()
    jumped[30:] += 0.4 * UI
    with pytest.raises(measure.MeasureError):
        measure.sampling_phase(jumped, GRID, UI)
    broken = edges.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.sampling_phase(broken, GRID, UI)


def test_lock_time_of_exponential_pull_in():
    # 0.4 UI decaying with 10 UI reaches 0.05 UI after 10 ln 8 = 20.79 UI
    for start in (0.4, -0.4):
        edges = clock(pull_in(start, 10.0))
        phase = measure.sampling_phase(edges, GRID, UI)
        assert measure.lock_time(edges, phase, GRID, UI) == pytest.approx(10 * np.log(8), abs=0.05)
        assert measure.lock_time(edges, phase, GRID, UI, window=0.1) == pytest.approx(10 * np.log(4), abs=0.05)
        assert measure.lock_time(edges, phase, GRID + 5 * UI, UI) == pytest.approx(10 * np.log(8) - 5, abs=0.05)
        assert measure.lock_time(edges, phase, GRID, 2 * UI) == pytest.approx(5 * np.log(8), abs=0.05)


def test_lock_time_counts_a_late_excursion():
    # linear pull-in enters at 12.5 UI, then a bump to 0.08 UI leaves the window until 32 UI
    def deviation(x):
        return np.maximum(np.maximum(0.3 - 0.02 * x, 0.08 - 0.03 * np.abs(x - 31)), 0)

    edges = clock(deviation)
    phase = measure.sampling_phase(edges, GRID, UI)
    assert measure.lock_time(edges, phase, GRID, UI) == pytest.approx(32.0, abs=0.05)
    assert measure.lock_time(edges, phase, GRID, UI, window=0.1) == pytest.approx(10.0, abs=0.05)


def test_lock_span_leaves_out_a_later_excursion():
    # the bump at 31 UI lies outside a 25-UI span, inside a 40-UI one
    def deviation(x):
        return np.maximum(np.maximum(0.3 - 0.02 * x, 0.08 - 0.03 * np.abs(x - 31)), 0)

    edges = clock(deviation)
    phase = measure.sampling_phase(edges, GRID, UI)
    assert measure.lock_time(edges, phase, GRID, UI, span_ui=25) == pytest.approx(12.5, abs=0.05)
    assert measure.lock_time(edges, phase, GRID, UI, span_ui=40) == pytest.approx(32.0, abs=0.05)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.lock_time(edges, phase, GRID, UI, span_ui=31)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(edges, phase, GRID, UI, span_ui=1e6)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(edges, phase, GRID, UI, span_ui=0)


def test_lock_time_across_the_ui_boundary():
    edges = clock(pull_in(-0.3, 10.0), settled=0.98)
    phase = measure.sampling_phase(edges, GRID, UI)
    assert phase[0] < 0.7 and phase[-1] > 0.97
    assert measure.lock_time(edges, phase, GRID, UI) == pytest.approx(10 * np.log(6), abs=0.05)
    assert measure.start_phase(edges, phase, GRID, UI) == pytest.approx(-0.3, abs=0.01)


def test_lock_time_of_a_clock_locked_from_the_start():
    edges = clock(lambda x: 0.02 * np.cos(np.pi * np.round(x)))
    phase = measure.sampling_phase(edges, GRID, UI)
    assert measure.lock_time(edges, phase, GRID, UI) == 0.0


def test_start_phase_sign_and_wrap():
    for start, expected in ((0.3, 0.3), (-0.3, -0.3), (0.45, 0.45), (0.7, -0.3)):
        edges = clock(pull_in(start, 8.0), settled=0.55)
        phase = measure.sampling_phase(edges, GRID, UI)
        assert measure.start_phase(edges, phase, GRID, UI) == pytest.approx(expected, abs=0.02)
    settled, excursion = measure.settled_phase(edges, phase, UI)
    assert measure.wrap(settled) == pytest.approx(-0.45, abs=1e-3) and excursion < 1e-3


def test_lock_time_fails_when_never_settled():
    drifting = GRID + 0.5 * UI + np.arange(240) * UI * 1.003
    phase = measure.sampling_phase(drifting, GRID, UI)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.lock_time(drifting, phase, GRID, UI)
    dither = clock(lambda x: 0.06 * np.cos(np.pi * np.round(x)))
    phase = measure.sampling_phase(dither, GRID, UI)
    with pytest.raises(measure.MeasureError, match="never settles"):
        measure.lock_time(dither, phase, GRID, UI)
    assert measure.lock_time(dither, phase, GRID, UI, window=0.1) == 0.0


def test_lock_time_fails_on_short_or_garbled_runs():
    edges = clock(pull_in(0.4, 10.0), count=100)
    phase = measure.sampling_phase(edges, GRID, UI)
    with pytest.raises(measure.MeasureError, match="settling span"):
        measure.lock_time(edges, phase, GRID + 40 * UI, UI)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(edges, phase, edges[-1] + UI, UI, settle_ui=16)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(edges, phase[:-1], GRID, UI, settle_ui=16)
    with pytest.raises(measure.MeasureError):
        measure.lock_time(edges[::-1], phase, GRID, UI, settle_ui=16)
    with pytest.raises(measure.MeasureError):
        measure.start_phase(edges, phase, edges[0] - UI, UI, settle_ui=16)


def preamble_at_slicers(arrival, delay, offset=0.0, amplitude=0.1, rise=40e-12, stop_ui=40):
    """Idle line, then 1010 from arrival + delay, linear edges, shifted by a CTLE offset."""
    times, levels, previous = [0.0], [0.0], 0.0
    for index in range(stop_ui):
        target = amplitude if index % 2 == 0 else -amplitude
        centre = arrival + delay + index * UI
        times += [centre - rise / 2, centre + rise / 2]
        levels += [previous, target]
        previous = target
    times.append(arrival + (stop_ui + 2) * UI)
    levels.append(previous)
    grid = np.arange(0, times[-1], 0.5e-12)
    return grid, np.interp(grid, times, levels) + offset


def test_first_edge_of_known_delay():
    for delay in (30e-12, 70e-12, -20e-12):
        time, diff = preamble_at_slicers(4.1e-9, delay, offset=0.01)
        assert measure.first_edge(time, diff, 4.1e-9, UI) == pytest.approx(4.1e-9 + delay, abs=0.2e-12)


def test_first_edge_needs_the_arrival_only_to_a_ui():
    time, diff = preamble_at_slicers(4.1e-9, 30e-12)
    for error in (-1.2 * UI, 1.2 * UI):
        assert measure.first_edge(time, diff, 4.1e-9 + error, UI) == pytest.approx(4.13e-9, abs=0.2e-12)


def test_first_edge_fails_on_missing_or_wrong_preamble():
    time, diff = preamble_at_slicers(4.1e-9, 30e-12)
    with pytest.raises(measure.MeasureError):
        measure.first_edge(time, np.zeros_like(diff), 4.1e-9, UI)
    with pytest.raises(measure.MeasureError):
        measure.first_edge(time, diff, 4.1e-9, 2 * UI)
    with pytest.raises(measure.MeasureError):
        measure.first_edge(time[:len(time) // 2], diff[:len(time) // 2], 4.1e-9, UI)
    with pytest.raises(measure.MeasureError, match="idle"):
        measure.first_edge(time, diff, 4.1e-9 + 4 * UI, UI)


def test_agreement_above_and_below():
    assert measure.agreement_pct(30.0, 25.0) == pytest.approx(20.0)
    assert measure.agreement_pct(20.0, 25.0) == pytest.approx(20.0)
    assert measure.agreement_pct(25.0, 30.0) == pytest.approx(100 / 6)
    assert measure.agreement_pct(25.0, 25.0) == 0.0


def test_agreement_rejects_bad_figures():
    for model, transistor in ((20.0, 0.0), (20.0, -5.0), (np.nan, 25.0), (20.0, np.inf)):
        with pytest.raises(measure.MeasureError):
            measure.agreement_pct(model, transistor)


def lane_folder(folder, arrival, delay, start, vdd=0.7):
    """A lane run folder with the CTLE output, clk0 and clk180 of a known pull-in."""
    edge = arrival + delay
    instants = clock(pull_in(start, 10.0), grid=edge, first=-int(edge / UI) + 1,
                     count=int((lane.T_STOP - edge) / UI) + 2)
    time, diff = preamble_at_slicers(arrival, delay, stop_ui=int((lane.T_STOP - arrival) / UI) - 2)
    time, diff = time[::2], diff[::2]

    # clk0 rises at even instants, clk180 at odd ones
    high = np.where(np.arange(len(instants)) % 2 == 0, vdd, 0.0)
    ramps = np.column_stack((instants - 5e-12, instants + 5e-12)).ravel()
    clk0 = np.interp(time, ramps, np.column_stack((vdd - high, high)).ravel())

    data = np.zeros((len(time), lane.WAVE_COLUMNS))
    data[:, 0] = time
    data[:, 1] = diff / 2
    data[:, 2] = -diff / 2
    data[:, 3] = clk0
    data[:, 4] = vdd - clk0
    np.savetxt(folder / "waves.txt", data, fmt="%.6e")
    np.savez(folder / "eye.npz", arrival=arrival)
    (folder / "header.spice").write_text(f"* tt\n.param vdd={vdd}\n")


def test_lane_lock_reads_a_run_folder(tmp_path):
    arrival = lane.T_PRESET + 0.7 * UI
    lane_folder(tmp_path, arrival, 30e-12, -0.4)
    figures, trajectory = lane_lock.lock_figures(tmp_path)
    assert figures["slicers_less_arrival_ps"] == pytest.approx(30.0, abs=0.5)
    assert figures["lock_ui"] == pytest.approx(10 * np.log(8), abs=0.1)
    assert figures["start_phase_ui"] == pytest.approx(-0.4, abs=0.02)
    assert figures["settled_phase_ui"] == pytest.approx(0.5, abs=0.01)
    assert trajectory[5][0] == 20 and trajectory[5][1] == pytest.approx(-0.4 * np.exp(-2), abs=0.01)


def test_lane_lock_fails_on_a_missing_or_garbled_folder(tmp_path):
    with pytest.raises(measure.MeasureError):
        lane_lock.lock_figures(tmp_path / "absent")
    lane_folder(tmp_path, lane.T_PRESET + 0.7 * UI, 30e-12, 0.3)
    (tmp_path / "header.spice").write_text("* tt\n")
    with pytest.raises(measure.MeasureError):
        lane_lock.lock_figures(tmp_path)


# wander on the payload

def test_wander_is_peak_to_peak_inside_the_span():
    times = np.arange(20) * 125e-12
    phases = 0.5 + 0.02 * np.sin(np.arange(20))
    phases[2] = 0.9  # before the span
    start, stop = times[5], times[19]
    expected = np.ptp(phases[5:20])
    assert measure.wander(times, phases, start, stop) == pytest.approx(expected)
    assert measure.wander(times, 0.5 + 2 * (phases - 0.5), start, stop) == pytest.approx(2 * expected)


def test_wander_takes_the_span_in_either_order_of_extremes():
    times = np.arange(6) * 1.0
    assert measure.wander(times, [0, 0.1, 0.3, 0.2, 0.25, 0.2], 1, 5) == pytest.approx(0.2)
    assert measure.wander(times, [0, 0.3, 0.1, 0.2, 0.15, 0.2], 1, 5) == pytest.approx(0.2)


def test_wander_fails_on_an_empty_or_reversed_span():
    times = np.arange(6) * 1.0
    phases = np.zeros(6)
    with pytest.raises(measure.MeasureError):
        measure.wander(times, phases, 5, 1)
    with pytest.raises(measure.MeasureError):
        measure.wander(times, phases, 10, 20)
    with pytest.raises(measure.MeasureError):
        measure.wander(times, [0, 1, float("nan"), 0, 0, 0], 1, 5)
