import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import reset  # noqa: E402
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
RESULTS = CASES / "logic_results.xml"
RECORD = CASES / "logic_checks.jsonl"


def test_counts_failed_checks_and_crashes():
    count, failures, figures, notes = run.read_results(RESULTS, RECORD, ["first", "second", "third"])
    assert count == 3
    assert len(failures) == 3
    assert failures[0].startswith("second: lock never asserted")
    assert failures[2] == "third: stopped without a verdict"
    assert figures == {"lock_time_us": 17.03}


def test_cases_in_either_order():
    forward = run.read_results(RESULTS, RECORD, ["second", "third"])
    backward = run.read_results(RESULTS, RECORD, ["third", "second"])
    assert forward[0] == backward[0] == 2
    assert sorted(forward[1]) == sorted(backward[1])


def test_missing_case_fails():
    with pytest.raises(run.BenchError, match="not run"):
        run.read_results(RESULTS, RECORD, ["first", "fourth"])


def test_passed_case_without_checks_fails():
    with pytest.raises(run.BenchError, match="passed"):
        run.read_results(RESULTS, CASES / "empty.txt", ["first"])


@pytest.mark.parametrize("results, record", [
    (CASES / "garbled.txt", RECORD),
    (CASES / "missing.xml", RECORD),
    (RESULTS, CASES / "logic_garbled.jsonl"),
])
def test_garbled_input_fails(results, record):
    with pytest.raises(run.BenchError):
        run.read_results(results, record, ["first"])


def test_reads_unknown_outputs():
    assert reset.unknown_outputs("unknown: lock 1\nunknown_outputs = 2\n") == 2
    assert reset.unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("log", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n"])
def test_missing_or_repeated_figure_fails(log):
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log)
