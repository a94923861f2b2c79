import numpy as np
import pytest

from scripts import offset

NETLIST = """* two cells
.subckt other a b
Nstray a b 0 0 nmos_lvt l=20n nfin=1
.ends other
.subckt strongarm inp inn clk q qb t0 t1 t2 t3 t4 t5 t6 t7 vbn vdd vss
Ntail tail clk vss vss nmos_slvt l=20n nfin=20
* input pair
Ninp intp inp tail vss nmos_slvt l=20n nfin=8
Ninn intn inn tail vss nmos_slvt l=20n nfin=8
Rdeg intp vss 1k
.ends strongarm
"""


def draw_log(code, offsets, untrimmed=-7.5, failures=0):
    lines = [f"untrimmed_mv = {untrimmed}", f"code = {code}"]
    lines += [f"offset_mv_at_{at} = {value}" for at, value in offsets.items()]
    lines.append(f"sim_failures = {failures}")
    return "\n".join(lines) + "\n"


# a draw on a carry: 10 mV from x to x + 1, then 1.6 and 1.5 mV
CARRY = draw_log(119, {119: 9.2, 120: -0.8, 121: -2.4, 122: -3.9})
PLAIN = draw_log(130, {130: 0.7, 131: -0.6, 132: -2.0, 133: -3.3}, untrimmed=7.5)


def logs(**changed):
    names = [f"seed{seed}" for seed in range(1, offset.SEEDS + 1)] + ["carry"]
    found = {name: PLAIN for name in names}
    found.update(changed)
    return found, names


# the logic's codes

def test_trim_code_is_threshold_code_xor_7f():
    for code in (0, 1, 119, 127, 128, 200, 255):
        assert offset.trim(code) == np.int8(np.uint8(code ^ 0x7F))
    assert [offset.trim(code) for code in (127, 128, 0, 255)] == [0, -1, 127, -128]


@pytest.mark.parametrize("code, data", [(0, 0), (1, 4), (252, 255), (253, 255), (254, 255),
                                        (255, 255)])
def test_data_code(code, data):
    assert offset.data_code(code) == data


@pytest.mark.parametrize("code, codes", [(0, [0]), (252, [252, 253, 254, 255]),
                                         (253, [253, 254, 255]), (254, [254, 255]), (255, [255])])
def test_window(code, codes):
    assert offset.window(code) == codes


# one draw

def test_carry_draw_roles_steps_and_squelch():
    result = offset.roles(offset.parse(CARRY))
    assert result["code"] == 119 and result["data_code"] == 122
    assert result["edge"] == pytest.approx(9.2, abs=1e-9)
    assert result["data"] == pytest.approx(-3.9, abs=1e-9)
    assert result["steps"] == pytest.approx([10.0, 1.6, 1.5], abs=1e-9)
    assert result["squelch"] == pytest.approx(13.1, abs=1e-9)
    assert result["untrimmed"] == -7.5


def test_step_back_is_negative():
    log = draw_log(121, {121: 2.05, 122: -0.55, 123: 0.0, 124: -5.95})
    result = offset.roles(offset.parse(log))
    assert result["steps"] == pytest.approx([2.6, -0.55, 5.95], abs=1e-9)
    assert result["squelch"] == pytest.approx(8.0, abs=1e-9)


def test_search_near_the_top():
    result = offset.roles(offset.parse(draw_log(254, {254: 3.0, 255: -1.0})))
    assert (result["data_code"], result["edge"], result["data"]) == (255, 3.0, -1.0)
    assert result["steps"] == pytest.approx([4.0])
    result = offset.roles(offset.parse(draw_log(253, {253: 1.0, 254: -1.0, 255: -2.5})))
    assert (result["data_code"], result["data"]) == (255, -2.5)


@pytest.mark.parametrize("code", [0, 255])
def test_search_at_an_end(code):
    result = offset.roles(offset.parse(draw_log(code, {code: -40.0})))
    assert result["data_code"] == code
    assert result["edge"] == result["data"] == -40.0
    assert result["steps"] == [] and result["squelch"] is None


# every draw

def test_figures_of_every_draw():
    found, names = logs(carry=CARRY)
    figures, results = offset.summarise(found, names)
    assert list(results) == names
    assert figures["residual_mv"] == 9.2 and figures["worst_signed_mv"] == 9.2
    assert figures["residual_edge_mv"] == 9.2 and figures["residual_data_mv"] == -3.9
    assert figures["trim_step_max_mv"] == pytest.approx(10.0)
    assert figures["trim_step_min_mv"] == pytest.approx(1.3)
    assert figures["squelch_min_mv"] == pytest.approx(4.0)
    assert figures["squelch_max_mv"] == pytest.approx(13.1)
    assert figures["untrimmed_rms_mv"] == pytest.approx(7.5)
    assert figures["draws"] == 9


def test_worst_in_either_order():
    low = draw_log(130, {130: 6.0, 131: -1.0, 132: -2.0, 133: -8.5})
    high = draw_log(130, {130: 7.9, 131: -1.0, 132: -2.0, 133: -3.0})
    for first, second in ((low, high), (high, low)):
        figures, _ = offset.summarise(*logs(seed2=first, seed7=second))
        assert figures["residual_mv"] == 8.5 and figures["worst_signed_mv"] == -8.5
        assert figures["residual_edge_mv"] == 7.9 and figures["residual_data_mv"] == -8.5


def test_draws_at_an_end_leave_steps_out():
    at_end = draw_log(255, {255: 30.0})
    found, names = logs(**{name: at_end for name in logs()[1]})
    figures, _ = offset.summarise(found, names)
    assert figures["residual_mv"] == 30.0
    assert "trim_step_max_mv" not in figures and "squelch_min_mv" not in figures


@pytest.mark.parametrize("log", [
    draw_log(130, {130: 0.7, 131: -0.6, 132: -2.0, 133: -3.3}, failures=1),
    draw_log(130, {130: 0.7, 131: "-0.6x", 132: -2.0, 133: -3.3}),
    draw_log(130, {130: 0.7, 131: -0.6, 132: -2.0, 133: "nan"}),
    draw_log(130, {130: 0.7, 131: -0.6, 133: -3.3}),
    draw_log(130, {130: 0.7, 131: -0.6, 132: -2.0, 133: -3.3, 134: -4.0}),
    draw_log("130.5", {130: 0.7, 131: -0.6, 132: -2.0, 133: -3.3}),
    PLAIN.replace("untrimmed_mv", "untrimmed"),
    PLAIN.replace("sim_failures = 0\n", ""),
], ids=["failed transient", "garbled offset", "nan", "offset missing", "offset extra",
        "code garbled", "untrimmed missing", "failure count missing"])
def test_bad_log_fails(log):
    with pytest.raises(offset.OffsetError):
        offset.summarise(*logs(seed4=log))


def test_missing_draw_fails():
    found, names = logs()
    del found["seed5"]
    with pytest.raises(offset.OffsetError, match="seed5"):
        offset.summarise(found, names)


# draws

def test_devices_from_the_cell():
    assert offset.devices(NETLIST) == ["Ntail", "Ninp", "Ninn"]
    with pytest.raises(offset.OffsetError):
        offset.devices(NETLIST.replace("strongarm", "slicer"))


def test_seeded_draw():
    values = offset.seeded(3, ["Ntail", "Ninp", "Ninn"])
    assert list(values.values()) == list(np.random.default_rng(3).normal(0, 0.015, 3))


def test_named_draw_fills_from_its_seed(tmp_path):
    path = tmp_path / "draw.txt"
    path.write_text("# a draw\nNinn +12.5\nntail -3\n")
    values = offset.named(path, ["Ntail", "Ninp", "Ninn"])
    fill = offset.seeded(offset.FILL_SEED, ["Ntail", "Ninp", "Ninn"])
    assert values == {"Ntail": pytest.approx(-3e-3), "Ninp": fill["Ninp"],
                      "Ninn": pytest.approx(12.5e-3)}


@pytest.mark.parametrize("text", ["Nlatp 4.0\n", "Ninp 1.0\nNinp 2.0\n", "Ninp x\n", "Ninp\n"],
                         ids=["device the cell lacks", "device twice", "garbled", "no value"])
def test_bad_draw_file_fails(tmp_path, text):
    path = tmp_path / "draw.txt"
    path.write_text("# a draw\n" + text)
    with pytest.raises(offset.OffsetError):
        offset.named(path, ["Ntail", "Ninp", "Ninn"])


def test_carry_draw_names_the_cell():
    netlist = (offset.ROOT / "spice" / "strongarm.sp").read_text()
    found = offset.draws(netlist)
    assert list(found) == [f"seed{seed}" for seed in range(1, 9)] + ["carry"]
    assert len(found["carry"]) == len(offset.devices(netlist))
    assert found["carry"]["Nrip"] == pytest.approx(29.5e-3)


def test_deck_carries_the_draw():
    text = offset.deck({"Ntail": -0.0107, "Ninp": 0.0123456789})
    lines = text.split(offset.MARK + "\n")[1].splitlines()
    assert lines[:2] == ["alter @n.x1.ntail[delvtrand] = -0.0107",
                         "alter @n.x1.ninp[delvtrand] = 0.0123457"]


def test_squelch_read_from_the_sequencer(tmp_path):
    assert offset.squelch() == 3
    source = tmp_path / "sequencer.sv"
    source.write_text("  localparam logic [7:0]  SQUELCH = 8'd2;   // idle\n")
    assert offset.squelch(source) == 2
    assert offset.data_code(100, 2) == 102 and offset.window(100, 2) == [100, 101, 102]
    assert offset.data_code(254, 2) == 255 and offset.window(254, 2) == [254, 255]


@pytest.mark.parametrize("text", ["", "localparam logic [7:0] SQUELCH = 8'd2;\nlocalparam logic [7:0] SQUELCH = 8'd3;\n",
                                  "localparam logic [7:0] SQUELCH = three;\n"])
def test_squelch_missing_or_twice_fails(tmp_path, text):
    source = tmp_path / "sequencer.sv"
    source.write_text(text)
    with pytest.raises(offset.OffsetError):
        offset.squelch(source)


def test_squelch_unreadable_fails(tmp_path):
    with pytest.raises(offset.OffsetError):
        offset.squelch(tmp_path / "none.sv")
