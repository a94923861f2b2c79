import math

import pytest

from scripts import characterise
from scripts.measure import MeasureError
from tests.model_nominal import nominal_params


def full_set():
    params = dict(nominal_params())
    params.update({"ui_s": 125e-12, "vdd_v": 0.7, "temp_c": 25.0, "res_scale": 1.0,
                   "cap_scale": 1.0, "wire_scale": 1.0})
    return params


def test_complete_set_passes():
    assert characterise.check(full_set())["loop_r_ohm"] == 1200.0


def test_missing_key_fails():
    params = full_set()
    del params["loop_delay_s"]
    with pytest.raises(MeasureError, match="loop_delay_s"):
        characterise.check(params)


def test_short_table_fails():
    params = full_set()
    params["dac_v"] = params["dac_v"][:255]
    with pytest.raises(MeasureError, match="dac_v"):
        characterise.check(params)


def test_vco_table_must_fill_every_band():
    params = full_set()
    params["vco_freq_hz"] = params["vco_freq_hz"][:-1]
    with pytest.raises(MeasureError, match="vco_freq_hz"):
        characterise.check(params)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_value_that_is_not_finite_fails(bad):
    params = full_set()
    params["clk_to_q_s"] = bad
    with pytest.raises(MeasureError):
        characterise.check(params)


def test_report_flattens_to_numbers():
    flat = characterise.scalars({"delay": {"loop_s": 1e-10, ("out", "fall"): 2.0}, "name": "x",
                                 "flag": True, "count": 3})
    assert flat == {"delay_loop_s": 1e-10, "delay_out_fall": 2.0, "count": 3.0}
