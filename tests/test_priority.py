import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402

CHILD = [sys.executable, "-c", "import os; print(os.nice(0))"]


def test_a_critical_run_is_raised_where_the_user_may():
    if os.geteuid() == 0:
        done = subprocess.run(CHILD, capture_output=True, text=True, preexec_fn=decks.raise_priority, check=True)
        assert int(done.stdout) == os.nice(0) + decks.RAISED_NICE
    else:
        # the reason simulate asks for root before raising
        with pytest.raises(subprocess.SubprocessError):
            subprocess.run(CHILD, capture_output=True, text=True, preexec_fn=decks.raise_priority)


def test_the_raised_niceness_is_below_the_default():
    assert decks.RAISED_NICE < 0


@pytest.fixture
def niceness_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\nnice > nice.txt\necho \"print of the operating point\"\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


@pytest.mark.parametrize("critical", [False, True])
def test_side_by_side_runs_take_the_priority_asked_for(niceness_ngspice, critical):
    decks.simulate_many(niceness_ngspice, [("op", "* op\n", None)], 1, critical)
    found = int((niceness_ngspice / "nice.txt").read_text())
    raised = critical and os.geteuid() == 0
    assert found == os.nice(0) + (decks.RAISED_NICE if raised else 0)


@pytest.mark.parametrize("critical", [False, True])
def test_a_single_run_takes_the_priority_asked_for(niceness_ngspice, critical):
    decks.simulate(niceness_ngspice, "op", "* op\n", None, transient=False, critical=critical)
    found = int((niceness_ngspice / "nice.txt").read_text())
    raised = critical and os.geteuid() == 0
    assert found == os.nice(0) + (decks.RAISED_NICE if raised else 0)
