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
    count, failures, figures, notes = run.read_results([(RESULTS, RECORD)], ["first", "second", "third"])
    assert count == 3
    assert len(failures) == 3
    assert failures[0].startswith("second: lock never asserted")
    assert failures[2] == "third: stopped without a verdict"
    assert figures == {"lock_time_us": 17.03}


def test_cases_in_either_order():
    forward = run.read_results([(RESULTS, RECORD)], ["second", "third"])
    backward = run.read_results([(RESULTS, RECORD)], ["third", "second"])
    assert forward[0] == backward[0] == 2
    assert sorted(forward[1]) == sorted(backward[1])


def test_missing_case_fails():
    with pytest.raises(run.BenchError, match="not run"):
        run.read_results([(RESULTS, RECORD)], ["first", "fourth"])


def test_passed_case_without_checks_fails():
    with pytest.raises(run.BenchError, match="passed"):
        run.read_results([(RESULTS, CASES / "empty.txt")], ["first"])


@pytest.mark.parametrize("results, record", [
    (CASES / "garbled.txt", RECORD),
    (CASES / "missing.xml", RECORD),
    (RESULTS, CASES / "logic_garbled.jsonl"),
])
def test_garbled_input_fails(results, record):
    with pytest.raises(run.BenchError):
        run.read_results([(results, record)], ["first"])


# cases shared out between processes

PROCESS_1 = (CASES / "logic_process_1.xml", CASES / "logic_process_1.jsonl")
PROCESS_2 = (CASES / "logic_process_2.xml", CASES / "logic_process_2.jsonl")


@pytest.mark.parametrize("parts", [[PROCESS_1, PROCESS_2], [PROCESS_2, PROCESS_1]], ids=["forward", "backward"])
def test_processes_read_as_one(parts):
    whole = run.read_results([(RESULTS, RECORD)], ["first", "second", "third"])
    assert run.read_results(parts, ["first", "second", "third"]) == whole


def test_case_skipped_in_every_process_fails():
    with pytest.raises(run.BenchError, match="not run: second, third"):
        run.read_results([PROCESS_1], ["first", "second", "third"])


def test_case_run_in_two_processes_fails():
    with pytest.raises(run.BenchError, match="two processes"):
        run.read_results([PROCESS_1, PROCESS_2, PROCESS_1], ["first", "second", "third"])


def test_process_without_results_fails():
    with pytest.raises(run.BenchError, match="no results"):
        run.read_results([PROCESS_1, (CASES / "missing.xml", PROCESS_2[1])], ["first", "second", "third"])


@pytest.mark.parametrize("processes", [1, 3, 4, 40])
def test_every_case_in_exactly_one_group(processes):
    groups = run.share_out(list(run.CASES), processes)
    assert len(groups) == min(processes, len(run.CASES))
    assert sorted(case for group in groups for case in group) == sorted(run.CASES)
    for group in groups:
        assert group == [case for case in run.CASES if case in group]


def test_groups_of_about_equal_cpu():
    """With the committed table the alignment sweep outweighs a quarter of the CPU:
    it runs alone and the bench ends with it, while the other three groups end together."""
    loads = sorted(sum(run.CASES[case] for case in group) for group in run.share_out(list(run.CASES), 4))
    longest = max(run.CASES.values())
    second = sorted(run.CASES.values())[-2]
    assert loads[-1] == longest
    assert loads[-2] - loads[0] <= second / 4


def test_shares_out_longest_first(monkeypatch):
    """A table with a known best share: longest first fills two groups to 8 each."""
    monkeypatch.setattr(run, "CASES", {"a": 2, "b": 4, "c": 3, "d": 2, "e": 3, "f": 2})
    groups = run.share_out(list(run.CASES), 2)
    assert sorted(sum(run.CASES[case] for case in group) for group in groups) == [8, 8]


def test_reads_unknown_outputs():
    assert reset.unknown_outputs("unknown: lock 1\nunknown_outputs = 2\n") == 2
    assert reset.unknown_outputs("unknown_outputs = 0\n") == 0


@pytest.mark.parametrize("log", ["", "unknown_outputs = x\n", "unknown_outputs = 1\nunknown_outputs = 1\n"])
def test_missing_or_repeated_figure_fails(log):
    with pytest.raises(reset.ResetTestError):
        reset.unknown_outputs(log)
