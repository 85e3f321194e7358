#!/usr/bin/env python3
import csv
import math
import os
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import edges  # noqa: E402
import oscillator as osc  # noqa: E402
from edges import MeasurementError  # noqa: E402

CODES = range(32)
WINDOW = osc.WINDOW
BAND = (4.90e9, 5.10e9)
TARGET = osc.TARGET
PLAUSIBLE = (3.5e9, 6.5e9)
SETTLE_VTUNE = osc.SETTLE_VTUNE

# Band-map codes: the table codes, every code whose scan frequency lies within MAP_REACH of the
# band, and then each neighbour of a mapped code whose span reaches into the band.
MAP_REACH = 60e6

# The bit-4 run starts code 0 from the kick, turns bits 0 to 3 on at 300 ns and steps to code 16
# at 500 ns. Code 0's late frequency is the reference of the far start check, and code 15's state
# is recorded over the 40 ns before the step.
BIT4_CODES = ((0.0, 0), (300e-9, 15), (500e-9, 16))
BIT4_STOP = 650e-9
BIT4_RECORD = 250e-9

# the lock code's settled run from the kick: drift windows, then the step to its neighbour
LOCK_SETTLE = 800e-9
LOCK_DRIFT = ((620e-9, 700e-9), (720e-9, 800e-9))
LOCK_STOP = 950e-9
LOCK_RECORD = 600e-9

# runs from the lock code's settled state
RESTART_DRIFT = ((220e-9, 300e-9), (320e-9, 400e-9))
RESTART_STOP = 400e-9
PLATEAU_SETTLE = decks.OSC_STOP

STATE_WINDOW = 40e-9
SCAN_PARTS = 3
LATE_WINDOW = 40e-9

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

def check_map(band_map, full=False):
    """The band map as {code: (f at 0.35 V, f at 0.85 V)} in Hz.

    It must hold codes 0 and 31, or every code when full, and each entry two plausible frequencies.
    """
    codes = sorted(band_map, key=str)
    unknown = [code for code in codes if code not in CODES]
    missing = sorted(set(CODES if full else (0, 31)) - set(codes))
    if unknown or missing:
        raise MeasurementError(f"the band map lacks codes {missing} or holds others {unknown}")
    checked = {}
    for code in sorted(codes):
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


def reaches(entry, band=BAND):
    low, high = span(entry)
    return low <= band[1] and high >= band[0]


def unmapped_neighbours(band_map, band=BAND):
    """Codes next to a mapped code whose span reaches into band that the map does not hold."""
    return sorted({other for code, entry in band_map.items() if reaches(entry, band)
                   for other in (code - 1, code + 1) if other in CODES and other not in band_map})


def overlaps(band_map, band=BAND):
    """Overlap in Hz of each adjacent pair of codes whose joint span reaches into band.

    The overlap is the lower of the two tops less the higher of the two bottoms, so a gap
    between the codes gives a negative value. Every neighbour of a code that reaches into the
    band must be mapped.
    """
    band_map = check_map(band_map)
    lacking = unmapped_neighbours(band_map, band)
    if lacking:
        raise MeasurementError(f"the band map lacks codes {lacking} next to codes that reach into the band")
    found = {}
    for code in sorted(band_map):
        if code + 1 not in band_map:
            continue
        (low_a, high_a), (low_b, high_b) = span(band_map[code]), span(band_map[code + 1])
        if min(low_a, low_b) <= band[1] and max(high_a, high_b) >= band[0]:
            found[code, code + 1] = min(high_a, high_b) - max(low_a, low_b)
    return found


def summary(band_map, band=BAND, target=TARGET):
    """Range, least overlap and the codes whose span holds target."""
    band_map = check_map(band_map)
    pairs = overlaps(band_map, band)
    if not pairs:
        raise MeasurementError(f"no pair of codes reaches into {band[0] / 1e9:.2f} to {band[1] / 1e9:.2f} GHz")
    worst = min(pairs, key=pairs.get)
    holds = [code for code, entry in band_map.items() if span(entry)[0] <= target <= span(entry)[1]]
    return {
        "fmin_ghz": min(span(entry)[0] for entry in band_map.values()) / 1e9,
        "fmax_ghz": max(span(entry)[1] for entry in band_map.values()) / 1e9,
        "overlap_mhz": pairs[worst] / 1e6,
        "overlap_code": worst[0],
        "map_codes": len(band_map),
        "map_lock_bands": len(holds),
        "map_lock_low": min(holds) if holds else -1,
        "map_lock_high": max(holds) if holds else -1,
    }


def write_map(path, band_map, note, full=False):
    band_map = check_map(band_map, full)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(MAP_HEADER)
        for code in sorted(band_map):
            writer.writerow([code, *(f"{value / 1e9:.6f}" for value in band_map[code])])


def read_map(path, full=False):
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
    return check_map(band_map, full)


def map_codes(scan, band=BAND, reach=MAP_REACH):
    """Codes of the band map from the scan at 0.6 V: the table codes and every code within reach of band.

    The scan must fall with the code, since the map leaves out codes that lie beyond its ends.
    """
    if sorted(scan) != list(CODES):
        raise MeasurementError("the scan lacks codes")
    rising = [code for code in list(CODES)[1:] if scan[code] >= scan[code - 1]]
    if rising:
        raise MeasurementError(f"the scan does not fall with the code at codes {rising}")
    near = {code for code, frequency in scan.items() if band[0] - reach <= frequency <= band[1] + reach}
    return sorted(set(osc.TABLE) | near)


def nearest(states, code):
    """Code of the start state nearest code, the lower one on a tie."""
    if not states:
        raise MeasurementError("no start states")
    return min(states, key=lambda state: (abs(state - code), state))


def worst(values):
    """The value of largest magnitude."""
    if not values:
        raise MeasurementError("no start checks")
    return max(values, key=abs)


# runs

class Runs:
    """ngspice children, at most most of them at once.

    A run may name a follow-up, called when the run has ended well, which may queue more runs.
    Plain child processes are used because a process pool needs shared-memory semaphores, which
    some hosts do not provide. The first failure stops the rest.
    """

    def __init__(self, folder, most):
        if most < 1:
            raise decks.SimulationError(f"{most} parallel runs")
        self.folder, self.most = folder, most
        self.waiting, self.running, self.used = [], {}, {}

    def queue(self, name, text, then=None, first=False):
        if name in self.used or any(name == entry[0] for entry in self.waiting):
            raise decks.SimulationError(f"run {name} queued twice")
        entry = (name, text, then)
        if first:
            self.waiting.insert(0, entry)
        else:
            self.waiting.append(entry)

    def run(self):
        try:
            while self.waiting or self.running:
                while self.waiting and len(self.running) < self.most:
                    name, text, then = self.waiting.pop(0)
                    path = self.folder / f"{name}.sp"
                    (self.folder / f"{name}.txt").unlink(missing_ok=True)
                    path.write_text(text)
                    with open(self.folder / f"{name}.log", "w") as handle:
                        process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=self.folder, stdout=handle,
                                                   stderr=subprocess.STDOUT)
                    self.running[process.pid] = (process, name, then)
                pid, status, usage = os.wait4(-1, 0)
                if pid not in self.running:
                    continue
                process, name, then = self.running.pop(pid)
                process.returncode = os.waitstatus_to_exitcode(status)
                steps = decks.check_log(self.folder / f"{name}.sp", self.folder / f"{name}.log", process.returncode)
                self.used[name] = (usage.ru_utime + usage.ru_stime, steps)
                if then is not None:
                    then()
        finally:
            for process, _, _ in self.running.values():
                process.kill()
                process.wait()

    def cpu(self):
        return sum(cpu for cpu, _ in self.used.values())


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


def tank(data):
    time, positive = data[decks.OSC_TANKP]
    return time, positive - data[decks.OSC_TANKN][1]


def state_vectors(*codes):
    vectors = []
    for code in codes:
        vectors += [vector for vector in decks.level_vectors(code) if vector not in vectors]
    return vectors


class Bench:
    """Every oscillator run of one corner, queued as the runs it depends on end."""

    def __init__(self, folder, includes, supply, curves=False, curve_points=False):
        self.folder, self.includes, self.supply, self.curves = folder, includes, supply, curves
        self.with_curves = curve_points
        self.runs = Runs(folder, PARALLEL)
        self.margins, self.cm = {}, {}
        self.scan, self.scan_amplitude, self.scan_current = {}, {}, {}
        self.oxides = {"pair": [], "var": [], "bank": []}
        self.amplitudes = []
        self.candidates, self.lock, self.neighbour = [], None, None
        self.states, self.references = {}, {}
        self.sweeps, self.drifts, self.steps = {}, {}, {}
        self.band_map, self.mapping, self.mapped, self.curve_points = {}, set(), set(), {}
        self.sources = {}
        self.checks = {"own": [], "reach": []}
        self.extra = {}
        self.pending_scans = 0

    # small-signal runs and the scan from the kick

    def start(self):
        # the lock run waits for every scan, so the scans go first in three decks
        runs = [(code, SETTLE_VTUNE, osc.SCAN_STOP, ("pair", "bank")) for code in CODES]
        runs += [(0, 0.0, osc.RAIL_STOP, ("var",)), (0, self.supply, osc.RAIL_STOP, ("var",))]
        for index in range(SCAN_PARTS):
            name = f"scan{index}"
            part = runs[index::SCAN_PARTS]
            text, saved = osc.scan_deck(self.includes, name, part, self.supply)
            self.pending_scans += 1
            self.runs.queue(name, text, lambda name=name, part=part, saved=saved: self.read_scan(name, part, saved))
        self.queue_bit4()
        self.runs.queue("ac", osc.ac_deck(self.includes, "ac", self.supply), self.read_ac)

    def read_ac(self):
        for code in CODES:
            found = [osc.resonance_conductance(osc.read_sweep(self.folder / f"ac_margin_{code}_{state}.txt",
                                                              ["yr", "yi"])) for state in ("on", "off")]
            self.margins[code] = osc.startup_margin(*found)
        for code in osc.TABLE:
            frequency, phase = osc.read_sweep(self.folder / f"ac_cm_{code}.txt", ["pz"])["pz"]
            self.cm[code] = osc.first_zero(frequency, phase)

    def read_scan(self, name, runs, saved):
        for index, (code, vtune, stop, groups) in enumerate(runs):
            data = edges.read_wrdata(self.folder / f"{name}_{index}.txt", saved)
            time, difference = tank(data)
            self.keep_oxide(osc.oxide(data, groups))
            if "var" in groups:
                continue
            crossings = osc.rising(time, difference)
            frequency = osc.counted_frequency(crossings, *osc.SCAN_FREQUENCY)
            if not PLAUSIBLE[0] < frequency < PLAUSIBLE[1]:
                raise MeasurementError(f"code {code} runs at {frequency / 1e9:.3f} GHz in the scan")
            self.scan[code] = frequency
            self.scan_amplitude[code] = osc.peak(time, difference, *osc.SCAN_AMPLITUDE)
            self.scan_current[code] = edges.average(*data[osc.METER], *osc.SCAN_AMPLITUDE)
        self.pending_scans -= 1
        if self.pending_scans == 0:
            self.amplitudes += self.scan_amplitude.values()
            self.candidates = osc.candidates(self.scan)
            if not self.candidates:
                raise MeasurementError(f"no code lies within {osc.CANDIDATE_SPAN / 1e6:.0f} MHz of "
                                       f"{TARGET / 1e9:.3f} GHz at vtune {SETTLE_VTUNE} V")
            self.lock = self.candidates[0]
            sides = [code for code in (self.lock - 1, self.lock + 1) if code in CODES]
            self.neighbour = min(sides, key=lambda code: (abs(self.scan[code] - TARGET), code))
            self.mapping = set(CODES) if self.curves else set(map_codes(self.scan))
            self.queue_lock()

    def keep_oxide(self, found):
        for group, value in found.items():
            self.oxides[group].append(value)

    # start states

    def settle(self, name, code, data, window, then):
        """Start state from a window of a run, and its start offsets from two onset runs queued ahead of the rest.

        decks.onset finds the tail gate's offset on the line through two onset runs. The same two
        runs here also set the offset of each off-bit node whose onset average follows its start,
        because the first guess (each node moved with its tank side by the kick) leaves the nodes
        of bits 2 to 4 some millivolts off, and that error decays with the keepers' time constant
        and reads as drift. The smaller bits settle within the onset window whatever their start,
        so they keep the first guess.
        """
        frequency, levels, drift, window = decks.running_levels(data, code, *window)
        state = decks.StartState(code, SETTLE_VTUNE, self.supply, frequency, levels, drift, 0.0, window)
        nodes = decks.off_nodes(code) + ["tail_gate"]
        first = decks.first_offsets(state)
        print(f"{name}: code {code}, {frequency / 1e6:.3f} MHz at {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns, "
              f"drift {drift / 1e12:.3f} MHz/us; " + ", ".join(f"{node} {value:.4f}" for node, value in levels.items()),
              file=sys.stderr)

        def attempt(index, offsets, found):
            run = f"{name}_onset{index}"
            trial = replace(state, offsets=offsets)
            text, saved = decks.oscillator_deck(f"onset {index} of {name}", self.includes, run,
                                                [(code, SETTLE_VTUNE, self.supply)], False, trial, decks.OSC_STOP,
                                                extra=decks.level_vectors(code))

            def done():
                onset = decks.running_levels(edges.read_wrdata(self.folder / f"{run}_0.txt", saved), code,
                                             *decks.OSC_WINDOW)[1]
                found.append((offsets, onset))
                if index == 0:
                    attempt(1, {node: offsets[node] - (onset[node] - levels[node]) for node in nodes}, found)
                    return
                (early, early_onset), (late, late_onset) = found
                fitted = dict(early)
                for node in nodes:
                    moved = late[node] - early[node]
                    slope = (late_onset[node] - early_onset[node]) / moved if abs(moved) >= decks.ONSET_SAME else 0
                    if node == "tail_gate" or decks.ONSET_SLOPE[0] < slope < decks.ONSET_SLOPE[1]:
                        fitted[node] = decks.onset_offset(levels[node], early[node], early_onset[node], late[node],
                                                          late_onset[node])
                then(replace(state, offsets=fitted))

            self.runs.queue(run, text, done, first=True)

        attempt(0, first | {"tail_gate": 0.0}, [])

    # bit-4 run: code 0 from the kick, code 15, whose state is recorded, then the step to code 16

    def queue_bit4(self):
        codes = [code for _, code in BIT4_CODES]
        extra = state_vectors(codes[1]) + osc.oxide_vectors(("pair", "bank"))
        text, saved = osc.run_deck(self.includes, "bit4", "bit-4 run, codes {}, {} and {}".format(*codes),
                                   list(BIT4_CODES), [(0.0, SETTLE_VTUNE)], self.supply, BIT4_STOP, BIT4_RECORD,
                                   extra=extra)
        self.runs.queue("bit4", text, lambda: self.read_bit4(saved))

    def read_bit4(self, saved):
        (_, far), (middle, before), (step, after) = BIT4_CODES
        data = osc.read_run(self.folder / "bit4.txt", saved)
        time, difference = tank(data)
        crossings = osc.rising(time, difference)
        recorded = (step - STATE_WINDOW, step)
        late = (BIT4_STOP - LATE_WINDOW, BIT4_STOP)
        self.references["bit4", far], _ = osc.fitted_frequency(crossings, middle - STATE_WINDOW, middle)
        self.references["bit4", before], _ = osc.fitted_frequency(crossings, *recorded)
        self.keep_oxide(osc.oxide(data, ("pair", "bank")))
        self.extra["bit4_start_drift_mhz_per_us"] = osc.drift(
            crossings, (recorded[0] - STATE_WINDOW, recorded[0]), recorded) / 1e12

        # 150 ns after the step the keepers still pull code 16 up by more than 1 MHz, so its late
        # value gives no time to within 1 MHz
        self.steps["bit4"] = (before, after, osc.band_step(time, difference, step, recorded, late, fine=False))
        self.extra["bit4_late_drift_mhz_per_us"] = osc.drift(crossings, (late[0] - LATE_WINDOW, late[0]), late) / 1e12
        self.settle("state15", before, data, recorded, lambda state: self.add_state("bit4", state))

    # the lock code's settled run from the kick

    def queue_lock(self):
        code, neighbour = self.lock, self.neighbour
        extra = state_vectors(code) + osc.oxide_vectors(("pair", "bank"))
        text, saved = osc.run_deck(self.includes, "lock", f"settled run of code {code}, then the step to code {neighbour}",
                                   [(0.0, code), (LOCK_SETTLE, neighbour)], [(0.0, SETTLE_VTUNE)], self.supply,
                                   LOCK_STOP, LOCK_RECORD, extra=extra)
        self.runs.queue("lock", text, lambda: self.read_lock(saved), first=True)

    @staticmethod
    def plateau_steps(settle):
        return [(0.0, SETTLE_VTUNE)] + [(settle + index * osc.PLATEAU, vtune)
                                        for index, vtune in enumerate(osc.TUNE_POINTS)]

    def read_lock(self, saved):
        code = self.lock
        data = osc.read_run(self.folder / "lock.txt", saved)
        time, difference = tank(data)
        crossings = osc.rising(time, difference)
        self.drifts[code] = osc.drift(crossings, *LOCK_DRIFT)
        self.references["lock", code], _ = osc.fitted_frequency(crossings, LOCK_SETTLE - STATE_WINDOW, LOCK_SETTLE)
        self.keep_oxide(osc.oxide(data, ("pair", "bank")))
        self.steps["mid"] = (code, self.neighbour, osc.band_step(time, difference, LOCK_SETTLE,
                                                                 (LOCK_SETTLE - STATE_WINDOW, LOCK_SETTLE),
                                                                 (LOCK_STOP - LATE_WINDOW, LOCK_STOP)))
        self.settle(f"state{code}", code, data, (LOCK_SETTLE - STATE_WINDOW, LOCK_SETTLE),
                    lambda state: self.add_state("lock", state))

    # runs from the start states

    def add_state(self, source, state):
        """Keeps a start state and queues the runs that start from it.

        The band map starts each code from the state of the planned code nearest it, the lock
        code's state where both runs recorded the same code.
        """
        code = state.code
        self.sources[source] = state
        self.queue_check(code, source, code, "own")
        if source == "lock":
            self.states[code] = state
            for candidate in self.plateau_order()[::-1]:
                self.queue_plateaus(candidate)
            self.queue_drift(self.neighbour)
        else:
            if code != self.lock:
                self.states[code] = state
            self.queue_check(BIT4_CODES[0][1], source, code, "reach")
        self.queue_map(sorted(self.mapping - set(self.band_map) - self.mapped))

    def plateau_order(self):
        """Candidates in the order their plateaus start, after the neighbour's drift run.

        A candidate other than the lock code and its neighbour goes first, because it queues a
        400 ns drift run of its own when it turns out to be a lock band.
        """
        return sorted(self.candidates, key=lambda code: (code in (self.lock, self.neighbour),
                                                         self.candidates.index(code)))

    def planned(self, code):
        return nearest({BIT4_CODES[1][1], self.lock}, code)

    def queue_check(self, code, source, state, kind):
        name = f"check{code}from{source}{state}"
        text, saved = decks.oscillator_deck(f"start check of code {code} from the state of code {state}",
                                            self.includes, name, [(code, SETTLE_VTUNE, self.supply)],
                                            start=self.sources[source])

        def done():
            (short,) = frequencies(self.folder, name, saved, 1)
            reference = self.references[source, code]
            self.checks[kind].append((short - reference) / 1e6)
            print(f"{name}: {short / 1e6:.3f} MHz against {reference / 1e6:.3f} MHz in the long run",
                  file=sys.stderr)

        self.runs.queue(name, text, done)

    def queue_plateaus(self, code):
        name = f"plateaus{code}"
        stop = PLATEAU_SETTLE + len(osc.TUNE_POINTS) * osc.PLATEAU
        extra = osc.oxide_vectors(("pair", "var", "bank"))
        text, saved = osc.run_deck(self.includes, name, f"tune plateaus of code {code}", [(0.0, code)],
                                   self.plateau_steps(PLATEAU_SETTLE), self.supply, stop,
                                   start=self.states[self.lock], extra=extra)

        def done():
            data = osc.read_run(self.folder / f"{name}.txt", saved)
            time, difference = tank(data)
            self.keep_oxide(osc.oxide(data, ("pair", "var", "bank")))
            self.sweeps[code] = osc.tune_points(time, difference, PLATEAU_SETTLE)
            lock_band = osc.is_lock_band({vtune: value[0] for vtune, value in self.sweeps[code].items()})
            if lock_band and code not in (self.lock, self.neighbour):
                self.queue_drift(code)

        self.runs.queue(name, text, done, first=True)

    def queue_drift(self, code):
        name = f"drift{code}"
        extra = osc.oxide_vectors(("pair", "bank"))
        text, saved = osc.run_deck(self.includes, name, f"drift of code {code}", [(0.0, code)],
                                   [(0.0, SETTLE_VTUNE)], self.supply, RESTART_STOP,
                                   RESTART_DRIFT[0][0], start=self.states[self.lock], extra=extra)

        def done():
            data = osc.read_run(self.folder / f"{name}.txt", saved)
            time, difference = tank(data)
            self.keep_oxide(osc.oxide(data, ("pair", "bank")))
            self.drifts[code] = osc.drift(osc.rising(time, difference), *RESTART_DRIFT)

        self.runs.queue(name, text, done, first=True)

    # band map

    def queue_map(self, codes):
        """Queues the band-map decks of codes whose planned start state is ready."""
        for code in codes:
            state = self.planned(code)
            if state not in self.states or code in self.mapped:
                continue
            self.mapped.add(code)
            points = CURVE_VTUNE if self.with_curves and code in CURVE_CODES else WINDOW
            name = f"code{code}"
            extra = osc.oxide_vectors(("pair", "var", "bank")) if code in osc.TABLE else ()
            text, saved = decks.oscillator_deck(f"tuning, code {code} from the state of code {state}", self.includes,
                                                name, [(code, point, self.supply) for point in points],
                                                start=self.states[state], extra=extra)
            self.runs.queue(name, text, lambda code=code, name=name, points=points, saved=saved, state=state:
                            self.read_map(code, name, points, saved, state))

    def read_map(self, code, name, points, saved, state):
        found = dict(zip(points, frequencies(self.folder, name, saved, len(points))))
        if code in osc.TABLE:
            for index, _ in enumerate(points):
                data = edges.read_wrdata(self.folder / f"{name}_{index}.txt", saved)
                self.keep_oxide(osc.oxide(data, ("pair", "var", "bank")))
        self.band_map[code] = (found[WINDOW[0]], found[WINDOW[1]])
        if self.with_curves and code in CURVE_CODES:
            self.curve_points[code] = found
        print(f"code {code} from the state of code {state}: {found[WINDOW[0]] / 1e6:.2f} / "
              f"{found[WINDOW[1]] / 1e6:.2f} MHz at {WINDOW[0]} / {WINDOW[1]} V", file=sys.stderr)
        if self.mapping <= set(self.band_map):
            lacking = unmapped_neighbours(self.band_map)
            if lacking:
                self.mapping |= set(lacking)
                self.queue_map(lacking)

    # figures

    def figures(self):
        figures = {}
        missing = [code for code in CODES if self.margins.get(code) is None]
        if missing:
            raise MeasurementError(f"no tank resonance in the small-signal run at codes {missing}")
        figures["startup_margin_c0"] = self.margins[0]
        figures["startup_margin_c31"] = self.margins[31]
        figures["startup_margin_min"] = min(self.margins.values())
        figures["amp_min_vpk"] = min(self.scan_amplitude.values())

        table = {}
        for code in osc.TABLE:
            for vtune in WINDOW:
                table[code, vtune] = (self.sweeps[code][vtune][0] if code in self.sweeps
                                      else self.band_map[code][WINDOW.index(vtune)])
        for code, points in sorted(self.sweeps.items()):
            for vtune, (frequency, amplitude) in points.items():
                table[code, vtune] = frequency
                self.amplitudes.append(amplitude)
        for (code, vtune), frequency in sorted(table.items()):
            figures[f"f_c{code}_v{osc.tag(vtune)}_ghz"] = frequency / 1e9
        for code in osc.TABLE:
            if self.cm.get(code) is None:
                raise MeasurementError(f"no common-mode resonance at code {code}")
            for vtune in WINDOW:
                figures[f"align_c{code}_v{osc.tag(vtune)}_pct"] = osc.alignment(self.cm[code], table[code, vtune])

        for code, value in sorted(self.drifts.items()):
            figures[f"drift_c{code}_mhz_per_us"] = value / 1e12
        lock = osc.lock_figures(self.sweeps, self.scan, self.margins, self.drifts)
        figures |= lock
        figures["i_core_ma"] = self.scan_current[lock["lock_code"]] * 1e3

        for group, name in (("pair", "oxide_pair_v"), ("var", "oxide_var_v"), ("bank", "oxide_bank_v")):
            if not self.oxides[group]:
                raise MeasurementError(f"no run measured the {group} oxide")
            figures[name] = max(self.oxides[group])
        figures["amp_max_vpk"] = max(self.amplitudes)

        for label in ("mid", "bit4"):
            if label not in self.steps:
                raise MeasurementError(f"no {label} band step")
            before, after, step = self.steps[label]
            figures[f"step_{label}_from"] = before
            figures[f"step_{label}_to"] = after
            figures[f"step_{label}_before_mhz"] = step["before"] / 1e6
            figures[f"step_{label}_after_mhz"] = step["after"] / 1e6
            figures[f"step_{label}_dip_vpk"] = step["dip"]
            figures[f"step_{label}_count_ns"] = step["count"] * 1e9
            if "fine" in step:
                figures[f"step_{label}_fine_ns"] = step["fine"] * 1e9
        figures["step_settle_ns"] = max(self.steps[label][2]["count"] for label in self.steps) * 1e9
        figures["step_dip_vpk"] = min(self.steps[label][2]["dip"] for label in self.steps)
        figures |= self.extra

        figures |= summary(self.band_map)
        figures["start_check_mhz"] = worst(self.checks["own"])
        figures["start_reach_mhz"] = worst(self.checks["reach"])
        return figures


def write_curves(path, corner, curve_points):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by benches/tuning.py at the {corner} corner\n")
        writer = csv.writer(handle)
        writer.writerow(CURVE_HEADER)
        for code, found in sorted(curve_points.items()):
            for vtune, frequency in found.items():
                writer.writerow([code, f"{vtune:.2f}", f"{frequency / 1e9:.6f}"])


def main():
    folder, includes = decks.environment()
    supply = decks.corner_supply()
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise decks.SimulationError("SIGNOFF_CORNER not set")
    curves = len(sys.argv) > 1 and sys.argv[1] == "curves"
    started = time.monotonic()

    bench = Bench(folder, includes, supply, curves, curves and corner in CURVE_CORNERS)
    bench.start()
    bench.runs.run()
    figures = bench.figures()

    note = f"generated by benches/tuning.py at the {corner} corner, f at vtune {WINDOW[0]} and {WINDOW[1]} V"
    write_map(folder / MAP_FILE, bench.band_map, note, full=curves)
    if bench.with_curves:
        write_curves(folder / CURVE_FILE, corner, bench.curve_points)
    for name, (cpu, steps) in sorted(bench.runs.used.items(), key=lambda item: -item[1][0]):
        print(f"{name}: {cpu:.1f} s cpu, {steps} steps", file=sys.stderr)
    figures["cpu_total_s"] = bench.runs.cpu()
    figures["wall_s"] = time.monotonic() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (decks.SimulationError, MeasurementError) as error:
        print(f"tuning failed: {error}", file=sys.stderr)
        sys.exit(1)
