import numpy as np
import pytest

from scripts import measure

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
