import pytest

from scripts import lane_sweeps
from scripts.measure import MeasureError


def run(errors, eye, label):
    return {"errors": errors, "bits_compared": 158, "eye_height_mv": eye, "eye_width_ui": 0.8,
            "lane_lock_ui": 12.0, "lane_start_phase_ui": 0.3, "vco_error_mhz": 1.0, "label": label}


def test_worst_takes_errors_first_then_the_smaller_eye():
    clean, noisy = run(0, 120, "clean"), run(3, 200, "noisy")
    assert lane_sweeps.worst([clean, noisy])["label"] == "noisy"
    assert lane_sweeps.worst([noisy, clean])["label"] == "noisy"
    wide, narrow = run(0, 250, "wide"), run(0, 180, "narrow")
    assert lane_sweeps.worst([wide, narrow])["label"] == "narrow"
    assert lane_sweeps.worst([narrow, wide])["label"] == "narrow"


def test_a_failed_run_is_worse_than_any_errors():
    failed = {"failure": "MeasureError: transient stopped", "label": "failed"}
    assert lane_sweeps.worst([run(50, 10, "bad"), failed])["label"] == "failed"
    assert lane_sweeps.worst([failed, run(50, 10, "bad")])["label"] == "failed"


def test_no_runs_and_missing_figures_fail():
    with pytest.raises(MeasureError):
        lane_sweeps.worst([])
    with pytest.raises(MeasureError):
        lane_sweeps.cell({"errors": 0}, "eye_height_mv", ".0f")


def test_table_shows_figures_and_failures():
    rows = [run(0, 251.4, "a"), {"failure": "RunError: no lock", "label": "b"}]
    text = lane_sweeps.table("Title", lane_sweeps.lane_columns(), rows)
    assert "0 / 158" in text and "251" in text and "failed" in text
    assert "* b: RunError: no lock" in lane_sweeps.failures(rows)


def test_attempt_turns_a_failure_into_text():
    def broken():
        raise MeasureError("no edges")
    assert lane_sweeps.attempt(broken) == {"failure": "MeasureError: no edges"}
    assert lane_sweeps.attempt(lambda: {"errors": 0}) == {"errors": 0}
