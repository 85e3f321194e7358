import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

import cases  # noqa: E402
from model import tuning  # noqa: E402


@pytest.fixture(scope="module")
def parameters():
    return cases.typical()


def errors(parameters, lower, offset):
    target = cases.target_hz(parameters)
    return [float(tuning.frequency(parameters, code, parameters["preset_v"])) + offset - target
            for code in (lower, lower + 1)]


def test_pairs_have_the_trial_code_below(parameters):
    labels = [label for label, _ in cases.tie_alignments(parameters)]
    lowers = sorted({int(label.split("/")[0]) for label in labels})
    best = tuning.best_band(parameters, cases.target_hz(parameters))
    assert len(lowers) == 2 and all(code % 2 == 1 for code in lowers)
    assert all(best - 2 <= code <= best + 1 for code in lowers)
    assert len(labels) == 2 * len(cases.TIE_FRACTIONS)


def test_target_placed_past_the_midpoint(parameters):
    for label, offset in cases.tie_alignments(parameters):
        lower = int(label.split("/")[0])
        fraction = float(label.split(" at ")[1])
        upper_error, lower_error = errors(parameters, lower, offset)[::-1]
        step = lower_error - upper_error
        assert lower_error > 0 > upper_error
        assert (lower_error + upper_error) / 2 / step == pytest.approx(fraction, abs=1e-9)


def test_trial_code_reads_a_count_or_the_pair_is_measured_again(parameters):
    # below one count the trial code could read 0 and a one-window comparison could keep it,
    # unless the two true errors are within a count, so their readings are too and the span decides
    window = 128
    for label, offset in cases.tie_alignments(parameters):
        lower = int(label.split("/")[0])
        upper_error, lower_error = errors(parameters, lower, offset)[::-1]
        counts = 2 * window / cases.target_hz(parameters)
        assert lower_error * counts > 1 or (lower_error + upper_error) * counts < 1, label


def test_upper_code_is_best(parameters):
    target = cases.target_hz(parameters)
    for label, offset in cases.tie_alignments(parameters):
        lower = int(label.split("/")[0])
        assert tuning.best_band(parameters, target - offset) == lower + 1, label
