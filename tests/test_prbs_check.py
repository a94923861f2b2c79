"""The PRBS checker alone in Icarus: seeding, the two drops and the held-back zeros."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from tests.icarus import compile_image

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"scenario (\w+) count=(\d+) locks=(\d+) drops=(\d+) expected=(\d+) zero_words=(\d+)")

# count, locks, drops for each scenario of tb/prbs_check_tb.sv, worked out by hand there
KNOWN = {
    "zero_seed": (0, 0, 0),
    "ones_seed": (0, 0, 0),
    "rate": (80, 2, 1),
    "idle_tail": (0, 1, 1),
    "held_commit": (10, 1, 0),
    "prbs31_zero_word": (0, 1, 0),
}

PLANTED_SEED = """\
Deliberate test bug for tests/test_prbs_check.py, never applied to the project:
the checker seeds on any history, so an idle line locks it.

--- a/rtl/rx_prbs_check.sv
+++ b/rtl/rx_prbs_check.sv
@@ -65,1 +65,1 @@
-  assign seeded    = prbs31 ? (history_next != '0) : (history_next[6:0] != '0);
+  assign seeded    = 1'b1;
"""


def parse(text):
    """{scenario: (count, locks, drops, expected, zero_words)}; any other scenario line fails."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("scenario"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"garbled line: {line!r}")
        if match.group(1) in found:
            raise ValueError(f"scenario {match.group(1)} twice")
        found[match.group(1)] = tuple(int(g) for g in match.groups()[1:])
    if sorted(found) != sorted(KNOWN):
        raise ValueError(f"scenarios {sorted(found)}")
    return found


def simulate(folder, root=ROOT):
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_image(folder, [root / "tb" / "prbs_check_tb.sv", root / "rtl" / "rx_prbs_check.sv"],
                          "prbs_check_tb")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stderr
    return parse(done.stdout)


def test_scenarios_give_their_known_counts(tmp_path):
    results = simulate(tmp_path)
    for name, (count, locks, drops) in KNOWN.items():
        assert results[name][:3] == (count, locks, drops), name
    # the bench's own tally of the lost bits agrees with the hand count
    assert results["held_commit"][3] == 10
    # PRBS31 from all ones gives all-zero words to a locked checker, which keep the lock
    assert results["prbs31_zero_word"][4] >= 2


def test_planted_seed_slip_is_caught(tmp_path):
    tree = tmp_path / "tree"
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, tree / part)
    (tmp_path / "planted.patch").write_text(PLANTED_SEED)
    subprocess.run(["patch", "-p1", "-i", str(tmp_path / "planted.patch")], cwd=tree, check=True,
                   capture_output=True)
    assert "assign seeded    = 1'b1;" in (tree / "rtl" / "rx_prbs_check.sv").read_text()
    results = simulate(tmp_path / "run", tree)
    assert results["zero_seed"][1] > 0


@pytest.mark.parametrize("text", [
    "",
    "scenario rate count=80 locks=2 drops=1 expected=80 zero_words=0\n",
    "scenario rate count=x locks=2 drops=1 expected=80 zero_words=0\n",
])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(ValueError):
        parse(text)


def test_repeated_scenario_fails():
    line = "scenario rate count=80 locks=2 drops=1 expected=80 zero_words=0\n"
    with pytest.raises(ValueError):
        parse(line * 2)
