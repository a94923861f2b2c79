import re

import pytest

from scripts import crossed

TT = {"vdd": 0.7}
FRONTEND_LOG = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
vterm = 4.499999e-01
vterm_line = 4.500000e-01
power_mw = 3.500067e-02
return_loss_4g_db   =  -2.013336e+01
return_loss_max_db  =  -2.017325e+01 at=  3.981072e+09
Total analysis time (seconds) = 6.4
"""


def frontend(vterm=0.45, loss=-20.0, extra=""):
    return (f"vterm = {vterm}\npower_mw = 3.5e-02\n"
            f"return_loss_max_db  =  {loss} at=  3.98e+09\n" + extra)


def rows_of(bench, log, case="tt", setting=TT):
    return {row.figure: row for row in crossed.judge(case, crossed.BENCHES[bench], log, setting)}


# parsing

def test_known_log_values():
    values = crossed.parse_log(FRONTEND_LOG)
    assert crossed.lookup(values, "vterm") == pytest.approx(0.4499999)
    assert crossed.lookup(values, "return_loss_max_db") == pytest.approx(-20.17325)
    assert crossed.failed_measures(FRONTEND_LOG) == set()
    assert crossed.log_errors(FRONTEND_LOG) == []


def test_known_log_judged():
    rows = rows_of("rx_frontend", FRONTEND_LOG)
    assert rows["vterm, pads open"].value == "0.4500 V" and rows["vterm, pads open"].met
    assert rows["return loss, worst to 4 GHz"].value == "-20.2 dB"
    assert rows["power"].value == "0.035 mW" and rows["power"].met
    assert all(row.met for row in rows.values())


def test_missing_value_fails():
    with pytest.raises(crossed.FigureError):
        crossed.lookup(crossed.parse_log(FRONTEND_LOG), "peaking_db")
    log = "out_cm = 0.5\nlow_out_cm = 0.5\nlow_peaking_db = 8\npower_mw = 0.5\n"
    rows = rows_of("ctle_ac", log)
    row = rows["peaking, 4 GHz over DC"]
    assert not row.met and "missing" in row.value


@pytest.mark.parametrize("text", ["abc", "nan", "inf", "failed"])
def test_garbled_or_failed_value_fails(text):
    with pytest.raises(crossed.FigureError):
        crossed.lookup(crossed.parse_log(f"vterm = {text}\n"), "vterm")


def test_value_printed_twice_fails():
    with pytest.raises(crossed.FigureError):
        crossed.lookup(crossed.parse_log("vterm = 0.45\nvterm = 0.46\n"), "vterm")


def test_measure_reported_failed_fails_case():
    log = frontend(extra="""
Error: measure  return_loss_max_db  max : out of interval
 .meas ac return_loss_max_db max s11_db from=10meg to=4g failed!
""").replace("return_loss_max_db  =  -20.0 at=  3.98e+09\n", "")
    assert crossed.failed_measures(log) == {"return_loss_max_db"}
    rows = rows_of("rx_frontend", log)
    assert not rows["measures reported failed"].met
    assert rows["measures reported failed"].value == "return_loss_max_db"
    assert not rows["return loss, worst to 4 GHz"].met
    assert rows["vterm, pads open"].met


def test_failed_param_measure_fails_case():
    log = "tcq_worst_ps        =   failed\nq_hold_min_v = 0.69\nqb_hold_min_m128_v = 0.68\n"
    rows = rows_of("strongarm", log, case="ss")
    assert not rows["measures reported failed"].met
    assert not rows["clock to Q at 20 mV, worst edge"].met
    assert rows["decision held through reset, lowest"].met


def test_aborted_run_is_reported():
    log = frontend(extra="doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
    rows = rows_of("rx_frontend", log)
    assert not rows["ngspice errors"].met


def test_result_names_are_not_errors():
    log = "error_low_up = 1.2e-05\nerrors = 0\nerrors_tdiv35 = 0\n"
    assert crossed.log_errors(log) == []
    assert crossed.log_errors("Error: unknown subckt: x1 a b foo\n") != []


def test_aborted_rows_all_missed():
    rows = crossed.aborted("ss_cold", crossed.BENCHES["deser4"], "ngspice exited 1")
    assert [row.figure for row in rows] == ["bench run", "bit errors, clk_1g loaded 0, 8 and 16 fF"]
    assert not any(row.met for row in rows)


# budgets on each side

@pytest.mark.parametrize("vterm, met", [(0.45, True), (0.474, True), (0.476, False),
                                        (0.426, True), (0.424, False)])
def test_vterm_window(vterm, met):
    assert rows_of("rx_frontend", frontend(vterm=vterm))["vterm, pads open"].met is met


@pytest.mark.parametrize("loss, met", [(-10.5, True), (-9.5, False)])
def test_return_loss(loss, met):
    assert rows_of("rx_frontend", frontend(loss=loss))["return loss, worst to 4 GHz"].met is met


@pytest.mark.parametrize("peaking, met", [(6.9, False), (7.1, True), (8.9, True), (9.1, False)])
def test_ctle_peaking(peaking, met):
    log = f"peaking_db = {peaking}\nout_cm = 0.5\nlow_peaking_db = 8\nlow_out_cm = 0.44\n"
    rows = rows_of("ctle_ac", log, case="ss")
    assert rows["peaking, 4 GHz over DC"].met is met
    assert not rows["output common mode, input 0.42 V"].met
    assert "power" not in rows


@pytest.mark.parametrize("tcq, met", [(34.9, True), (35.1, False)])
def test_clock_to_q(tcq, met):
    log = f"tcq_worst_ps = {tcq}\nq_hold_min_v = 0.69\nqb_hold_min_m128_v = 0.34\n"
    rows = rows_of("strongarm", log, case="ff_hot_low", setting={"vdd": 0.665})
    assert rows["clock to Q at 20 mV, worst edge"].met is met
    assert rows["decision held through reset, lowest"].value == "0.340 V"
    assert rows["decision held through reset, lowest"].met


def test_held_decision_against_own_supply():
    log = "tcq_worst_ps = 20\nq_hold_min_v = 0.69\nqb_hold_min_m128_v = 0.34\n"
    assert not rows_of("strongarm", log)["decision held through reset, lowest"].met


@pytest.mark.parametrize("low, high, met", [(-210, 210, True), (-190, 210, False),
                                            (-210, 190, False), (210, -210, False)])
def test_trim_range(low, high, met):
    log = f"thr_m128_mv = {low}\nthr_p127_mv = {high}\nsim_failures = 0\n"
    rows = rows_of("strongarm_trim", log, case="ss_cold")
    ends = ["threshold at trim code -128", "threshold at trim code +127"]
    assert all(rows[figure].met for figure in ends) is met


def test_trim_transients_stopped_short():
    log = "thr_m128_mv = -300\nthr_p127_mv = 300\nsim_failures = 2\n"
    assert not rows_of("strongarm_trim", log)["trim transients stopped short"].met


@pytest.mark.parametrize("residual, met", [(7.9, True), (8.1, False)])
def test_offset_residual(residual, met):
    log = crossed.offset_log({"residual_mv": residual, "worst_signed_mv": -residual})
    rows = rows_of("offset", log, case="ss_passives_low")
    assert rows["residual offset after trim, worst of 8 seeds and the carry draw"].met is met


MISMATCH_FIGURE = "UP/DN mismatch with the pulse, codes 7, 15, track, ctrl 0.25 and 0.44 V"


def mismatch_log(values):
    return "".join(f"{name} = {value}\n" for name, value in zip(crossed.PULSE_MISMATCH, values))


def test_mismatch_worst_in_both_orders():
    values = [0.01] * 6
    values[1], values[4] = -0.06, 0.02
    row = rows_of("pd_cp_pulse", mismatch_log(values), case="ss")[MISMATCH_FIGURE]
    assert row.value == "6.00 %" and not row.met
    values[1], values[4] = 0.02, -0.049
    row = rows_of("pd_cp_pulse", mismatch_log(values), case="ss")[MISMATCH_FIGURE]
    assert row.value == "4.90 %" and row.met


def test_mismatch_missing_figure_fails():
    row = rows_of("pd_cp_pulse", mismatch_log([0.01] * 5), case="ss")[MISMATCH_FIGURE]
    assert not row.met and "missing" in row.value


def test_dac_lsb_and_settling():
    errors = [1.2e-05, -1.66e-05, -9e-07, -1.3e-06, -5e-07, -1.9e-06]
    log = "dac_low = 0.2134547\ndac_high = 0.5463507\n" + "".join(
        f"{name} = {value}\n" for name, value in zip(crossed.SETTLING, errors))
    rows = rows_of("preset", log)
    assert rows["LSB, codes 0 to 255"].value == "1.305 mV" and rows["LSB, codes 0 to 255"].met
    settle = rows["C1 error 200 ns after preset, from 50 mV off"]
    assert settle.value == "0.017 mV" and settle.met
    errors[4] = -1.1e-3
    log = "dac_low = 0.2\ndac_high = 0.75\n" + "".join(
        f"{name} = {value}\n" for name, value in zip(crossed.SETTLING, errors))
    rows = rows_of("preset", log)
    assert not rows["LSB, codes 0 to 255"].met
    assert not rows["C1 error 200 ns after preset, from 50 mV off"].met


@pytest.mark.parametrize("freq, top, bottom", [(4.01e9, True, False), (3.99e9, False, True)])
def test_vco_reach(freq, top, bottom):
    log = f"freq                =  {freq}\n"
    assert next(iter(rows_of("vco_top", log).values())).met is top
    assert next(iter(rows_of("vco_bottom", log).values())).met is bottom


def quadrature_log(errors):
    names = ["qerr_0_90", "qerr_90_180", "qerr_180_270", "qerr_270_0"]
    return "freq = 4.0e9\np_buf = 1.2e-4\n" + "".join(
        f"{name} = {value}\n" for name, value in zip(names, errors))


def test_quadrature_worst_in_both_orders():
    row = rows_of("clock_buffer", quadrature_log([1e-12, -3.1e-12, 0, 2e-12]))[
        "quadrature error, worst of four"]
    assert row.value == "3.10 ps (ring at 4.00 GHz)" and not row.met
    row = rows_of("clock_buffer", quadrature_log([-3.1e-12, 1e-12, 2e-12, 0]))[
        "quadrature error, worst of four"]
    assert not row.met
    row = rows_of("clock_buffer", quadrature_log([2.9e-12, 1e-12, -1.5e-12, 0]))[
        "quadrature error, worst of four"]
    assert row.met


def divider_log(period=1000.0, delays=(31,) * 8, levels=(0.0, 0.0, 0.7)):
    text = "clk2g_wake_v = {}\nclk1g_wake_v = {}\nclk1gb_wake_v = {}\n".format(*levels)
    text += "".join(f"{name} = {value}\n" for name, value in zip(crossed.DIVIDER_DELAYS, delays))
    return text + f"period_clk1g_ps = {period}\npower_uw = 55\n" + count_log()


def count_log(rises=(92, 92, 92, 92), falls=(88, 88, 88), level=0.0, ratio=16):
    """clk_count edges at the given delays after their clk edges, for a divide ratio."""
    clk = {edge: 530 + 250 * (edge - 1) for edge in (1, 9, 17, 25, 33, 41, 49)}
    text = f"count_wake_v = {level}\n"
    text += "".join(f"t_clk_{edge} = {time * 1e-12}\n" for edge, time in clk.items())
    step = 250 * ratio
    text += "".join(f"t_count_rise_{k} = {(530 + step * (k - 1) + delay) * 1e-12}\n"
                    for k, delay in enumerate(rises, 1))
    text += "".join(f"t_count_fall_{k} = {(530 + step * (k - 1) + step / 2 + delay) * 1e-12}\n"
                    for k, delay in enumerate(falls, 1))
    return text


def test_divider_divides():
    rows = rows_of("divider", divider_log())
    assert all(row.met for row in rows.values())
    assert not rows_of("divider", divider_log(period=500.0))["clk_1g period, 4 GHz in"].met
    delays = (31, 31, 31, 9, 31, 31, 31, 31)
    assert not rows_of("divider", divider_log(delays=delays))[
        "output delay after clk, eight edges"].met
    delays = (31, 61, 31, 31, 31, 31, 31, 31)
    assert not rows_of("divider", divider_log(delays=delays))[
        "output delay after clk, eight edges"].met
    assert not rows_of("divider", divider_log(levels=(0.0, 0.7, 0.0)))[
        "clk2g, clk1g, clk1gb before the first edge"].met


def divider_with_count(**count):
    rows = rows_of("divider", divider_log().replace(count_log(), count_log(**count)))
    return {name: rows[name].met for name in (EDGES, PERIOD, DUTY)}


EDGES = "clk_count edges after their clk edge, four rises and three falls"
PERIOD = "clk_count period, 4 GHz in, three periods"
DUTY = "clk_count duty cycle, three periods"


def test_count_divides_by_sixteen():
    rows = rows_of("divider", divider_log())
    assert rows[EDGES].value == "low, then 88.0 to 92.0 ps"
    assert rows[PERIOD].value == "4000.0 to 4000.0 ps"
    assert rows[DUTY].value == "49.90 to 49.90 %"


def test_count_wrong_ratio_fails():
    # by 8 and by 32 miss the period, and their edges leave the clk edges they belong to
    for ratio in (8, 32):
        assert divider_with_count(ratio=ratio) == {EDGES: False, PERIOD: False, DUTY: True}


def test_count_missed_or_late_edge_fails():
    # a rise one clk period late, in either order of the rises, and a fall that came early
    assert not divider_with_count(rises=(92, 342, 92, 92))[EDGES]
    assert not divider_with_count(rises=(342, 92, 92, 92))[EDGES]
    assert not divider_with_count(falls=(88, -10, 88))[EDGES]
    assert not divider_with_count(level=0.7)[EDGES]


def test_count_duty_both_ways():
    assert not divider_with_count(falls=(88, 88, 88 + 250))[DUTY]
    assert not divider_with_count(falls=(88 - 250, 88, 88))[DUTY]
    assert divider_with_count(falls=(88, 88, 88 + 150))[DUTY]


def test_count_missing_edge_fails():
    log = divider_log().replace(count_log(), count_log().replace("t_count_rise_3", "t_other"))
    rows = rows_of("divider", log)
    assert not rows[EDGES].met and not rows[PERIOD].met
    assert "no result: t_count_rise_3 missing" in rows[PERIOD].value


@pytest.mark.parametrize("errors, words, met", [(0, 27, True), (1, 27, False), (0, 18, False)])
def test_deserialiser_bits(errors, words, met):
    log = f"words = {words}\nerrors = {errors}\npower_uw = 106.8\n"
    rows = rows_of("deser4", log)
    assert rows["bit errors, clk_1g loaded 0, 8 and 16 fF"].met is met
    assert rows["power, four"].value == "0.107 mW"


BREAK_ROW = "doubled bit between start and track, gear code 3"


def gear_break_log(whole=15.6, broken=23.6, cleared_whole=0, cleared_broken=1):
    return (f"break_track_ui_0 = {whole}\nbreak_run_cleared_0 = {cleared_whole}\n"
            f"break_track_ui_1 = {broken}\nbreak_run_cleared_1 = {cleared_broken}\n")


@pytest.mark.parametrize("log, met", [
    (gear_break_log(), True),
    (gear_break_log(broken=17.6), False),                  # only 2 UI later
    (gear_break_log(broken=19.6), False),                  # half the delay: 4 UI later
    (gear_break_log(broken=31.6), False),                  # twice the delay: 16 UI later
    (gear_break_log(broken=24.4), True),                   # 8.8 UI, within a UI
    (gear_break_log(whole=23.6, broken=15.6), False),      # the two runs swapped
    (gear_break_log(cleared_broken=0), False),             # run kept through the equal pair
    (gear_break_log(cleared_whole=1), False),              # run fell on the whole preamble
])
def test_gear_break(log, met):
    assert rows_of("gear_timer", log)[BREAK_ROW].met is met


def test_gear_break_missing_figure_fails():
    row = rows_of("gear_timer", "break_track_ui_0 = 15.6\nbreak_run_cleared_0 = 0\n")[BREAK_ROW]
    assert not row.met


def test_power_judged_at_typical_only():
    assert "power" in rows_of("bias", "start_delay_ps = 70\npower_uw = 250\n")
    assert not rows_of("bias", "start_delay_ps = 70\npower_uw = 250\n")["power"].met
    assert "power" not in rows_of("bias", "start_delay_ps = 70\npower_uw = 250\n", case="ss_cold")
    assert not rows_of("bias", "power_uw = 40\n")["vbn up to 0.3 V after wake"].met


# decks and table

def test_vco_deck_edits():
    text = crossed.deck_text(crossed.BENCHES["vco_top"])
    assert ".param band_code=15\n" in text and ".param ctrl_v=0.44\n" in text
    assert ".tran 1p 4.1n uic\n" in text
    text = crossed.deck_text(crossed.BENCHES["vco_bottom"])
    assert ".param band_code=0\n" in text and ".param ctrl_v=0.25\n" in text
    assert ".tran 1p 8n uic\n" in text and "4.1n" not in text
    bench = crossed.Bench("vco.sp", ["vco"], [], edits=crossed.vco_point(3, 0.3, "5n"))
    bench.edits[r"\.param no_such_param=\S+"] = ".param no_such_param=1"
    with pytest.raises(crossed.FigureError):
        crossed.deck_text(bench)


def test_table_columns():
    rows = [crossed.Row("tt", "ctle", "peaking", "8.86 dB", "7 to 9 dB", True),
            crossed.Row("ss_cold", "vco", "frequency", "3.900 GHz", "4 GHz or higher", False)]
    lines = crossed.table(rows).splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert lines[3].split() == ["tt", "ctle", "peaking", "8.86", "dB", "7", "to", "9", "dB", "met"]
    assert lines[4].endswith("missed")
    columns = [match.start() for match in re.finditer(r"=+", lines[0])]
    for line in lines[1:2] + lines[3:5]:
        assert all(line[start - 2:start] == "  " for start in columns[1:])
