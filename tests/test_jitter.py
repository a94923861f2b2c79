import random

import numpy as np
import pytest

from scripts import jitter
from scripts.jitter import JitterError

TOLERANCE_FIGURES = {"tolerance_sweep_points": 2, "tolerance_sweep_bits": 20000, "tolerance_sweep_bound_uipp": 5.12,
                     "tolerance_sweep_step_uipp": 0.02, "tolerance_sweep_rj_rms_ui": 0.02}


def synthetic_points(left_edge, right_edge, left_sigma, right_sigma, bits=10 ** 9, count=101):
    """Expected error counts of a Gaussian edge on each side, over offsets across the UI."""
    offsets = np.linspace(-0.5, 0.5, count)
    ratio = np.array([jitter.ratio_of((x - left_edge) / left_sigma) + jitter.ratio_of((right_edge - x) / right_sigma)
                      for x in offsets])
    errors = np.round(np.minimum(ratio, 0.5) * bits)
    return {"offset_ui": offsets, "bits": np.full(count, bits), "errors": errors, "unmatched": np.zeros(count)}


def opening(left_edge, right_edge, left_sigma, right_sigma, target):
    q = jitter.q_of(target)
    return (right_edge - q * right_sigma) - (left_edge + q * left_sigma)


def test_q_and_ratio_invert_each_other():
    for ratio in (1e-12, 1e-6, 1e-3, 0.1):
        assert jitter.ratio_of(jitter.q_of(ratio)) == pytest.approx(ratio, rel=1e-9)
    # 1e-12 over a density of 64/127 is Q = 6.94
    assert jitter.q_of(1e-12) == pytest.approx(6.94, abs=0.01)


def test_known_gaussian_gives_its_opening():
    found = jitter.bathtub_figures(synthetic_points(-0.40, 0.38, 0.02, 0.02))
    for target in (1e-12, 1e-6):
        assert found[target][2] == pytest.approx(opening(-0.40, 0.38, 0.02, 0.02, target), abs=2e-3)
    # half the opening at 1e-12 is eaten by 7 sigma, so sigma twice as large would miss by 0.28 UI
    assert found[1e-12][2] == pytest.approx(0.78 - 2 * 6.94 * 0.02, abs=2e-3)
    assert found["tails"]["left"].sigma_ui == pytest.approx(0.02, rel=0.02)
    assert found["tails"]["right"].mean_ui == pytest.approx(0.38, abs=2e-3)


@pytest.mark.parametrize("left_sigma, right_sigma", [(0.015, 0.035), (0.035, 0.015)])
def test_unequal_tails_land_on_their_own_sides(left_sigma, right_sigma):
    points = synthetic_points(-0.42, 0.36, left_sigma, right_sigma)
    shuffled = list(range(len(points["offset_ui"])))
    random.Random(7).shuffle(shuffled)
    for order in (np.arange(len(shuffled)), np.array(shuffled), np.arange(len(shuffled))[::-1]):
        found = jitter.bathtub_figures({key: np.asarray(values)[order] for key, values in points.items()})
        tails = found["tails"]
        assert tails["left"].sigma_ui == pytest.approx(left_sigma, rel=0.02)
        assert tails["right"].sigma_ui == pytest.approx(right_sigma, rel=0.02)
        low, high, width = found[1e-12]
        assert low == pytest.approx(-0.42 + jitter.q_of(1e-12) * left_sigma, abs=2e-3)
        assert high == pytest.approx(0.36 - jitter.q_of(1e-12) * right_sigma, abs=2e-3)
        assert width == pytest.approx(opening(-0.42, 0.36, left_sigma, right_sigma, 1e-12), abs=3e-3)


def test_fit_leaves_out_thin_saturated_and_unmatched_points():
    points = synthetic_points(-0.40, 0.38, 0.02, 0.02, bits=40000)
    found = jitter.bathtub_figures(points)
    for tail in found["tails"].values():
        keep = np.isin(points["offset_ui"], tail.offsets)
        assert np.all(points["errors"][keep] >= jitter.MIN_ERRORS)
        assert np.all(points["errors"][keep] / points["bits"][keep] <= jitter.MAX_RATIO)
    points["unmatched"][points["errors"] > 0] = 1
    with pytest.raises(JitterError, match="too few"):
        jitter.bathtub_figures(points)


def bathtub_log(rows):
    lines = ["- Verilator banner", "bathtub_points = %d" % len(rows)]
    lines += [f"bathtub_point offset_ui={x:.4f} bits=40000 errors={e} unmatched=0 rj_rms_ui=0.020 other_noise=none"
              for x, e in rows]
    return "\n".join(lines) + "\n"


BATHTUB_FIGURES = {"bathtub_points": 3, "bathtub_bits": 40000, "bathtub_rj_rms_ui": 0.02}


def test_bathtub_log_parses():
    points = jitter.parse_bathtub(bathtub_log([(-0.5, 20000), (0.0, 0), (0.5, 19000)]), BATHTUB_FIGURES)
    assert list(points["errors"]) == [20000, 0, 19000]
    assert list(points["offset_ui"]) == [-0.5, 0.0, 0.5]


@pytest.mark.parametrize("text", [
    bathtub_log([(-0.5, 20000), (0.0, 0)]),
    bathtub_log([(-0.5, 20000), (0.0, 0), (0.5, 19000)]).replace("errors=0 ", "errors=x0 "),
    bathtub_log([(-0.5, 20000), (0.0, 0), (0.5, 19000)]).replace("bits=40000 errors=19000", "bits=4000 errors=19000"),
    bathtub_log([(-0.5, 20000), (0.5, 0), (0.0, 19000)]),
    bathtub_log([(-0.5, 20000), (0.0, 0), (0.5, 19000)]).replace("other_noise=none\nbathtub_point offset_ui=0.5",
                                                                 "\nbathtub_point offset_ui=0.5"),
])
def test_garbled_or_missing_bathtub_point_fails(text):
    with pytest.raises(JitterError):
        jitter.parse_bathtub(text, BATHTUB_FIGURES)


def tolerance_line(freq, passed, failed, bound="5.120"):
    return (f"tolerance_sweep_point freq_hz={freq} passed_uipp={passed} failed_uipp={failed} bound_uipp={bound} "
            f"bits=20000 points=10 rj_rms_ui=0.020 other_noise=none")


def test_bound_reached_is_reported_as_a_bound():
    text = "\n".join([tolerance_line("1.000000e+07", "5.120", "none"), tolerance_line("2.000000e+09", "0.620", "0.640")])
    low, high = jitter.parse_tolerance(text, TOLERANCE_FIGURES)
    assert low.at_bound and low.cell() == "≥ 5.12 (bound)"
    assert not high.at_bound and high.cell() == "0.62 / 0.64"


@pytest.mark.parametrize("lines", [
    [tolerance_line("1.000000e+07", "5.120", "none")],
    [tolerance_line("1.000000e+07", "4.000", "none"), tolerance_line("2.000000e+09", "0.620", "0.640")],
    [tolerance_line("1.000000e+07", "0.700", "0.640"), tolerance_line("2.000000e+09", "0.620", "0.640")],
    [tolerance_line("1.000000e+07", "0.300", "0.640"), tolerance_line("2.000000e+09", "0.620", "0.640")],
    [tolerance_line("1.000000e+07", "5.120", "none"), tolerance_line("2.000000e+09", "0.62O", "0.640")],
    [tolerance_line("2.000000e+09", "0.620", "0.640"), tolerance_line("1.000000e+07", "5.120", "none")],
])
def test_garbled_missing_or_inconsistent_tolerance_fails(lines):
    with pytest.raises(JitterError):
        jitter.parse_tolerance("\n".join(lines), TOLERANCE_FIGURES)


def test_errors_without_sj_read_as_zero():
    text = "\n".join([tolerance_line("1.000000e+07", "none", "0.000"), tolerance_line("2.000000e+09", "0.620", "0.640")])
    low, _ = jitter.parse_tolerance(text, TOLERANCE_FIGURES)
    assert low.passed_uipp is None and low.cell() == "0 (errors without SJ)"


def test_summary_csv_lists_both_ratios_of_every_corner():
    figures = {"tt": {1e-12: (-0.25, 0.26, 0.51), 1e-6: (-0.33, 0.34, 0.67)},
               "ss": {1e-12: (-0.2, 0.25, 0.45), 1e-6: (-0.3, 0.32, 0.62)}}
    lines = jitter.summary_csv(figures).splitlines()
    assert lines[0] == "corner,ratio,left_ui,right_ui,opening_ui"
    assert "tt,1e-12,-0.25000,0.26000,0.51000" in lines
    assert "ss,1e-06,-0.30000,0.32000,0.62000" in lines
    assert len(lines) == 5
