import shutil
from pathlib import Path

import pytest

from scripts import cell_models, flow_bench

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


# constraint check
def test_clean_constraints_count_zero(run):
    assert flow_bench.figures(run)["constraint_warnings"] == 0


def test_constraint_count_known_answer():
    report = (CASES / "constraints_edges.rpt").read_text()
    assert flow_bench.constraint_count(report) == 12


@pytest.mark.parametrize("old, new", [
    ("There are 8 input", "There are eight input"),
    ("  edges[7]\n", ""),
    ("  edges[7]\n", "  edges[7]\n  edges[8]\n"),
    ("Warning: There is 1", "Note: There is 1"),
    ("end of constraint check\n", ""),
    ("constraint check\nWarning", "Warning"),
])
def test_garbled_constraints_fail(old, new):
    report = (CASES / "constraints_edges.rpt").read_text()
    assert old in report
    with pytest.raises(flow_bench.FlowError):
        flow_bench.constraint_count(report.replace(old, new, 1))


def test_missing_constraint_report_fails(run):
    (run / REPORTS / "narvo_constraints.rpt").unlink()
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.figures(run)


# power with the burst's activity
def test_activity_known_figures(run):
    found = flow_bench.activity_figures(run)
    assert found["logic_power_burst_uw"] == pytest.approx(1501.1)
    assert found["logic_energy_burst_pj"] == pytest.approx(1.5011e-3 / 8e9 * 1e12)
    assert found["burst_power_sequential_uw"] == pytest.approx(600.2)
    assert found["burst_power_combinational_uw"] == pytest.approx(400.8)
    assert found["burst_power_clock_tree_uw"] == pytest.approx(500.1)
    assert found["activity_annotated_pct"] == pytest.approx(96.875)
    assert found["activity_unannotated_pins"] == 1000
    assert found["burst_power_clk_1g_registers_uw"] == pytest.approx(2.001)
    assert found["burst_power_ref_clk_registers_uw"] == pytest.approx(7.0)
    assert found["burst_power_u_regs_uw"] == pytest.approx(7.0)
    assert found["burst_power_other_uw"] == pytest.approx(8.1)


@pytest.mark.parametrize("old, new", [
    ("Total                1.000000e-03", "Total                -nan"),
    ("Power (Watts)", "Power (kW)"),
    ("vcd         31000\n", ""),
    ("unannotated  1000", "unannotated  many"),
    ("end of annotation\n", ""),
    ("corner typical", "corner slow"),
])
def test_garbled_activity_fails(run, old, new):
    edit(run / REPORTS / "narvo_activity.rpt", old, new)
    with pytest.raises(flow_bench.FlowError):
        flow_bench.activity_figures(run)


def test_register_without_power_row_fails(run):
    edit(run / REPORTS / "narvo_activity_clocks.rpt", "ref_clk u_regs.irq", "ref_clk u_regs.irk")
    with pytest.raises(flow_bench.FlowError, match="no power row"):
        flow_bench.activity_figures(run)


def test_garbled_cell_power_fails(run):
    edit(run / REPORTS / "narvo_activity_cells.rpt", "8.000000000e-06 clkbuf", "8.0e-06x clkbuf")
    with pytest.raises(flow_bench.FlowError, match="cell power"):
        flow_bench.activity_figures(run)


@pytest.mark.parametrize("name", ["narvo_activity.rpt", "narvo_activity_cells.rpt", "narvo_activity_clocks.rpt"])
def test_missing_activity_report_fails(run, name):
    (run / REPORTS / name).unlink()
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.activity_figures(run)


# the dumped burst
DUMPED = "dumped burst from 1000 ps to 3000 ps, 928 bits, 0 errors, 468 ones\n"


def test_dumped_window_known_answer():
    assert flow_bench.dumped_window("case start\n" + DUMPED) == (1000.0, 3000.0)


@pytest.mark.parametrize("log", [
    "", DUMPED + DUMPED,
    DUMPED.replace("0 errors", "2 errors"),
    DUMPED.replace("928 bits", "100 bits"),
    DUMPED.replace("468 ones", "900 ones"),
    DUMPED.replace("to 3000 ps", "to 900 ps"),
])
def test_dumped_window_refuses(log):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.dumped_window(log)


VCD = """$version test $end
$timescale 1fs $end
$scope module narvo_model_pkg $end
$var real 64 ! ui_s $end
$upscope $end
$scope module rtl_bench $end
$var event 1 " case_go $end
$scope module dut $end
$var wire 1 # ref_clk $end
$var wire 8 $ band [7:0] $end
$scope module _0001_ $end
$var wire 1 # A $end
$upscope $end
$upscope $end
$var wire 1 % line $end
$upscope $end
$enddefinitions $end
#1000000
0#
b0 $
r1.5 !
1%
#2000000
1#
b101 $
1"
#3000000
0#
#4000000
1#
"""


def test_crop_keeps_the_logic_up_to_the_end(tmp_path):
    source = tmp_path / "raw.vcd"
    source.write_text(VCD)
    assert flow_bench.crop_dump(source, tmp_path / "burst.vcd", 3000.0) == 2
    text = (tmp_path / "burst.vcd").read_text()
    assert "ui_s" not in text and "case_go" not in text and " line " not in text
    assert "$scope module rtl_bench $end\n$scope module dut $end" in text
    assert "$scope module _0001_ $end\n$var wire 1 # A $end" in text
    body = text.split("$enddefinitions $end\n")[1]
    assert body == "#1000000\n0#\nb0 $\n#2000000\n1#\nb101 $\n#3000000\n0#\n#3000000\n"


def test_crop_reads_the_timescale(tmp_path):
    source = tmp_path / "raw.vcd"
    source.write_text(VCD.replace("1fs", "1ps"))
    flow_bench.crop_dump(source, tmp_path / "burst.vcd", 2.5e6)
    assert (tmp_path / "burst.vcd").read_text().endswith("#2000000\n1#\nb101 $\n#2500000\n")


@pytest.mark.parametrize("old, new", [("$timescale 1fs $end\n", ""), ("$enddefinitions $end\n", ""),
                                      ("module dut", "module top")])
def test_crop_refuses_a_broken_dump(tmp_path, old, new):
    source = tmp_path / "raw.vcd"
    source.write_text(VCD.replace(old, new))
    with pytest.raises(flow_bench.FlowError):
        flow_bench.crop_dump(source, tmp_path / "burst.vcd", 3000.0)


# cell models from Liberty
def test_function_known_answers():
    names = {"A", "B", "A1", "IQN"}
    assert cell_models.expression("(!A * B) + (A1)", names) == "(~A & B) | (A1)"
    assert cell_models.expression("IQN", names) == "IQN"
    assert cell_models.expression("0", names) == "1'b0"


@pytest.mark.parametrize("function", ["A B", "(A)(B)", "!A !B", "A * C", "A'", ""])
def test_function_refused(function):
    with pytest.raises(cell_models.CellError):
        cell_models.expression(function, {"A", "B"})


FLOP = """
  pin (CLK) { direction : input; clock : true; }
  pin (D) { direction : input; }
  pin (SETN) { direction : input; }
  pin (RESETN) { direction : input; }
  pin (QN) { direction : output; function : "IQN"; }
  ff (IQN,IQNN) {
    clear : "!SETN";
    clear_preset_var1 : L;
    clocked_on : "CLK";
    next_state : "!D";
    preset : "!RESETN";
  }
"""

GATE = """
  clock_gating_integrated_cell : latch_posedge_precontrol;
  statetable ("CLK ENA SE", "IQ") { table : "L L L : - : L "; }
  pin (IQ) { direction : internal; }
  pin (GCLK) { clock_gate_out_pin : true; direction : output; state_function : "CLK & IQ"; }
  pin (CLK) { clock : true; clock_gate_clock_pin : true; direction : input; }
  pin (ENA) { clock_gate_enable_pin : true; direction : input; }
  pin (SE) { clock_gate_test_pin : true; direction : input; }
"""


def test_flop_model_orders_clear_preset_and_clock():
    text = cell_models.model("DFF", FLOP)
    assert "always @(posedge clock_w or posedge clear_w or posedge preset_w)" in text
    assert "wire clear_w = ~SETN;" in text and "wire preset_w = ~RESETN;" in text
    body = text[text.index("always"):]
    assert body.index("clear_w && preset_w) IQN <= 1'b0") < body.index("if (clear_w) IQN <= 1'b0") \
        < body.index("if (preset_w) IQN <= 1'b1") < body.index("IQN <= ~D")
    assert "assign QN = IQN;" in text


def test_clock_gate_model_latches_while_the_clock_is_low():
    text = cell_models.model("ICG", GATE)
    assert "always_latch if (!CLK) open_q <= ENA | SE;" in text
    assert "assign GCLK = CLK & open_q;" in text


def test_cell_missing_from_liberty_fails():
    netlist = "module rx_digital (a);\n  BUFx2_ASAP7_75t_R _1_ (.A(a), .Y(b));\nendmodule\n"
    with pytest.raises(cell_models.CellError, match="no Liberty cell"):
        cell_models.models(netlist, ["library (x) { cell (OTHER) { } }"], "rx_digital")


# detailed route's CPU
def test_route_cpu_known_answer(run):
    assert flow_bench.figures(run)["route_cpu_s"] == pytest.approx(1447.21 + 89.01)


@pytest.mark.parametrize("old, new", [("user 1447.21", "user many"), ("CPU time", "CPU")])
def test_route_cpu_garbled_fails(run, old, new):
    edit(run / LOGS / "5_2_route.log", old, new)
    with pytest.raises(flow_bench.FlowError, match="CPU time"):
        flow_bench.figures(run)


def test_route_log_missing_fails(run):
    (run / LOGS / "5_2_route.log").unlink()
    with pytest.raises(flow_bench.FlowError, match="cannot read"):
        flow_bench.figures(run)
