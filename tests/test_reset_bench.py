import shutil
import subprocess

import pytest

from scripts import reset_bench

PLANTED_X = """\
Deliberate test bug for tests/test_reset_bench.py, never applied to the project:
word_valid takes x in reset, so the reset test must count exactly one more unknown output.

--- a/rtl/rx_word.sv
+++ b/rtl/rx_word.sv
@@ -53,7 +53,7 @@
   always_ff @(posedge word_gclk or negedge rst_n)
     if (!rst_n) begin
       word       <= '0;
-      word_valid <= 1'b0;
+      word_valid <= 1'bx;
       primed     <= 1'b0;
     end else begin
       word       <= {serial, first_half};
"""


def copy_tree(folder):
    for part in ("rtl", "tb"):
        shutil.copytree(reset_bench.ROOT / part, folder / part)
    return folder


def test_count_is_read():
    log = "unknown: word[3]\nunknown: irq[0]\nunknown_outputs = 2\n"
    assert reset_bench.parse(log) == 2
    assert reset_bench.parse("unknown_outputs = 0\n") == 0


def test_missing_line_fails():
    with pytest.raises(reset_bench.ResetBenchError):
        reset_bench.parse("reset_tb.sv:77: $finish called\n")


@pytest.mark.parametrize("value", ["x", "-1", "2.5", "", "3 4"])
def test_garbled_line_fails(value):
    with pytest.raises(reset_bench.ResetBenchError):
        reset_bench.parse(f"unknown_outputs = {value}\n")


def test_two_lines_fail():
    with pytest.raises(reset_bench.ResetBenchError):
        reset_bench.parse("unknown_outputs = 0\nunknown_outputs = 0\n")


def test_planted_unknown_output_is_counted(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    clean = reset_bench.run(tmp_path / "clean", tree)
    (tmp_path / "planted.patch").write_text(PLANTED_X)
    subprocess.run(["patch", "-p1", "-i", str(tmp_path / "planted.patch")], cwd=tree, check=True,
                   capture_output=True)
    assert "1'bx" in (tree / "rtl" / "rx_word.sv").read_text()
    assert reset_bench.run(tmp_path / "planted", tree) == clean + 1


def test_broken_source_fails(tmp_path):
    tree = copy_tree(tmp_path / "tree")
    (tree / "rtl" / "rx_word.sv").write_text("module rx_word (\n")
    with pytest.raises(reset_bench.ResetBenchError):
        reset_bench.run(tmp_path / "run", tree)
