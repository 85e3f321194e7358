import copy
import functools
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop_runs  # noqa: E402
from model import parameters, tuning  # noqa: E402

CORNERS = Path(__file__).resolve().parent / "cases" / "corners"
LIMIT_PCT = 20
LOW_SCALES = (0.8, 0.5, 0.25)
HIGH_SCALES = (1.25, 2.0, 4.0)
STEPS = ("phase_step", "freq_step")


def scaled_pump(data, scale):
    scaled = copy.deepcopy(data)
    for key in ("up_a", "down_a"):
        scaled["pump"][key] = scaled["pump"][key] * scale
    return scaled


def model_trace(data, code, vtune, phase_error, stop):
    times, errors = loop_runs.model_run(data, code, vtune, phase_error, stop)
    return times - times[0], errors


def step_start(data, step):
    """Band, vtune, first error and stop of the step as bench loop starts it."""
    code = int(tuning.best_band(data, loop_runs.F_TARGET))
    if step == "phase_step":
        vtune = loop_runs.tune_voltage(data, code, loop_runs.F_TARGET)
        return code, vtune, loop_runs.PHASE_STEP, loop_runs.PHASE_STEP_STOP
    vtune = loop_runs.tune_voltage(data, code, loop_runs.F_TARGET + loop_runs.FREQUENCY_STEP)
    return code, vtune, 0.0, loop_runs.FREQUENCY_STEP_STOP


@pytest.fixture(scope="module")
def figures():
    """The row's figure for each scale of the pump current, the unscaled model standing in for the transistors."""
    @functools.cache
    def compare(corner, step):
        data = parameters.load(CORNERS / f"{corner}.json")
        code, vtune, phase_error, stop = step_start(data, step)
        transistor = model_trace(data, code, vtune, phase_error, stop)
        found = {}
        for scale in (1.0, *LOW_SCALES, *HIGH_SCALES):
            model = model_trace(scaled_pump(data, scale), code, vtune, phase_error, loop_runs.model_stop(transistor[0]))
            found[scale] = loop_runs.step_comparison(step, transistor, model)[0]
        return found

    return compare


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_the_unscaled_model_reads_zero(figures, corner, step):
    assert figures(corner, step)[1.0] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale", [0.25, 0.5, 2.0, 4.0])
@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_a_gain_error_of_two_fails_the_row(figures, corner, step, scale):
    assert figures(corner, step)[scale] > LIMIT_PCT


@pytest.mark.parametrize("scales", [LOW_SCALES, HIGH_SCALES], ids=["low", "high"])
@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_the_figure_grows_with_the_gain_error(figures, corner, step, scales):
    found = [figures(corner, step)[scale] for scale in scales]
    assert found == sorted(found) and len(set(found)) == len(found)
