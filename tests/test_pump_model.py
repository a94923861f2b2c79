"""The model's pump on the charge characterisation's own pattern returns the fitted charges."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from scripts import char_loop, model_params  # noqa: E402
from tests.icarus import compile_image  # noqa: E402
from tests.model_nominal import nominal_params  # noqa: E402

SOURCES = [ROOT / "model" / "narvo_model_pkg.sv", ROOT / "model" / "rxm_pump.sv", ROOT / "tb" / "pump_tb.sv"]

# charge per decision (fC) as the transistor pump gives it at tt, code 7 in acquisition
TRUTH = {"late": 5.7, "early": -5.5, "late_after": 7.7, "early_after": -6.9, "none": -0.02,
         "late_pre": 8.6, "early_pre": -8.6}
# share of a decision's charge in each UI from its own sample on
SPREAD = [0.55, 0.3, 0.1, 0.05]


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("pump"), SOURCES, "pump_tb")


def run_pump(image, folder, params, rows):
    params_file, decisions = folder / "params.txt", folder / "decisions.txt"
    model_params.write(params_file, params)
    decisions.write_text("".join(" ".join(str(int(v)) for v in row) + "\n" for row in rows))
    done = subprocess.run(["vvp", "-n", str(image), f"+params={params_file}", f"+decisions={decisions}"],
                          capture_output=True, text=True, timeout=60)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(done.stdout + done.stderr)
    charges = [float(line.split()[-1]) for line in done.stdout.splitlines() if line.startswith("q = ")]
    if len(charges) != len(rows):
        raise RuntimeError(f"{len(charges)} charges for {len(rows)} decisions")
    return np.array(charges)


def pattern():
    bits, late, segments = char_loop.charge_pattern(np.random.default_rng(char_loop.SEED))
    classes = char_loop.decisions(bits, late)
    return bits, classes, segments


def true_kinds(classes, segments):
    """Each decision's kind as the synthetic pump charges it: the preamble's own, then the PRBS7 split."""
    kinds = char_loop.split_after(classes)
    start, count = segments["pre"]
    for index in range(start, start + count):
        kinds[index] = classes[index] + "_pre"
    return kinds


def window_charges(kinds, start, count):
    """Charge of each UI window of a segment, every decision spread over SPREAD."""
    charges = np.zeros(count)
    for row in range(count):
        for lag, share in enumerate(SPREAD):
            charges[row] += share * TRUTH[kinds[start + row - lag]] * 1e-15
    return charges


def fitted_tables():
    bits, classes, segments = pattern()
    kinds = true_kinds(classes, segments)
    start, count = segments["prbs"]
    prbs, _ = char_loop.attribute(window_charges(kinds, start, count), char_loop.split_after(classes), start,
                                  char_loop.PRBS_KINDS)
    start, count = segments["pre"]
    pre, _ = char_loop.attribute(window_charges(kinds, start, count), classes, start, ["late", "early"])
    tables = {f"pump_q_{kind}_c": [prbs[kind]] * 32 for kind in char_loop.PRBS_KINDS}
    tables["pump_q_late_pre_c"] = [pre["late"]] * 32
    tables["pump_q_early_pre_c"] = [pre["early"]] * 32
    return tables


def decision_rows(bits, classes):
    edges = char_loop.edge_samples(bits, classes)
    return [(bits[index], edges[index], bits[index + 1], 0, 7) for index in range(len(classes))]


def mean_errors(charges, classes, kinds, segment):
    """Model's mean charge per kind over a segment against the true mean, in per cent."""
    start, count = segment
    errors = {}
    for kind in ("late", "early"):
        picked = [index for index in range(start, start + count) if classes[index] == kind]
        model = np.mean(charges[picked])
        truth = np.mean([TRUTH[kinds[index]] * 1e-15 for index in picked])
        errors[kind] = 100 * (model / truth - 1)
    return errors


def test_fit_recovers_the_split_charges():
    tables = fitted_tables()
    for kind in char_loop.PRBS_KINDS:
        assert tables[f"pump_q_{kind}_c"][0] == pytest.approx(TRUTH[kind] * 1e-15, rel=1e-6, abs=1e-21)
    assert tables["pump_q_late_pre_c"][0] == pytest.approx(TRUTH["late_pre"] * 1e-15, rel=1e-6)


def test_model_returns_the_fitted_mean_charge(image, tmp_path):
    bits, classes, segments = pattern()
    params = nominal_params()
    params.update(fitted_tables())
    charges = run_pump(image, tmp_path, params, decision_rows(bits, classes))
    kinds = true_kinds(classes, segments)
    for name in ("prbs", "pre"):
        for kind, error in mean_errors(charges, classes, kinds, segments[name]).items():
            assert abs(error) <= 2.0, f"{name} {kind}: {error:+.1f} %"


def test_preamble_table_on_every_transition_after_a_transition_runs_hot(image, tmp_path):
    # the pump before the split: the PRBS7 mean for a transition alone, the preamble's for one after
    bits, classes, segments = pattern()
    kinds = true_kinds(classes, segments)
    start, count = segments["prbs"]
    lumped, _ = char_loop.attribute(window_charges(kinds, start, count), classes, start, ["late", "early", "none"])
    params = nominal_params()
    params.update(fitted_tables())
    for kind in ("late", "early"):
        params[f"pump_q_{kind}_c"] = [lumped[kind]] * 32
        params[f"pump_q_{kind}_after_c"] = list(params[f"pump_q_{kind}_pre_c"])
    charges = run_pump(image, tmp_path, params, decision_rows(bits, classes))
    errors = mean_errors(charges, classes, kinds, segments["prbs"])
    assert max(errors.values()) > 8.0


def test_swapped_tables_are_caught(image, tmp_path):
    bits, classes, segments = pattern()
    params = nominal_params()
    tables = fitted_tables()
    params.update(tables)
    for kind in ("late", "early"):
        params[f"pump_q_{kind}_c"], params[f"pump_q_{kind}_after_c"] = (tables[f"pump_q_{kind}_after_c"],
                                                                        tables[f"pump_q_{kind}_c"])
    charges = run_pump(image, tmp_path, params, decision_rows(bits, classes))
    errors = mean_errors(charges, classes, true_kinds(classes, segments), segments["prbs"])
    assert max(abs(value) for value in errors.values()) > 2.0


def test_tracking_gain_takes_its_own_half_of_the_table(image, tmp_path):
    params = nominal_params()
    params["pump_q_late_c"] = [1e-15] * 16 + [3e-15] * 16
    charges = run_pump(image, tmp_path, params, [(0, 0, 0, 0, 0), (0, 1, 1, 1, 7), (1, 1, 0, 0, 0),
                                                 (0, 0, 0, 0, 0), (0, 1, 1, 1, 7)])
    # the first run of transitions after a restart is the preamble; the later one stands alone
    assert charges[4] == pytest.approx(3e-15)
    assert charges[1] == pytest.approx(params["pump_q_late_pre_c"][23])


def test_invalid_state_pulses_up_alone_from_its_second_cycle(image, tmp_path):
    # equal data bits with the edge sample apart in one half, as half a UI off
    params = nominal_params()
    params["pump_q_late_c"] = [2e-15] * 32
    params["pump_q_none_c"] = [-1e-17] * 32
    hang = [(0, 1, 0, 0, 7), (0, 0, 0, 0, 7)] * 3 + [(0, 0, 0, 0, 7), (0, 0, 0, 0, 7), (0, 1, 0, 0, 7)]
    charges = run_pump(image, tmp_path, params, hang)
    assert list(charges) == pytest.approx([-1e-17, -1e-17, 2e-15, -1e-17, 2e-15, -1e-17,
                                           -1e-17, -1e-17, -1e-17])


def test_garbled_decision_fails(image, tmp_path):
    with pytest.raises(RuntimeError):
        run_pump(image, tmp_path, nominal_params(), [(0, 1, 2, 0, 7)])
