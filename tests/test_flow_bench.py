import shutil
from pathlib import Path

import pytest

from scripts import flow_bench

CASES = Path(__file__).parent / "cases" / "flow"
REPORTS = Path("reports") / flow_bench.PLACE
LOGS = Path("logs") / flow_bench.PLACE


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES / "good", tmp_path / "run")
    return tmp_path / "run"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_figures(run):
    found = flow_bench.figures(run)
    assert found["route_violations"] == 5
    assert found["route_drc_errors"] == 3
    assert found["route_antenna_nets"] == 2
    assert found["setup_slack_slow_ns"] == pytest.approx(-0.0423159)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.0480659)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.1240985)
    assert found["hold_slack_fast_ns"] == pytest.approx(0.0167303)
    assert found["logic_power_uw"] == pytest.approx(3371.064)
    assert found["logic_energy_pj"] == pytest.approx(3.371064e-3 / 8e9 * 1e12)


def test_time_unit_is_read(run):
    edit(run / REPORTS / "narvo_fast.rpt", " time 1ps", " time 1ns")
    assert flow_bench.figures(run)["setup_slack_fast_ns"] == pytest.approx(124.0985)


def test_corners_are_not_swapped(run):
    slow = run / REPORTS / "narvo_slow.rpt"
    fast = run / REPORTS / "narvo_fast.rpt"
    text = slow.read_text()
    slow.write_text(fast.read_text())
    fast.write_text(text)
    with pytest.raises(flow_bench.FlowError, match="not slow"):
        flow_bench.figures(run)


@pytest.mark.parametrize("line", ["worst slack max -42.3159", "worst slack min 48.0659", " time 1ps",
                                  "corner slow"])
def test_missing_line_fails(run, line):
    edit(run / REPORTS / "narvo_slow.rpt", line + "\n", "")
    with pytest.raises(flow_bench.FlowError):
        flow_bench.figures(run)


def test_garbled_slack_fails(run):
    edit(run / REPORTS / "narvo_fast.rpt", "worst slack min 16.7303", "worst slack min INF")
    with pytest.raises(flow_bench.FlowError, match="worst slack min"):
        flow_bench.figures(run)


def test_repeated_slack_fails(run):
    edit(run / REPORTS / "narvo_fast.rpt", "tns max", "worst slack max 5.0\ntns max")
    with pytest.raises(flow_bench.FlowError, match="worst slack max"):
        flow_bench.figures(run)


def test_unknown_time_unit_fails(run):
    edit(run / REPORTS / "narvo_slow.rpt", " time 1ps", " time 1xs")
    with pytest.raises(flow_bench.FlowError, match="unknown time unit"):
        flow_bench.figures(run)


def test_power_needs_its_total_and_header(run):
    report = run / REPORTS / "narvo_typical.rpt"
    edit(report, "Total                2.071564e-03", "Total                nan")
    with pytest.raises(flow_bench.FlowError, match="Total power"):
        flow_bench.figures(run)
    shutil.copy(CASES / "good" / REPORTS / "narvo_typical.rpt", report)
    edit(report, "Power (Watts)", "Power (kW)")
    with pytest.raises(flow_bench.FlowError, match="power"):
        flow_bench.figures(run)


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_route_metric_missing_fails(run, key):
    edit(run / LOGS / "5_2_route.json", f'"{key}"', '"other"')
    with pytest.raises(flow_bench.FlowError, match="lack"):
        flow_bench.figures(run)


def test_route_metric_garbled_fails(run):
    edit(run / LOGS / "5_2_route.json", '"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "N/A"')
    with pytest.raises(flow_bench.FlowError, match="drc_errors"):
        flow_bench.figures(run)
    (run / LOGS / "5_2_route.json").write_text("{ not json")
    with pytest.raises(flow_bench.FlowError, match="not JSON"):
        flow_bench.figures(run)


@pytest.mark.parametrize("name", ["narvo_slow.rpt", "narvo_fast.rpt", "narvo_typical.rpt"])
def test_missing_report_fails(run, name):
    (run / REPORTS / name).unlink()
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.figures(run)


def test_failed_flow_fails(tmp_path, monkeypatch):
    script = tmp_path / "flow.sh"
    script.write_text("exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(flow_bench.FlowError, match="exited with 3"):
        flow_bench.run(tmp_path / "work", flow=script)


def test_flow_needs_its_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow_bench.FlowError, match="FLOW_HOME"):
        flow_bench.run(tmp_path / "work")
