import numpy as np

# step of the central difference for the gain
GAIN_STEP_V = 1e-3
# resolution of the search for the tune voltage that gives a frequency
SEARCH_POINTS = 601


def frequency(parameters, code, vtune):
    """Oscillator frequency in Hz at a band code and tune voltage (scalar or array).

    Measured codes are linear in vtune and held at the table ends.
    """
    table = parameters["tuning"]
    lower, upper, share = rows(parameters, code)
    vtune = np.asarray(vtune, dtype=float)
    if upper is None:
        return _row(table, lower, vtune)
    return between(_row(table, lower, vtune), _row(table, upper, vtune), share)


def rows(parameters, code):
    """Table rows that give a code's frequency, as (lower, upper, share).

    A measured code is its own row, with upper and share None. Any other code
    lies the share of the way from the measured code below to the one above.
    """
    codes = parameters["tuning"]["codes"]
    if not codes[0] <= code <= codes[-1] or int(code) != code:
        raise ValueError(f"band code {code} outside the measured {codes[0]} to {codes[-1]}")
    upper = int(np.searchsorted(codes, code))
    if codes[upper] == code:
        return upper, None, None
    lower = upper - 1
    return lower, upper, float((code - codes[lower]) / (codes[upper] - codes[lower]))


def between(below_hz, above_hz, share):
    """Frequency a share of the way between two codes.

    1/f^2 is linear in the code, since the bank adds capacitance in equal steps.
    """
    below = below_hz ** -2
    above = above_hz ** -2
    return (below + share * (above - below)) ** -0.5


def _row(table, index, vtune):
    return np.interp(vtune, table["vtune_v"], table["freq_hz"][index])


def gain(parameters, code, vtune):
    """df/dvtune in Hz/V, one-sided at the table ends."""
    grid = parameters["tuning"]["vtune_v"]
    low = max(vtune - GAIN_STEP_V, grid[0])
    high = min(vtune + GAIN_STEP_V, grid[-1])
    if high <= low:
        raise ValueError(f"vtune {vtune} V lies outside the table")
    return float((frequency(parameters, code, high) - frequency(parameters, code, low)) / (high - low))


def tune_voltage(parameters, code, target_hz):
    """Lowest tune voltage in the table range that gives target_hz on a code, or None."""
    grid = parameters["tuning"]["vtune_v"]
    vtune = np.linspace(grid[0], grid[-1], SEARCH_POINTS)
    error = frequency(parameters, code, vtune) - target_hz
    if error[0] == 0:
        return float(vtune[0])
    change = np.nonzero(np.sign(error[:-1]) * np.sign(error[1:]) <= 0)[0]
    if len(change) == 0:
        return None
    index = change[0]
    low, high = vtune[index], vtune[index + 1]
    for _ in range(60):
        middle = (low + high) / 2
        if np.sign(frequency(parameters, code, middle) - target_hz) == np.sign(error[index]):
            low = middle
        else:
            high = middle
    return float((low + high) / 2)


def all_codes(parameters):
    codes = parameters["tuning"]["codes"]
    return range(int(codes[0]), int(codes[-1]) + 1)


def lock_bands(parameters, target_hz):
    """Codes that reach target_hz with vtune inside the monitor window, ascending."""
    low, high = parameters["monitor"]["low_v"], parameters["monitor"]["high_v"]
    found = []
    for code in all_codes(parameters):
        vtune = tune_voltage(parameters, code, target_hz)
        if vtune is not None and low <= vtune <= high:
            found.append(code)
    return found


def best_band(parameters, target_hz):
    """The code whose target tune voltage lies nearest the window centre."""
    centre = (parameters["monitor"]["low_v"] + parameters["monitor"]["high_v"]) / 2
    best = None
    for code in all_codes(parameters):
        vtune = tune_voltage(parameters, code, target_hz)
        if vtune is not None and (best is None or abs(vtune - centre) < best[0]):
            best = (abs(vtune - centre), code)
    if best is None:
        raise ValueError(f"no band reaches {target_hz / 1e6:.3f} MHz")
    return best[1]


def window_points(parameters, lock):
    """(name, vtune) of a lock band: both window ends, the lock point, and the middle of every
    segment of the tuning table that lies inside the window, where the gain is that segment's slope."""
    low, high = parameters["monitor"]["low_v"], parameters["monitor"]["high_v"]
    grid = parameters["tuning"]["vtune_v"]
    inside = [((left + right) / 2) for left, right in zip(grid[:-1], grid[1:]) if low <= left and right <= high]
    return [("low", low), ("lock", lock), ("high", high)] + [(f"v{middle * 1e3:.1f}mv", middle) for middle in inside]
