import pytest

from scripts import corner


def test_crossing_moves_settings_after_the_corner():
    text = corner.header("ff_hot_low")
    lines = text.splitlines()
    assert lines.index(".temp 125") > lines.index(".temp -40")
    assert lines.index(".param vdd=0.665") > lines.index(".param vdd=0.735")
    assert "7nm_FF.pm" in text


def test_crossing_values():
    found = corner.values("ss_passives_low")
    assert found["vdd"] == pytest.approx(0.665)
    assert found["temp"] == pytest.approx(125)
    assert found["res_scale"] == pytest.approx(0.8)
    assert found["cap_scale"] == pytest.approx(0.8)


def test_locked_corner_moves_nothing():
    assert "moved" not in corner.header("tt")
    assert corner.values("ss", 2.0)["wire_scale"] == pytest.approx(2.0)


def test_unknown_setting_and_corner_fail():
    with pytest.raises(ValueError):
        corner.resolve("tt", {"process": "ff"})
    with pytest.raises(ValueError):
        corner.values("nokit")
    with pytest.raises(SystemExit):
        corner.header("nokit")
