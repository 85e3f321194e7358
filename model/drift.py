"""Deviation of a fresh parameter set from a committed one, in units of each parameter's tolerance."""
import math

import numpy as np

from . import tuning
from .parameters import ParameterError

RELATIVE = 0.02
TABLE_HZ = 2e6
GAIN_HZ_PER_V = 5e6
TARGET_HZ = 5.0e9
# grid voltages of the two sets are matched to a microvolt
GRID_DIGITS = 6


def drift(fresh, committed):
    """(worst, name): the largest deviation in tolerances and the parameter that sets it.

    The pump is compared on its table's up and down currents at every point of
    either table, and the tuning table on the rows of the lock bands of either set,
    at the grid points that both tables share and both simulated.
    """
    found = filter_deviations(fresh, committed)
    found += pump_deviations(fresh, committed)
    found += share_deviations(fresh, committed)
    found += tuning_deviations(fresh, committed)
    worst, name = max(found, key=lambda item: item[0])
    return float(worst), name


def filter_deviations(fresh, committed):
    return [(_relative(_number(fresh, "filter", key), _number(committed, "filter", key)), f"filter.{key}")
            for key in ("r_ohm", "c1_f")]


def pump_deviations(fresh, committed):
    tables = [_pump_table(data) for data in (fresh, committed)]
    grid = sorted({round(float(vtune), GRID_DIGITS) for table in tables for vtune in table["vtune_v"]})
    found = []
    for key in ("up_a", "down_a"):
        for vtune in grid:
            new, old = (float(np.interp(vtune, table["vtune_v"], table[key])) for table in tables)
            found.append((_relative(new, old), f"pump.{key} at {vtune:.3f} V"))
    return found


def share_deviations(fresh, committed):
    shares = [_share(data) for data in (fresh, committed)]
    grid = sorted({round(float(vtune), GRID_DIGITS) for vtunes, _ in shares if vtunes is not None for vtune in vtunes})
    if not grid:
        return [(_relative(shares[0][1], shares[1][1]), "pump.filter_share")]
    found = []
    for vtune in grid:
        new, old = (value if vtunes is None else float(np.interp(vtune, vtunes, value)) for vtunes, value in shares)
        found.append((_relative(new, old), f"pump.filter_share at {vtune:.3f} V"))
    return found


def tuning_deviations(fresh, committed):
    sets = [_tuning_view(data) for data in (fresh, committed)]
    bands = set()
    for view, label in zip(sets, ("fresh", "committed")):
        lock = tuning.lock_bands(view, TARGET_HZ)
        if not lock:
            raise ParameterError(f"the {label} parameters have no lock band at {TARGET_HZ / 1e6:.0f} MHz")
        bands |= set(lock)

    grids = [np.round(view["tuning"]["vtune_v"], GRID_DIGITS) for view in sets]
    common = np.intersect1d(*grids)
    if len(common) < 2:
        raise ParameterError("the two tuning tables share fewer than two grid points")

    found = []
    for band in sorted(bands):
        rows, simulated = [], np.ones(len(common), dtype=bool)
        for view, grid, label in zip(sets, grids, ("fresh", "committed")):
            table = view["tuning"]
            index = np.nonzero(table["codes"] == band)[0]
            if len(index) == 0:
                raise ParameterError(f"lock band {band} has no row in the {label} tuning table")
            columns = [np.nonzero(grid == vtune)[0][0] for vtune in common]
            rows.append(table["freq_hz"][index[0]][columns])
            simulated &= table["measured"][index[0]][columns]
        if np.count_nonzero(simulated) < 2:
            raise ParameterError(f"lock band {band} has fewer than two points that both tables simulated")
        points = common[simulated]
        new, old = (row[simulated] for row in rows)
        for vtune, difference in zip(points, np.abs(new - old)):
            found.append((difference / TABLE_HZ, f"tuning code {band} at {vtune:.3f} V"))
        slopes = [np.diff(row) / np.diff(points) for row in (new, old)]
        for low, high, difference in zip(points[:-1], points[1:], np.abs(slopes[0] - slopes[1])):
            found.append((difference / GAIN_HZ_PER_V, f"gain of code {band} from {low:.3f} to {high:.3f} V"))
    return found


def _relative(new, old):
    if old <= 0:
        raise ParameterError(f"a committed value of {old!r} can't set a relative tolerance")
    return abs(new - old) / old / RELATIVE


def _number(data, *keys):
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"{'.'.join(keys)} is missing")
        value = value[key]
    if isinstance(value, np.generic):
        value = value.item()
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{'.'.join(keys)} must be a finite number, not {value!r}")
    return float(value)


def _vector(data, *keys, dimensions=1):
    value = data
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise ParameterError(f"{'.'.join(keys)} is missing")
        value = value[key]
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{'.'.join(keys)} must be an array of numbers") from None
    if array.ndim != dimensions or array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{'.'.join(keys)} must be a {dimensions}-dimensional array of finite numbers")
    return array


def _grid(data, *keys):
    grid = _vector(data, *keys)
    if len(grid) < 2 or np.any(np.diff(grid) <= 0):
        raise ParameterError(f"{'.'.join(keys)} must hold at least two values in ascending order")
    return grid


def _pump_table(data):
    table = {"vtune_v": _grid(data, "pump", "vtune_v")}
    for key in ("up_a", "down_a"):
        table[key] = _vector(data, "pump", key)
        if table[key].shape != table["vtune_v"].shape:
            raise ParameterError(f"pump.{key} must have one value for each tune voltage")
    return table


def _share(data):
    """(None, share) for one share, or (tune voltages, shares) for a share measured against vtune."""
    pump = data.get("pump") if isinstance(data, dict) else None
    value = pump.get("filter_share") if isinstance(pump, dict) else None
    if isinstance(value, (list, tuple, np.ndarray)):
        vtunes = _vector(data, "pump", "share_vtune_v")
        shares = _vector(data, "pump", "filter_share")
        if shares.shape != vtunes.shape:
            raise ParameterError("pump.filter_share must have one value for each of pump.share_vtune_v")
        if len(vtunes) > 1 and np.any(np.diff(vtunes) <= 0):
            raise ParameterError("pump.share_vtune_v must be in ascending order")
        return vtunes, shares
    return None, _number(data, "pump", "filter_share")


def _tuning_view(data):
    """The tuning table and monitor window of a set, as the tuning module reads them."""
    codes = _vector(data, "tuning", "codes")
    if np.any(codes != np.round(codes)) or len(codes) < 2 or np.any(np.diff(codes) <= 0):
        raise ParameterError("tuning.codes must be integers in ascending order")
    codes = codes.astype(int)
    if codes[0] < 0 or codes[-1] > 31:
        raise ParameterError("tuning.codes must lie within 0 to 31")
    vtune = _grid(data, "tuning", "vtune_v")
    frequency = _vector(data, "tuning", "freq_hz", dimensions=2)
    if frequency.shape != (len(codes), len(vtune)) or np.any(frequency <= 0):
        raise ParameterError("tuning.freq_hz must hold one positive row for each code on the tune grid")
    measured = np.ones(frequency.shape, dtype=bool)
    raw = data["tuning"].get("measured")
    if raw is not None:
        measured = np.array(raw)
        if measured.shape != frequency.shape or measured.dtype != bool:
            raise ParameterError("tuning.measured must hold one boolean for each entry of tuning.freq_hz")
    monitor = {key: _number(data, "monitor", key) for key in ("low_v", "high_v")}
    return {"tuning": {"codes": codes, "vtune_v": vtune, "freq_hz": frequency, "measured": measured},
            "monitor": monitor}
