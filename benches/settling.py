import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402


def trace(times, errors, least):
    try:
        times = np.asarray(times, dtype=float)
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise edges.MeasurementError("the errors or their times are not numbers") from None
    if times.shape != errors.shape or times.ndim != 1 or len(times) < least:
        raise edges.MeasurementError(f"{len(errors)} errors, at least {least} needed")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise edges.MeasurementError("the errors hold nan, or their times do not increase")
    return times, errors


def peak_response(times, errors, after_crossing=False):
    """Peak phase error (signed) and the time from the first sample at which the error first reaches half of it.

    The half-peak time is interpolated between the two cycles that straddle it. With after_crossing
    both are taken after the error first crosses zero, which suits a run that starts with a phase error.
    """
    times, errors = trace(times, errors, 3)
    first = 0
    if after_crossing:
        if errors[0] == 0:
            raise edges.MeasurementError("the errors start at zero, so they have no first crossing")
        crossed = np.nonzero(np.sign(errors) != np.sign(errors[0]))[0]
        if len(crossed) == 0:
            raise edges.MeasurementError("the errors never cross zero")
        first = int(crossed[0])

    top = first + int(np.argmax(np.abs(errors[first:])))
    peak = float(errors[top])
    if top == len(errors) - 1:
        raise edges.MeasurementError(f"the largest error ({peak * 1e12:.2f} ps) is the last one, not a peak")
    if peak == 0:
        raise edges.MeasurementError("the errors never move")

    # the cycle before a crossing lies on the other side of zero, so it brackets the half level too
    reached = first + int(np.nonzero(errors[first:] * math.copysign(1, peak) >= abs(peak) / 2)[0][0])
    if reached == 0:
        return peak, 0.0
    before, after = errors[reached - 1], errors[reached]
    fraction = (peak / 2 - before) / (after - before)
    half_time = times[reached - 1] + fraction * (times[reached] - times[reached - 1])
    return peak, float(half_time - times[0])


def larger_difference_pct(model, transistor):
    """Larger magnitude of the model's differences from the transistor in peak and half-peak time, in percent."""
    try:
        pairs = [(float(first), float(second)) for first, second in zip(model, transistor, strict=True)]
    except (TypeError, ValueError):
        pairs = []
    if len(pairs) != 2:
        raise edges.MeasurementError(f"a peak and a half-peak time of each run needed, not {model!r} and {transistor!r}")
    differences = []
    for name, (model_value, transistor_value) in zip(("peak", "half-peak time"), pairs):
        if not math.isfinite(model_value) or not math.isfinite(transistor_value) or transistor_value == 0:
            raise edges.MeasurementError(f"{name}: {model_value!r} (model) against {transistor_value!r} (transistor)")
        differences.append((model_value - transistor_value) / transistor_value * 100)
    return max(abs(value) for value in differences)
