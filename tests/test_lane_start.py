"""The lane bench's start from zero state: the channel starts at the idle line's DC state."""
import re
import subprocess

import numpy as np
import pytest

from scripts import channel, lane
from scripts.measure import MeasureError

VTERM = 0.45
LINE_OHM = channel.read_params()["ch_rdc"] * channel.read_params()["ch_length"]


def deck(folder, name, body):
    text = (f"{name}\n.include {lane.ROOT / 'spice' / 'channel.sp'}\n"
            f".include {lane.ROOT / 'spice' / 'bench_tx.sp'}\n{lane.idle_line()}"
            "xtx emfp emfn txp txn bench_tx\n" + body +
            f"rtp rxp vt 50\nrtn rxn vt 50\nvt vt 0 {VTERM}\n")
    path = folder / f"{name}.sp"
    path.write_text(text + ".end\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def idle_pads(folder, with_state):
    log = deck(folder, "op", "xline txp txn rxp rxn channel\n"
               ".control\nop\nprint all\nquit\n.endc\n")
    state = lane.idle_channel(log, "xline") if with_state else [0.0] * 4
    level = float(re.search(r"(?m)^rxp = (\S+)$", log)[1]) - float(re.search(r"(?m)^rxn = (\S+)$", log)[1])
    ics = "".join(f".ic v({name})={value}\n" for name, value in
                  re.findall(r"(?m)^(xline\.[\w.]+|rxp|rxn|txp|txn) = (\S+)$", log))
    params = " ".join(f"{key}={value:.9g}" for key, value in zip(("ch_ip", "ch_in", "ch_vp", "ch_vn"), state))
    deck(folder, "tran", f"xline txp txn rxp rxn channel {params}\n{ics}"
         ".tran 1p 20n 0 5p uic\n.control\nset wr_singlescale\nrun\nwrdata pads.txt v(rxp) v(rxn)\n"
         "quit\n.endc\n")
    data = np.loadtxt(folder / "pads.txt")
    return level, state, data[:, 0], data[:, 1] - data[:, 2]


def test_idle_current_is_the_known_one(tmp_path):
    _, state, _, _ = idle_pads(tmp_path, True)
    current = lane.SWING / 2 / (100 + LINE_OHM)
    # a run of zeros: the p side sits low, so its current flows back toward the transmitter
    assert state[0] == pytest.approx(-current, rel=2e-3)
    assert state[1] == pytest.approx(current, rel=2e-3)
    assert state[2] == pytest.approx(lane.COMMON_MODE - lane.SWING / 2 + 50 * current, rel=2e-3)
    assert state[3] == pytest.approx(lane.COMMON_MODE + lane.SWING / 2 - 50 * current, rel=2e-3)


def test_line_starts_at_its_dc_level(tmp_path):
    level, _, time, pads = idle_pads(tmp_path, True)
    after = time > 0.1e-9
    assert np.max(np.abs(pads[after] - level)) < 1e-4


def test_line_without_its_state_creeps(tmp_path):
    level, _, time, pads = idle_pads(tmp_path, False)
    at_preset = np.interp(lane.T_PRESET, time, pads)
    assert abs(at_preset - level) > 5e-3


@pytest.mark.parametrize("log", [
    "l.xchannel.xp.lvia_a#branch = -2e-3\nxchannel.xp.v1 = 0.3\nxchannel.xn.v1 = 0.6\n",
    "l.xchannel.xp.lvia_a#branch = -2e-3\nl.xchannel.xn.lvia_a#branch = 2e-3\n"
    "xchannel.xp.v1 = 0.3\nxchannel.xn.v1 = garbled\n",
    "",
])
def test_missing_or_garbled_channel_state_fails(log):
    with pytest.raises(MeasureError):
        lane.idle_channel(log, "xchannel")


def test_channel_state_keeps_its_order():
    text = lane.channel_state(1e-3, -2e-3, 0.3, 0.6)
    assert text.splitlines() == [".param idle_ip=0.001", ".param idle_in=-0.002",
                                 ".param idle_vp=0.3", ".param idle_vn=0.6"]
