import math

import numpy as np
import pytest

from scripts import ctle_prbs, lane
from scripts.measure import MeasureError

STEP = 1e-12


def linear_response(delay=180e-12, tau=40e-12, amplitude=0.25):
    """The transmitter bits through a delay and a single pole, idle at zero before the burst."""
    _, bits = lane.transmitter(ctle_prbs.ARRIVAL)
    time = np.arange(0, ctle_prbs.stop_time(bits), STEP)
    index = np.floor((time - ctle_prbs.ARRIVAL - delay) / lane.UI).astype(int)
    valid = (index >= 0) & (index < len(bits))
    drive = np.zeros_like(time)
    drive[valid] = amplitude * (2 * bits[index[valid]] - 1)
    drive[index >= len(bits)] = amplitude * (2 * bits[-1] - 1)
    alpha = STEP / (tau + STEP)
    output = np.empty_like(drive)
    state = 0.0
    for position, value in enumerate(drive):
        state += alpha * (value - state)
        output[position] = state
    return time, output, bits


@pytest.fixture(scope="module")
def response():
    return linear_response()


def test_scaled_response_gives_its_compression(response):
    time, linear, bits = response
    small = 0.1 * linear
    results = ctle_prbs.analyse((time, 0.9 * linear), (time, small), 10, bits)
    assert results["compression_db"] == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-9)
    assert results["compression_db"] == pytest.approx(0.915, abs=5e-4)
    assert results["peak_compression_db"] == pytest.approx(results["compression_db"], abs=1e-9)
    assert results["worst_deviation_pct"] == pytest.approx(10.0, abs=1e-6)
    assert results["bits_compared"] == len(bits) - lane.PREAMBLE


def test_half_response_gives_six_db(response):
    time, linear, bits = response
    results = ctle_prbs.analyse((time, 0.5 * linear), (time, 0.1 * linear), 10, bits)
    assert results["compression_db"] == pytest.approx(6.0206, abs=1e-4)


def test_identical_runs_give_no_compression(response):
    time, linear, bits = response
    results = ctle_prbs.analyse((time, linear), (time, 0.1 * linear), 10, bits)
    assert results["compression_db"] == pytest.approx(0, abs=1e-9)
    assert results["worst_deviation_pct"] == pytest.approx(0, abs=1e-9)
    assert results["eye_height_mv"] == pytest.approx(results["linear_eye_height_mv"])


def test_small_run_offset_is_removed(response):
    time, linear, bits = response
    results = ctle_prbs.analyse((time, 0.9 * linear), (time, 0.1 * linear + 3e-3), 10, bits)
    assert results["compression_db"] == pytest.approx(20 * math.log10(1 / 0.9), abs=1e-9)


def test_runs_on_different_grids(response):
    time, linear, bits = response
    coarse = time[::3]
    results = ctle_prbs.analyse((coarse, 0.9 * linear[::3]), (time, 0.1 * linear), 10, bits)
    assert results["compression_db"] == pytest.approx(0.915, abs=0.01)


def test_swapped_sign_is_an_error(response):
    time, linear, bits = response
    with pytest.raises(MeasureError):
        ctle_prbs.analyse((time, -linear), (time, 0.1 * linear), 10, bits)


def test_compare_rejects_closed_eye():
    bits = np.array([0, 1, 0, 1, 1, 0])
    linear = np.array([-1.0, 1.0, -1.0, 1.0, 1.0, -1.0])
    full = linear.copy()
    full[1] = -1.0
    with pytest.raises(MeasureError):
        ctle_prbs.compare(full, linear, bits)
    with pytest.raises(MeasureError):
        ctle_prbs.compare(linear, full, bits)


def test_compare_factor_of_two():
    bits = np.array([0, 1, 0, 1, 1, 0, 0, 1])
    linear = np.where(bits == 1, 0.2, -0.2) + np.linspace(-0.01, 0.01, len(bits))
    results = ctle_prbs.compare(linear / 2, linear, bits)
    assert results["compression_db"] == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert results["worst_deviation_pct"] == pytest.approx(50.0)


LOG = """
input_high          =  1.871811e-01 at=  2.022300e-08
input_vppd          =  3.76585e-01
output_vppd         =  4.65740e-01
"""


def test_measures_are_read():
    assert ctle_prbs.read_measures(LOG) == {"input_vppd": 0.376585, "output_vppd": 0.46574}


@pytest.mark.parametrize("log", [
    LOG.replace("output_vppd         =  4.65740e-01", "output_vppd         =   failed"),
    LOG.replace("input_vppd", "input_swing"),
    LOG.replace("3.76585e-01", "nan"),
    "",
])
def test_bad_measures_are_errors(log):
    with pytest.raises(MeasureError):
        ctle_prbs.read_measures(log)


def write_run(folder, waves, log=LOG):
    if waves is not None:
        (folder / "waves.txt").write_text(waves)
    if log is not None:
        (folder / "deck.log").write_text(log)


def waves_text(stop, columns=ctle_prbs.WAVE_COLUMNS):
    rows = [[t] + [0.1] * (columns - 1) for t in np.linspace(0, stop, 5)]
    return "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in rows)


def test_good_run_is_read(tmp_path):
    write_run(tmp_path, waves_text(1e-9))
    data, values = ctle_prbs.read_run(tmp_path, 1e-9)
    assert data.shape == (5, ctle_prbs.WAVE_COLUMNS)
    assert values["input_vppd"] == pytest.approx(0.376585)


@pytest.mark.parametrize("waves, log", [
    (None, LOG),
    ("garbled output\n", LOG),
    (waves_text(1e-9, columns=3), LOG),
    (waves_text(0.5e-9), LOG),
    (waves_text(1e-9).replace("1.000000e-01", "nan", 1), LOG),
    (waves_text(1e-9), None),
])
def test_missing_or_garbled_run_is_an_error(tmp_path, waves, log):
    write_run(tmp_path, waves, log)
    with pytest.raises(MeasureError):
        ctle_prbs.read_run(tmp_path, 1e-9)
