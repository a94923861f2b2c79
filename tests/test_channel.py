import shutil
import subprocess
import sys

import numpy as np
import pytest

from scripts import channel

SCRIPT = channel.ROOT / "scripts" / "channel.py"
needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not on PATH")


def run_script(folder, netlist=channel.NETLIST):
    return subprocess.run([sys.executable, str(SCRIPT), "--corner", "tt", "--dir", str(folder),
                           "--netlist", str(netlist)], capture_output=True, text=True, timeout=120)


# Analytic network

def test_lossless_line_is_a_pure_delay():
    freq = np.array([0.0, 1e9, 4e9, 12e9])
    omega = 2 * np.pi * freq
    result = channel.terminated_s21(channel._lossless(omega, 50.0, 100e-12))
    assert np.allclose(abs(result), 1.0)
    assert np.allclose(result, np.exp(-1j * omega * 100e-12))


def test_series_resistor_halves_the_voltage():
    result = channel.terminated_s21(channel._series(np.full(3, 100.0 + 0j)))
    assert np.allclose(result, 0.5)
    assert np.allclose(20 * np.log10(abs(result)), -6.0206, atol=1e-4)


def test_dc_loss_is_the_line_resistance():
    params = channel.read_params()
    resistance = params["ch_rdc"] * params["ch_length"]
    assert channel.s21(0.0, params)[0].real == pytest.approx(100 / (100 + resistance))


def test_channel_meets_its_loss_between_ports():
    params = channel.read_params()
    loss = 20 * np.log10(abs(channel.channel_s21([0.0, 4e9], params)))
    assert -0.2 <= loss[0] <= -0.1
    assert loss[1] == pytest.approx(-8.0, abs=0.01)


def test_pads_add_their_loss_outside_the_channel():
    params = channel.read_params()
    alone = 20 * np.log10(abs(channel.channel_s21(4e9, params)[0]))
    padded = 20 * np.log10(abs(channel.s21(4e9, params)[0]))
    assert padded == pytest.approx(alone - 0.30, abs=0.03)
    assert channel.s21(4e9, params, pad_c=0.0)[0] == pytest.approx(channel.channel_s21(4e9, params)[0])


def test_params_follow_spice_suffixes(tmp_path):
    deck = tmp_path / "params.sp"
    deck.write_text(".param a=2meg b=312.0p\n.param c={a*b*1e3} d={sqrt(4)*log(1)}\n")
    assert channel.read_params(deck) == pytest.approx(
        {"a": 2e6, "b": 312e-12, "c": 2e6 * 312e-12 * 1e3, "d": 0.0})


def test_netlist_structure_matches_params():
    channel.check_structure()


# Against ngspice

@needs_ngspice
def test_correct_network_passes(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pulse_error_fraction"]) < channel.PULSE_BOUND
    assert float(figures["channel_4g_db"]) == pytest.approx(-8.0, abs=0.01)
    assert float(figures["lane_s21_4g_db"]) == pytest.approx(-8.3, abs=0.03)


@needs_ngspice
def test_old_skin_coefficient_fails_the_loss(tmp_path):
    netlist = tmp_path / "channel.sp"
    text = channel.NETLIST.read_text()
    assert ".param ch_skin=2.129" in text
    netlist.write_text(text.replace(".param ch_skin=2.129", ".param ch_skin=2.034"))
    result = run_script(tmp_path / "run", netlist)
    assert result.returncode != 0
    assert "channel loss at 4 GHz is 7.7" in result.stderr


@needs_ngspice
def test_doubled_resistance_fails(tmp_path):
    netlist = tmp_path / "channel.sp"
    text = channel.NETLIST.read_text()
    assert "Rdc a k0 {ch_rdc*ch_seg}" in text
    netlist.write_text(text.replace("Rdc a k0 {ch_rdc*ch_seg}", "Rdc a k0 {2*ch_rdc*ch_seg}"))
    result = run_script(tmp_path / "run", netlist)
    assert result.returncode != 0
    assert "differs" in result.stderr


@needs_ngspice
def test_ngspice_failure_fails(tmp_path):
    netlist = tmp_path / "channel.sp"
    netlist.write_text(channel.NETLIST.read_text().replace("{ch_rdc*ch_seg}", "{ch_missing*ch_seg}"))
    result = run_script(tmp_path / "run", netlist)
    assert result.returncode != 0


@needs_ngspice
@pytest.mark.parametrize("deck_name, change", [
    ("channel_pulse.sp", ("wrdata channel_pulse.txt rx\n", "")),
    ("channel_pulse.sp", ("wrdata channel_pulse.txt rx\n", "wrdata channel_pulse.txt rx rx\n")),
    ("channel_ports.sp", ("meas ac channel_4g_db find s21_db at=4g\n", "")),
    ("channel_ports.sp", ("ac lin 161 0 16g\n", "ac lin 161 0 8g\n")),
])
def test_missing_or_garbled_output_fails(tmp_path, monkeypatch, deck_name, change):
    benches = tmp_path / "benches"
    shutil.copytree(channel.BENCHES, benches)
    deck = benches / deck_name
    assert change[0] in deck.read_text()
    deck.write_text(deck.read_text().replace(*change))
    monkeypatch.setattr(channel, "BENCHES", benches)
    folder = tmp_path / "run"
    channel.prepare_folder("tt", folder)
    with pytest.raises(channel.ChannelError):
        channel.compare(folder)


def test_garbled_table_is_refused(tmp_path):
    table = tmp_path / "channel_pulse.txt"
    table.write_text(" time rx\n 0 1\n 1e-12 nan\n")
    with pytest.raises(channel.ChannelError):
        channel.read_table(table, 2)
    with pytest.raises(channel.ChannelError):
        channel.read_table(tmp_path / "absent.txt", 2)
