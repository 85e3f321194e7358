import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file into {name: (time, value)}.

    The file holds a time column before every vector. With wr_vecnames set the
    first line names them, and that header is checked against names when given.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: empty")

    header = None
    if not _is_number(lines[0].split()[0]):
        header = lines[0].split()
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: a header and no data")

    try:
        rows = [[float(field) for field in line.split()] for line in lines]
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    width = len(rows[0])
    if width < 2 or width % 2 or any(len(row) != width for row in rows):
        raise MeasurementError(f"{path}: rows must hold time and value pairs of one width")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf")

    count = width // 2
    if header is not None:
        if len(header) != width or any(header[2 * index].lower() != "time" for index in range(count)):
            raise MeasurementError(f"{path}: header does not match the columns")
        found = [header[2 * index + 1] for index in range(count)]
    else:
        found = None
    if names is None:
        names = found if found is not None else [f"v{index}" for index in range(count)]
    elif len(names) != count:
        raise MeasurementError(f"{path}: {count} vectors, expected {len(names)}")
    elif found is not None and [name.lower() for name in found] != [name.lower() for name in names]:
        raise MeasurementError(f"{path}: vectors {found}, expected {list(names)}")

    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    for index in range(1, count):
        if not np.array_equal(data[:, 2 * index], time):
            raise MeasurementError(f"{path}: time columns differ")
    return {name: (time, data[:, 2 * index + 1]) for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, value, level, direction="rise", hysteresis=0.0):
    """Times at which value crosses level in one direction, linearly interpolated.

    A crossing counts only after the signal has been at least hysteresis beyond
    level on the other side, so ringing near the threshold gives one edge.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and value must be one-dimensional and of one length")
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be rise or fall, not {direction}")
    sign = 1.0 if direction == "rise" else -1.0
    above = sign * (value - level)
    below = above < -hysteresis if hysteresis > 0 else above < 0

    found = []
    armed = False
    for index in range(len(value)):
        if below[index]:
            armed = True
        elif armed and above[index] >= 0:
            fraction = -above[index - 1] / (above[index] - above[index - 1])
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(found)


def pair_edges(reference, feedback, period):
    """Pair each reference edge with the nearest feedback edge within half a period.

    Returns (reference times, feedback times) of the pairs, in order. Edges
    that find no partner are dropped, and a feedback edge is used only once.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if period <= 0:
        raise MeasurementError("period must be positive")
    if len(reference) == 0 or len(feedback) == 0:
        raise MeasurementError("no edges to pair")

    pairs = []
    used = set()
    for edge in reference:
        nearest = int(np.argmin(np.abs(feedback - edge)))
        if abs(feedback[nearest] - edge) < period / 2 and nearest not in used:
            pairs.append((edge, feedback[nearest]))
            used.add(nearest)
    if not pairs:
        raise MeasurementError("no reference edge has a feedback edge within half a period")
    pairs = np.array(pairs)
    return pairs[:, 0], pairs[:, 1]


def phase_errors(reference, feedback, period):
    """Signed errors feedback minus reference of every edge pair (positive when feedback lags)."""
    ref_times, fb_times = pair_edges(reference, feedback, period)
    return ref_times, fb_times - ref_times


def worst_phase_error(reference, feedback, period, cycles):
    """The signed error of largest magnitude over the last cycles reference edges.

    Every one of those reference edges must have found its feedback edge, so a
    missing or extra feedback edge fails rather than shortening the window.
    """
    ref_times, errors = phase_errors(reference, feedback, period)
    if len(errors) < cycles:
        raise MeasurementError(f"{len(errors)} edge pairs, {cycles} needed")
    window = ref_times[-cycles:]
    if np.any(np.abs(np.diff(window) - period) > period / 4):
        raise MeasurementError("the last reference edges are not all paired with feedback edges")
    last = errors[-cycles:]
    return float(last[np.argmax(np.abs(last))])


def period_over(times, cycles):
    """Mean period over the last cycles periods of a sequence of edge times."""
    times = np.asarray(times, dtype=float)
    if len(times) < cycles + 1:
        raise MeasurementError(f"{len(times)} edges, {cycles + 1} needed")
    span = times[-1] - times[-1 - cycles]
    if span <= 0:
        raise MeasurementError("edge times do not increase")
    return span / cycles


def frequency_error(reference, feedback, cycles):
    """Signed (f_fb / f_ref - 1) over the last cycles periods of each."""
    return period_over(reference, cycles) / period_over(feedback, cycles) - 1.0


def frequency(time, value, start, stop, level=0.0):
    """Frequency from rising crossings of level between start and stop."""
    edges = crossings(time, value, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} rising crossings between {start:g} and {stop:g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def average(time, value, start, stop):
    """Time average of value over [start, stop], trapezoidal on the given samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    result = float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (stop - start))
    if not math.isfinite(result):
        raise MeasurementError("average is not finite")
    return result
