"""The model's gear timer, pair by pair, against the transistor timer's rule."""
import subprocess
from pathlib import Path

import pytest

from tests.icarus import compile_image

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "rxm_gear.sv", ROOT / "tb" / "gear_tb.sv"]
PREAMBLE = [(1, 0)] * 20


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_image(tmp_path_factory.mktemp("gear"), SOURCES, "gear_tb")


def due(image, folder, pairs, gear_at=1, text=None):
    listing = folder / "pairs.txt"
    listing.write_text(text if text is not None else "".join(f"{a} {b}\n" for a, b in pairs))
    done = subprocess.run(["vvp", "-n", str(image), f"+pairs={listing}", f"+gear_at={gear_at}"],
                          capture_output=True, text=True, timeout=60)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RuntimeError(done.stdout + done.stderr)
    found = [line for line in done.stdout.splitlines() if line.startswith("due = ")]
    if len(found) != 1:
        raise RuntimeError(done.stdout)
    return int(found[0].split()[-1])


def with_equal(at, pairs=PREAMBLE):
    return pairs[:at] + [(1, 1)] + pairs[at + 1:]


@pytest.mark.parametrize("gear_at, expected", [(0, 1), (1, 2), (3, 4), (7, 8)])
def test_whole_preamble(image, tmp_path, gear_at, expected):
    # started on the second differing pair, due gear_at pairs later
    assert due(image, tmp_path, PREAMBLE, gear_at) == expected


def test_equal_pair_before_the_start_delays_it(image, tmp_path):
    assert due(image, tmp_path, with_equal(1)) == 4


def test_equal_pair_between_start_and_track_clears_the_count(image, tmp_path):
    # gear code 3: started at pair 1; the equal pair 3 clears it; pairs 4 and 5 start it again
    assert due(image, tmp_path, with_equal(3), gear_at=3) == 8
    # gear code 1: the one pair between start and due
    assert due(image, tmp_path, with_equal(2), gear_at=1) == 5


def test_static_or_equal_line_never_starts(image, tmp_path):
    assert due(image, tmp_path, [(0, 0)] * 20) == -1
    assert due(image, tmp_path, [(1, 1)] * 20, gear_at=0) == -1


def test_alternate_pairs_never_start(image, tmp_path):
    assert due(image, tmp_path, [(1, 0), (1, 1)] * 10) == -1


@pytest.mark.parametrize("text", ["1 2\n", "1\n", "a b\n"])
def test_garbled_pairs_fail(image, tmp_path, text):
    with pytest.raises(RuntimeError):
        due(image, tmp_path, [], text=text)


def test_missing_list_fails(image, tmp_path):
    done = subprocess.run(["vvp", "-n", str(image), "+gear_at=1"], capture_output=True, text=True,
                          timeout=60)
    assert "FATAL" in done.stdout + done.stderr or done.returncode != 0
