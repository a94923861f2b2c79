import math

import pytest

from scripts import model_params
from scripts.model_params import ParamsError
from tests.model_nominal import nominal_params


def test_round_trip(tmp_path):
    params = nominal_params()
    path = tmp_path / "p.txt"
    model_params.write(path, params, ["first line", "second"])
    text = path.read_text().splitlines()
    assert text[:2] == ["# first line", "# second"]
    assert "loop_r_ohm 0 1.200000000000e+03" in text
    back = model_params.read(path)
    assert set(back) == set(params)
    assert back["loop_c1_f"] == pytest.approx(16e-12, rel=1e-12)
    assert isinstance(back["ui_s"], float)
    assert len(back["vco_freq_hz"]) == 16 * len(back["vco_ctrl_v"])
    for key, value in params.items():
        assert back[key] == pytest.approx(value, rel=1e-11, abs=1e-30)


def test_trim_code_at_index_plus_128(tmp_path):
    params = nominal_params()
    params["trim_threshold_v"] = [0.001 * (index - 128) for index in range(256)]
    path = tmp_path / "p.txt"
    model_params.write(path, params)
    lines = path.read_text().splitlines()
    assert "trim_threshold_v 128 0.000000000000e+00" in lines
    assert "trim_threshold_v 255 1.270000000000e-01" in lines
    assert "trim_threshold_v 0 -1.280000000000e-01" in lines


@pytest.mark.parametrize("change", [
    lambda p: p.pop("loop_delay_s"),
    lambda p: p.update(pump_q_late_c=p["pump_q_late_c"][:31]),
    lambda p: p.update(vco_freq_hz=p["vco_freq_hz"][:-1]),
    lambda p: p.update(loop_r_ohm=math.nan),
    lambda p: p.update(dac_v=[0.3] * 255 + [math.inf]),
    lambda p: p.update(extra_key=1.0),
    lambda p: p.update(vco_ctrl_v=list(reversed(p["vco_ctrl_v"]))),
    lambda p: p.update(line_step_v=[0.1] * 5000),
    lambda p: p.update(preset_tau_s=0.0),
    lambda p: p.update(gear_latency_s=-1e-12),
    lambda p: p.pop("gear_latency_s"),
])
def test_write_rejects_bad_dicts(tmp_path, change):
    params = nominal_params()
    change(params)
    with pytest.raises(ParamsError):
        model_params.write(tmp_path / "p.txt", params)
    assert not (tmp_path / "p.txt").exists()


@pytest.mark.parametrize("edit", [
    lambda lines: lines + ["loop_r_ohm 0"],
    lambda lines: lines + ["garbage"],
    lambda lines: lines + ["loop_r_ohm 0 1.0"],
    lambda lines: [l for l in lines if not l.startswith("dac_v 17 ")],
    lambda lines: [l for l in lines if not l.startswith("ui_s ")],
    lambda lines: lines + ["nokey 0 1.0"],
    lambda lines: lines + ["dac_v x 1.0"],
    lambda lines: [l.replace("clk_to_q_s 0 2.5", "clk_to_q_s 0 2.5.") for l in lines],
])
def test_read_rejects_garbled_files(tmp_path, edit):
    path = tmp_path / "p.txt"
    model_params.write(path, nominal_params())
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(ParamsError):
        model_params.read(path)


def test_read_missing_file(tmp_path):
    with pytest.raises(ParamsError):
        model_params.read(tmp_path / "absent.txt")


def test_nominal_set_survives_a_round_trip(tmp_path):
    model_params.write(tmp_path / "nominal.txt", nominal_params(), ["made-up nominal set"])
    back = model_params.read(tmp_path / "nominal.txt")
    for key, value in nominal_params().items():
        assert back[key] == pytest.approx(value, rel=1e-11, abs=1e-30)
