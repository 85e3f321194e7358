import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import decks  # noqa: E402
import edges  # noqa: E402
from decks import SimulationError  # noqa: E402
from edges import MeasurementError  # noqa: E402

TARGET = 5.0e9
CODES = range(32)
TABLE = (0, 15, 31)
TUNE_POINTS = (0.35, 0.45, 0.55, 0.65, 0.75, 0.85)
WINDOW = (TUNE_POINTS[0], TUNE_POINTS[-1])
SETTLE_VTUNE = 0.6
CANDIDATE_SPAN = 40e6

# one count of the band search at W = 128, and the finer band of the band-step settling
COUNT = 5.0e9 / 256
FINE = 1.0e6
STEP_CYCLES = 5
LEAST_FIT = 20

# scan of every code from the kick, and the rail runs for the varactor oxide
SCAN_STOP = 7e-9
SCAN_FREQUENCY = (3e-9, 10)
SCAN_AMPLITUDE = (4e-9, 7e-9)
RAIL_STOP = 6e-9
OXIDE_FROM = 2e-9

# tune plateaus: 20 ns each, the frequency read over the last 6.5 ns and the amplitude over the last 6 ns
PLATEAU = 20e-9
PLATEAU_FIT = 6.5e-9
PLATEAU_AMPLITUDE = 6e-9

# ac runs
MARGIN_SWEEP = (201, 4e9, 6e9)
CM_SWEEP = (2001, 7e9, 13e9)

# Band steps ramp the bit sources over 100 ps. The bit lines stay ideal sources, as in every other
# oscillator deck, because a logic cell's output resistance lets the switch gates follow the swing
# and moves the frequency by about 6 MHz.
BIT_EDGE = 100e-12

METER = "i(vmeter)"
TAIL = "v(xvco.xcore.tail)"
BANK_NODES = {"da4": 4, "db4": 4, "cp4": 4, "da0": 0, "cp0": 0}
VARACTOR_PAIRS = (("ga", "com"), ("gb", "com"), ("vc", "gc"), ("vc", "gd"))
PAIR = [TAIL]
BANK = [f"v(xvco.xbanks.{node})" for node in BANK_NODES] + ["v(b0)", "v(b4)"]
VARACTOR = sorted({f"v(xvco.xvar.{node})" for pair in VARACTOR_PAIRS for node in pair})


def tag(vtune):
    return f"{round(vtune * 100):03d}"


def code_bits(code):
    decks.band_bits(code)
    return [code >> bit & 1 for bit in range(5)]


# tank cycles

def rising(time, difference):
    """Rising zero crossings of outp - outn, interpolated between samples."""
    return edges.crossings(time, difference, 0.0, "rise")


def fitted_frequency(crossings, start, stop):
    """Frequency of a least-squares line through the rising crossings in [start, stop], and their mean time.

    The crossings are counted from the first one in the window, so a window must hold at least
    LEAST_FIT of them.
    """
    inside = np.asarray(crossings, dtype=float)
    inside = inside[(inside >= start) & (inside <= stop)]
    if len(inside) < LEAST_FIT:
        raise MeasurementError(f"{len(inside)} tank cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    cycles = np.arange(len(inside), dtype=float)
    offsets = inside - inside[0]
    period = np.sum((cycles - cycles.mean()) * (offsets - offsets.mean())) / np.sum((cycles - cycles.mean()) ** 2)
    if not period > 0:
        raise MeasurementError(f"no period between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(1 / period), float(inside.mean())


def counted_frequency(crossings, after, count):
    """Frequency over count periods from the first rising crossing after a time."""
    crossings = np.asarray(crossings, dtype=float)
    later = crossings[crossings > after]
    if len(later) < count + 1:
        raise MeasurementError(f"{len(later)} tank cycles after {after * 1e9:.1f} ns, {count + 1} needed")
    return float(count / (later[count] - later[0]))


def drift(crossings, first, second):
    """Frequency change in Hz/s from window first to window second, each (start, stop)."""
    early, early_time = fitted_frequency(crossings, *first)
    late, late_time = fitted_frequency(crossings, *second)
    if late_time <= early_time:
        raise MeasurementError("the drift windows are out of order")
    return (late - early) / (late_time - early_time)


def peak(time, value, start, stop):
    """Largest sample of value in [start, stop]."""
    time = np.asarray(time)
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasurementError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.max(np.asarray(value)[inside]))


def cycle_peaks(time, difference, crossings):
    """Largest outp - outn in each cycle between consecutive rising crossings, with the cycle's start time."""
    time = np.asarray(time)
    difference = np.asarray(difference)
    crossings = np.asarray(crossings)
    if len(crossings) < 2:
        raise MeasurementError("fewer than two tank cycles")
    bounds = np.searchsorted(time, crossings)
    if np.any(bounds[1:] <= bounds[:-1]):
        raise MeasurementError("a tank cycle holds no sample")
    return crossings[:-1], np.maximum.reduceat(difference, bounds)[:-1]


def window_frequencies(crossings, cycles=STEP_CYCLES):
    """Frequency over every run of cycles consecutive periods, stamped at the end of each run."""
    crossings = np.asarray(crossings)
    if len(crossings) <= cycles:
        raise MeasurementError(f"fewer than {cycles + 1} tank crossings")
    return crossings[cycles:], cycles / (crossings[cycles:] - crossings[:-cycles])


def settle_time(stamps, frequencies, target, tolerance, start):
    """Time from start until every windowed frequency ending after it lies within tolerance of target.

    The frequency must be inside at the end of the record, otherwise the run never settled.
    """
    stamps = np.asarray(stamps)
    frequencies = np.asarray(frequencies)
    after = stamps > start
    if not np.any(after):
        raise MeasurementError("no tank cycles after the step")
    outside = after & (np.abs(frequencies - target) > tolerance)
    if not np.any(outside):
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == len(stamps) - 1:
        raise MeasurementError(f"the frequency is still {abs(frequencies[-1] - target) / 1e6:.2f} MHz from its "
                               "settled value at the end of the run")
    return float(stamps[last] - start)


def band_step(time, difference, step, before, late, fine=True):
    """Frequencies, amplitude dip and settling of a band step at time step.

    before and late are the (start, stop) windows of the frequencies before the step and late
    after it. The dip is the least cycle peak of outp - outn from the step to the end of the late
    window, and the settling times run from the step until the frequency of every five-cycle
    window stays within one count and, unless fine is false, within FINE of the late frequency.
    A late window that lies while the frequency still creeps by more than FINE gives no fine time.
    """
    if not before[1] <= step < late[0] < late[1]:
        raise MeasurementError("the step does not lie between its two windows")
    crossings = rising(time, difference)
    crossings = crossings[crossings <= late[1]]
    old, _ = fitted_frequency(crossings, *before)
    new, _ = fitted_frequency(crossings, *late)
    starts, peaks = cycle_peaks(time, difference, crossings)
    after = peaks[starts >= step]
    if len(after) == 0:
        raise MeasurementError("no tank cycle after the step")
    stamps, frequencies = window_frequencies(crossings)
    found = {
        "before": old,
        "after": new,
        "dip": float(after.min()),
        "count": settle_time(stamps, frequencies, new, COUNT, step),
    }
    if fine:
        found["fine"] = settle_time(stamps, frequencies, new, FINE, step)
    return found


def read_run(path, names):
    """A long run's wrdata file as {name: (time, value)}, with the checks of edges.read_wrdata.

    The file holds a time column before every vector and a header that must name exactly names.
    Long runs write some hundred megabytes, so numpy's own parser reads them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    expected = [item for name in names for item in ("time", name)]
    if [item.lower() for item in header] != [item.lower() for item in expected]:
        raise MeasurementError(f"{path}: columns {header}, expected {expected}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(expected):
        raise MeasurementError(f"{path}: {data.shape[1]} columns, expected {len(expected)}")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    if np.any(data[:, 0::2] != time[:, None]):
        raise MeasurementError(f"{path}: time columns differ")
    return {name: (time, data[:, 2 * index + 1]) for index, name in enumerate(names)}


# small-signal runs

def read_sweep(path, names):
    """Real vectors of an ac run's wrdata file as {name: (frequency, value)}, each name checked."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two points")
    header = lines[0].split()
    expected = [item for name in names for item in ("frequency", name)]
    if [item.lower() for item in header] != [item.lower() for item in expected]:
        raise MeasurementError(f"{path}: columns {header}, expected {expected}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: rows of unequal width or not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequency does not increase")
    return {name: (frequency, data[:, 2 * index + 1]) for index, name in enumerate(names)}


def first_zero(frequency, value):
    """Frequency of the first sign change of value, linearly interpolated, or None."""
    value = np.asarray(value, dtype=float)
    change = np.flatnonzero(np.sign(value[:-1]) * np.sign(value[1:]) <= 0)
    if len(change) == 0:
        return None
    index = change[0]
    if value[index] == value[index + 1]:
        return float(frequency[index])
    fraction = value[index] / (value[index] - value[index + 1])
    return float(frequency[index] + fraction * (frequency[index + 1] - frequency[index]))


def resonance_conductance(sweep):
    """Real part of the tank admittance where its imaginary part first crosses zero, or None."""
    frequency, real = sweep["yr"]
    _, imaginary = sweep["yi"]
    where = first_zero(frequency, imaginary)
    if where is None:
        return None
    return float(np.interp(where, frequency, real))


def startup_margin(core_on, core_off):
    """1 - G(core on) / G(core off), the pair's negative conductance over the tank loss, or None."""
    if core_on is None or core_off is None or not core_off > 0 or not core_on < 1e2:
        return None
    return 1 - core_on / core_off


# tune points and lock figures

def plateau_times(settle):
    """(start, stop) of the frequency window and of the amplitude window of each tune point after settle."""
    windows = []
    for index in range(len(TUNE_POINTS)):
        stop = settle + (index + 1) * PLATEAU
        windows.append(((stop - PLATEAU_FIT, stop), (stop - PLATEAU_AMPLITUDE, stop)))
    return windows


def tune_points(time, difference, settle):
    """{vtune: (frequency, amplitude)} of the plateaus that follow settle."""
    crossings = rising(time, difference)
    found = {}
    for vtune, (fit, amplitude) in zip(TUNE_POINTS, plateau_times(settle)):
        frequency, _ = fitted_frequency(crossings, *fit)
        found[vtune] = (frequency, peak(time, difference, *amplitude))
    return found


def crossing_vtune(points, target=TARGET):
    """Tune voltage at which the tune points first pass target, by linear interpolation, or None."""
    pairs = sorted(points.items())
    for (low, f_low), (high, f_high) in zip(pairs, pairs[1:]):
        if f_low <= target <= f_high and f_high > f_low:
            return low + (high - low) * (target - f_low) / (f_high - f_low)
    return None


def is_lock_band(points, target=TARGET):
    return points[WINDOW[0]] <= target <= points[WINDOW[1]]


def lock_figures(sweeps, scan, margins, drifts, target=TARGET):
    """Figures of the bands that reach target inside the window.

    sweeps maps each candidate code to its {vtune: (frequency, amplitude)}, scan maps every code to
    its frequency at the settling vtune, margins every code to its start-up margin and drifts the
    codes with a settled run to their drift in Hz/s. A lock band without a drift fails.
    """
    bands = sorted(code for code, points in sweeps.items()
                   if is_lock_band({vtune: value[0] for vtune, value in points.items()}, target))
    if not bands:
        raise MeasurementError(f"no band reaches {target / 1e9:.3f} GHz inside the window")
    slopes, amplitudes, steps, best = [], [], [], None
    for code in bands:
        points = sorted(sweeps[code].items())
        frequencies = {vtune: value[0] for vtune, value in points}
        slopes += [(f_high - f_low) / (v_high - v_low)
                   for (v_low, (f_low, _)), (v_high, (f_high, _)) in zip(points, points[1:])]
        amplitudes += [amplitude for _, (_, amplitude) in points]
        steps += [abs(scan[code] - scan[other]) for other in (code - 1, code + 1) if other in scan]
        crossing = crossing_vtune(frequencies, target)
        if crossing is not None and (best is None or abs(crossing - SETTLE_VTUNE) < abs(best[1] - SETTLE_VTUNE)):
            best = (code, crossing)
    missing = [code for code in bands if code not in drifts]
    if missing:
        raise MeasurementError(f"no settled run on lock bands {missing}")
    if best is None:
        raise MeasurementError("no tune point pair brackets the target")
    gain_min = min(slopes)
    return {
        "lock_bands": len(bands),
        "lock_code": best[0],
        "lock_vtune_v": best[1],
        "gain_min_mhz_per_v": gain_min / 1e6,
        "gain_max_mhz_per_v": max(slopes) / 1e6,
        "band_step_mhz": max(steps) / 1e6,
        "window_over_step": gain_min * (WINDOW[1] - WINDOW[0]) / max(steps),
        "startup_margin_lock": min(margins[code] for code in bands),
        "amp_lock_min_vpk": min(amplitudes),
        "amp_lock_max_vpk": max(amplitudes),
        "drift_mhz_per_us": max(abs(drifts[code]) for code in bands) / 1e12,
    }


def candidates(scan, target=TARGET, span=CANDIDATE_SPAN):
    """Codes whose scan frequency lies within span of target, nearest first."""
    found = [code for code, frequency in scan.items() if abs(frequency - target) < span]
    return sorted(found, key=lambda code: (abs(scan[code] - target), code))


def alignment(f_cm, f_dm):
    """Common-mode alignment f_cm / (2 f_dm) - 1 in percent."""
    return (f_cm / (2 * f_dm) - 1) * 100


# oxide

def oxide(data, groups, start=OXIDE_FROM):
    """Largest oxide voltage of each group ("pair", "var", "bank") in one run, from start on."""
    found = {}
    time, positive = data[decks.OSC_TANKP]
    negative = data[decks.OSC_TANKN][1]
    late = time >= start
    if not np.any(late):
        raise MeasurementError("the run ends before its oxide window")

    def vector(name):
        if name not in data:
            raise MeasurementError(f"the run holds no {name}")
        return data[name][1][late]

    if "pair" in groups:
        tail = vector(TAIL)
        found["pair"] = float(max(np.max(np.abs(negative[late] - tail)), np.max(np.abs(positive[late] - tail)),
                                  np.max(np.abs(positive[late] - negative[late]))))
    if "var" in groups:
        found["var"] = float(max(np.max(np.abs(vector(f"v(xvco.xvar.{gate})") - vector(f"v(xvco.xvar.{channel})")))
                                 for gate, channel in VARACTOR_PAIRS))
    if "bank" in groups:
        found["bank"] = float(max(np.max(np.abs(vector(f"v(b{bit})") - vector(f"v(xvco.xbanks.{node})")))
                                  for node, bit in BANK_NODES.items()))
    return found


def oxide_vectors(groups):
    names = []
    for group, vectors in (("pair", PAIR), ("var", VARACTOR), ("bank", BANK)):
        if group in groups:
            names += vectors
    return names


# decks

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def bit_levels(codes, bit, supply):
    """Breakpoints of one bit line for codes [(time, code), ...], each change a BIT_EDGE ramp."""
    points = []
    for time, code in codes:
        level = supply if code_bits(code)[bit] else 0.0
        if not points:
            if time != 0:
                raise SimulationError("the first code must start at 0")
            points.append((0.0, level))
        elif level != points[-1][1]:
            if time <= points[-1][0]:
                raise SimulationError("codes out of order")
            points += [(time, points[-1][1]), (time + BIT_EDGE, level)]
    return points


def vtune_levels(steps):
    """Breakpoints of vtune for [(time, vtune), ...], each change a 0.1 ns ramp."""
    points = []
    for time, vtune in steps:
        if not points:
            points.append((0.0, vtune))
        elif vtune != points[-1][1]:
            points += [(time, points[-1][1]), (time + 0.1e-9, vtune)]
    return points



def netlist(includes, title, bits, vtune, pd="0", meter=False, probes=False):
    """The oscillator assembly on the bias block with the divider and buffer input stages, as in decks.oscillator_deck."""
    core_supply = "vddosc" if meter else "vdd"
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + [
        "",
        "* supply through 0.5 nH and 0.2 ohm of package and grid",
        "vsupply vdd_pad 0 {vdd}",
        "lsupply vdd_pad vdd_pkg 0.5n",
        "rsupply vdd_pkg vdd 0.2",
        "xbias vdd 0 0 ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias",
        f"vtune vtune 0 {vtune}",
        f"vpd pd 0 {pd}",
        *bits,
    ]
    if meter:
        lines.append("vmeter vdd vddosc 0")
    lines += [
        f"xvco {core_supply} 0 outp outn vtune ib_vco pd vbank b0 b1 b2 b3 b4 vco",
        "",
        "* divider input stage as in the divider chain",
        "xdiv vdd 0 outp outn d2p d2n ib_cml cml_div2",
        "xcwp outp 0 cparasitic c=8f  $ 80 um from the tank taps to the divider",
        "xcwn outn 0 cparasitic c=8f  $ 80 um from the tank taps to the divider",
        "xld2p d2p 0 cparasitic c=10f  $ converter input pair and 20 um of wire",
        "xld2n d2n 0 cparasitic c=10f  $ converter input pair and 20 um of wire",
        "",
        "* output buffer into the serializer clock load",
        "xbuf vdd 0 outp outn clkp clkn ib_buf cml_buffer",
        "xlclkp clkp 0 cparasitic c=90f  $ serializer clock pins and 150 um of top metal",
        "xlclkn clkn 0 cparasitic c=90f  $ serializer clock pins and 150 um of top metal",
    ]
    if probes:
        lines += [
            "",
            "* ac probes, open in the transient: 1 A common mode into each side and 1 A differential",
            "iip 0 outp dc 0 ac 1",
            "iin 0 outn dc 0 ac 1",
            "idp 0 outp dc 0 ac 1",
            "idn outn 0 dc 0 ac 1",
        ]
    return lines


def control_head(saved):
    return [
        "* chgtol below the default keeps the nqs varactor model from a time-step collapse in the first cycle",
        ".options method=trap chgtol=1e-16",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set numdgt=16",
    ] + (["save " + " ".join(saved)] if saved else [])


def dc_bits():
    return [f"vb{bit} b{bit} 0 0" for bit in range(5)]


def alter_bits(code, supply):
    return [f"alter vb{bit} dc = {supply if on else 0:.6f}" for bit, on in enumerate(code_bits(code))]


def ac_deck(includes, name, supply):
    """Start-up margin at every code (core on and off) and the common-mode resonance of the table codes.

    Every run writes NAME_margin_CODE_on.txt, NAME_margin_CODE_off.txt or NAME_cm_CODE.txt. The
    ac runs stand alone in their deck, because an operating point after a transient of this
    assembly has come out wrong.
    """
    lines = netlist(includes, "oscillator small-signal runs", dc_bits(), "0.6", probes=True)
    lines += control_head([])
    sweep = "ac lin {} {:g} {:g}"
    for code in CODES:
        lines += alter_bits(code, supply)
        for state, level in (("on", 0.0), ("off", supply)):
            lines += [f"alter vpd dc = {level:.6f}", sweep.format(*MARGIN_SWEEP),
                      "let yr = real(1/(v(outp) - v(outn)))", "let yi = imag(1/(v(outp) - v(outn)))",
                      f"wrdata {name}_margin_{code}_{state}.txt yr yi", "destroy all"]
        lines.append("alter vpd dc = 0")
    for code in TABLE:
        lines += alter_bits(code, supply)
        lines += [sweep.format(*CM_SWEEP), "let pz = ph(v(outp) + v(outn))", f"wrdata {name}_cm_{code}.txt pz",
                  "destroy all"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def scan_deck(includes, name, runs, supply):
    """Transients from the operating point and the kick, each (code, vtune, stop, groups), every run to NAME_k.txt."""
    saved = sorted({decks.OSC_TANKP, decks.OSC_TANKN, METER} | {vector for _, _, _, groups in runs
                                                                for vector in oxide_vectors(groups)})
    saved = [decks.OSC_TANKP, decks.OSC_TANKN] + [vector for vector in saved
                                                  if vector not in (decks.OSC_TANKP, decks.OSC_TANKN)]
    lines = netlist(includes, "oscillator runs from the kick", dc_bits(), "0.6", meter=True)
    lines += ["", f".ic v(outp)={{vdd+{decks.TANK_KICK}}} v(outn)={{vdd-{decks.TANK_KICK}}}"]
    lines += control_head(saved)
    for index, (code, vtune, stop, _) in enumerate(runs):
        lines += alter_bits(code, supply)
        lines += [f"alter vtune dc = {vtune:.6f}", f"tran {decks.OSC_STEP:g} {stop:g} 0 {decks.OSC_STEP:g}",
                  f"wrdata {name}_{index}.txt " + " ".join(saved), "destroy all"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def run_deck(includes, name, title, codes, vtunes, supply, stop, record=0.0, start=None, extra=()):
    """One continuing transient whose band code and vtune follow [(time, code)] and [(time, vtune)].

    Each bit source ramps over BIT_EDGE when its bit changes. Without a start state the run starts
    from the operating point and the kick, otherwise from the start state's levels for its first
    code. Samples before record are not kept.
    """
    saved = [decks.OSC_TANKP, decks.OSC_TANKN] + [vector for vector in extra
                                                  if vector not in (decks.OSC_TANKP, decks.OSC_TANKN)]
    bits = [f"vb{bit} b{bit} 0 {pwl(bit_levels(codes, bit, supply))}" for bit in range(5)]
    lines = netlist(includes, title, bits, pwl(vtune_levels(vtunes)))
    initial = {"outp": f"{{vdd+{decks.TANK_KICK}}}", "outn": f"{{vdd-{decks.TANK_KICK}}}"}
    if start is not None:
        initial |= decks.start_entries(start, codes[0][1])
    lines += ["", ".ic " + "\n+ ".join(f"v({node})={value}" for node, value in initial.items())]
    lines += control_head(saved)
    lines += [f"tran {decks.OSC_STEP:g} {stop:g} {record:g} {decks.OSC_STEP:g}",
              f"wrdata {name}.txt " + " ".join(saved), "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved
