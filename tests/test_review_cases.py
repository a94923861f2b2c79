import pytest

from scripts import review_cases


def test_worst_of_either_sign_and_order():
    front = "residual_one_uv = -3.5\nresidual_zero_uv = 1.25\n"
    pump = "i_preset_worst = 9.6e-09\n"
    result = review_cases.figures(front, pump)
    assert result["cal_residual_uv"] == 3.5
    assert result["preset_current_na"] == pytest.approx(9.6)
    front = "residual_one_uv = 0.5\nresidual_zero_uv = -7\n"
    assert review_cases.figures(front, pump)["cal_residual_uv"] == 7


def test_missing_or_repeated_value_fails():
    with pytest.raises(review_cases.ReviewError):
        review_cases.figures("residual_one_uv = 1\n", "i_preset_worst = 1e-9\n")
    with pytest.raises(review_cases.ReviewError):
        review_cases.figures("residual_one_uv = 1\nresidual_zero_uv = 1\nresidual_zero_uv = 2\n",
                             "i_preset_worst = 1e-9\n")


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        review_cases.figures("residual_one_uv = nope\nresidual_zero_uv = 1\n", "i_preset_worst = 1e-9\n")
