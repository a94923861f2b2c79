import re
from pathlib import Path

import pytest

from scripts import params_digest
from scripts.params_digest import DigestError
from tests.model_nominal import nominal_params

ROOT = Path(__file__).resolve().parent.parent
ABC = "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
SOURCES = ["cells/*.sp", "scripts/run.py"]


def tree(folder):
    (folder / "cells").mkdir()
    (folder / "scripts").mkdir()
    (folder / "cells" / "b.sp").write_text("abc")
    (folder / "cells" / "a.sp").write_text("* a\n")
    (folder / "cells" / "notes.txt").write_text("not a netlist")
    (folder / "scripts" / "run.py").write_text("print(1)\n")
    return folder


def stamped(folder):
    digests = params_digest.file_digests(folder, SOURCES)
    path = folder / "params.txt"
    params_digest.write(path, nominal_params(), digests, "0" * 40, folder)
    return path


def test_committed_set_matches_the_checkout():
    found = params_digest.changes(params_digest.PARAMS)
    assert not found, "typical parameter set is stale, run make params: " + ", ".join(found)


def test_sources_cover_what_the_characterisation_reads():
    files = set(params_digest.source_files())
    scripts, queue = set(), ["characterise"]
    while queue:
        name = queue.pop()
        if name in scripts:
            continue
        scripts.add(name)
        text = (ROOT / "scripts" / f"{name}.py").read_text()
        for line in re.findall(r"(?m)^from scripts(?:\.(\w+))? import ([\w, ]+?)(?:\s+as \w+)?\s*(?:#.*)?$", text):
            queue += [line[0]] if line[0] else [part.strip() for part in line[1].split(",")]
    assert {f"scripts/{name}.py" for name in scripts} <= files
    for name in ("characterise", "char_line", "char_loop", "char_gear"):
        text = (ROOT / "scripts" / f"{name}.py").read_text()
        for deck in set(re.findall(r'"(\w+\.sp)"', text)) - {"deck.sp"}:
            assert f"benches/{deck}" in files or f"spice/{deck}" in files, deck
    assert "spice/vco.sp" in files and "spice/divider.sp" in files


def test_known_digest(tmp_path):
    digests = params_digest.file_digests(tree(tmp_path), SOURCES)
    assert list(digests) == ["cells/a.sp", "cells/b.sp", "scripts/run.py"]
    assert digests["cells/b.sp"] == ABC
    assert params_digest.combined(digests) == \
        "778bf9312cf12677661bb1817bdd68e05786a52256a0aa1a9d5d19dd7551b91a"


def test_unchanged_tree_is_current(tmp_path):
    path = stamped(tree(tmp_path))
    assert params_digest.changes(path, tmp_path, SOURCES) == []
    text = path.read_text()
    assert "# Made by: make params" in text
    assert f"# Source file: cells/b.sp {ABC}" in text.splitlines()


def test_changed_added_and_gone_files_are_named(tmp_path):
    path = stamped(tree(tmp_path))
    (tmp_path / "cells" / "a.sp").write_text("* a\nR1 1 0 1k\n")
    assert params_digest.changes(path, tmp_path, SOURCES) == ["cells/a.sp changed"]
    (tmp_path / "cells" / "c.sp").write_text("* c\n")
    (tmp_path / "cells" / "b.sp").unlink()
    assert params_digest.changes(path, tmp_path, SOURCES) == [
        "cells/a.sp changed", "cells/b.sp gone", "cells/c.sp added"]


def test_a_one_byte_change_is_caught(tmp_path):
    path = stamped(tree(tmp_path))
    (tmp_path / "scripts" / "run.py").write_text("print(2)\n")
    assert params_digest.changes(path, tmp_path, SOURCES) == ["scripts/run.py changed"]


def test_missing_source_fails(tmp_path):
    path = stamped(tree(tmp_path))
    (tmp_path / "scripts" / "run.py").unlink()
    with pytest.raises(DigestError, match="missing source scripts/run.py"):
        params_digest.changes(path, tmp_path, SOURCES)


def test_pattern_with_no_match_fails(tmp_path):
    tree(tmp_path)
    with pytest.raises(DigestError, match="no file matches"):
        params_digest.file_digests(tmp_path, ["decks/*.sp"])


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("# Source digest:")],
    lambda lines: [line for line in lines if not line.startswith("# Source file:")],
    lambda lines: [line.replace("cells/a.sp", "cells/a.sp extra") for line in lines],
    lambda lines: [line.replace(ABC, "0" * 64) for line in lines],
    lambda lines: lines[:1] + [line for line in lines if "Source digest" in line] + lines[1:],
])
def test_garbled_header_fails(tmp_path, edit):
    path = stamped(tree(tmp_path))
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(DigestError):
        params_digest.changes(path, tmp_path, SOURCES)


def test_missing_set_fails(tmp_path):
    with pytest.raises(DigestError, match="cannot read"):
        params_digest.changes(tmp_path / "absent.txt", tmp_path, SOURCES)
