import copy
import json
import os
from pathlib import Path

import cocotb
import numpy as np

from checks import Checks
from closed_loop import (BAND, BAND_OVR, COUNT_ERR, CTRL, CTRL_AUTO_RECAL, CTRL_OVERRIDE, CTRL_PD,
                         CTRL_RESTART, ID, LOCK_CFG, SEARCH, SETTLE, START, STATUS, STATUS_LOL, STATUS_MARGIN,
                         TRACK, WINDOW, ClosedLoop, level)
from model import parameters as model_parameters
from model import tuning
from search_sweep import SearchRig, band_grid, far_pick

ROOT = Path(__file__).resolve().parents[2]

# the specification's stretch figure for lock from reset
LOCK_TIME_LIMIT_S = 20e-6
# longest wait for a lock in any case
LOCK_WAIT_S = 30e-6
# time a lock must then hold
HOLD_S = 4e-6
FREQUENCY_TOLERANCE = 100e-6

WATCHDOG_LIMIT_S = 0.5e-6
STOP_S = 3e-6
# a stop inside a search window, from its cycle 72 of 136
SEARCH_STOP_S = 1e-6
STOP_CYCLE = 72
TIE_STOP_FRACTION = 0.2
RESET_HOLD_S = 200e-9
DRIFT_S = 24e-6
DRIFT_FROM_V, DRIFT_TO_V = 1.14, 1.26
RAIL_OFFSET_HZ = 10e6
RAIL_RAMP_S = 6e-6
RAIL_HOLD_S = 10e-6
FREE_RUN_OFFSET_HZ = 5e6
ID_VALUE = 0x32
BAND_RESET = 16
# target from the midpoint of a pair toward its upper code, in steps
TIE_FRACTIONS = (0.14, 0.16, 0.18, 0.2, 0.22)
TIE_WINDOW, TIE_GUARD = 128, 8
TIE_SEARCH_WAIT_S = 20e-6
SWEEP_ALIGNMENTS = 80
SWEEP_GAINS_HZ_PER_V = (100e6, 135e6)
DITHER_REACH_V = 0.02
DITHER_ABOVE_V = 0.005
# inside the tuning table, which is held flat below 0.3 V
BELOW_WINDOW_V = 0.03
WINDOW_S = 128 * 12.8e-9
TRACK_LIMIT = 16
# past the reach of the table below code 31, as a count error at W = 255
EDGE_NEAR_HZ, EDGE_FAR_HZ = 22e6, 50e6
# the flow's activity window, whole lock windows starting after the lock
ACTIVITY_WINDOWS = 4
ACTIVITY_LEAD_S = 0.5e-6
# inside the reach of code 31 at W = 128
EDGE_LOCK_BELOW_HZ = 10e6


def corner_parameters(corner):
    folder = Path(os.environ.get("LOGIC_CORNERS", ROOT / "tests" / "cases" / "corners"))
    return model_parameters.load(folder / f"{corner}.json")


def typical():
    return corner_parameters("typ")


def target_hz(parameters):
    return parameters["ratio"] * parameters["reference_hz"]


def centre_v(parameters):
    return (parameters["monitor"]["low_v"] + parameters["monitor"]["high_v"]) / 2


def band_step_hz(parameters, code):
    """Frequency between code and the next lower code at the window centre."""
    other = code - 1 if code > 0 else code + 1
    return abs(float(tuning.frequency(parameters, other, centre_v(parameters))
                     - tuning.frequency(parameters, code, centre_v(parameters))))


def with_reference(parameters, frequency_hz):
    changed = copy.deepcopy(parameters)
    changed["reference_hz"] = frequency_hz / changed["ratio"]
    return changed


async def begin(dut, parameters):
    bench = ClosedLoop(dut, parameters)
    await bench.start()
    await bench.release_reset()
    return bench


async def reset_and_lock(dut, checks, parameters):
    """Releases reset and waits for the lock flag; returns the bench and the lock time."""
    bench = await begin(dut, parameters)
    locked = await bench.wait_for(lambda: bench.lock_rises, LOCK_WAIT_S)
    checks.check("lock asserted from reset", locked, f"no lock within {LOCK_WAIT_S * 1e6:.0f} us")
    lock_time = bench.lock_rises[0] - bench.release_s if locked else None
    return bench, lock_time


def closing_checks(checks, bench):
    checks.check("outputs by state", not bench.state_violations, "; ".join(bench.state_violations))
    checks.check("outputs known after reset", bench.unknown_outputs == 0,
                 f"{bench.unknown_outputs} unknown output samples")
    checks.check("lock never read with cal_fail", not bench.lock_with_cal_fail,
                 f"both set at {', '.join(bench.lock_with_cal_fail)}")
    bench.stop()


def band_wrapped(bench):
    codes = [band for _, band in bench.bands]
    return any(abs(second - first) > 16 for first, second in zip(codes, codes[1:]))


async def locked_case(dut, checks, parameters, expect_band=True):
    bench, lock_time = await reset_and_lock(dut, checks, parameters)
    if lock_time is not None:
        checks.check("lock time", lock_time <= LOCK_TIME_LIMIT_S, f"{lock_time * 1e6:.2f} us")
        if expect_band:
            best = tuning.best_band(parameters, target_hz(parameters))
            checks.check("band against best_band", level(dut.band) == best, f"band {level(dut.band)}, best {best}")
    return bench, lock_time


# lock from reset at each corner

async def lock_at_corner(dut, case, parameters):
    checks = Checks(case)
    bench, lock_time = await locked_case(dut, checks, parameters)
    if lock_time is not None:
        checks.figure("lock_time_us", lock_time * 1e6)
        checks.figure("band", level(dut.band))
        await bench.wait(HOLD_S)
        checks.check("lock held", not bench.lock_falls, f"lock fell at {bench.lock_falls}")
        status = await bench.status()
        checks.check("status after lock", status["lock"] and status["cal_done"] and not status["cal_fail"]
                     and not status["lol"], status)
        error = bench.model.frequency_hz / target_hz(parameters) - 1
        checks.check("frequency in lock", abs(error) < FREQUENCY_TOLERANCE, f"{error * 1e6:.1f} ppm")
    checks.check("every state visited", {"START", "SEARCH", "SETTLE", "TRACK"} <= bench.states_seen,
                 sorted(bench.states_seen))
    closing_checks(checks, bench)
    checks.finish()


@cocotb.test(timeout_time=60, timeout_unit="us")
async def lock_from_reset_typ(dut):
    await lock_at_corner(dut, "lock_from_reset_typ", corner_parameters("typ"))


@cocotb.test(timeout_time=60, timeout_unit="us")
async def lock_from_reset_slow(dut):
    await lock_at_corner(dut, "lock_from_reset_slow", corner_parameters("slow"))


@cocotb.test(timeout_time=60, timeout_unit="us")
async def lock_from_reset_fast(dut):
    await lock_at_corner(dut, "lock_from_reset_fast", corner_parameters("fast"))


@cocotb.test(timeout_time=60, timeout_unit="us")
async def lock_from_reset(dut):
    """One lock from reset on the parameter file named by LOGIC_PARAMETERS."""
    await lock_at_corner(dut, "lock_from_reset", model_parameters.load(os.environ["LOGIC_PARAMETERS"]))


# activity in lock for the flow's power figure

@cocotb.test(timeout_time=60, timeout_unit="us")
async def locked_activity(dut):
    """Lock from reset at typical and ACTIVITY_WINDOWS windows in lock, with every input change written
    to the file named by LOGIC_STIMULUS, beside a summary of the run in JSON."""
    checks = Checks("locked_activity")
    parameters = typical()
    bench = ClosedLoop(dut, parameters, record=True)
    await bench.start()
    await bench.release_reset()
    locked = await bench.wait_for(lambda: bench.lock_rises, LOCK_WAIT_S)
    checks.check("lock asserted from reset", locked, f"no lock within {LOCK_WAIT_S * 1e6:.0f} us")
    if locked:
        begin_s = bench.now_s() + ACTIVITY_LEAD_S
        end_s = begin_s + ACTIVITY_WINDOWS * WINDOW_S
        await bench.wait(end_s + ACTIVITY_LEAD_S - bench.now_s())
        checks.check("lock held", not bench.lock_falls, f"lock fell at {bench.lock_falls}")
        path = Path(os.environ["LOGIC_STIMULUS"])
        path.write_text("".join(f"{time} {name} {value}\n" for time, name, value in bench.record))
        to_ps = lambda seconds: round(bench.start_ps + seconds / 1e-12)
        summary = {"lock_ps": to_ps(bench.lock_rises[0]), "band": level(dut.band),
                   "window_ps": [to_ps(begin_s), to_ps(end_s)], "parameters": parameters["corner"]}
        path.with_suffix(".json").write_text(json.dumps(summary, indent=1) + "\n")
    closing_checks(checks, bench)
    checks.finish()


# calibrations that can't succeed

async def unreachable(dut, case, edge_code, factor):
    checks = Checks(case)
    base = typical()
    edge_v = base["vdd_v"] if edge_code == 0 else 0.0
    target = float(tuning.frequency(base, edge_code, edge_v)) * factor
    parameters = with_reference(base, target)
    bench = await begin(dut, parameters)
    await bench.wait(25e-6)
    status = await bench.status()
    checks.check("cal_fail set", status["cal_fail"], status)
    checks.check("lock never asserted", not bench.lock_rises, f"lock at {bench.lock_rises}")
    checks.check("band held at the end code", level(dut.band) == edge_code, f"band {level(dut.band)}")
    checks.check("no wrap of the code", not band_wrapped(bench), [band for _, band in bench.bands])
    closing_checks(checks, bench)
    checks.finish()


@cocotb.test(timeout_time=40, timeout_unit="us")
async def cal_fail_above_code_0(dut):
    await unreachable(dut, "cal_fail_above_code_0", 0, 1.03)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def cal_fail_below_code_31(dut):
    await unreachable(dut, "cal_fail_below_code_31", 31, 0.97)


# band override

async def override(dut, case, code, expect_lock):
    checks = Checks(case)
    parameters = typical()
    bench = await begin(dut, parameters)
    await bench.wait(0.2e-6)
    await bench.write(BAND_OVR, code)
    await bench.write(CTRL, CTRL_OVERRIDE | CTRL_RESTART)
    restarted = bench.now_s()
    bench.states_seen.clear()
    bands_before = len(bench.bands)
    await bench.wait(2e-6)
    checks.check("override code applied", level(dut.band) == code, f"band {level(dut.band)}")
    locked = await bench.wait_for(lambda: bench.lock_rises, 16e-6)
    await bench.wait(2e-6)
    checks.check("search skipped", "SEARCH" not in bench.states_seen, sorted(bench.states_seen))
    changes = [band for _, band in bench.bands[bands_before:]]
    checks.check("no band step", changes in ([], [code]), changes)
    if expect_lock:
        checks.check("lock on the override code", locked, "no lock")
        if locked:
            lock_time = bench.lock_rises[0] - restarted
            checks.check("lock time after restart", lock_time <= 10e-6, f"{lock_time * 1e6:.2f} us")
    else:
        checks.check("lock never asserted", not locked, f"lock at {bench.lock_rises}")
        value = await bench.read(BAND)
        checks.check("vt_low or vt_high reported", value is not None and value & 0x60, f"BAND {value}")
        status = await bench.status()
        checks.check("tune margin flag", status["margin"], status)
    closing_checks(checks, bench)
    checks.finish()


@cocotb.test(timeout_time=40, timeout_unit="us")
async def override_lock(dut):
    parameters = typical()
    await override(dut, "override_lock", tuning.best_band(parameters, target_hz(parameters)), True)


@cocotb.test(timeout_time=40, timeout_unit="us")
async def override_unreachable(dut):
    parameters = typical()
    best = tuning.best_band(parameters, target_hz(parameters))
    code = best + 5 if best + 5 <= 31 else best - 5
    reach = [float(tuning.frequency(parameters, code, v)) for v in (0.0, parameters["vdd_v"])]
    assert not min(reach) <= target_hz(parameters) <= max(reach), "the override code reaches the target"
    await override(dut, "override_unreachable", code, False)


# power-down

@cocotb.test(timeout_time=80, timeout_unit="us")
async def power_down_wake(dut):
    checks = Checks("power_down_wake")
    parameters = typical()
    best = tuning.best_band(parameters, target_hz(parameters))
    bench, lock_time = await locked_case(dut, checks, parameters)
    await bench.write(CTRL, CTRL_PD)
    await bench.wait(2e-6)
    outputs = {name: level(getattr(dut, name)) for name in ("pd", "preset", "pfd_en", "lock", "band")}
    checks.check("powered down", outputs == {"pd": 1, "preset": 1, "pfd_en": 0, "lock": 0, "band": BAND_RESET},
                 outputs)
    status = await bench.status()
    checks.check("OFF without loss of lock", status["state"] == 0 and not status["lol"], status)

    rises = len(bench.lock_rises)
    await bench.write(CTRL, 0)
    woke = bench.now_s()
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, LOCK_WAIT_S)
    checks.check("lock after wake-up", locked, "no lock")
    if locked:
        relock = bench.lock_rises[-1] - woke
        checks.check("lock time after wake-up", relock <= LOCK_TIME_LIMIT_S, f"{relock * 1e6:.2f} us")
        checks.check("band after wake-up", level(dut.band) == best, f"band {level(dut.band)}, best {best}")
    closing_checks(checks, bench)
    checks.finish()


# loss of lock

@cocotb.test(timeout_time=120, timeout_unit="us")
async def loss_of_lock_reference_step(dut):
    checks = Checks("loss_of_lock_reference_step")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)
    band = level(dut.band)

    # beyond the band's reach at either rail
    first_hz = float(tuning.frequency(parameters, band, parameters["vdd_v"])) + band_step_hz(parameters, band) / 2
    bench.reference_hz = first_hz / parameters["ratio"]
    stepped = bench.now_s()
    falls = len(bench.lock_falls)
    lost = await bench.wait_for(lambda: len(bench.lock_falls) > falls, 12e-6)
    checks.check("lock cleared after the step", lost, "lock held")
    await bench.wait(8e-6)
    status = await bench.status()
    checks.check("loss of lock set", status["lol"], status)
    checks.check("no new search without auto_recal", level(dut.band) == band and status["state"] == TRACK,
                 f"band {level(dut.band)}, {status}")
    checks.check("no lock at the stepped reference", len(bench.lock_rises) == 1, bench.lock_rises)
    await bench.write(STATUS, STATUS_LOL)
    status = await bench.status()
    checks.check("loss of lock cleared by writing it", not status["lol"], status)

    # a new calibration at the stepped reference, then a second step with auto_recal
    rises = len(bench.lock_rises)
    await bench.write(CTRL, CTRL_AUTO_RECAL | CTRL_RESTART)
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, LOCK_WAIT_S)
    checks.check("lock after restart at the stepped reference", locked, "no lock")
    band = level(dut.band)
    second_hz = float(tuning.frequency(parameters, band, parameters["vdd_v"])) + band_step_hz(parameters, band) / 2
    second = with_reference(parameters, second_hz)
    bench.reference_hz = second["reference_hz"]
    bench.states_seen.clear()
    rises = len(bench.lock_rises)
    relocked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, LOCK_WAIT_S)
    status = await bench.status()
    checks.check("loss of lock set again", status["lol"], status)
    checks.check("new search with auto_recal", "SEARCH" in bench.states_seen, sorted(bench.states_seen))
    checks.check("lock after the new search", relocked, "no lock")
    best = tuning.best_band(second, target_hz(second))
    checks.check("band after the new search", level(dut.band) == best, f"band {level(dut.band)}, best {best}")
    del stepped
    closing_checks(checks, bench)
    checks.finish()


@cocotb.test(timeout_time=60, timeout_unit="us")
async def railed_off_frequency(dut):
    checks = Checks("railed_off_frequency")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)
    band = level(dut.band)
    top = float(tuning.frequency(parameters, band, parameters["vdd_v"]))
    final = target_hz(parameters) - RAIL_OFFSET_HZ - top

    # a slow pull to the rail, so the loop follows until it can't
    began = bench.now_s()
    bench.offset = lambda now: final * min(1.0, (now - began) / RAIL_RAMP_S)
    falls = len(bench.lock_falls)
    await bench.wait(RAIL_RAMP_S + RAIL_HOLD_S)
    checks.check("lock cleared on the railed loop", len(bench.lock_falls) > falls, "lock held")
    if len(bench.lock_falls) > falls:
        checks.figure("railed_lock_fall_us", (bench.lock_falls[falls] - began) * 1e6)
        checks.figure("railed_lock_fall_vtune_v", bench.fall_vtunes[falls])
    status = await bench.status()
    checks.check("loss of lock set", status["lol"], status)
    checks.check("vtune railed", bench.model.vt_high, f"vtune {bench.model.vtune:.3f} V")
    error = bench.model.frequency_hz - target_hz(parameters)
    checks.check("output off by the offset", abs(error + RAIL_OFFSET_HZ) < 1e6, f"{error / 1e6:.2f} MHz, vtune {bench.model.vtune:.3f} V, c1 {bench.model.c1_v:.3f} V")
    closing_checks(checks, bench)
    checks.finish()


@cocotb.test(timeout_time=60, timeout_unit="us")
async def railed_count_only(dut):
    """The railed loop with the phase test stuck high, so only the running count difference can see it."""
    checks = Checks("railed_count_only")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)
    bench.phase_ok_stuck_high = True
    band = level(dut.band)
    top = float(tuning.frequency(parameters, band, parameters["vdd_v"]))
    final = target_hz(parameters) - RAIL_OFFSET_HZ - top
    began = bench.now_s()
    bench.offset = lambda now: final * min(1.0, (now - began) / RAIL_RAMP_S)
    falls = len(bench.lock_falls)
    railed = await bench.wait_for(lambda: bench.model.vtune >= parameters["vdd_v"] - 0.05, RAIL_RAMP_S + RAIL_HOLD_S)
    checks.check("vtune reaches the rail", railed, f"vtune {bench.model.vtune:.3f} V")
    railed_at = bench.now_s()
    await bench.wait(RAIL_HOLD_S)
    checks.check("lock cleared by the count", len(bench.lock_falls) > falls, "lock held")
    if len(bench.lock_falls) > falls:
        delay = bench.lock_falls[falls] - railed_at
        checks.figure("count_lock_fall_after_rail_us", delay * 1e6)
        checks.check("lock held until the rail", delay > 0, f"{delay * 1e6:.2f} us")
    status = await bench.status()
    checks.check("loss of lock set", status["lol"], status)
    closing_checks(checks, bench)
    checks.finish()


# reset in the middle of a search

@cocotb.test(timeout_time=60, timeout_unit="us")
async def reset_in_search(dut):
    checks = Checks("reset_in_search")
    parameters = typical()
    bench = await begin(dut, parameters)
    searching = await bench.wait_for(lambda: level(dut.state) == SEARCH, 5e-6)
    await bench.wait(3e-6)
    checks.check("search under way", searching and level(dut.state) == SEARCH, f"state {level(dut.state)}")
    dut.rst_n.value = 0
    await bench.wait(20e-9)
    outputs = {name: level(getattr(dut, name)) for name in ("pd", "preset", "pfd_en", "lock", "band", "rdata")}
    checks.check("outputs at reset values", outputs == {"pd": 1, "preset": 1, "pfd_en": 0, "lock": 0,
                                                        "band": BAND_RESET, "rdata": 0}, outputs)
    await bench.release_reset(RESET_HOLD_S)
    locked = await bench.wait_for(lambda: bench.lock_rises, LOCK_WAIT_S)
    checks.check("lock after the second reset", locked, "no lock")
    if locked:
        lock_time = bench.lock_rises[0] - bench.release_s
        checks.check("lock time", lock_time <= LOCK_TIME_LIMIT_S, f"{lock_time * 1e6:.2f} us")
        best = tuning.best_band(parameters, target_hz(parameters))
        checks.check("band against best_band", level(dut.band) == best, f"band {level(dut.band)}, best {best}")
    closing_checks(checks, bench)
    checks.finish()


# supply drift after lock

@cocotb.test(timeout_time=80, timeout_unit="us")
async def supply_drift(dut):
    checks = Checks("supply_drift")
    parameters = typical()
    pushing = parameters["pushing_hz_per_v"]
    vdd = parameters["vdd_v"]
    target = target_hz(parameters)
    best = tuning.best_band(parameters, target)

    # at 1.14 V the best band's window centre sits half a step below 5.000 GHz
    centre = float(tuning.frequency(parameters, best, centre_v(parameters)))
    start = target - band_step_hz(parameters, best) / 2 - centre
    shift = start - pushing * (DRIFT_FROM_V - vdd)

    bench = ClosedLoop(dut, parameters)
    bench.offset = start
    await bench.start()
    await bench.release_reset()
    locked = await bench.wait_for(lambda: bench.lock_rises, LOCK_WAIT_S)
    checks.check("lock at 1.14 V", locked, "no lock")
    band = level(dut.band)
    changes = len(bench.bands)
    vtune_start = bench.model.vtune
    await bench.wait(2e-6)

    began = bench.now_s()
    bench.offset = lambda now: shift + pushing * (
        DRIFT_FROM_V + (DRIFT_TO_V - DRIFT_FROM_V) * min(1.0, (now - began) / DRIFT_S) - vdd)
    falls = len(bench.lock_falls)
    vtunes = []
    while bench.now_s() < began + DRIFT_S + 2e-6:
        await bench.wait(0.5e-6)
        vtunes.append(bench.model.vtune)
    checks.check("band held through the drift", level(dut.band) == band and len(bench.bands) == changes,
                 bench.bands[changes:])
    checks.check("lock held through the drift", locked and len(bench.lock_falls) == falls, bench.lock_falls)
    status = await bench.status()
    checks.check("no loss of lock", not status["lol"], status)
    low, high = parameters["monitor"]["low_v"], parameters["monitor"]["high_v"]
    outside = any(v < low or v > high for v in vtunes)
    checks.check("tune margin flag as the monitor saw it", status["margin"] == outside,
                 f"vtune {vtune_start:.3f} to {min(vtunes):.3f}..{max(vtunes):.3f} V, {status}")
    checks.figure("drift_band", band)
    checks.figure("drift_band_history", [code for _, code in bench.bands])
    checks.figure("drift_vtune_from_v", vtune_start)
    checks.figure("drift_vtune_to_v", vtunes[-1])
    closing_checks(checks, bench)
    checks.finish()


# open loops after SETTLE

@cocotb.test(timeout_time=50, timeout_unit="us")
async def open_loop_enable_low(dut):
    checks = Checks("open_loop_enable_low")
    parameters = typical()
    bench = ClosedLoop(dut, parameters)
    bench.enable_stuck_low = True
    await bench.start()
    await bench.release_reset()
    await bench.wait(30e-6)
    checks.check("windows judged in TRACK", "TRACK" in bench.states_seen, sorted(bench.states_seen))
    checks.check("lock never asserted", not bench.lock_rises, f"lock at {bench.lock_rises}")
    closing_checks(checks, bench)
    checks.finish()


@cocotb.test(timeout_time=50, timeout_unit="us")
async def open_loop_dead_pump(dut):
    checks = Checks("open_loop_dead_pump")
    parameters = typical()
    bench = await begin(dut, parameters)
    settling = await bench.wait_for(lambda: level(dut.state) == SETTLE, LOCK_WAIT_S, poll_s=10e-9)
    checks.check("SETTLE reached", settling, f"state {level(dut.state)}")

    # free-running a few MHz off, so the count alone would pass
    bench.pump_scale = 0.0
    model = bench.model
    bench.offset = target_hz(parameters) + FREE_RUN_OFFSET_HZ - float(
        tuning.frequency(parameters, model.band, model.vtune))
    await bench.wait(25e-6)
    checks.check("windows judged in TRACK", level(dut.state) == TRACK, f"state {level(dut.state)}")
    error = bench.model.frequency_hz - target_hz(parameters)
    checks.check("free-running within a count", abs(error) < 19.5e6, f"{error / 1e6:.2f} MHz")
    checks.check("lock never asserted", not bench.lock_rises, f"lock at {bench.lock_rises}")
    closing_checks(checks, bench)
    checks.finish()


# 5.000 GHz between two mid-range codes

def gap_parameters(parameters, share=0.5, spread=1.0, place=0.5):
    """Each band squeezed to share of a step over the whole tune range, 5.000 GHz in the gap of 15 and 16.

    spread widens the steps about code 15, and place puts 5.000 GHz that far across the gap
    from the reach of code 15 toward that of code 16.
    """
    changed = copy.deepcopy(parameters)
    table = changed["tuning"]
    middle = centre_v(parameters)
    frequencies = np.array(table["freq_hz"], dtype=float)
    span = max(float(row[-1] - row[0]) for row in frequencies)
    smallest_step = min(band_step_hz(parameters, code) for code in range(1, 32))
    squeeze = share * smallest_step / span
    anchor = float(tuning.frequency(parameters, 15, middle))
    for index, row in enumerate(frequencies):
        at_middle = np.interp(middle, table["vtune_v"], row)
        frequencies[index] = anchor + spread * (at_middle - anchor) + squeeze * (row - at_middle)
    table["freq_hz"] = frequencies
    lower, upper = 15, 16
    vdd = parameters["vdd_v"]
    slowest = float(tuning.frequency(changed, lower, 0.0))
    fastest = float(tuning.frequency(changed, upper, vdd))
    table["freq_hz"] = frequencies * target_hz(parameters) / (slowest + place * (fastest - slowest))
    return changed, (lower, upper)


@cocotb.test(timeout_time=60, timeout_unit="us")
async def gap_between_codes(dut):
    checks = Checks("gap_between_codes")
    parameters, pair = gap_parameters(typical())
    reachable = tuning.lock_bands(parameters, target_hz(parameters))
    checks.check("no band reaches the target", not reachable, reachable)
    bench = await begin(dut, parameters)
    # the step back to the code just left comes 26.4 us after reset on the extracted banks' tables,
    # so the run goes on until 15 us of quiet can follow it
    await bench.wait(45e-6)
    status = await bench.status()
    checks.check("cal_fail set", status["cal_fail"], status)
    checks.check("lock never asserted", not bench.lock_rises, f"lock at {bench.lock_rises}")
    settled = [time for time, state in bench.transitions if state == SETTLE]
    after = [code for time, code in bench.bands if settled and time > settled[0]]
    checks.check("kept one of the two codes", level(dut.band) in pair, f"band {level(dut.band)}")
    checks.check("no band cycling", len(after) <= 2, after)
    late = [time for time, _ in bench.bands if time > bench.now_s() - 15e-6]
    checks.check("band settled", not late, f"band changes at {late}")
    closing_checks(checks, bench)
    checks.finish()


# 5.000 GHz near the midpoint of two codes

def tie_alignments(parameters):
    """Frequency offsets that put 5.000 GHz a set fraction of a step above the midpoint of a pair at vref_mid.

    Each pair's lower code is odd, so it is the search's last trial code and the farther of the two.
    Over these fractions it reads at least one count, and a fair comparison can only tie or keep
    the upper code.
    """
    target = target_hz(parameters)
    best = tuning.best_band(parameters, target)
    found = []
    for lower in (code for code in range(best - 2, best + 2) if code % 2 == 1):
        high = float(tuning.frequency(parameters, lower, parameters["preset_v"]))
        low = float(tuning.frequency(parameters, lower + 1, parameters["preset_v"]))
        for fraction in TIE_FRACTIONS:
            place = (high + low) / 2 - fraction * (high - low)
            found.append((f"{lower}/{lower + 1} at {fraction:.2f}", target - place))
    return found


@cocotb.test(timeout_time=300, timeout_unit="us")
async def search_ties(dut):
    checks = Checks("search_ties")
    parameters = typical()
    target = target_hz(parameters)
    window_s = (TIE_WINDOW + TIE_GUARD) * 2 / parameters["reference_hz"]
    alignments = tie_alignments(parameters)
    bench = ClosedLoop(dut, parameters)
    bench.offset = alignments[0][1]
    await bench.start()
    await bench.release_reset()

    remeasured = 0
    for index, (label, offset) in enumerate(alignments):
        if index:
            bench.offset = offset
            await bench.write(CTRL, CTRL_RESTART)
        began = bench.now_s()
        searches = lambda: [time for time, state in bench.transitions if time > began and state == SEARCH]
        settles = lambda: [time for time, state in bench.transitions if time > began and state == SETTLE]
        done = await bench.wait_for(lambda: searches() and settles(), TIE_SEARCH_WAIT_S, poll_s=20e-9)
        if not checks.check(f"search done, {label}", done, f"state {level(dut.state)}"):
            break
        windows = round((settles()[0] - searches()[0]) / window_s)
        remeasured += windows == 8
        best = tuning.best_band(parameters, target - offset)
        checks.check(f"band against best_band, {label}", level(dut.band) == best,
                     f"band {level(dut.band)}, best {best}, {windows} windows")

    checks.check("a tie measured again", remeasured > 0, f"{remeasured} of {len(alignments)} searches")
    checks.figure("search_ties_remeasured", remeasured)
    closing_checks(checks, bench)
    checks.finish()


# reference stopped in lock

@cocotb.test(timeout_time=60, timeout_unit="us")
async def reference_stopped(dut):
    checks = Checks("reference_stopped")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)
    band = level(dut.band)
    falls, en_falls = len(bench.lock_falls), len(bench.en_falls)
    bench.reference_hz = None
    stopped = bench.now_s()
    await bench.wait(STOP_S)
    lock_fall = bench.lock_falls[falls] - stopped if len(bench.lock_falls) > falls else None
    en_fall = bench.en_falls[en_falls] - stopped if len(bench.en_falls) > en_falls else None
    checks.check("lock cleared by the watchdog", lock_fall is not None and lock_fall < WATCHDOG_LIMIT_S,
                 f"after {lock_fall} s")
    checks.check("pfd en dropped by the watchdog", en_fall is not None and en_fall < WATCHDOG_LIMIT_S,
                 f"after {en_fall} s")
    checks.check("lock low while stopped", level(dut.lock) == 0, f"lock {level(dut.lock)}")

    rises = len(bench.lock_rises)
    bench.reference_hz = parameters["reference_hz"]
    await bench.wait(1e-6)
    status = await bench.status()
    checks.check("loss of lock set", status["lol"], status)
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, 12e-6)
    checks.check("lock after the reference returns", locked, "no lock")
    checks.check("band kept", level(dut.band) == band, f"band {level(dut.band)}")
    closing_checks(checks, bench)
    checks.finish()


# register block

@cocotb.test(timeout_time=40, timeout_unit="us")
async def registers(dut):
    checks = Checks("registers")
    parameters = typical()
    bench = await begin(dut, parameters)

    resets = {CTRL: 0, BAND_OVR: BAND_RESET, WINDOW: 128, LOCK_CFG: 4, ID: ID_VALUE}
    for address, wanted in resets.items():
        value = await bench.read(address)
        checks.check(f"reset value at {address}", value == wanted, f"read {value}, wanted {wanted}")
    status = await bench.status()
    checks.check("state field after reset", status["state"] in (START, SEARCH), status)

    writes = [(BAND_OVR, 0x15, 0x15), (BAND_OVR, 0xFF, 0x1F), (WINDOW, 0x40, 0x40), (LOCK_CFG, 0xA7, 0x07),
              (LOCK_CFG, 0x04, 0x04), (CTRL, CTRL_AUTO_RECAL | CTRL_OVERRIDE, 0x06), (CTRL, 0, 0)]
    for address, data, wanted in writes:
        await bench.write(address, data)
        value = await bench.read(address)
        checks.check(f"write {data:#04x} to {address}", value == wanted, f"read {value}, wanted {wanted}")

    # read-only registers keep their values
    band_before = level(dut.band)
    for address in (ID, BAND, COUNT_ERR):
        before = await bench.read(address)
        await bench.write(address, (before or 0) ^ 0xFF)
        after = await bench.read(address)
        checks.check(f"write to read-only {address} ignored", after == before, f"{before} then {after}")
    checks.check("band output after the write to BAND", level(dut.band) == band_before, level(dut.band))
    await bench.write(STATUS, 0xFF)
    status = await bench.status()
    checks.check("status after a write of ones", not status["lock"] and not status["cal_done"]
                 and not status["lol"] and status["state"] in (START, SEARCH), status)

    # restart at a 64-cycle window
    rises = len(bench.lock_rises)
    await bench.write(CTRL, CTRL_RESTART)
    restarted = bench.now_s()
    value = await bench.read(CTRL)
    checks.check("restart reads back zero", value == 0, value)
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, 20e-6)
    checks.check("lock at a 64-cycle window", locked, "no lock")
    if locked:
        lock_time = bench.lock_rises[-1] - restarted
        checks.check("lock time at a 64-cycle window", lock_time < 12.5e-6, f"{lock_time * 1e6:.2f} us")
    value = await bench.read(COUNT_ERR)
    signed = value - 256 if value is not None and value > 127 else value
    checks.check("count error in lock", signed is not None and abs(signed) <= 1, value)
    closing_checks(checks, bench)
    checks.finish()


# search picks over the band grid's alignment

@cocotb.test(timeout_time=5, timeout_unit="ms")
async def search_alignment_sweep(dut):
    """80 placements of 5.000 GHz across one step at two gains, on the typical table at vref_mid.

    The steps scale with the gain, because both come from df/dC of the same tank.
    """
    checks = Checks("search_alignment_sweep")
    parameters = typical()
    target = target_hz(parameters)
    best = tuning.best_band(parameters, target)
    preset = parameters["preset_v"]
    frequencies = [float(tuning.frequency(parameters, code, preset)) for code in range(32)]
    typical_gain = tuning.gain(parameters, best, preset)
    rig = SearchRig(dut, parameters["reference_hz"])
    rig.start()

    far, worst, ties, unfinished, outside = 0, 0.0, 0, [], []
    for gain in SWEEP_GAINS_HZ_PER_V:
        base = band_grid(frequencies, best, gain / typical_gain, target)
        step = base[best - 1] - base[best]
        for index in range(SWEEP_ALIGNMENTS):
            grid = [frequency - (index + 0.5) / SWEEP_ALIGNMENTS * step for frequency in base]
            label = f"{gain / 1e6:.0f} MHz/V, {index}"
            found = await rig.search(grid)
            if found is None:
                unfinished.append(label)
                continue
            kept, windows = found
            is_far, off = far_pick(grid, kept, target)
            far += is_far
            if is_far:
                checks.note(f"far pick at {label}: code {kept}, {off:.3f} of a step from 5.000 GHz, "
                            f"{windows} windows")
            worst = max(worst, off)
            ties += windows == 8
            if kept not in (best - 1, best):
                outside.append(f"{label}: code {kept}")
    rig.stop()

    checks.check("every search ended", not unfinished, unfinished[:5])
    checks.check("kept code one of the pair around 5.000 GHz", not outside, outside[:5])
    checks.figure("search_far_picks", far)
    checks.figure("search_worst_step", worst)
    checks.figure("search_alignments", len(SWEEP_GAINS_HZ_PER_V) * SWEEP_ALIGNMENTS)
    checks.figure("search_ties_measured_again", ties)
    checks.finish()


# a comparator dithering at its threshold

@cocotb.test(timeout_time=80, timeout_unit="us")
async def vt_low_dithering(dut):
    """The oscillator drifts during SETTLE until the loop holds vtune just above vt_low's threshold."""
    checks = Checks("vt_low_dithering")
    parameters = typical()
    target = target_hz(parameters)
    best = tuning.best_band(parameters, target)
    lock_v = tuning.tune_voltage(parameters, best, target)
    low = parameters["monitor"]["low_v"]

    bench = ClosedLoop(dut, parameters)
    bench.dither_low = lambda model: abs(model.vtune - low) < DITHER_REACH_V
    await bench.start()
    await bench.release_reset()
    settling = await bench.wait_for(lambda: level(dut.state) == SETTLE, LOCK_WAIT_S, poll_s=10e-9)
    checks.check("search ended on the best band", settling and level(dut.band) == best, f"band {level(dut.band)}")
    settled = bench.now_s()
    bench.offset = push_offset(parameters, best, lock_v, low + DITHER_ABOVE_V)

    locked = await bench.wait_for(lambda: bench.lock_rises, LOCK_WAIT_S)
    checks.check("lock asserted", locked, f"no lock within {LOCK_WAIT_S * 1e6:.0f} us, band {level(dut.band)}")
    after = [code for time, code in bench.bands if time > settled]
    checks.check("one band step toward the window", after == [best + 1], f"codes after the search {after}")
    if locked:
        checks.figure("dithering_lock_after_search_us", (bench.lock_rises[0] - settled) * 1e6)
        await bench.wait(HOLD_S)
        checks.check("lock held", not bench.lock_falls, f"lock fell at {bench.lock_falls}")
    status = await bench.status()
    checks.check("no cal_fail or loss of lock", not status["cal_fail"] and not status["lol"], status)
    closing_checks(checks, bench)
    checks.finish()


# a loop that never passes the lock test

async def tracking_without_phase_ok(dut, checks):
    """The typical loop from reset into TRACK with phase_ok held low."""
    bench = ClosedLoop(dut, typical())
    bench.phase_ok_stuck_low = True
    await bench.start()
    await bench.release_reset()
    tracking = await bench.wait_for(lambda: level(dut.state) == TRACK, LOCK_WAIT_S, poll_s=10e-9)
    checks.check("TRACK reached", tracking, f"state {level(dut.state)}")
    return bench


@cocotb.test(timeout_time=80, timeout_unit="us")
async def never_locks(dut):
    checks = Checks("never_locks")
    bench = await tracking_without_phase_ok(dut, checks)
    entered = bench.now_s()
    band = level(dut.band)

    await bench.wait((TRACK_LIMIT - 0.5) * WINDOW_S)
    early = await bench.status()
    checks.check("no cal_fail before the 16th window", not early["cal_fail"], early)
    await bench.wait(1.5 * WINDOW_S)
    late = await bench.status()
    checks.check("cal_fail after 16 windows", late["cal_fail"], late)
    checks.check("still in TRACK with pfd en", late["state"] == TRACK and level(dut.pfd_en) == 1,
                 f"{late}, pfd_en {level(dut.pfd_en)}")
    checks.check("band held", level(dut.band) == band and not [t for t, _ in bench.bands if t > entered],
                 bench.bands)
    checks.check("lock never asserted", not bench.lock_rises, f"lock at {bench.lock_rises}")
    closing_checks(checks, bench)
    checks.finish()


# lock after cal_fail

@cocotb.test(timeout_time=160, timeout_unit="us")
async def cal_fail_blocks_lock(dut):
    """A loop that passes the lock test only after the 16-window limit, and a lock on code 31 whose
    band step would pass the end of the bank."""
    checks = Checks("cal_fail_blocks_lock")
    bench = await tracking_without_phase_ok(dut, checks)
    await bench.wait((TRACK_LIMIT + 1) * WINDOW_S)
    status = await bench.status()
    checks.check("cal_fail after 16 windows", status["cal_fail"], status)

    # the phase test passes from here on
    bench.phase_ok_stuck_low = False
    await bench.wait(8 * WINDOW_S)
    status = await bench.status()
    checks.check("no lock after cal_fail", not bench.lock_rises and not status["lock"] and status["cal_fail"]
                 and status["state"] == TRACK, f"{status}, lock at {bench.lock_rises}")
    rises = len(bench.lock_rises)
    await bench.write(CTRL, CTRL_RESTART)
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, LOCK_WAIT_S)
    status = await bench.status()
    checks.check("lock after a restart", locked and status["lock"] and not status["cal_fail"], status)
    closing_checks(checks, bench)

    # code 31, with 5.000 GHz below its frequency at vref_mid, then vtune pushed below the window
    base = typical()
    edge = with_reference(base, float(tuning.frequency(base, 31, base["preset_v"])) - EDGE_LOCK_BELOW_HZ)
    # the loop settles away from vref_mid here, so the lock time is not judged
    bench, lock_time = await reset_and_lock(dut, checks, edge)
    checks.check("lock on code 31", lock_time is not None and level(dut.band) == 31, f"band {level(dut.band)}")
    await bench.write(CTRL, CTRL_AUTO_RECAL)
    falls = len(bench.lock_falls)
    low = edge["monitor"]["low_v"]
    await push(bench, push_offset(edge, 31, bench.model.vtune, low - BELOW_WINDOW_V))
    await bench.wait(4 * WINDOW_S)
    status = await bench.status()
    checks.check("cal_fail at the end of the bank", status["cal_fail"] and level(dut.band) == 31,
                 f"{status}, band {level(dut.band)}")
    checks.check("lock cleared with loss of lock", len(bench.lock_falls) > falls and not status["lock"]
                 and status["lol"], f"{status}, lock falls {bench.lock_falls[falls:]}")
    closing_checks(checks, bench)
    checks.finish()


# vtune pushed out of the window after lock

def push_offset(parameters, band, lock_v, to_v):
    """Frequency offset that moves the locked loop's vtune from lock_v to to_v on band."""
    return float(tuning.frequency(parameters, band, lock_v) - tuning.frequency(parameters, band, to_v))


async def push(bench, offset_hz, ramp_s=4e-6):
    start = bench.offset if not callable(bench.offset) else bench.offset(bench.now_s())
    began = bench.now_s()
    bench.offset = lambda now: start + (offset_hz - start) * min(1.0, (now - began) / ramp_s)
    await bench.wait(ramp_s)


@cocotb.test(timeout_time=80, timeout_unit="us")
async def step_after_lock(dut):
    checks = Checks("step_after_lock")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)
    band = level(dut.band)
    lock_v = bench.model.vtune
    await bench.write(CTRL, CTRL_AUTO_RECAL)
    bench.states_seen.clear()
    changes, rises = len(bench.bands), len(bench.lock_rises)

    low = parameters["monitor"]["low_v"]
    await push(bench, push_offset(parameters, band, lock_v, low - BELOW_WINDOW_V))
    stepped = await bench.wait_for(lambda: len(bench.bands) > changes, 8e-6)
    checks.check("band step toward the window", stepped and level(dut.band) == band + 1,
                 f"codes {[code for _, code in bench.bands[changes:]]}")
    status = await bench.status()
    checks.check("loss of lock set by the step", status["lol"], status)
    relocked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, 8e-6)
    checks.check("lock on the new band", relocked, "no lock")
    checks.check("no search", not {"START", "SEARCH"} & bench.states_seen, sorted(bench.states_seen))
    checks.check("one band step", len(bench.bands) == changes + 1, bench.bands[changes:])
    closing_checks(checks, bench)
    checks.finish()


@cocotb.test(timeout_time=80, timeout_unit="us")
async def tune_margin_clear(dut):
    checks = Checks("tune_margin_clear")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)
    band = level(dut.band)
    lock_v = bench.model.vtune
    low = parameters["monitor"]["low_v"]

    await push(bench, push_offset(parameters, band, lock_v, low - BELOW_WINDOW_V))
    await bench.wait(4 * WINDOW_S)
    status = await bench.status()
    checks.check("tune margin set below the window", status["margin"] and status["lock"] and not status["lol"],
                 f"{status}, lock falls {bench.lock_falls}, vtune {bench.model.vtune:.3f} V")
    checks.check("band held without auto_recal", level(dut.band) == band, f"band {level(dut.band)}")

    await push(bench, 0.0)
    await bench.wait(4 * WINDOW_S)
    status = await bench.status()
    checks.check("tune margin held back in the window", status["margin"] and not status["lol"],
                 f"{status}, lock falls {bench.lock_falls}, vtune {bench.model.vtune:.3f} V")
    await bench.write(STATUS, STATUS_MARGIN)
    status = await bench.status()
    checks.check("tune margin cleared by writing it", not status["margin"] and status["lock"]
                 and not status["lol"], status)
    await bench.wait(4 * WINDOW_S)
    status = await bench.status()
    checks.check("tune margin stays clear inside the window", not status["margin"], status)
    closing_checks(checks, bench)
    checks.finish()


# register writes during operation

@cocotb.test(timeout_time=80, timeout_unit="us")
async def window_write_in_window(dut):
    checks = Checks("window_write_in_window")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)
    falls = len(bench.lock_falls)
    await bench.wait_for(lambda: level(dut.timer) == 96, 2 * WINDOW_S, poll_s=5e-9)
    await bench.write(WINDOW, 64)
    await bench.wait(4 * WINDOW_S)
    status = await bench.status()
    checks.check("window runs out at W = 128", not status["lol"] and status["lock"]
                 and len(bench.lock_falls) == falls, status)
    value = await bench.read(COUNT_ERR)
    signed = value - 256 if value is not None and value > 127 else value
    checks.check("count error in lock", signed is not None and abs(signed) <= 1, value)

    await bench.write(CTRL, CTRL_RESTART)
    restarted = bench.now_s()
    rises = len(bench.lock_rises)
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, LOCK_WAIT_S)
    checks.check("lock after restart", locked, "no lock")
    searches = [time for time, state in bench.transitions if time > restarted and state == SEARCH]
    settles = [time for time, state in bench.transitions if time > restarted and state == SETTLE]
    if searches and settles:
        search_s = settles[0] - searches[0]
        checks.check("search at W = 64 after restart", search_s < 8 * 72 * 12.8e-9 + 0.1e-6,
                     f"{search_s * 1e6:.2f} us")
    else:
        checks.check("search at W = 64 after restart", False, "no search seen")
    closing_checks(checks, bench)
    checks.finish()


@cocotb.test(timeout_time=60, timeout_unit="us")
async def lock_config(dut):
    checks = Checks("lock_config")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)

    async def burst(cycles):
        falls = len(bench.lock_falls)
        bench.phase_ok_low_steps = 2 * cycles
        await bench.wait(0.2e-6)
        return len(bench.lock_falls) > falls

    async def relock():
        await bench.write(STATUS, STATUS_LOL)
        rises = len(bench.lock_rises)
        return await bench.wait_for(lambda: len(bench.lock_rises) > rises, 6e-6)

    for setting, run in ((4, 4), (8, 8), (0, 1)):
        if setting != 4:
            await bench.write(LOCK_CFG, setting)
        held = not await burst(run - 1)
        checks.check(f"lock held over {run - 1} failing cycles at LOCK_CFG {setting}", held, bench.lock_falls)
        lost = await burst(run)
        checks.check(f"lock lost over {run} failing cycles at LOCK_CFG {setting}", lost, bench.lock_falls)
        status = await bench.status()
        checks.check(f"loss of lock at LOCK_CFG {setting}", status["lol"] or not lost, status)
        if lost:
            checks.check(f"lock again after LOCK_CFG {setting}", await relock(), "no lock")
    closing_checks(checks, bench)
    checks.finish()


# reference stopped again while the watchdog's handshake runs

@cocotb.test(timeout_time=60, timeout_unit="us")
async def reference_stopped_twice(dut):
    checks = Checks("reference_stopped_twice")
    parameters = typical()
    bench, lock_time = await locked_case(dut, checks, parameters)
    bench.reference_hz = None
    fired = await bench.wait_for(lambda: level(dut.ref_lost) == 1, STOP_S, poll_s=5e-9)
    checks.check("watchdog fired", fired, "no ref_lost")

    bench.reference_hz = parameters["reference_hz"]
    acknowledged = await bench.wait_for(lambda: level(dut.ack) == 1, 1e-6, poll_s=1e-9)
    checks.check("handshake under way", acknowledged, "ack never rose")
    bench.reference_hz = None
    stopped = bench.now_s()
    en_falls = len(bench.en_falls)
    await bench.wait(WATCHDOG_LIMIT_S)
    checks.check("pfd en low on the second stop", level(dut.pfd_en) == 0 and level(dut.lock) == 0,
                 f"pfd_en {level(dut.pfd_en)}, lock {level(dut.lock)}, ack {level(dut.ack)}")
    if len(bench.en_falls) > en_falls:
        checks.figure("second_stop_en_fall_us", (bench.en_falls[en_falls] - stopped) * 1e6)

    rises = len(bench.lock_rises)
    bench.reference_hz = parameters["reference_hz"]
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, 12e-6)
    status = await bench.status()
    checks.check("loss of lock set", status["lol"], status)
    checks.check("lock after the reference returns", locked, "no lock")
    closing_checks(checks, bench)
    checks.finish()


# reference stopped during the band search

async def stop_reference(bench, parameters, seconds):
    """Stops the reference for seconds and returns the time it came back."""
    bench.reference_hz = None
    await bench.wait(seconds)
    bench.reference_hz = parameters["reference_hz"]
    return bench.now_s()


async def wait_in_search(dut, bench, step, cycle):
    """Waits for the given search step and cycle of its window; returns whether they came."""
    searching = await bench.wait_for(lambda: level(dut.state) == SEARCH, LOCK_WAIT_S, poll_s=20e-9)
    return searching and await bench.wait_for(
        lambda: level(dut.state) == SEARCH and level(dut.step) == step and level(dut.timer) == cycle,
        TIE_SEARCH_WAIT_S, poll_s=2e-9)


async def recovery(dut, checks, bench, parameters, returned, label):
    """lol, then a lock on the best band held for HOLD_S, after the reference returns."""
    rises = len(bench.lock_rises)
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, LOCK_WAIT_S)
    checks.check(f"lock after the reference returns, {label}", locked,
                 f"no lock within {LOCK_WAIT_S * 1e6:.0f} us, band {level(dut.band)}")
    if locked:
        checks.figure(f"relock_after_return_us, {label}", (bench.lock_rises[rises] - returned) * 1e6)
        await bench.wait(HOLD_S)
        checks.check(f"lock held, {label}", len(bench.lock_falls) == len(bench.lock_rises) - 1
                     and level(dut.lock) == 1, f"lock fell at {bench.lock_falls}")
    status = await bench.status()
    checks.check(f"loss of lock set, {label}", status["lol"], status)
    checks.check(f"status in lock, {label}", status["lock"] and status["cal_done"] and not status["cal_fail"],
                 status)
    best = tuning.best_band(parameters, target_hz(parameters))
    checks.check(f"band against best_band, {label}", level(dut.band) == best, f"band {level(dut.band)}, best {best}")


@cocotb.test(timeout_time=80, timeout_unit="us")
async def reference_stopped_in_search(dut):
    """At slow, whose best band is 9, the reference stops in the first search window, on code 16."""
    checks = Checks("reference_stopped_in_search")
    parameters = corner_parameters("slow")
    bench = await begin(dut, parameters)
    inside = await wait_in_search(dut, bench, 0, STOP_CYCLE)
    checks.check("first search window under way", inside and level(dut.band) == BAND_RESET,
                 f"state {level(dut.state)}, step {level(dut.step)}, band {level(dut.band)}")
    returned = await stop_reference(bench, parameters, SEARCH_STOP_S)
    await recovery(dut, checks, bench, parameters, returned, "first window")
    closing_checks(checks, bench)
    checks.finish()


def nearer_lower_code(parameters, fraction):
    """Frequency offset that puts 5.000 GHz fraction of a step from the midpoint of codes 13 and 14, toward code 13."""
    high = float(tuning.frequency(parameters, 13, parameters["preset_v"]))
    low = float(tuning.frequency(parameters, 14, parameters["preset_v"]))
    return target_hz(parameters) - ((high + low) / 2 + fraction * (high - low))


@cocotb.test(timeout_time=160, timeout_unit="us")
async def reference_stopped_in_tie(dut):
    """The reference stops inside the span of a tie, once in the neighbour's second window and once
    in the span's last cycle. 5.000 GHz lies nearer code 13, and a count that gains the stop's edges
    keeps code 14."""
    checks = Checks("reference_stopped_in_tie")
    parameters = typical()
    offset = nearer_lower_code(parameters, TIE_STOP_FRACTION)
    shifted = with_reference(parameters, target_hz(parameters) - offset)
    for label, step, cycle in (("neighbour again", 6, STOP_CYCLE), ("last cycle", 7, TIE_WINDOW + TIE_GUARD - 1)):
        bench = ClosedLoop(dut, parameters)
        bench.offset = offset
        await bench.start()
        await bench.release_reset()
        inside = await wait_in_search(dut, bench, step, cycle)
        checks.check(f"tie measured again, {label}", inside,
                     f"state {level(dut.state)}, step {level(dut.step)}, timer {level(dut.timer)}")
        if inside:
            returned = await stop_reference(bench, parameters, SEARCH_STOP_S)
            await recovery(dut, checks, bench, shifted, returned, label)
        closing_checks(checks, bench)
    checks.finish()


# end code out of reach at the longest window

async def edge_search(dut, checks, below_hz):
    base = typical()
    parameters = with_reference(base, float(tuning.frequency(base, 31, base["preset_v"])) - below_hz)
    bench = await begin(dut, parameters)
    await bench.wait(0.2e-6)
    await bench.write(WINDOW, 255)
    await bench.write(CTRL, CTRL_RESTART)
    restarted = bench.now_s()
    settling = await bench.wait_for(
        lambda: any(time > restarted and state == SETTLE for time, state in bench.transitions), 40e-6, poll_s=20e-9)
    checks.check(f"search ended, {below_hz / 1e6:.0f} MHz", settling, f"state {level(dut.state)}")
    status = await bench.status()
    return bench, status


@cocotb.test(timeout_time=120, timeout_unit="us")
async def edge_fail_long_window(dut):
    checks = Checks("edge_fail_long_window")
    bench, status = await edge_search(dut, checks, EDGE_NEAR_HZ)
    checks.check("code 31 kept", level(dut.band) == 31, f"band {level(dut.band)}")
    checks.check(f"no cal_fail {EDGE_NEAR_HZ / 1e6:.0f} MHz past code 31", not status["cal_fail"], status)
    rises = len(bench.lock_rises)
    # Lock takes SETTLE and at least two windows of W = 255 (3.4 us each). The loop pulls 22 MHz in
    # from vref_mid, and with C1 at 60 pF its first window still reads more than one count off
    # (lock 12.6 us after the search, against 9.0 us with 30 pF), so the wait allows four windows.
    locked = await bench.wait_for(lambda: len(bench.lock_rises) > rises, 16e-6)
    status = await bench.status()
    checks.check("lock on code 31", locked and not status["cal_fail"], status)
    closing_checks(checks, bench)

    bench, status = await edge_search(dut, checks, EDGE_FAR_HZ)
    checks.check(f"cal_fail at the search's end {EDGE_FAR_HZ / 1e6:.0f} MHz past code 31",
                 status["cal_fail"] and status["state"] == SETTLE, status)
    closing_checks(checks, bench)
    checks.finish()


# which code is kept when 5.000 GHz lies in a gap

@cocotb.test(timeout_time=150, timeout_unit="us")
async def go_back_keeps_nearer(dut):
    checks = Checks("go_back_keeps_nearer")
    for place, nearer in ((0.15, 15), (0.85, 16)):
        parameters, pair = gap_parameters(typical(), share=0.2, spread=2.0, place=place)
        bench = await begin(dut, parameters)
        await bench.wait(45e-6)
        status = await bench.status()
        checks.check(f"cal_fail set, gap at {place}", status["cal_fail"], status)
        checks.check(f"nearer code kept, gap at {place}", level(dut.band) == nearer,
                     f"band {level(dut.band)}, codes {[code for _, code in bench.bands]}")
        closing_checks(checks, bench)
    checks.finish()
