import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import edges  # noqa: E402
import decks  # noqa: E402
from edges import MeasurementError  # noqa: E402
from model import parameters as model_parameters  # noqa: E402
from model import pump as model_pump  # noqa: E402
from model import tuning  # noqa: E402
from model.loop import OFFSET_VTUNE_V  # noqa: E402

F_TARGET = 5.0e9
F_REF = 156.25e6
RATIO = 32
PERIOD = 1 / F_REF
PARALLEL = 3

# oscillator runs: 14 ns at 4 ps, frequency from 10 to 14 ns (20 cycles)
OSC_WINDOW = decks.OSC_WINDOW
RUNS_PER_DECK = 3
# the range ends, which also give the first guess of the lock bands
RANGE_CODES = (0, 31)
RANGE_VTUNE = (0.3, 0.6, 0.9)
# The logic bench's search sweep reads every code of the table, so the band map keeps two codes
# between the ends, simulated from the long run's levels.
MAP_CODES = (10, 20)
# The lock bands are simulated at every point 25 mV apart across the monitor's window, so that
# the gain between and across the varactor slices' transitions (a dip of 10 to 15 MHz/V over
# about 100 mV) is resolved, and each end's gain comes from points within 25 mV of it. The grid
# reaches 0.95 V, since on ff transistors at 125 C the window's top lies at 0.87 to 0.91 V.
BAND_VTUNE = tuple(round(0.3 + 0.025 * index, 3) for index in range(27))
# bench loop reads the band's row around its lock point on the coarser grid of 50 mV
LOOP_VTUNE = tuple(round(0.3 + 0.05 * index, 2) for index in range(13))
MOST_BAND_PASSES = 3
MOST_CENTRE_PASSES = 4

# The gain guess only places the long run and the first points of each lock band, whose own
# rows then give the lock point.
GAIN_GUESS = 120e6
STEP_GUESS = 30e6
LOCK_MARGIN = 0.05
# vtune of bench loop's settling runs stays within 40 mV below and 80 mV above the lock point
LOOP_SPAN = (-0.04, 0.08)

# one long run at the best band's lock point
LONG_STOP = 150e-9
PUSHING_STEP_V = 0.03
VBANK_SHARE = 33.6 / 48

# divider run: the second fb edge of the start state lands near 9.6 ns
DIVIDER_STOP = decks.DIVIDER_STOP

# pump currents against vtune, up alone and then down alone
PUMP_VTUNE = (0.3, 0.45, 0.6, 0.75, 0.9)
PUMP_PHASE = 90e-9
PUMP_AVERAGE = 10e-9
PUMP_SETTLED = 0.005
PUMP_TMAX = 0.1e-9
FILTER_VTUNE = 0.6
# The fit reaches 30 MHz to see the gate branch's corner (near 50 MHz). Above that the lower
# varactor slice's channel feed and the pump output add corners that the filter description leaves out.
FILTER_FIT = (1e3, 3e7)
FILTER_RESIDUAL = 0.02
FILTER_GATE_STARTS = (0.3, 1.0, 3.0)
FILTER_BRANCH_LEAST = 0.05
MONITOR_SWEEP = (0.2, 1.0)
# steady current into vtune, swept on the held vtune node with the pump idle
CURRENT_SWEEP = (0.3, 0.9)
CURRENT_STEP = 0.025

# detector sweep: fb runs 5 ps a cycle slower than ref, so the skew walks across zero
SWEEP_START = -40e-12
SWEEP_STEP = 5e-12
SWEEP_CYCLES = 20
SWEEP_SETTLE = 4
SWEEP_TMAX = 20e-12
SOURCE_EDGE = 40e-12

# phase_ok threshold: cycles in step, fb lagging by a growing skew, cycles in step, then fb leading
LOCK_TEST_SKEWS = tuple(200e-12 + 40e-12 * index for index in range(14))
LOCK_TEST_RECOVERY = 5
LOCK_TEST_TMAX = 50e-12

# charge into the filter: a block of cycles lagging, then one leading. The share moves by 3% when
# the maximum step goes from 20 to 50 ps, so the step stays at 20 ps.
SHARE_SKEW = 60e-12
SHARE_BLOCK = 8
SHARE_REPEATS = 1
SHARE_SKIP = 4
SHARE_TMAX = 20e-12

TANKP, TANKN = decks.OSC_TANKP, decks.OSC_TANKN


def ensure(condition, message):
    if not condition:
        raise MeasurementError(message)


def detector_has_lock_test(root=None):
    """True once the detector carries its phase_ok output."""
    path = (root or Path.cwd()) / "circuits" / "pfd.spice"
    ensure(path.is_file(), f"{path}: no such file")
    for line in path.read_text().splitlines():
        if line.lower().startswith(".subckt pfd "):
            return "phase_ok" in line.lower().split()
    raise MeasurementError(f"{path}: no pfd subcircuit")


def header(title, includes):
    return [f"* {title}"] + [f".include {path}" for path in includes]


# running decks

def run_decks(folder, groups, most=PARALLEL):
    """Runs every deck of groups ({label: [(name, text, vectors)]}) side by side and prints each group's CPU."""
    used = decks.simulate_many(folder, [deck for group in groups.values() for deck in group], most)
    for label, group in groups.items():
        if group:
            cpu = sum(used[name][0] for name, _, _ in group)
            print(f"{label}: {len(group)} decks, {cpu:.1f} s cpu", file=sys.stderr)
    return used


# oscillator

def tank_frequency(data, window=OSC_WINDOW):
    time, positive = data[TANKP]
    return edges.frequency(time, positive - data[TANKN][1], *window)


def oscillator_runs(includes, name, runs, state=None, divider=False, per_deck=RUNS_PER_DECK):
    """Decks of oscillator runs (code, vtune, supply), one code and at most per_deck runs a deck.

    Every run starts from state, or from the operating point without one. Returns the decks and,
    for each run, the file that holds it and its vectors.
    """
    found, files = [], [None] * len(runs)
    for code in dict.fromkeys(code for code, _, _ in runs):
        indices = [index for index, run in enumerate(runs) if run[0] == code]
        for part in range(0, len(indices), per_deck):
            chunk = indices[part:part + per_deck]
            deck = f"{name}_c{code}" if len(indices) <= per_deck else f"{name}_c{code}_{part // per_deck}"
            text, saved = decks.oscillator_deck(f"bench model, oscillator runs {deck}", includes, deck,
                                                [runs[index] for index in chunk], divider, state)
            found.append((deck, text, saved))
            for order, index in enumerate(chunk):
                files[index] = (f"{deck}_{order}.txt", saved)
    return found, files


def oscillator_results(folder, runs, files, divider=False):
    """(frequency, data) of every run, read from its file."""
    window = (OSC_WINDOW[0], DIVIDER_STOP) if divider else OSC_WINDOW
    results = []
    for run, (name, saved) in zip(runs, files):
        data = edges.read_wrdata(Path(folder) / name, saved)
        frequency = tank_frequency(data, window)
        ensure(4e9 < frequency < 6.5e9, f"{name} {run}: the tank runs at {frequency / 1e9:.3f} GHz")
        results.append((frequency, data))
    return results


def rising_before(times, edge):
    earlier = times[times < edge]
    ensure(len(earlier) > 0, f"no driving edge before {edge:.4e} s")
    return earlier[-1]


def divider_delay(data, vdd):
    """Tank crossing to fb edge, walked back stage by stage from the last fb edge.

    Each stage toggles on a rising edge of the one before, so the driving edge of
    every edge is the latest rising edge of the stage below it.
    """
    fb = edges.crossings(*data["v(fb)"], vdd / 2, "rise")
    ensure(len(fb) >= 2, f"{len(fb)} fb edges in the divider run, 2 needed")
    edge = fb[-1]
    for node in ("v(xdiv.q3)", "v(xdiv.q2)", "v(xdiv.q1)", "v(xdiv.c1)"):
        edge = rising_before(edges.crossings(*data[node], vdd / 2, "rise"), edge)
    time, positive = data["v(xdiv.d2p)"]
    edge = rising_before(edges.crossings(time, positive - data["v(xdiv.d2n)"][1], 0.0, "rise"), edge)
    time, positive = data[TANKP]
    edge = rising_before(edges.crossings(time, positive - data[TANKN][1], 0.0, "rise"), edge)
    delay = fb[-1] - edge
    ensure(50e-12 < delay < 2e-9, f"divider delay {delay * 1e12:.1f} ps is implausible")
    return float(delay)


def table(rows, grid):
    """Tuning table on one grid; rows measured on fewer points are filled by linear interpolation, and
    measured marks the points that were simulated."""
    codes = sorted(rows)
    frequency = []
    for code in codes:
        points = sorted(rows[code])
        frequency.append(np.interp(grid, points, [rows[code][vtune] for vtune in points]))
    measured = [[vtune in rows[code] for vtune in grid] for code in codes]
    return {"codes": codes, "vtune_v": list(grid), "freq_hz": np.array(frequency), "measured": measured}


def provisional(rows, monitor):
    return {"tuning": table(rows, BAND_VTUNE), "monitor": monitor}


def bracket(low, high, grid=BAND_VTUNE):
    """Both ends of every grid segment that meets [low, high], or of the end segment beyond the grid."""
    found = set()
    for left, right in zip(grid[:-1], grid[1:]):
        if right >= low and left <= high:
            found |= {left, right}
    if not found:
        found = set(grid[:2]) if high < grid[0] else set(grid[-2:])
    return found


def read_points(monitor, preset, lock=None):
    """Grid points whose frequencies the model's figures read on a lock band.

    They are every grid point of the segments that meet the monitor's window, since the loop
    response is read across the whole window, the segments that the gain reads at the lock point,
    the grid point nearest the preset level (the band search counts there) and both ends of the grid,
    so that no row is held flat inside the grid.
    """
    step = tuning.GAIN_STEP_V
    points = {BAND_VTUNE[0], BAND_VTUNE[-1], min(BAND_VTUNE, key=lambda vtune: abs(vtune - preset))}
    points |= bracket(monitor["low_v"] - step, monitor["high_v"] + step)
    if lock is not None:
        points |= bracket(lock - step, lock + step)
    return points


def estimate(centre, frequency):
    """Tune voltage that the gain guess gives for 5.000 GHz from a frequency at the window centre."""
    return centre + (F_TARGET - frequency) / GAIN_GUESS


def crossing(found):
    """The pair of codes around 5.000 GHz that the frequencies found point to.

    Capacitance grows with the code, so a higher code runs slower. Two codes or more give the crossing
    with 1/f^2 linear in the code through the two nearest the target, and one code the band step guess.
    """
    codes = sorted(found, key=lambda code: (abs(found[code] - F_TARGET), code))
    if len(codes) == 1:
        code = codes[0]
        where = code + (found[code] - F_TARGET) / STEP_GUESS
    else:
        first, second = codes[:2]
        slope = (found[second] ** -2 - found[first] ** -2) / (second - first)
        ensure(slope > 0, f"codes {first} and {second} run at {found[first] / 1e6:.1f} and "
                          f"{found[second] / 1e6:.1f} MHz, not slower with the code")
        where = first + (F_TARGET ** -2 - found[first] ** -2) / slope
    lower = int(np.clip(np.floor(where), 0, 30))
    return [lower, lower + 1]


def centre_runs(folder, includes, vdd, centre, codes):
    """Frequency at the window centre on codes, from the operating point, and then on the codes that
    crossing names, until the codes found lie on both sides of 5.000 GHz. Returns {code: frequency}."""
    found = {}
    codes = list(codes)
    for attempt in range(MOST_CENTRE_PASSES):
        runs = [(code, centre, vdd) for code in codes if code not in found]
        jobs, files = oscillator_runs(includes, f"centre{attempt}", runs, per_deck=1)
        run_decks(folder, {f"centre{attempt}": jobs})
        for (code, _, _), (frequency, _) in zip(runs, oscillator_results(folder, runs, files)):
            found[code] = frequency
        above = [code for code, frequency in found.items() if frequency >= F_TARGET]
        below = [code for code, frequency in found.items() if frequency < F_TARGET]
        if above and below:
            return found
        codes = [code for code in crossing(found) if code not in found]
        if not codes:
            # the pair is known already and does not bracket the target, so step one code outward
            code = max(found) + 1 if above else min(found) - 1
            ensure(0 <= code <= 31, f"no band code brackets {F_TARGET / 1e6:.0f} MHz at vtune {centre:.3f} V")
            codes = [code]
    raise MeasurementError(f"the codes at the window centre did not bracket {F_TARGET / 1e6:.0f} MHz: {found}")


def nearest_code(found):
    """The code whose frequency lies nearest 5.000 GHz, the lower code on a tie."""
    ensure(len(found) > 0, "no code measured at the window centre")
    return min(found, key=lambda code: (abs(found[code] - F_TARGET), code))


def long_run_deck(includes, code, vtune, vdd, name="long_lock", start=None):
    text, saved = decks.long_deck(includes, code, vtune, vdd, False, name, LONG_STOP, start)
    return name, text, saved


def settled(folder, includes, deck, code, vtune, vdd, used):
    """Start state of a finished long run deck, with its onset runs."""
    name, _, saved = deck
    cpu, steps = used[name]
    return decks.settled_state(folder, includes, code, vtune, vdd, False, name, LONG_STOP, saved, cpu, steps)


def pushing_runs(includes, band, vtune, vdd, state, gate):
    """Decks of the oscillator at vtune with the supply PUSHING_STEP_V below and above vdd.

    vbank is 0.7 of the supply and the off-bit nodes sit a fixed drop below it, so both supplies
    start from those levels moved by 0.7 of their step, the tank by the whole step and the tail
    gate by the bias's own move (gate holds ib_vco at each supply), as a slow supply change would leave them.
    """
    found, files = [], []
    for step in (-PUSHING_STEP_V, PUSHING_STEP_V):
        shares = {"outp": step, "outn": step, "tail_gate": gate[vdd + step] - gate[vdd]}
        levels = {node: level + shares.get(node, VBANK_SHARE * step) for node, level in state.levels.items()}
        name = "pushing_low" if step < 0 else "pushing_high"
        jobs, run_files = oscillator_runs(includes, name, [(band, vtune, vdd + step)], replace(state, levels=levels))
        found += jobs
        files += run_files
    return found, files


def tail_bias_run(folder, includes, supplies):
    """Operating points of the oscillator's tail bias at each supply."""
    lines = header("bench model, tail bias against the supply", includes) + [
        "",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 0 ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=16",
    ]
    for index, supply in enumerate(supplies):
        lines += [f"alter vsupply dc = {supply:.6f}", "op", f"print v(ib_vco) > tailbias{index}.txt"]
        (Path(folder) / f"tailbias{index}.txt").unlink(missing_ok=True)
    lines += ["rusage all", ".endc", ".end"]
    return "tailbias", "\n".join(lines) + "\n", None


def tail_bias_result(folder, supplies):
    return {supply: read_operating_point(Path(folder) / f"tailbias{index}.txt", ["v(ib_vco)"])["v(ib_vco)"]
            for index, supply in enumerate(supplies)}


# pump, filter and monitor

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def settled_average(time, value, start, stop, tolerance=PUMP_SETTLED):
    """Average over [start, stop], failing when its two halves differ by more than tolerance."""
    middle = (start + stop) / 2
    first = edges.average(time, value, start, middle)
    second = edges.average(time, value, middle, stop)
    whole = (first + second) / 2
    ensure(abs(second - first) <= tolerance * abs(whole),
           f"not settled between {start * 1e9:.1f} and {stop * 1e9:.1f} ns: {first:.6g} then {second:.6g}")
    return whole


def pump_currents(data, start_up, start_down):
    """Up and down currents of each pump copy at the end of its phase, both positive."""
    up, down = [], []
    for index in range(len(PUMP_VTUNE)):
        time, current = data[f"i(vout{index})"]
        up.append(settled_average(time, current, start_down - 6e-9 - PUMP_AVERAGE, start_down - 6e-9))
        down.append(-settled_average(time, current, start_down + PUMP_PHASE - PUMP_AVERAGE, start_down + PUMP_PHASE))
    up, down = np.array(up), np.array(down)
    ensure(np.all(up > 0) and np.all(down > 0), f"pump currents of the wrong sign: up {up}, down {down}")
    return up, down


def filter_admittance(frequency, r, c1, c2, r3, c3, g=0.0):
    """jw C2 + jw C1 / (1 + jw R C1) + jw C3 / (1 + jw R3 C3) + G at the given frequencies."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1) + s * c3 / (1 + s * r3 * c3) + g


def fit_filter(frequency, admittance):
    """R, C1, C2, R3 and C3 of the filter fitted to the admittance at vtune.

    Two series RC branches hang on vtune beside C2: the zero resistor with C1, and
    the upper varactor slice's gate feed with its gate capacitance. The branch of the
    larger capacitor is taken as R and C1. A fit whose second branch is tiny or has its
    corner far outside the fitted band has not found that branch and fails.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    inside = (frequency >= FILTER_FIT[0]) & (frequency <= FILTER_FIT[1])
    ensure(np.count_nonzero(inside) >= 10, "too few points of the filter sweep to fit")
    frequency, admittance = frequency[inside], admittance[inside]
    omega = 2 * np.pi * frequency

    # start: total capacitance at the low end, C2 and C3 at the high end
    total = admittance[0].imag / omega[0]
    high = admittance[-1].imag / omega[-1]
    ensure(total > 0 and high > 0 and total > high, "the filter admittance is not capacitive")
    resistance = 1 / max(admittance[-1].real, 1e-12)

    def error(values):
        r, c1, c2, r3, c3 = np.exp(values[:5])
        return (filter_admittance(frequency, r, c1, c2, r3, c3, values[5]) - admittance) / np.abs(admittance)

    def residual(values):
        found = error(values)
        return np.concatenate([found.real, found.imag])

    # the gate branch's corner is tried below, at and above the top of the band
    best = None
    for corner in FILTER_GATE_STARTS:
        gate_r = 1 / (2 * np.pi * corner * frequency[-1] * high / 2)
        start = [np.log(resistance), np.log(total - high), np.log(high / 2), np.log(gate_r), np.log(high / 2), 0.0]
        fitted = least_squares(residual, start, x_scale=[1, 1, 1, 1, 1, 1e-9], xtol=1e-12, ftol=1e-12)
        if best is None or fitted.cost < best.cost:
            best = fitted
    worst = float(np.max(np.abs(error(best.x))))
    ensure(worst <= FILTER_RESIDUAL, f"the filter fit misses the sweep by {worst * 100:.1f}%")
    r, c1, c2, r3, c3 = np.exp(best.x[:5])
    if c3 > c1:
        r, c1, r3, c3 = r3, c3, r, c1
    gate_corner = 1 / (2 * np.pi * r3 * c3)
    ensure(c3 > FILTER_BRANCH_LEAST * c2 and FILTER_FIT[0] / 10 < gate_corner < FILTER_FIT[1] * 10,
           f"the filter fit finds no second branch (C3 {c3 * 1e12:.3g} pF, corner {gate_corner:.3g} Hz)")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2), "r3_ohm": float(r3), "c3_f": float(c3)}


def detector_drive(ref, fb, enable, lock_test):
    """Supply, bias and the detector driven through 100 ohm."""
    extra = " phase_ok" if lock_test else ""
    return [
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 0 ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias",
        f"ven en 0 {enable}",
        f"vref ref_src 0 {ref}",
        f"vfb fb_src 0 {fb}",
        "rref ref_src ref 100",
        "rfb fb_src fb 100",
        f"xpfd vdd 0 ref fb en up upb dn dnb{extra} pfd",
    ]


def detector_circuit(vdd, ref, fb, enable, vout, lock_test):
    return [
        "* detector and pump fed by the real bias, the pump output held by the ammeter",
        *detector_drive(ref, fb, enable, lock_test),
        *(["xloadok phase_ok 0 cparasitic c=5f  $ synchroniser input"] if lock_test else []),
        "xcp vdd 0 ib_cp up upb dn dnb vout vout cp",
        f"vout vout 0 {vout}",
    ]


def pump_deck(title, includes, vdd, lock_test):
    """One pump for each tune voltage, all switched by one detector.

    One ref edge latches up, en then resets the detector and one fb edge latches down.
    The pumps are read only after their switches have settled, so the detector's
    edges may be slow under five loads.
    """
    start_up = 2e-9
    start_down = start_up + PUMP_PHASE + 10e-9
    ref = pwl([(0, 0), (start_up, 0), (start_up + SOURCE_EDGE, vdd), (start_up + PUMP_PHASE - 10e-9, vdd),
               (start_up + PUMP_PHASE - 10e-9 + SOURCE_EDGE, 0)])
    fb = pwl([(0, 0), (start_down, 0), (start_down + SOURCE_EDGE, vdd)])
    enable = pwl([(0, 0), (1e-9, 0), (1e-9 + SOURCE_EDGE, vdd), (start_down - 6e-9, vdd),
                  (start_down - 6e-9 + SOURCE_EDGE, 0), (start_down - 3e-9, 0), (start_down - 3e-9 + SOURCE_EDGE, vdd)])
    vectors = [f"i(vout{index})" for index in range(len(PUMP_VTUNE))]
    lines = header(title, includes) + [
        "",
        "* detector and pumps fed by the real bias, each pump output held by its ammeter",
        *detector_drive(ref, fb, enable, lock_test),
    ]
    for index, vtune in enumerate(PUMP_VTUNE):
        lines += [f"xcp{index} vdd 0 ib_cp up upb dn dnb vout{index} vout{index} cp", f"vout{index} vout{index} 0 {vtune}"]
    stop = start_down + PUMP_PHASE
    lines += [
        "",
        *decks.transient(vectors, PUMP_TMAX, stop, "pump.txt"),
    ]
    return "\n".join(lines) + "\n", start_up, start_down, vectors


def filter_deck(title, includes, lock_test):
    lines = header(title, includes) + [
        "",
        "vsupply vdd 0 {vdd}",
        "xbias vdd 0 0 ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias",
        "",
        "* the vtune node: filter, idle pump held by a detector in reset, monitor and varactor",
        "xpfd vdd 0 0 0 0 up upb dn dnb" + (" phase_ok" if lock_test else "") + " pfd",
        "xcp vdd 0 ib_cp up upb dn dnb vtune vint cp",
        "xfilter vdd 0 vtune 0 vref_mid vint loop_filter",
        "xmon vdd 0 vtune ib_cp vtl vth vtune_monitor",
        "xvar vdd vdd vtune vdd 0 varactor",
        "xcw vtune 0 cparasitic c=5f  $ 50 um of vtune wire to the oscillator",
        "* a huge inductor holds the quiescent vtune against the leakage of the off switches and is open in the sweep",
        "lset vtune vset 1e6",
        f"vset vset 0 {FILTER_VTUNE}",
        "iac 0 vtune dc 0 ac 1",
        "",
        "* monitor thresholds on a swept input",
        f"vramp ramp 0 {MONITOR_SWEEP[0]}",
        "xmon2 vdd 0 ramp ib_cp vt_low vt_high vtune_monitor",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=16",
        "op",
        "print v(vref_mid) v(vtune) v(xmon2.vth) > filterdeck.txt",
        "ac dec 20 1e3 1e9",
        "let y = 1/v(vtune)",
        "let y_re = real(y)",
        "let y_im = imag(y)",
        "wrdata filter.txt y_re y_im",
        f"dc vramp {MONITOR_SWEEP[0]} {MONITOR_SWEEP[1]} 0.004",
        "wrdata monitor.txt v(vt_low) v(vt_high)",
        f"dc vset {CURRENT_SWEEP[0]} {CURRENT_SWEEP[1]} {CURRENT_STEP}",
        "wrdata vtune_current.txt i(vset)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_operating_point(path, names):
    """Values of an ngspice print of the operating point, one "name = value" line each."""
    path = Path(path)
    ensure(path.is_file(), f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            found[name.strip().lower()] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value in {line.strip()!r}") from None
    values = {}
    for name in names:
        ensure(name.lower() in found, f"{path}: no value of {name}")
        ensure(np.isfinite(found[name.lower()]), f"{path}: {name} reads {found[name.lower()]}")
        values[name] = found[name.lower()]
    return values


def read_filter(path):
    """Frequency and complex admittance from the ac wrdata file (no header: f, re, f, im)."""
    data = edges.read_wrdata(path, ["y_re", "y_im"])
    frequency, real = data["y_re"]
    return frequency, real + 1j * data["y_im"][1]


def monitor_thresholds(path, vdd, high_tap=None):
    """Input voltages at which vt_low falls and vt_high rises on the rising sweep.

    On ff transistors at 125 C vt_high never rises (Design notes, "Peaking at ff and 125 C"), and
    the loop's window then ends where the design places it, at the high comparator's
    tap high_tap. Only that case takes the tap: vt_high low over the whole sweep, vt_low switching
    once, and a tap given. high_from_tap says which was taken.
    """
    data = edges.read_wrdata(path, ["v(vt_low)", "v(vt_high)"])
    ramp, low = data["v(vt_low)"]
    high = data["v(vt_high)"][1]
    falls = edges.crossings(ramp, low, vdd / 2, "fall")
    rises = edges.crossings(ramp, high, vdd / 2, "rise")
    stuck = len(rises) == 0 and high_tap is not None and bool(np.all(high < vdd / 2))
    ensure(len(falls) == 1 and (len(rises) == 1 or stuck),
           f"the monitor switched {len(falls)} and {len(rises)} times on the sweep, once each expected")
    ensure(low[0] > vdd / 2 and (stuck or high[-1] > vdd / 2), "the monitor outputs have the wrong sense")
    low_v = float(falls[0])
    high_v = float(high_tap) if stuck else float(rises[0])
    ensure(low_v < high_v, f"monitor thresholds {low_v:.3f} and {high_v:.3f} V are out of order")
    if stuck:
        print(f"vt_high never rose on the sweep to {ramp[-1]:.2f} V: the window ends at its tap, {high_v:.4f} V",
              file=sys.stderr)
    return {"low_v": low_v, "high_v": high_v, "high_from_tap": stuck}


def current_grid():
    count = int(round((CURRENT_SWEEP[1] - CURRENT_SWEEP[0]) / CURRENT_STEP)) + 1
    return np.linspace(CURRENT_SWEEP[0], CURRENT_SWEEP[1], count)


def steady_currents(path):
    """Tune voltages of the sweep and the steady current into vtune at each, positive when it raises vtune.

    The holding source takes whatever the node's other branches push into vtune, so its own
    current (into its positive terminal) is the current into the node.
    """
    data = edges.read_wrdata(path, ["i(vset)"])
    voltages, currents = data["i(vset)"]
    grid = current_grid()
    ensure(len(voltages) == len(grid) and np.allclose(voltages, grid, atol=1e-6),
           f"{path}: the current sweep holds {len(voltages)} points from {voltages[0]:g} V, not {len(grid)} "
           f"from {grid[0]:g} V")
    return voltages, currents


def steady_current(folder, vtune):
    """Steady current into vtune at vtune, interpolated on the sweep of the filter deck."""
    voltages, currents = steady_currents(Path(folder) / "vtune_current.txt")
    ensure(voltages[0] <= vtune <= voltages[-1],
           f"vtune {vtune:.3f} V lies outside the current sweep's {voltages[0]:.2f} to {voltages[-1]:.2f} V")
    current = float(np.interp(vtune, voltages, currents))
    print(f"steady current into vtune: {current * 1e9:+.3f} nA at {vtune:.4f} V, {currents.min() * 1e9:+.3f} to "
          f"{currents.max() * 1e9:+.3f} nA over {voltages[0]:.2f} to {voltages[-1]:.2f} V", file=sys.stderr)
    return current


def filter_run(folder, includes, lock_test):
    for name in ("filter.txt", "monitor.txt", "vtune_current.txt"):
        (Path(folder) / name).unlink(missing_ok=True)
    return "filterdeck", filter_deck("bench model, filter and monitor", includes, lock_test), None


def filter_result(folder, vdd):
    """Filter values, monitor thresholds and preset level from the filter deck."""
    folder = Path(folder)
    point = read_operating_point(folder / "filterdeck.txt", ["v(vref_mid)", "v(vtune)", "v(xmon2.vth)"])
    ensure(abs(point["v(vtune)"] - FILTER_VTUNE) < 0.01, f"vtune sits at {point['v(vtune)']:.4f} V in the filter deck")
    filter_values = fit_filter(*read_filter(folder / "filter.txt"))
    monitor = monitor_thresholds(folder / "monitor.txt", vdd, point["v(xmon2.vth)"])
    return filter_values, monitor, point["v(vref_mid)"]


def pump_run(includes, vdd, lock_test):
    """The pump deck and the start times of its up and down phases."""
    text, start_up, start_down, vectors = pump_deck("bench model, pump currents", includes, vdd, lock_test)
    return ("pump", text, vectors), (start_up, start_down)


def pump_result(folder, deck, times):
    name, _, vectors = deck
    up, down = pump_currents(edges.read_wrdata(Path(folder) / f"{name}.txt", vectors), *times)
    return {"vtune_v": list(PUMP_VTUNE), "up_a": up.tolist(), "down_a": down.tolist()}


# detector

def clock(first, period, cycles, vdd):
    """Square wave as a piecewise-linear source with 40 ps edges."""
    points = [(0.0, 0.0)]
    for index in range(cycles):
        rise = first + index * period
        points += [(rise, 0.0), (rise + SOURCE_EDGE, vdd),
                   (rise + period / 2, vdd), (rise + period / 2 + SOURCE_EDGE, 0.0)]
    return pwl(points)


def detector_deck(title, includes, vdd, lock_test):
    cycles = SWEEP_CYCLES + 1
    ref = clock(2e-9, PERIOD, cycles, vdd)
    fb = clock(2e-9 + SWEEP_START, PERIOD + SWEEP_STEP, cycles, vdd)
    enable = pwl([(0, 0), (1e-9, 0), (1e-9 + SOURCE_EDGE, vdd)])
    stop = 2e-9 + (SWEEP_CYCLES + 0.5) * PERIOD
    vectors = ["v(xpfd.refd)", "v(xpfd.fbd)", "v(upb)", "v(dn)", "i(vout)"]
    lines = header(title, includes) + [""] + detector_circuit(vdd, ref, fb, enable, f"{OFFSET_VTUNE_V}", lock_test) + [
        "",
        *decks.transient(vectors, SWEEP_TMAX, stop, "detector.txt"),
    ]
    return "\n".join(lines) + "\n", vectors


def widths(time, value, level, high):
    """(start, width) of every pulse of value above level (high) or below it."""
    starts = edges.crossings(time, value, level, "rise" if high else "fall")
    ends = edges.crossings(time, value, level, "fall" if high else "rise")
    found = []
    for start in starts:
        later = ends[ends > start]
        if len(later):
            found.append((start, later[0] - start))
    return np.array(found).reshape(-1, 2)


def detector_cycles(data, vdd, period, ammeter):
    """Every reference cycle of a detector deck: its edge at refd, its skew (fbd minus refd), and
    whether the run holds the whole period centred on it. Also the ammeter's time and current."""
    ref = edges.crossings(*data["v(xpfd.refd)"], vdd / 2, "rise")
    fb = edges.crossings(*data["v(xpfd.fbd)"], vdd / 2, "rise")
    ref_times, skews = edges.phase_errors(ref, fb, period)
    time, current = data[ammeter]
    whole = [edge - period / 2 >= time[0] and edge + period / 2 <= time[-1] for edge in ref_times]
    return list(zip(ref_times, skews, whole)), time, current


def charge_line(cycles, time, current, period):
    """Straight line (slope, intercept) of the charge through the ammeter over each cycle's
    period, centred on its reference edge, against the cycle's skew."""
    charge = np.array([edges.average(time, current, edge - period / 2, edge + period / 2) * period
                       for edge, _ in cycles])
    skew = np.array([value for _, value in cycles])
    slope, intercept = np.polyfit(skew, charge, 1)
    return float(slope), float(intercept)


def detector_sweep(data, vdd, period, up_a):
    """Static offset and overlap width from the skew sweep.

    Each reference cycle gives its skew (fbd minus refd) and the charge the pump
    delivered around it. The offset is the skew of zero charge on a straight line.
    """
    found, time, current = detector_cycles(data, vdd, period, "i(vout)")
    cycles = [(edge, skew) for edge, skew, whole in found[SWEEP_SETTLE:] if whole]
    ensure(len(cycles) >= 10, f"{len(cycles)} cycles of the detector sweep, 10 needed")
    ensure(min(skew for _, skew in cycles) < 0 < max(skew for _, skew in cycles),
           "the detector sweep does not cross zero skew")
    slope, intercept = charge_line(cycles, time, current, period)
    ensure(0.5 * up_a < slope < 1.5 * up_a,
           f"charge per second of skew {slope * 1e6:.1f} uA against an up current of {up_a * 1e6:.1f} uA")
    offset = -intercept / slope

    # up is on while upb is low, dn while dn is high; the shorter of the pair is the overlap
    ups = widths(*data["v(upb)"], vdd / 2, high=False)
    downs = widths(*data["v(dn)"], vdd / 2, high=True)
    overlaps = []
    for edge, skew_value in cycles:
        up = ups[np.abs(ups[:, 0] - edge) < period / 2] if len(ups) else ups
        down = downs[np.abs(downs[:, 0] - edge) < period / 2] if len(downs) else downs
        if len(up) == 1 and len(down) == 1 and abs(skew_value) < 30e-12:
            overlaps.append((up[0, 1] + down[0, 1] - abs(skew_value)) / 2)
    ensure(len(overlaps) >= 3, f"{len(overlaps)} cycles with one up and one down pulse near zero skew")
    overlap = float(np.mean(overlaps))
    ensure(20e-12 < overlap < 2e-9, f"overlap of {overlap * 1e12:.1f} ps is implausible")
    return float(offset), overlap


def detector_run(includes, vdd, lock_test):
    text, vectors = detector_deck("bench model, detector skew sweep", includes, vdd, lock_test)
    return "detector", text, vectors


def detector_result(folder, deck, vdd, up_a):
    name, _, vectors = deck
    return detector_sweep(edges.read_wrdata(Path(folder) / f"{name}.txt", vectors), vdd, PERIOD, up_a)


# charge into the filter: the pump on its own filter, where vtune jumps with every pulse

def share_skews():
    """Skew of each reference cycle: blocks of fb lagging, then of fb leading, by SHARE_SKEW."""
    block = [SHARE_SKEW] * SHARE_BLOCK + [-SHARE_SKEW] * SHARE_BLOCK
    return block * SHARE_REPEATS


def share_deck(title, includes, vdd, lock_test, vtune=OFFSET_VTUNE_V, name="share"):
    """Detector and pump driving the loop filter, the varactor and the monitor, as in the loop.

    The held-output sweep of the detector deck sees none of the vtune jump that each pulse
    makes on C2. The pump's own switch nodes follow that jump while a switch is on and carry
    its charge away when it opens, so only part of the pump's charge stays on the filter.
    """
    skews = share_skews()
    ref_edges = [2e-9 + index * PERIOD for index in range(len(skews) + 1)]
    fb_edges = [edge + skew for edge, skew in zip(ref_edges, skews + [0.0])]
    ref = edge_train(ref_edges, PERIOD / 2, vdd)
    fb = edge_train(fb_edges, PERIOD / 2, vdd)
    enable = pwl([(0, 0), (1e-9, 0), (1e-9 + SOURCE_EDGE, vdd)])
    stop = ref_edges[-1] + PERIOD / 2
    vectors = ["v(xpfd.refd)", "v(xpfd.fbd)", "i(vpump)", "v(vtune)"]
    extra = ["xloadok phase_ok 0 cparasitic c=5f  $ synchroniser input"] if lock_test else []
    lines = header(title, includes) + [
        "",
        "* detector and pump fed by the real bias, the pump output through the ammeter into the vtune node",
        *detector_drive(ref, fb, enable, lock_test),
        *extra,
        "xcp vdd 0 ib_cp up upb dn dnb pumpout vint cp",
        "vpump pumpout vtune 0",
        "xfilter vdd 0 vtune 0 vref_mid vint loop_filter",
        "xmon vdd 0 vtune ib_cp vtl vth vtune_monitor",
        "xvar vdd vdd vtune vdd 0 varactor",
        "xcw vtune 0 cparasitic c=5f  $ 50 um of vtune wire to the oscillator",
        f".ic v(vtune)={vtune:.6f} v(vint)={vtune:.6f}",
        "",
        *decks.transient(vectors, SHARE_TMAX, stop, f"{name}.txt"),
    ]
    return "\n".join(lines) + "\n", vectors


def filter_share(data, vdd, period, pump, skip=SHARE_SKIP):
    """Charge that stays on the filter per second of skew, over the pump's static current.

    Each reference cycle gives its skew and the charge through the ammeter around it. The
    first skip cycles of each block are left out while the switch nodes and the dummy settle.
    The slope of charge against skew is divided by the mean of the up and down currents at
    the mean vtune of those cycles.
    """
    found, time, current = detector_cycles(data, vdd, period, "i(vpump)")
    vtime, vtune = data["v(vtune)"]
    kept, signs = [], []
    run, previous = 0, None
    for edge, skew, whole in found:
        sign = None if abs(skew) < SHARE_SKEW / 2 else skew > 0
        run = run + 1 if sign is not None and sign == previous else 0
        previous = sign
        if sign is not None and run >= skip and whole:
            kept.append((edge, skew))
            signs.append(sign)
    ensure(sum(signs) >= 3 and len(signs) - sum(signs) >= 3,
           f"{sum(signs)} lagging and {len(signs) - sum(signs)} leading cycles kept from the share deck, 3 of each needed")
    slope, _ = charge_line(kept, time, current, period)
    level = float(np.mean([np.interp(edge, vtime, vtune) for edge, _ in kept]))
    static = model_pump.static_mean(pump, level)
    share = float(slope / static)
    ensure(model_pump.SHARE_LIMITS[0] < share < model_pump.SHARE_LIMITS[1],
           f"charge per second of skew {slope * 1e6:.1f} uA against a static {static * 1e6:.1f} uA (share {share:.3f})")
    return share, level


def share_run(includes, vdd, lock_test, vtune, name="share"):
    text, vectors = share_deck(f"bench model, pump charge into the filter from vtune {vtune:.4f} V", includes, vdd,
                               lock_test, vtune, name)
    return name, text, vectors


def share_result(folder, deck, vdd, pump):
    name, _, vectors = deck
    share, level = filter_share(edges.read_wrdata(Path(folder) / f"{name}.txt", vectors), vdd, PERIOD, pump)
    print(f"{name}: {share:.4f} at vtune {level:.4f} V", file=sys.stderr)
    return share, level


def share_table(found):
    """The share table over the measured vtune levels and the lock point's share, from {where: (share, level)}."""
    rows = sorted(found.values(), key=lambda row: row[1])
    levels = [level for _, level in rows]
    ensure(all(later > earlier for earlier, later in zip(levels, levels[1:])),
           f"the share decks settled at vtune {', '.join(f'{level:.4f}' for level in levels)} V, not in order")
    return {"filter_share": found["lock"][0], "share_vtune_v": levels, "share_table": [share for share, _ in rows]}


def edge_train(rises, width, vdd):
    """Square pulses of a given width at the given rising times, as a piecewise-linear source."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + SOURCE_EDGE, vdd), (rise + width, vdd), (rise + width + SOURCE_EDGE, 0.0)]
    return pwl(points)


def lock_test_skews():
    """fb minus ref of every cycle, and the first cycle of the lagging and of the leading run."""
    lag = list(LOCK_TEST_SKEWS)
    still = [0.0] * LOCK_TEST_RECOVERY
    skews = still + lag + still + [-skew for skew in lag] + [0.0]
    return skews, len(still), 2 * len(still) + len(lag)


def lock_test_deck(title, includes, vdd):
    skews, _, _ = lock_test_skews()
    ref_edges = [2e-9 + index * PERIOD for index in range(len(skews))]
    fb_edges = [edge + skew for edge, skew in zip(ref_edges, skews)]
    enable = pwl([(0, 0), (1e-9, 0), (1e-9 + SOURCE_EDGE, vdd)])
    stop = ref_edges[-1] + PERIOD / 2
    vectors = ["v(xpfd.refd)", "v(xpfd.fbd)", "v(phase_ok)"]
    circuit = detector_circuit(vdd, edge_train(ref_edges, PERIOD / 2, vdd), edge_train(fb_edges, PERIOD / 2, vdd),
                               enable, f"{OFFSET_VTUNE_V}", True)
    lines = header(title, includes) + [""] + circuit + [
        "",
        *decks.transient(vectors, LOCK_TEST_TMAX, stop, "locktest.txt"),
    ]
    return "\n".join(lines) + "\n", vectors


def lock_test_threshold(data, vdd, sweep, period):
    """Skew at which phase_ok first falls, for fb lagging and for fb leading.

    The detector retimes its flag on the falling edge of ref, so each fall belongs
    to the latest cycle whose reference edge lies at least half a period before it.
    The threshold of each sign lies halfway between the last passing skew and the
    first failing one, and is None when the flag never falls over the whole run.
    """
    skews, lag_start, lead_start = sweep
    ref = edges.crossings(*data["v(xpfd.refd)"], vdd / 2, "rise")
    ensure(len(ref) == len(skews), f"{len(ref)} reference edges at the detector, {len(skews)} driven")
    time, flag = data["v(phase_ok)"]
    falls = edges.crossings(time, flag, vdd / 2, "fall")
    count = len(LOCK_TEST_SKEWS)
    found = {}
    for name, first in (("lag", lag_start), ("lead", lead_start)):
        last = first + count
        level = np.interp(ref[first], time, flag)
        ensure(level > vdd / 2, f"phase_ok is low before the cycles with fb {dict(lag='lagging', lead='leading')[name]}")
        window = falls[(falls > ref[first]) & (falls < ref[last - 1] + period)]
        if len(window) == 0:
            found[name] = None
            continue
        index = int(np.searchsorted(ref + period / 2, window[0])) - 1
        ensure(first < index < last, f"phase_ok is low from the first cycle with fb {dict(lag='lagging', lead='leading')[name]}")
        found[name] = (abs(skews[index - 1]) + abs(skews[index])) / 2
    return found["lag"], found["lead"]


def model_threshold(lag, lead):
    """The model has one threshold for both signs, so it takes the stricter of those found."""
    found = [value for value in (lag, lead) if value is not None]
    return min(found) if found else None


def lock_test_run(includes, vdd):
    text, vectors = lock_test_deck("bench model, detector lock test", includes, vdd)
    return "locktest", text, vectors


def lock_test_result(folder, deck, vdd):
    name, _, vectors = deck
    data = edges.read_wrdata(Path(folder) / f"{name}.txt", vectors)
    return lock_test_threshold(data, vdd, lock_test_skews(), PERIOD)


# bench model

def measure(folder, includes, corner, with_lock_test=True):
    """Every parameter of the loop model at the corner, and the notes that bench model prints.

    Without with_lock_test the detector's lock test is not run, and the parameters carry no threshold.
    """
    vdd = decks.corner_supply()
    lock_test = detector_has_lock_test()

    # filter, pump and the range ends, which start from the operating point since they place the long run
    ends = [(code, vtune, vdd) for code in RANGE_CODES for vtune in RANGE_VTUNE]
    range_jobs, range_files = oscillator_runs(includes, "range", ends, per_deck=1)
    filter_job = filter_run(folder, includes, lock_test)
    pump_job, pump_times = pump_run(includes, vdd, lock_test)
    run_decks(folder, {"filter": [filter_job], "pump": [pump_job], "range": range_jobs})
    filter_values, monitor, preset = filter_result(folder, vdd)
    high_from_tap = monitor.pop("high_from_tap")
    pump = pump_result(folder, pump_job, pump_times)
    rows = {}
    for (code, vtune, _), (frequency, _) in zip(ends, oscillator_results(folder, ends, range_files)):
        rows.setdefault(code, {})[vtune] = frequency

    # the likely lock bands at the window centre, also from the operating point
    centre = (monitor["low_v"] + monitor["high_v"]) / 2
    candidates = tuning.lock_bands(provisional(rows, monitor), F_TARGET)
    ensure(candidates, f"no code between the range ends reaches {F_TARGET / 1e6:.0f} MHz inside the window")
    at_centre = centre_runs(folder, includes, vdd, centre, candidates)
    guesses = {code: estimate(centre, frequency) for code, frequency in at_centre.items()}
    band = nearest_code(at_centre)

    # the long run on that band beside the detector, lock test and share decks
    long_job = long_run_deck(includes, band, guesses[band], vdd)
    detector_job = detector_run(includes, vdd, lock_test)
    share_jobs = {where: share_run(includes, vdd, lock_test, vtune, f"share_{where}")
                  for where, vtune in (("low", monitor["low_v"]), ("lock", guesses[band]), ("high", monitor["high_v"]))}
    groups = {"long_lock": [long_job], "detector": [detector_job], "share": list(share_jobs.values())}
    if lock_test and with_lock_test:
        groups["locktest"] = [lock_test_run(includes, vdd)]
    used = run_decks(folder, groups)
    state = settled(folder, includes, long_job, band, guesses[band], vdd, used)

    up_at_offset, _ = model_pump.currents(pump, OFFSET_VTUNE_V)
    offset, overlap = detector_result(folder, detector_job, vdd, up_at_offset)
    detector = {"reset_delay_s": overlap, "offset_s": offset}
    notes = {}
    if lock_test and with_lock_test:
        lag, lead = lock_test_result(folder, groups["locktest"][0], vdd)
        threshold = model_threshold(lag, lead)
        if threshold is not None:
            detector["phase_ok_threshold_s"] = threshold
        for name, value in (("lagging", lag), ("leading", lead)):
            if value is None:
                print(f"phase_ok never fell with fb {name} by up to {LOCK_TEST_SKEWS[-1] * 1e12:.0f} ps",
                      file=sys.stderr)
        notes["lock_test"] = (lag, lead)
    found = {where: share_result(folder, job, vdd, pump) for where, job in share_jobs.items()}
    pump |= share_table(found)
    notes["filter_share"] = found

    lock = lock_point(folder, includes, vdd, monitor, preset, rows, guesses, state)
    source = decks.netlist_source(range_jobs[0][1])
    parameters = {
        "generated_by": f"bench model at the {corner} corner on the {source}",
        "corner": corner,
        "source": source,
        "vdd_v": vdd,
        "reference_hz": F_REF,
        "ratio": RATIO,
        "tuning": table(rows, lock["grid"]),
        "pushing_hz_per_v": lock["pushing"],
        "pump": pump,
        "filter": filter_values,
        "detector": detector,
        "divider": {"delay_s": lock["delay"]},
        "monitor": monitor,
        "preset_v": preset,
        "vtune_current_a": steady_current(folder, lock["vtune"]),
    }
    notes |= {"monitor_high_switched": not high_from_tap,
              "fine_codes": lock["fine_codes"], "map_codes": sorted(RANGE_CODES + MAP_CODES),
              "lock_point": (lock["band"], lock["vtune"], lock["frequency"]),
              "start_check": lock["start_check"], "table_offset": lock["frequency"] - F_TARGET}
    return parameters, notes


def lock_point(folder, includes, vdd, monitor, preset, rows, guesses, state):
    """Rows of the lock bands from the long run's levels, then the divider delay and pushing at the
    best band's 5.000 GHz point.

    The first pass measures every guessed lock band at its read points and the band map's inner codes,
    beside the start check and the tail bias. Each further pass adds the points and codes that the rows
    so far call for. A best band other than the long run's gets a long run of its own, and its row again
    from there.
    """
    low, high = monitor["low_v"] - LOCK_MARGIN, monitor["high_v"] + LOCK_MARGIN
    wanted = {code: read_points(monitor, preset, guess) for code, guess in guesses.items() if low <= guess <= high}
    for code in MAP_CODES:
        wanted.setdefault(code, set(RANGE_VTUNE))
    measured = {}
    supplies = [vdd - PUSHING_STEP_V, vdd, vdd + PUSHING_STEP_V]
    extra = {"tailbias": [tail_bias_run(folder, includes, supplies)]}
    check, checking, moved = None, True, False
    for attempt in range(2 * MOST_BAND_PASSES):
        if checking:
            check_runs = [(state.code, state.vtune, vdd)]
            check_jobs, check_files = oscillator_runs(includes, "startcheck", check_runs, state)
            extra["startcheck"] = check_jobs
        runs = [(code, vtune, vdd) for code in sorted(wanted)
                for vtune in sorted(wanted[code] - measured.get(code, set()))]
        jobs, files = oscillator_runs(includes, f"bands{attempt}", runs, state)
        run_decks(folder, {f"bands{attempt}": jobs, **extra})
        extra = {}
        for (code, vtune, _), (frequency, _) in zip(runs, oscillator_results(folder, runs, files)):
            rows.setdefault(code, {})[vtune] = frequency
            measured.setdefault(code, set()).add(vtune)
        if checking:
            (short, _), = oscillator_results(folder, check_runs, check_files)
            check, checking = short - state.frequency, False

        view = provisional(rows, monitor)
        bands = tuning.lock_bands(view, F_TARGET)
        ensure(bands, f"no measured code reaches {F_TARGET / 1e6:.0f} MHz inside the window")
        wanted = {code: read_points(monitor, preset, tuning.tune_voltage(view, code, F_TARGET)) for code in bands}
        for code in MAP_CODES:
            wanted.setdefault(code, set(RANGE_VTUNE))
        if any(wanted[code] - measured.get(code, set()) for code in wanted):
            continue
        best = tuning.best_band(view, F_TARGET)
        if best == state.code:
            break
        ensure(not moved, f"the best band moved from {state.code} to {best} after its own long run")

        # the best band is not the long run's, so it gets one of its own, started from these levels
        moved = True
        vtune = tuning.tune_voltage(view, best, F_TARGET)
        job = long_run_deck(includes, best, vtune, vdd, "long_best", state)
        used = run_decks(folder, {"long_best": [job]})
        state = settled(folder, includes, job, best, vtune, vdd, used)
        del rows[best]
        measured.pop(best, None)
        checking = True
    else:
        raise MeasurementError("the lock bands did not settle after the band passes")

    grid = sorted(set(RANGE_VTUNE).union(*measured.values()))
    band = state.code
    vtune = tuning.tune_voltage({"tuning": table(rows, grid), "monitor": monitor}, band, F_TARGET)
    gate = tail_bias_result(folder, supplies)
    divider_runs = [(band, vtune, vdd)]
    divider_jobs, divider_files = oscillator_runs(includes, "divider", divider_runs, state, divider=True)
    pushing_jobs, pushing_files = pushing_runs(includes, band, vtune, vdd, state, gate)
    run_decks(folder, {"divider": divider_jobs, "pushing": pushing_jobs})
    (frequency, data), = oscillator_results(folder, divider_runs, divider_files, divider=True)
    pushed = [(band, vtune, vdd - PUSHING_STEP_V), (band, vtune, vdd + PUSHING_STEP_V)]
    (slower, _), (faster, _) = oscillator_results(folder, pushed, pushing_files)
    return {"band": band, "vtune": vtune, "delay": divider_delay(data, vdd), "frequency": frequency,
            "pushing": (faster - slower) / (2 * PUSHING_STEP_V), "start_check": check, "state": state, "grid": grid,
            "fine_codes": sorted(measured)}


# bench loop

def loop_band(folder, includes, vdd, monitor, lock_test, pump):
    """The best band, its guessed 5.000 GHz point and the long run there, with the share at that point.

    The centre runs start on the preset code and go on to the pair of codes around 5.000 GHz, whose
    frequencies at the window centre give the code nearest it, as in bench model.
    """
    centre = (monitor["low_v"] + monitor["high_v"]) / 2
    at_centre = centre_runs(folder, includes, vdd, centre, [decks.PRESET_CODE])
    band = nearest_code(at_centre)
    guess = estimate(centre, at_centre[band])

    long_job = long_run_deck(includes, band, guess, vdd)
    share_job = share_run(includes, vdd, lock_test, guess, "share_lock")
    used = run_decks(folder, {"long_lock": [long_job], "share": [share_job]})
    state = settled(folder, includes, long_job, band, guess, vdd, used)
    share, _ = share_result(folder, share_job, vdd, pump)
    return band, guess, state, share


def loop_row(folder, includes, vdd, band, guess, state, monitor):
    """The band's frequencies on the grid points that span LOOP_SPAN around its 5.000 GHz point."""
    row, lock = {}, guess
    for attempt in range(MOST_BAND_PASSES):
        points = bracket(lock + LOOP_SPAN[0], lock + LOOP_SPAN[1], LOOP_VTUNE) - set(row)
        if not points:
            return row, lock
        runs = [(band, vtune, vdd) for vtune in sorted(points)]
        jobs, files = oscillator_runs(includes, f"bands{attempt}", runs, state)
        run_decks(folder, {f"bands{attempt}": jobs})
        for (_, vtune, _), (frequency, _) in zip(runs, oscillator_results(folder, runs, files)):
            row[vtune] = frequency
        grid = sorted(row)
        found = tuning.tune_voltage({"tuning": table({band: row}, grid), "monitor": monitor}, band, F_TARGET)
        if found is not None:
            lock = found
        else:
            # the gain is positive, so a row that ends below 5.000 GHz needs higher tune voltages
            lock = grid[-1] + 0.05 if row[grid[-1]] < F_TARGET else grid[0] - 0.05
    raise MeasurementError(f"code {band} has no 5.000 GHz point inside its row after {MOST_BAND_PASSES} passes")


def measure_loop(folder, includes, corner):
    """The parameters that bench loop's runs and their model read, and the long run that starts them.

    Only the best band is measured, on the points around its lock point that the settling runs
    reach, and only the share at that point. There is no lock test, pushing or tail bias.
    """
    vdd = decks.corner_supply()
    lock_test = detector_has_lock_test()

    filter_job = filter_run(folder, includes, lock_test)
    pump_job, pump_times = pump_run(includes, vdd, lock_test)
    detector_job = detector_run(includes, vdd, lock_test)
    run_decks(folder, {"filter": [filter_job], "pump": [pump_job], "detector": [detector_job]})
    filter_values, monitor, preset = filter_result(folder, vdd)
    monitor.pop("high_from_tap")
    pump = pump_result(folder, pump_job, pump_times)
    up_at_offset, _ = model_pump.currents(pump, OFFSET_VTUNE_V)
    offset, overlap = detector_result(folder, detector_job, vdd, up_at_offset)

    band, guess, state, pump["filter_share"] = loop_band(folder, includes, vdd, monitor, lock_test, pump)
    row, vtune = loop_row(folder, includes, vdd, band, guess, state, monitor)
    divider_runs = [(band, vtune, vdd)]
    jobs, files = oscillator_runs(includes, "divider", divider_runs, state, divider=True)
    run_decks(folder, {"divider": jobs})
    (_, data), = oscillator_results(folder, divider_runs, files, divider=True)

    source = decks.netlist_source(jobs[0][1])
    parameters = model_parameters.check({
        "generated_by": f"bench loop at the {corner} corner on the {source}, band code {band} alone",
        "corner": corner,
        "source": source,
        "vdd_v": vdd,
        "reference_hz": F_REF,
        "ratio": RATIO,
        "tuning": table({band: row}, sorted(row)),
        "pushing_hz_per_v": 0.0,
        "pump": pump,
        "filter": filter_values,
        "detector": {"reset_delay_s": overlap, "offset_s": offset},
        "divider": {"delay_s": divider_delay(data, vdd)},
        "monitor": monitor,
        "preset_v": preset,
        "vtune_current_a": steady_current(folder, vtune),
    })
    return parameters, state
