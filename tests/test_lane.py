import numpy as np
import pytest

from scripts import lane, measure


def test_transmitter_sends_preamble_then_prbs7():
    _, bits = lane.transmitter(4e-9)
    assert list(bits[:lane.PREAMBLE]) == [1, 0] * (lane.PREAMBLE // 2)
    assert np.array_equal(bits[lane.PREAMBLE:lane.PREAMBLE + 127], measure.prbs7(127))


def test_transmitter_levels_and_edges():
    text, _ = lane.transmitter(4e-9)
    values = [float(token) for token in text.splitlines()[0].split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert levels.max() == pytest.approx(lane.COMMON_MODE + lane.SWING / 2)
    assert levels.min() == pytest.approx(lane.COMMON_MODE - lane.SWING / 2)
    first = np.nonzero(levels != levels[0])[0][0]
    assert times[first] - times[first - 1] == pytest.approx(lane.EDGE)
    assert times[first - 1] + lane.EDGE / 2 == pytest.approx(4e-9)


def test_analyse_fails_without_clock(tmp_path):
    time = np.linspace(0, lane.T_STOP, 2001)
    data = np.zeros((len(time), lane.WAVE_COLUMNS))
    data[:, 0] = time
    _, bits = lane.transmitter(4e-9)
    with pytest.raises(measure.MeasureError):
        lane.analyse(data, bits, 4e-9, 0.7)


def test_failed_simulation_is_an_error(tmp_path):
    (tmp_path / "deck.sp").write_text("broken deck\nr1 a 0 {undefined_parameter}\n.tran 1p 1n\n.end\n")
    with pytest.raises(measure.MeasureError):
        lane.run_ngspice(tmp_path, (1e-9, 2))


def test_short_transient_is_an_error(tmp_path):
    (tmp_path / "deck.sp").write_text(
        "short run\nv1 a 0 pulse(0 1 0 10p 10p 50p 100p)\nr1 a 0 1k\n.control\nset wr_singlescale\n"
        "tran 1p 0.5n\nwrdata waves.txt v(a)\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError):
        lane.run_ngspice(tmp_path, (1e-9, 2))


def test_aborted_operating_point_is_an_error(tmp_path):
    (tmp_path / "deck.sp").write_text("aborted op\nv1 a 0 1\nr1 a 0 1k\n.control\necho op simulation(s) aborted\n"
                                      "quit\n.endc\n.end\n")
    with pytest.raises(measure.MeasureError):
        lane.run_deck(tmp_path)


def test_loop_gain_error_at_the_chosen_code():
    figures = {"cp_gain": 7, "char_icp_acq_a_code7": 66.7e-6 * 1.1, "kvco_hz_per_v": 2e9,
               "char_icp_acq_a_code6": 66.7e-6}
    assert lane.loop_gain_error(figures, 1.0) == pytest.approx(10.0, rel=1e-6)
    assert lane.loop_gain_error(figures, 1.0 / 1.1) == pytest.approx(0.0, abs=1e-9)
    figures["cp_gain"] = 6
    assert lane.loop_gain_error(figures, 1.0) == pytest.approx(0.0, abs=1e-9)
    figures["cp_gain"] = 9
    with pytest.raises(lane.MeasureError):
        lane.loop_gain_error(figures, 1.0)
