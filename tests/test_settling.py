import copy
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import edges  # noqa: E402
import loop_runs  # noqa: E402
import settling  # noqa: E402
from model import parameters, tuning  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 6.4e-9
PS = 1e-12


def trace(values, start=0.0):
    values = np.asarray(values, dtype=float) * PS
    return start + np.arange(len(values)) * PERIOD, values


# peak response

@pytest.mark.parametrize("sign", [1, -1])
def test_peak_and_half_time_of_a_known_trace(sign):
    times, errors = trace([0, 2, 4, 6, 8, 10, 8, 6])
    peak, half_time = settling.peak_response(times, sign * errors)
    assert peak == pytest.approx(sign * 10 * PS)
    assert half_time == pytest.approx(2.5 * PERIOD)


def test_half_time_counts_from_the_first_sample():
    times, errors = trace([1, 3, 9, 12, 7, 5])
    reference = settling.peak_response(times, errors)
    assert reference[1] == pytest.approx((1 + 3 / 6) * PERIOD)
    assert settling.peak_response(times + 3e-9, errors) == pytest.approx(reference)


def test_largest_magnitude_wins_over_the_other_sign():
    assert settling.peak_response(*trace([0, 4, 7, 3, -2, -9, -4, 0]))[0] == pytest.approx(-9 * PS)
    assert settling.peak_response(*trace([0, -4, -9, -3, 2, 7, 4, 0]))[0] == pytest.approx(-9 * PS)


def test_peak_after_the_first_crossing():
    times, errors = trace([100, 60, 20, -4, -10, -12, -8, -4])
    peak, half_time = settling.peak_response(times, errors, after_crossing=True)
    assert peak == pytest.approx(-12 * PS)
    assert half_time == pytest.approx((3 + 1 / 3) * PERIOD)
    assert settling.peak_response(times, errors) == pytest.approx((100 * PS, 0.0))


def test_half_level_just_after_the_crossing_is_interpolated_across_zero():
    peak, half_time = settling.peak_response(*trace([100, 50, -20, -10, -2, 0]), after_crossing=True)
    assert peak == pytest.approx(-20 * PS)
    assert half_time == pytest.approx((1 + 6 / 7) * PERIOD)


@pytest.mark.parametrize("values, after_crossing", [
    ([0, 5], False),
    ([0, 5, float("nan"), 2], False),
    ([0, 2, 4, 6, 8], False),
    ([0, 0, 0, 0], False),
    ([50, 30, 10, 5, 2], True),
    ([0, -3, -6, -2], True),
])
def test_peak_response_bad_trace_fails(values, after_crossing):
    with pytest.raises(edges.MeasurementError):
        settling.peak_response(*trace(values), after_crossing=after_crossing)


def test_peak_response_rejects_unordered_times():
    times, errors = trace([0, 4, 9, 6, 2])
    times[2], times[3] = times[3], times[2]
    with pytest.raises(edges.MeasurementError):
        settling.peak_response(times, errors)


def test_peak_response_rejects_text():
    with pytest.raises(edges.MeasurementError):
        settling.peak_response(["0", "6.4n", "12.8n"], ["0", "3p", "1p"])


def test_peak_response_rejects_unequal_lengths():
    times, errors = trace([0, 4, 9, 6, 2])
    with pytest.raises(edges.MeasurementError):
        settling.peak_response(times[:-1], errors)


# larger difference

@pytest.mark.parametrize("model, schematic, expected", [
    ((40e-12, 110e-9), (50e-12, 100e-9), 20.0),
    ((55e-12, 80e-9), (50e-12, 100e-9), 20.0),
    ((60e-12, 95e-9), (50e-12, 100e-9), 20.0),
    ((50e-12, 130e-9), (50e-12, 100e-9), 30.0),
    ((-60e-12, 100e-9), (-50e-12, 100e-9), 20.0),
    ((50e-12, 100e-9), (50e-12, 100e-9), 0.0),
])
def test_larger_difference_in_either_figure(model, schematic, expected):
    assert settling.larger_difference_pct(model, schematic) == pytest.approx(expected)


def test_larger_difference_is_over_the_schematic():
    assert settling.larger_difference_pct((100e-12, 1e-9), (50e-12, 1e-9)) == pytest.approx(100)
    assert settling.larger_difference_pct((50e-12, 1e-9), (100e-12, 1e-9)) == pytest.approx(50)


@pytest.mark.parametrize("model, schematic", [
    ((50e-12, 100e-9), (0.0, 100e-9)),
    ((50e-12, 100e-9), (50e-12, 0.0)),
    ((float("nan"), 100e-9), (50e-12, 100e-9)),
    ((50e-12, 100e-9), (50e-12, float("inf"))),
    ((50e-12,), (50e-12, 100e-9)),
    ((50e-12, 100e-9, 1.0), (50e-12, 100e-9, 1.0)),
    (("50p", 100e-9), (50e-12, 100e-9)),
    (None, (50e-12, 100e-9)),
])
def test_larger_difference_bad_input_fails(model, schematic):
    with pytest.raises(edges.MeasurementError):
        settling.larger_difference_pct(model, schematic)


# the model's frequency-step figures against the pump current

STOP = 1.6e-6
FREQUENCY_STEP = -2.5e6
SCALES = (0.5, 2.0)


def frequency_step(hand, scale):
    scaled = copy.deepcopy(hand)
    for key in ("up_a", "down_a"):
        scaled["pump"][key] = scaled["pump"][key] * scale
    low = tuning.tune_voltage(hand, 13, 5e9 + FREQUENCY_STEP)
    times, errors = loop_runs.model_run(scaled, 13, low, 0.0, STOP)
    peak, half_time = settling.peak_response(times - times[0], errors)
    return {"freq_peak": peak, "freq_half_time": half_time, "freq_trace": (times, errors)}


@pytest.fixture(scope="module")
def runs():
    hand = parameters.load(CASES / "model_hand.json")
    return {scale: frequency_step(hand, scale) for scale in (1.0, *SCALES)}


@pytest.mark.parametrize("scale", SCALES)
@pytest.mark.parametrize("figure", ["freq_peak", "freq_half_time"])
def test_compared_figures_follow_the_pump_current(runs, figure, scale):
    change = runs[scale][figure] / runs[1.0][figure] - 1
    assert abs(change) > 0.2
    assert (change > 0) == (scale < 1)


@pytest.mark.parametrize("offset", [1e-12, -1e-12])
def test_half_time_holds_under_a_picosecond(runs, offset):
    times, errors = runs[1.0]["freq_trace"]
    reference = runs[1.0]["freq_half_time"]
    moved = [settling.peak_response(times, errors + offset)[1]]
    for index in range(len(errors)):
        bumped = errors.copy()
        bumped[index] += offset
        moved.append(settling.peak_response(times, bumped)[1])
    assert max(abs(np.array(moved) / reference - 1)) < 0.1
