#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import decks  # noqa: E402
import measure  # noqa: E402
from edges import MeasurementError  # noqa: E402
from model import drift, linear  # noqa: E402
from model import parameters as model_parameters  # noqa: E402

LOGIC_RUNNER = Path("tests/logic/run.py")
COMMITTED = Path(__file__).resolve().parents[1] / "tests" / "cases" / "corners"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "txpll.limits.toml"


def response_points(parameters, target_hz=measure.F_TARGET):
    """Loop response on every lock band across the window (linear.window_response)."""
    try:
        points = linear.window_response(parameters, target_hz)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    if not points:
        raise MeasurementError(f"no band reaches {target_hz / 1e6:.0f} MHz inside the tune window")
    return points


def extremes(points):
    """Least and greatest bandwidth and greatest peaking over the points."""
    if not points:
        raise MeasurementError("no response points")
    return {
        "bw_min_mhz": min(point["bandwidth_hz"] for point in points) / 1e6,
        "bw_max_mhz": max(point["bandwidth_hz"] for point in points) / 1e6,
        "peaking_db": max(point["peaking_db"] for point in points),
    }


def lock_time(path):
    """lock_time_us from the logic bench's lock-from-reset case, or None when that bench is absent."""
    if not LOGIC_RUNNER.is_file():
        return None
    done = subprocess.run([sys.executable, str(LOGIC_RUNNER), "--case", "lock_from_reset", "--parameters", str(path)],
                          capture_output=True, text=True)
    found = re.findall(r"^\s*lock_time_us\s*=\s*(\S+)\s*$", done.stdout, re.M)
    if done.returncode != 0 or len(found) != 1:
        tail = (done.stdout + done.stderr).strip().splitlines()[-3:]
        raise MeasurementError(f"the lock-from-reset case failed (exit {done.returncode}): {' | '.join(tail)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasurementError(f"lock_time_us reads {found[0]!r}") from None
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"lock_time_us reads {value}")
    return value


def corner_conditions(corner, limits=LIMITS):
    """(vdd, temp) of a corner, as the limits file names them."""
    try:
        entries = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{limits}: {error}") from None
    found = [entry for entry in entries if entry.get("name") == corner]
    if len(found) != 1 or not {"vdd", "temp"} <= set(found[0]):
        raise MeasurementError(f"{limits} names no supply and temperature for the corner {corner!r}")
    return float(found[0]["vdd"]), float(found[0]["temp"])


def own_conditions(corner, limits=LIMITS):
    """True when the run's supply and temperature are the corner's own, as the limits file names them.

    A run at a crossing of the ranges (the at key of a row) has no corner file to be held against.
    """
    own_vdd, own_temp = corner_conditions(corner, limits)
    conditions = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        try:
            conditions.append(float(os.environ[name]))
        except (KeyError, ValueError):
            raise MeasurementError(f"{name} reads {os.environ.get(name)!r}") from None
    vdd, temp = conditions
    return abs(vdd - own_vdd) < 1e-6 and abs(temp - own_temp) < 1e-6


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def model_figures(folder, includes, corner, with_lock_time=True, with_drift=True):
    # A run at a crossing of the ranges gives the loop response alone: the detector's lock test, the
    # lock time and the drift against the corner file belong to the corner's own conditions.
    own = own_conditions(corner)
    if not own:
        print(f"{os.environ['SIGNOFF_VDD']} V and {os.environ['SIGNOFF_TEMP']} C are not the {corner} corner's own "
              "conditions: no lock test, lock time or parameter drift", file=sys.stderr)
    parameters, notes = measure.measure(folder, includes, corner, with_lock_test=own)
    parameters["generated_by"] += f", revision {revision()}"
    path = folder / "parameters.json"
    parameters = model_parameters.save(parameters, path)

    points = response_points(parameters)
    figures = extremes(points)
    bands = sorted({point["band"] for point in points})
    figures |= {"lock_bands": len(bands), "lock_band_low": bands[0], "lock_band_high": bands[-1]}
    for band in bands:
        # the weakest point of each band across the window, which sets the peaking
        worst = max((point for point in points if point["band"] == band), key=lambda point: point["peaking_db"])
        figures[f"peaking_c{band}_worst_db"] = worst["peaking_db"]
        figures[f"vtune_c{band}_worst_v"] = worst["vtune_v"]
        figures[f"gain_c{band}_worst_mhz_per_v"] = worst["gain_hz_per_v"] / 1e6
        figures[f"pump_c{band}_worst_ua"] = worst["pump_a"] * 1e6
        figures[f"gain_c{band}_least_mhz_per_v"] = min(point["gain_hz_per_v"] for point in points
                                                       if point["band"] == band) / 1e6
    figures["response_points"] = len(points)
    figures["monitor_high_switched"] = int(notes["monitor_high_switched"])
    for point in points:
        if point["where"] not in ("low", "lock", "high"):
            continue
        tag = f"c{point['band']}_{point['where']}"
        figures[f"vtune_{tag}_v"] = point["vtune_v"]
        figures[f"gain_{tag}_mhz_per_v"] = point["gain_hz_per_v"] / 1e6
        figures[f"pump_{tag}_ua"] = point["pump_a"] * 1e6
        figures[f"bw_{tag}_mhz"] = point["bandwidth_hz"] / 1e6
        figures[f"peaking_{tag}_db"] = point["peaking_db"]
    band, vtune, frequency = notes["lock_point"]
    for where, (share, level) in notes["filter_share"].items():
        figures[f"pump_filter_share_{where}"] = share
        figures[f"pump_filter_share_{where}_vtune_v"] = level
    figures |= {
        "best_band": band,
        "start_check_mhz": notes["start_check"] / 1e6,
        "table_offset_mhz": notes["table_offset"] / 1e6,
        "divider_delay_ps": parameters["divider"]["delay_s"] * 1e12,
        "pushing_mhz_per_v": parameters["pushing_hz_per_v"] / 1e6,
        "reset_overlap_ps": parameters["detector"]["reset_delay_s"] * 1e12,
        "static_offset_ps": parameters["detector"]["offset_s"] * 1e12,
        "r_kohm": parameters["filter"]["r_ohm"] / 1e3,
        "c1_pf": parameters["filter"]["c1_f"] * 1e12,
        "c2_pf": parameters["filter"]["c2_f"] * 1e12,
        "r3_kohm": parameters["filter"]["r3_ohm"] / 1e3,
        "c3_pf": parameters["filter"]["c3_f"] * 1e12,
        "monitor_low_v": parameters["monitor"]["low_v"],
        "monitor_high_v": parameters["monitor"]["high_v"],
        "preset_v": parameters["preset_v"],
    }
    if parameters["vtune_current_a"] is not None:
        figures["vtune_current_na"] = parameters["vtune_current_a"] * 1e9
    # a sign whose flag never falls is printed as not flagged, since no threshold exists for it
    if "lock_test" in notes:
        for name, value in zip(("lag", "lead"), notes["lock_test"]):
            figures[f"phase_ok_{name}_flagged"] = int(value is not None)
            if value is not None:
                figures[f"phase_ok_{name}_ps"] = value * 1e12
    threshold = parameters["detector"]["phase_ok_threshold_s"]
    if threshold is not None:
        figures["phase_ok_threshold_ps"] = threshold * 1e12
    # the logic's lock needs the detector's lock test, which the model lacks without its threshold
    lock_test = parameters["detector"]["phase_ok_threshold_s"] is not None
    if with_lock_time and own and not lock_test:
        print("no lock time: the detector has no phase_ok output, so the model has no lock test", file=sys.stderr)
    elif with_lock_time and own:
        time = lock_time(path)
        if time is not None:
            figures["lock_time_us"] = time

    # last, so that make corners can take the parameters of a run that failed only here
    if with_drift and own:
        try:
            worst, source = drift.drift(parameters, model_parameters.load(COMMITTED / f"{corner}.json"))
        except model_parameters.ParameterError as error:
            raise MeasurementError(f"parameter drift: {error}") from None
        figures["parameter_drift"] = worst
        print(f"parameter drift {worst:.3g} tolerances, set by {source}", file=sys.stderr)
    return parameters, figures


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "at":
        # the signoff sim options that run one corner at its own supply and temperature (make corners)
        vdd, temp = corner_conditions(sys.argv[2])
        print(f"--at vdd={vdd:g} --at temp={temp:g}")
        return 0
    mode = sys.argv[1] if len(sys.argv) == 2 else None
    if mode not in ("model", "loop"):
        print("usage: loop.py model | loop | at CORNER", file=sys.stderr)
        return 2
    folder, includes = decks.environment()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise decks.SimulationError("SIGNOFF_CORNER not set")
    if mode == "model":
        _, figures = model_figures(folder, includes, corner)
    else:
        import loop_runs

        parameters, state = measure.measure_loop(folder, includes, corner)
        parameters["generated_by"] += f", revision {revision()}"
        parameters = model_parameters.save(parameters, folder / "parameters.json")
        figures = loop_runs.run(folder, includes, parameters, state)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.SimulationError, MeasurementError, model_parameters.ParameterError, ValueError) as error:
        print(f"loop.py failed: {error}", file=sys.stderr)
        sys.exit(1)
