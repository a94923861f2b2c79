import math
from pathlib import Path

import numpy as np
import pytest

from scripts import model_params, model_run
from scripts.model_run import RunError
from tests.model_nominal import nominal_params

PARAMS = Path(__file__).resolve().parent / "cases" / "model_params_tt.txt"
# one VCO/8 count over the 1024 reference cycles of a re-centring count
COUNT_MHZ = 8 / (1024 * 4e-9) / 1e6


def model_hz(params, band, code, vdd_rel):
    """The model's VCO with C1 on the DAC and only the supply knob moved."""
    grid = np.asarray(params["vco_ctrl_v"])
    table = np.asarray(params["vco_freq_hz"]).reshape(16, len(grid))
    return float(np.interp(params["dac_v"][int(code)], grid, table[int(band)])) \
        * (1 + params["vco_supply_slope"] * vdd_rel)


def step_mhz(params, band, code, vdd_rel):
    """One DAC code's worth of frequency about code."""
    low = min(int(code), 254)
    return abs(model_hz(params, band, low + 1, vdd_rel) - model_hz(params, band, low, vdd_rel)) / 1e6


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    """The typical set, its bring-up codes and one build shared by every run."""
    folder = tmp_path_factory.mktemp("recentre")
    params = model_params.read(PARAMS)
    figures = model_run.run(params, folder / "bringup", modes=["bringup"])
    codes = {name: int(figures[name]) for name in model_run.CODES}
    return params, folder, codes, figures["binary"]


def check_preset_errors(params, codes, result, vdd_rel):
    band, centre = result["recentred_band"], result["recentred_centre"]
    before = (model_hz(params, codes["band"], codes["centre"], vdd_rel) - 4e9) / 1e6
    after = (model_hz(params, band, centre, vdd_rel) - 4e9) / 1e6
    assert result["recentre_error_before_mhz"] == pytest.approx(before, abs=1e-3)
    assert result["recentre_error_after_mhz"] == pytest.approx(after, abs=1e-3)
    assert result["recentre_counted_error_mhz"] == pytest.approx(before, abs=0.01)


def test_low_supply_moves_centre_back_to_4ghz(trained):
    params, folder, codes, binary = trained
    vdd_rel = -0.02
    result = model_run.recentre(params, folder / "low", codes, vdd_rel, binary)
    check_preset_errors(params, codes, result, vdd_rel)
    slope = params["vco_supply_slope"]
    before = result["recentre_error_before_mhz"]
    # training leaves the VCO within 2.1 MHz of 4 GHz
    assert before == pytest.approx(4000 * slope * vdd_rel, abs=2.2)

    # the move must raise the VCO when a lower supply slows it
    assert result["recentred_band"] == codes["band"]
    band, centre = codes["band"], codes["centre"]
    rising = model_hz(params, band, centre + 1, 0) > model_hz(params, band, centre, 0)
    wanted = -1 if slope * vdd_rel > 0 else 1
    moved = result["recentred_centre"] - centre
    assert np.sign(moved) == (wanted if rising else -wanted)
    limit = COUNT_MHZ + 0.5 * step_mhz(params, band, result["recentred_centre"], vdd_rel)
    assert abs(result["recentre_error_after_mhz"]) <= limit


def test_nominal_supply_keeps_centre(trained):
    params, folder, codes, binary = trained
    result = model_run.recentre(params, folder / "nominal", codes, 0.0, binary)
    check_preset_errors(params, codes, result, 0.0)
    assert result["recentred_band"] == codes["band"]
    assert abs(result["recentred_centre"] - codes["centre"]) <= 1


GOOD = """\
recentre_kvco_count = 210
recentre_status = 1
recentred_band = 5
recentred_centre = 140
recentre_error_before_mhz = -75.8148
recentre_error_after_mhz = 0.8981
recentre_counted_error_mhz = -75.8150
sim_time_us = 195.250
mode_done = 1
"""
CODES = {"band": 5, "centre": 116, "cp_gain": 3, "trim_d0": -3, "trim_d180": -3, "trim_e90": 0,
         "trim_e270": 0}


def fake_bench(folder, text, code=0):
    """A stand-in for the bench binary that prints text and exits with code."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "out.txt").write_text(text)
    binary = folder / "fake_bench"
    binary.write_text(f"#!/bin/sh\necho \"$@\" > {folder / 'args.txt'}\ncat {folder / 'out.txt'}\nexit {code}\n")
    binary.chmod(0o755)
    return binary


def test_recentre_reads_the_bench_lines(tmp_path):
    binary = fake_bench(tmp_path / "bench", GOOD)
    result = model_run.recentre(nominal_params(), tmp_path / "run", CODES, -0.02, binary)
    assert result["recentred_centre"] == 140 and result["recentred_band"] == 5
    assert result["recentre_error_before_mhz"] == -75.8148
    assert result["recentre_error_after_mhz"] == 0.8981
    arguments = (tmp_path / "bench" / "args.txt").read_text().split()
    assert "+mode=recentre" in arguments and "+vdd_rel=-0.02" in arguments and "+centre=116" in arguments
    assert not any(a.startswith("+trace=") for a in arguments)


@pytest.mark.parametrize("text, code", [
    (GOOD.replace("recentred_centre = 140", "recentred_centre = 14O"), 0),
    (GOOD.replace("recentre_error_after_mhz = 0.8981", "recentre_error_after_mhz = "), 0),
    (GOOD.replace("recentre_error_after_mhz = 0.8981\n", ""), 0),
    (GOOD.replace("recentred_centre = 140", "recentred_centre = 140.5"), 0),
    (GOOD.replace("recentred_band = 5", "recentred_band = 16"), 0),
    (GOOD + "recentred_centre = 141\n", 0),
    (GOOD.replace("mode_done = 1\n", ""), 0),
    (GOOD, 1),
])
def test_recentre_rejects_garbled_missing_or_failed_runs(tmp_path, text, code):
    binary = fake_bench(tmp_path / "bench", text, code)
    with pytest.raises(RunError):
        model_run.recentre(nominal_params(), tmp_path / "run", CODES, -0.02, binary)


def test_recentre_needs_every_code_and_a_finite_step(tmp_path):
    binary = fake_bench(tmp_path / "bench", GOOD)
    codes = dict(CODES)
    del codes["trim_e270"]
    with pytest.raises(RunError):
        model_run.recentre(nominal_params(), tmp_path / "run", codes, -0.02, binary)
    with pytest.raises(RunError):
        model_run.recentre(nominal_params(), tmp_path / "run", CODES, math.nan, binary)
