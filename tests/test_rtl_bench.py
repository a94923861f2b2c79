import pytest

from scripts import rtl_bench

KNOWN = """\
bench: params from tests/cases/model_params_tt.txt
case bringup: pass
case drift_no_recentre: pass (no lock without re-centring, 41 payload errors)
case offset_range: FAIL status 0x01, offset_range clear
failures = 1
cases = 3
"""


def test_known_output():
    results = rtl_bench.parse(KNOWN)
    assert results == {
        "bringup": (True, ""),
        "drift_no_recentre": (True, "(no lock without re-centring, 41 payload errors)"),
        "offset_range": (False, "status 0x01, offset_range clear"),
    }


def test_missing_failures_line_fails():
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(KNOWN.replace("failures = 1\n", ""))
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(KNOWN.replace("cases = 3\n", ""))
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse("")


@pytest.mark.parametrize("line", [
    "case bringup pass",
    "case bringup: passed",
    "case bringup: FAIL",
    "case bringup: pass extra words",
    "case: pass",
    "failures = one",
    "failures = -1",
])
def test_garbled_line_fails(line):
    text = KNOWN.replace("case bringup: pass", line) if line.startswith("case") \
        else KNOWN.replace("failures = 1", line)
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(text)


def test_count_that_disagrees_fails():
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(KNOWN.replace("failures = 1", "failures = 0"))
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(KNOWN.replace("failures = 1", "failures = 2"))
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(KNOWN.replace("cases = 3", "cases = 4"))
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.parse(KNOWN + "case bringup: pass\n")


def test_run_must_name_the_cases_it_was_given():
    groups = [["bringup", "drift_no_recentre", "offset_range"]]
    assert len(rtl_bench.merge([KNOWN], groups)) == 3
    with pytest.raises(rtl_bench.BenchError):
        rtl_bench.merge([KNOWN], [["bringup", "offset_range"]])
