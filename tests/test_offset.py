import pytest

from scripts import offset


def log(residuals, untrimmed, failures=0):
    lines = []
    for seed, (value, raw) in enumerate(zip(residuals, untrimmed), start=1):
        lines += [f"seed {seed} untrimmed_mv = {raw}", f"seed {seed} code = 3",
                  f"seed {seed} residual_mv = {value}"]
    lines.append(f"sim_failures = {failures}")
    return "\n".join(lines) + "\n"


def test_worst_residual_in_either_order():
    values = [1.0, -2.0, 0.5, 3.0, -0.1, 0.2, 0.3, 0.4]
    untrimmed = [30.0, -30.0] * 4
    assert offset.parse(log(values, untrimmed))["residual_mv"] == 3.0
    values[3], values[1] = -0.2, -9.5
    result = offset.parse(log(values, untrimmed))
    assert result["residual_mv"] == 9.5 and result["worst_signed_mv"] == -9.5
    assert result["untrimmed_rms_mv"] == pytest.approx(30.0)


def test_missing_seed_fails():
    with pytest.raises(offset.OffsetError):
        offset.parse(log([1.0] * 7, [1.0] * 7))


def test_failed_transient_fails():
    with pytest.raises(offset.OffsetError):
        offset.parse(log([1.0] * 8, [1.0] * 8, failures=2))


def test_garbled_value_fails():
    with pytest.raises((offset.OffsetError, ValueError)):
        offset.parse(log(["x"] * 8, [1.0] * 8))
