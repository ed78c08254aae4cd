# ------------------------------------------------------------------------------
# test_logiccases.py : logic bench and reset test readers
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

from logiccases import OutputError, parse_cases, parse_reset  # noqa: E402


def read(name):
    return (CASES / name).read_text()


def test_cases_counted_with_misses():
    cases = parse_cases(read("logic_bench_mixed.txt"))
    assert [name for name, _, _ in cases] == ["cold_start_n8", "slip_without_relock",
                                              "trim_out_of_range"]
    assert [passed for _, passed, _ in cases] == [True, False, True]
    assert "before the phase settled" in cases[1][2]


def test_failure_in_either_position():
    text = read("logic_bench_mixed.txt").splitlines()
    swapped = text[:2] + [text[3], text[2]] + text[4:]
    cases = parse_cases("\n".join(swapped))
    assert [passed for _, passed, _ in cases] == [False, True, True]


def test_cut_run_fails():
    with pytest.raises(OutputError, match="closing count"):
        parse_cases(read("logic_bench_cut.txt"))


def test_garbled_line_fails():
    with pytest.raises(OutputError, match="unreadable"):
        parse_cases(read("logic_bench_garbled.txt"))


def test_count_mismatch_and_empty_fail():
    with pytest.raises(OutputError):
        parse_cases("case a: pass\ncases run: 2\n")
    with pytest.raises(OutputError):
        parse_cases("cases run: 0\n")
    with pytest.raises(OutputError):
        parse_cases("case a: FAIL\ncases run: 1\n")


def test_reset_total_and_rows():
    assert parse_reset(read("reset_unknowns.txt")) == 7
    assert parse_reset("unknown output bits x: 0\nlogic.reset_unknowns = 0\n") == 0


def test_reset_missing_or_inconsistent_fails():
    with pytest.raises(OutputError):
        parse_reset("unknown output bits x: 0\n")
    with pytest.raises(OutputError):
        parse_reset("logic.reset_unknowns = 0\n")
    with pytest.raises(OutputError, match="differs"):
        parse_reset("unknown output bits x: 3\nlogic.reset_unknowns = 0\n")
