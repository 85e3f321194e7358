#!/usr/bin/env python3
import csv
import math
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import edges  # noqa: E402
from edges import MeasurementError  # noqa: E402

CODES = range(32)
WINDOW = (0.35, 0.85)
BAND = (4.90e9, 5.10e9)
TARGET = 5.0e9
PLAUSIBLE = (3.5e9, 6.5e9)

# Three long runs at vtune 0.6 V settle the off-bit nodes, and every code starts its short runs
# from the nearest of them. Each start is checked on its own code, and again on a code twice as far
# as any code it serves.
STATE_CODES = (0, 15, 30)
SETTLE_VTUNE = 0.6
REACH = ((15, 0), (0, 15), (30, 15))

CURVE_CODES = (0, 7, 13, 14, 21, 31)
CURVE_CORNERS = ("typ",)
CURVE_VTUNE = (0.2, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 1.0)

# TUNING_PARALLEL lowers the number of ngspice children on a shared machine
PARALLEL = int(os.environ.get("TUNING_PARALLEL", "3"))

MAP_FILE = "band_map.csv"
CURVE_FILE = "tuning_curves.csv"
MAP_HEADER = ["code", "f_low_ghz", "f_high_ghz"]
CURVE_HEADER = ["code", "vtune_v", "f_ghz"]


# band map

def check_map(band_map):
    """The band map as {code: (f at 0.35 V, f at 0.85 V)} in Hz, failing on a missing, extra or garbled entry."""
    codes = sorted(band_map)
    if codes != list(CODES):
        missing = sorted(set(CODES) - set(codes))
        extra = sorted(set(codes) - set(CODES), key=str)
        raise MeasurementError(f"the band map lacks codes {missing} or holds others {extra}")
    checked = {}
    for code in codes:
        entry = band_map[code]
        try:
            low, high = (float(value) for value in entry)
        except (TypeError, ValueError):
            raise MeasurementError(f"code {code} of the band map reads {entry!r}") from None
        for value in (low, high):
            if not math.isfinite(value) or not PLAUSIBLE[0] < value < PLAUSIBLE[1]:
                raise MeasurementError(f"code {code} of the band map reads {value!r} Hz")
        checked[code] = (low, high)
    return checked


def span(entry):
    return min(entry), max(entry)


def overlaps(band_map, band=BAND):
    """Overlap in Hz of each adjacent pair of codes whose joint span reaches into band.

    The overlap is the lower of the two tops less the higher of the two bottoms, so a gap
    between the codes gives a negative value.
    """
    band_map = check_map(band_map)
    found = {}
    for code in list(CODES)[:-1]:
        (low_a, high_a), (low_b, high_b) = span(band_map[code]), span(band_map[code + 1])
        if min(low_a, low_b) <= band[1] and max(high_a, high_b) >= band[0]:
            found[code, code + 1] = min(high_a, high_b) - max(low_a, low_b)
    return found


def summary(band_map, band=BAND, target=TARGET):
    """Range, least overlap and lock codes of a band map."""
    band_map = check_map(band_map)
    pairs = overlaps(band_map, band)
    if not pairs:
        raise MeasurementError(f"no pair of codes reaches into {band[0] / 1e9:.2f} to {band[1] / 1e9:.2f} GHz")
    worst = min(pairs, key=pairs.get)
    locks = [code for code in CODES if span(band_map[code])[0] <= target <= span(band_map[code])[1]]
    return {
        "fmin_ghz": min(span(entry)[0] for entry in band_map.values()) / 1e9,
        "fmax_ghz": max(span(entry)[1] for entry in band_map.values()) / 1e9,
        "overlap_mhz": pairs[worst] / 1e6,
        "overlap_code": worst[0],
        "lock_bands": len(locks),
        "lock_code_low": min(locks) if locks else -1,
        "lock_code_high": max(locks) if locks else -1,
    }


def write_map(path, band_map, note):
    band_map = check_map(band_map)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(MAP_HEADER)
        for code in CODES:
            writer.writerow([code, *(f"{value / 1e9:.6f}" for value in band_map[code])])


def read_map(path):
    """Band map in Hz from a file of write_map."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.reader(lines))
    if not rows or rows[0] != MAP_HEADER:
        raise MeasurementError(f"{path}: the header is not {','.join(MAP_HEADER)}")
    band_map = {}
    for row in rows[1:]:
        if len(row) != 3:
            raise MeasurementError(f"{path}: row {row} has not 3 fields")
        try:
            code = int(row[0])
            values = tuple(float(value) * 1e9 for value in row[1:])
        except ValueError:
            raise MeasurementError(f"{path}: row {row} is not numeric") from None
        if code in band_map:
            raise MeasurementError(f"{path}: code {code} appears twice")
        band_map[code] = values
    return check_map(band_map)


# runs

def state_code(code):
    """Code of the long run whose start serves code: the nearest, the lower one on a tie."""
    return min(STATE_CODES, key=lambda state: (abs(state - code), state))


def tune_points(code, curves=True):
    return CURVE_VTUNE if curves and code in CURVE_CODES else WINDOW


def frequencies(folder, name, saved, count):
    """Tank frequency over the read window of each run of a short deck."""
    found = []
    for index in range(count):
        data = edges.read_wrdata(folder / f"{name}_{index}.txt", saved)
        time, positive = data[decks.OSC_TANKP]
        frequency = edges.frequency(time, positive - data[decks.OSC_TANKN][1], *decks.OSC_WINDOW)
        if not PLAUSIBLE[0] < frequency < PLAUSIBLE[1]:
            raise MeasurementError(f"{name} run {index}: the tank runs at {frequency / 1e9:.3f} GHz")
        found.append(float(frequency))
    return found


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise MeasurementError("no start checks")
    return max(values, key=abs)


def main():
    folder, includes = decks.environment()
    vdd = decks.corner_supply()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise decks.SimulationError("SIGNOFF_CORNER not set")
    curves = corner in CURVE_CORNERS
    started = time.monotonic()

    # long runs, side by side
    longs = {}
    for code in STATE_CODES:
        name = f"long{code}"
        text, saved = decks.long_deck(includes, code, SETTLE_VTUNE, vdd, False, name)
        longs[code] = (name, text, saved)
    used = decks.simulate_many(folder, list(longs.values()), PARALLEL)
    states = {}
    for code, (name, _, saved) in longs.items():
        cpu, steps = used[name]
        states[code] = decks.settled_state(folder, includes, code, SETTLE_VTUNE, vdd, False, name, decks.LONG_STOP,
                                           saved, cpu, steps)

    # short runs of every code and the start checks
    shorts = {}
    for code in CODES:
        points = tune_points(code, curves)
        name = f"code{code}"
        text, saved = decks.oscillator_deck(f"tuning, code {code}", includes, name,
                                            [(code, point, vdd) for point in points], start=states[state_code(code)])
        shorts[name] = (code, points, text, saved)
    checks = [(code, code) for code in STATE_CODES] + list(REACH)
    for code, state in checks:
        name = f"check{code}from{state}"
        text, saved = decks.oscillator_deck(f"tuning, start check of code {code} from the long run of code {state}",
                                            includes, name, [(code, SETTLE_VTUNE, vdd)], start=states[state])
        shorts[name] = (code, (SETTLE_VTUNE,), text, saved)
    short_used = decks.simulate_many(folder, [(name, text, saved) for name, (_, _, text, saved) in shorts.items()],
                                     PARALLEL)
    wall = time.monotonic() - started

    band_map, curve_points = {}, {}
    for code in CODES:
        name = f"code{code}"
        _, points, _, saved = shorts[name]
        found = dict(zip(points, frequencies(folder, name, saved, len(points))))
        band_map[code] = (found[WINDOW[0]], found[WINDOW[1]])
        if curves and code in CURVE_CODES:
            curve_points[code] = found
        print(f"code {code} from the long run of code {state_code(code)}: {found[WINDOW[0]] / 1e6:.2f} / "
              f"{found[WINDOW[1]] / 1e6:.2f} MHz at {WINDOW[0]} / {WINDOW[1]} V", file=sys.stderr)
    own, reach = [], []
    for code, state in checks:
        name = f"check{code}from{state}"
        (short,) = frequencies(folder, name, shorts[name][3], 1)
        (own if code == state else reach).append((short - states[code].frequency) / 1e6)
        print(f"{name}: {short / 1e6:.3f} MHz against {states[code].frequency / 1e6:.3f} MHz in the long run",
              file=sys.stderr)

    # band map and curves for the plots
    note = f"generated by benches/tuning.py at the {corner} corner, f at vtune {WINDOW[0]} and {WINDOW[1]} V"
    write_map(folder / MAP_FILE, band_map, note)
    if curves:
        with open(folder / CURVE_FILE, "w", newline="") as handle:
            handle.write(f"# generated by benches/tuning.py at the {corner} corner\n")
            writer = csv.writer(handle)
            writer.writerow(CURVE_HEADER)
            for code, found in curve_points.items():
                for vtune, frequency in found.items():
                    writer.writerow([code, f"{vtune:.2f}", f"{frequency / 1e9:.6f}"])

    cpu = [state.cpu for state in states.values()] + [value for value, _ in short_used.values()]
    figures = {
        **summary(band_map),
        "start_check_mhz": worst(own),
        "start_reach_mhz": worst(reach),
        "long_drift_mhz_per_us": worst([state.drift / 1e12 for state in states.values()]),
        "cpu_total_s": sum(cpu),
        "wall_s": wall,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, MeasurementError) as error:
        print(f"tuning failed: {error}", file=sys.stderr)
        sys.exit(1)
