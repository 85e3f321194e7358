import json
import math
from pathlib import Path

import numpy as np

from . import pump


class ParameterError(ValueError):
    pass


SCALARS = ("vdd_v", "reference_hz", "pushing_hz_per_v", "preset_v")
POSITIVE = ("vdd_v", "reference_hz")
GROUPS = {
    "filter": ("r_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"),
    "detector": ("reset_delay_s", "offset_s"),
    "divider": ("delay_s",),
    "monitor": ("low_v", "high_v"),
}

# The detector's lock test is optional until the detector carries it. Without it the
# loop model has no phase_ok output (it reads None).
OPTIONAL = {"detector": ("phase_ok_threshold_s",)}

# Steady current into the vtune node at the lock point, positive when it raises vtune. The corner
# files written before it was measured lack it, so it reads None and the model takes no current.
OPTIONAL_SCALARS = ("vtune_current_a",)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text(), parse_constant=_refuse_constant)
    except (ValueError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None
    try:
        return check(data)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(data, path):
    checked = check(data)
    Path(path).write_text(json.dumps(plain(checked), indent=1) + "\n")
    return checked


def plain(data):
    """The checked parameters as JSON types, arrays as lists."""
    if isinstance(data, dict):
        return {key: plain(value) for key, value in data.items() if value is not None}
    if isinstance(data, np.ndarray):
        return data.tolist()
    if isinstance(data, (list, tuple)):
        return [plain(value) for value in data]
    if isinstance(data, np.generic):
        return data.item()
    return data


def check(data):
    """Checked copy of a parameter set, with the tables as numpy arrays."""
    data = plain(data)
    if not isinstance(data, dict):
        raise ParameterError("the parameters must be a JSON object")
    result = {}

    for key in ("generated_by", "corner", "source"):
        value = data.get(key)
        if not isinstance(value, str) or not value.strip():
            raise ParameterError(f"{key} must be a non-empty string")
        result[key] = value

    for key in SCALARS:
        result[key] = _number(data, key)
    for key in POSITIVE:
        if result[key] <= 0:
            raise ParameterError(f"{key} must be positive")
    for key in OPTIONAL_SCALARS:
        result[key] = _number(data, key) if key in data else None
    ratio = data.get("ratio")
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 2:
        raise ParameterError("ratio must be an integer of at least 2")
    result["ratio"] = ratio

    for group, keys in GROUPS.items():
        block = data.get(group)
        if not isinstance(block, dict):
            raise ParameterError(f"{group} is missing")
        result[group] = {key: _number(block, key, group) for key in keys}
        for key in OPTIONAL.get(group, ()):
            result[group][key] = _number(block, key, group) if key in block else None

    for key in GROUPS["filter"]:
        if result["filter"][key] <= 0:
            raise ParameterError(f"filter.{key} must be positive")
    for key in ("reset_delay_s",):
        if result["detector"][key] < 0:
            raise ParameterError(f"detector.{key} must not be negative")
    threshold = result["detector"]["phase_ok_threshold_s"]
    if threshold is not None and threshold <= 0:
        raise ParameterError("detector.phase_ok_threshold_s must be positive")
    if result["divider"]["delay_s"] < 0:
        raise ParameterError("divider.delay_s must not be negative")
    low, high = result["monitor"]["low_v"], result["monitor"]["high_v"]
    if not 0 < low < high < result["vdd_v"]:
        raise ParameterError("monitor thresholds must satisfy 0 < low_v < high_v < vdd_v")
    if not 0 < result["preset_v"] < result["vdd_v"]:
        raise ParameterError("preset_v must lie between the rails")

    result["tuning"] = _tuning(data.get("tuning"))
    result["pump"] = _pump(data.get("pump"))
    return result


def _refuse_constant(name):
    raise ValueError(f"{name} is not a number")


def _number(block, key, group=None):
    label = f"{group}.{key}" if group else key
    if key not in block:
        raise ParameterError(f"{label} is missing")
    value = block[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{label} must be a finite number, not {value!r}")
    return float(value)


def _array(block, key, group, dimensions):
    if key not in block:
        raise ParameterError(f"{group}.{key} is missing")
    try:
        array = np.array(block[key], dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{group}.{key} must be an array of numbers") from None
    if array.ndim != dimensions or array.size == 0:
        raise ParameterError(f"{group}.{key} must be a {dimensions}-dimensional array")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{group}.{key} holds nan or inf")
    return array


def _ascending(array, label):
    if len(array) < 2 or np.any(np.diff(array) <= 0):
        raise ParameterError(f"{label} must hold at least two values in ascending order")


def _tuning(block):
    if not isinstance(block, dict):
        raise ParameterError("tuning is missing")
    raw = block.get("codes")
    if not isinstance(raw, list) or not all(isinstance(code, int) and not isinstance(code, bool) for code in raw):
        raise ParameterError("tuning.codes must be a list of integers")
    codes = np.array(raw, dtype=int)
    # a bench that runs on one code may measure that code alone
    if len(codes) == 0 or np.any(np.diff(codes) <= 0):
        raise ParameterError("tuning.codes must hold at least one code in ascending order")
    if codes[0] < 0 or codes[-1] > 31:
        raise ParameterError("tuning.codes must lie within 0 to 31")
    vtune = _array(block, "vtune_v", "tuning", 1)
    _ascending(vtune, "tuning.vtune_v")
    frequency = _array(block, "freq_hz", "tuning", 2)
    if frequency.shape != (len(codes), len(vtune)):
        raise ParameterError(f"tuning.freq_hz is {frequency.shape[0]} by {frequency.shape[1]}, "
                             f"expected {len(codes)} codes by {len(vtune)} tune voltages")
    if np.any(frequency <= 0):
        raise ParameterError("tuning.freq_hz must be positive")
    result = {"codes": codes, "vtune_v": vtune, "freq_hz": frequency}

    # Points filled in by interpolation are marked false. A table without the mask was simulated at every point.
    if "measured" in block:
        raw = block["measured"]
        if (not isinstance(raw, list) or len(raw) != len(codes)
                or not all(isinstance(row, list) and len(row) == len(vtune) for row in raw)
                or not all(isinstance(value, bool) for row in raw for value in row)):
            raise ParameterError("tuning.measured must hold a list of booleans for each code, one for each tune voltage")
        result["measured"] = np.array(raw, dtype=bool)
    return result


def _pump(block):
    if not isinstance(block, dict):
        raise ParameterError("pump is missing")
    # numpy would read a quoted number in a table as the number itself
    for key in ("vtune_v", "up_a", "down_a", "share_vtune_v", "share_table"):
        values = block.get(key)
        if isinstance(values, list) and not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                                                for value in values):
            raise ParameterError(f"pump.{key} must be a list of numbers")
    vtune = _array(block, "vtune_v", "pump", 1)
    _ascending(vtune, "pump.vtune_v")
    result = {"vtune_v": vtune}
    for key in ("up_a", "down_a"):
        current = _array(block, key, "pump", 1)
        if current.shape != vtune.shape:
            raise ParameterError(f"pump.{key} must have one value for each tune voltage")
        if np.any(current <= 0):
            raise ParameterError(f"pump.{key} must be positive")
        result[key] = current

    # Share of the pump's charge that stays on the filter while vtune jumps with each pulse. filter_share
    # is the share at the lock point, for readers that take one number, and the optional table holds it
    # over vtune.
    low, high = pump.SHARE_LIMITS
    shares = [_number(block, "filter_share", "pump")]
    result["filter_share"] = shares[0]
    if "share_vtune_v" in block or "share_table" in block:
        share_vtune = _array(block, "share_vtune_v", "pump", 1)
        _ascending(share_vtune, "pump.share_vtune_v")
        table = _array(block, "share_table", "pump", 1)
        if table.shape != share_vtune.shape:
            raise ParameterError("pump.share_table must have one value for each of pump.share_vtune_v")
        result |= {"share_vtune_v": share_vtune, "share_table": table}
        shares += table.tolist()
    if not all(low < share < high for share in shares):
        raise ParameterError(f"pump shares must lie between {low} and {high}, not {shares}")
    return result


def copy(source, target, note):
    """Checked copy of a parameter file whose generated_by is note and the netlist that the file names."""
    data = load(source)
    data["generated_by"] = f"{note}, on the {data['source']}"
    return save(data, target)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m model.parameters SOURCE TARGET NOTE")
    try:
        copy(*sys.argv[1:])
    except ParameterError as error:
        sys.exit(f"model.parameters: {error}")
