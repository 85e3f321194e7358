"""Deviation of a fresh parameter set from a committed one, in units of each parameter's tolerance."""
import numpy as np

from . import pump, tuning
from .parameters import ParameterError, check

RELATIVE = 0.02
TABLE_HZ = 2e6
GAIN_HZ_PER_V = 5e6
TARGET_HZ = 5.0e9
# grid voltages of the two sets are matched to a microvolt
GRID_DIGITS = 6


def drift(fresh, committed):
    """(worst, name): the largest deviation in tolerances and the parameter that sets it.

    The pump is compared on its table's up and down currents at every point of
    either table, the charge share at the lock point and at every point of either
    share table, and the tuning table on the rows of the lock bands of either set,
    at the grid points that both tables share and both simulated.
    """
    fresh, committed = (_checked(data, label) for data, label in ((fresh, "fresh"), (committed, "committed")))
    found = filter_deviations(fresh, committed)
    found += pump_deviations(fresh, committed)
    found += share_deviations(fresh, committed)
    found += tuning_deviations(fresh, committed)
    worst, name = max(found, key=lambda item: item[0])
    return float(worst), name


def filter_deviations(fresh, committed):
    return [(_relative(fresh["filter"][key], committed["filter"][key]), f"filter.{key}") for key in ("r_ohm", "c1_f")]


def pump_deviations(fresh, committed):
    tables = [data["pump"] for data in (fresh, committed)]
    grid = sorted({round(float(vtune), GRID_DIGITS) for table in tables for vtune in table["vtune_v"]})
    found = []
    for key in ("up_a", "down_a"):
        for vtune in grid:
            new, old = (float(np.interp(vtune, table["vtune_v"], table[key])) for table in tables)
            found.append((_relative(new, old), f"pump.{key} at {vtune:.3f} V"))
    return found


def share_deviations(fresh, committed):
    """The lock point's share, and the share at every point of either table as the model reads it.

    A set without a table holds its one share at every tune voltage.
    """
    pumps = [data["pump"] for data in (fresh, committed)]
    found = [(_relative(pumps[0]["filter_share"], pumps[1]["filter_share"]), "pump.filter_share")]
    grid = sorted({round(float(vtune), GRID_DIGITS) for table in pumps for vtune in table.get("share_vtune_v", [])})
    for vtune in grid:
        new, old = (pump.filter_share(table, vtune) for table in pumps)
        found.append((_relative(new, old), f"pump.share_table at {vtune:.3f} V"))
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


def _checked(data, label):
    """The set as the parameter check reads it, so that the drift accepts exactly the files the benches write."""
    try:
        return check(data)
    except ParameterError as error:
        raise ParameterError(f"the {label} parameters: {error}") from None


def _relative(new, old):
    if old <= 0:
        raise ParameterError(f"a committed value of {old!r} can't set a relative tolerance")
    return abs(new - old) / old / RELATIVE


def _tuning_view(data):
    """The tuning table with its mask, every point simulated where the set has none."""
    table = data["tuning"]
    if len(table["codes"]) < 2:
        raise ParameterError("tuning.codes must hold at least two codes")
    measured = table.get("measured", np.ones(table["freq_hz"].shape, dtype=bool))
    return {"tuning": table | {"measured": measured}, "monitor": data["monitor"]}
