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
