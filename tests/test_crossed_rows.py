import pytest

from scripts import crossed_rows

COMPUTE = crossed_rows.ROWS["preset_error_mv"][2]


def log(**values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


SETTLED = {f"error_{code}_{way}": 1e-5 for code in ("low", "mid", "high") for way in ("up", "dn")}


def test_worst_settling_error_in_millivolts():
    values = dict(SETTLED, error_mid_dn=-4.5e-4)
    assert crossed_rows.figure(log(**values), "ss_cold", COMPUTE) == pytest.approx(0.45)
    values = dict(SETTLED, error_high_up=7e-4, error_low_dn=-2e-4)
    assert crossed_rows.figure(log(**values), "ss_cold", COMPUTE) == pytest.approx(0.7)


def test_failed_missing_or_garbled_measure_fails():
    with pytest.raises(crossed_rows.RowError):
        crossed_rows.figure(log(**dict(SETTLED, error_mid_up="failed")), "ss_cold", COMPUTE)
    missing = dict(SETTLED)
    del missing["error_low_up"]
    with pytest.raises(crossed_rows.RowError):
        crossed_rows.figure(log(**missing), "ss_cold", COMPUTE)
    with pytest.raises(crossed_rows.RowError):
        crossed_rows.figure(log(**dict(SETTLED, error_low_up="1e-3x")), "ss_cold", COMPUTE)


def test_a_row_runs_only_on_its_own_locked_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(crossed_rows.RowError, match="crossing of ss"):
        crossed_rows.run("preset_error_mv", tmp_path)
