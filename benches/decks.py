import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402

# preset band and search
PRESET_CODE = 14
VTUNE_FIRST = 0.60
VTUNE_SECOND = 0.65
# a third first-round run is placed from the long run's own frequency at the gain rows' centre
GUESS_GAIN = 120e6
GUESS_APART = 0.005
VTUNE_LIMITS = (0.15, 1.05)

# targets and lengths
F_TARGET = 5.0e9
F_REF = 156.25e6
RATIO = 32
TMAX = 4e-12
SEARCH_STOP = 30e-9
SEARCH_WINDOW = (15e-9, 30e-9)
SEARCH_TOLERANCE = 0.5e6
SEARCH_RUNS = 6
SEARCH_REF_DELAY = 2.0e-9
START_OFFSET = 100e-12
EARLIEST_REF_DELAY = 0.2e-9
REF_EDGE = 50e-12
CYCLES = 16

# oscillator-only runs
OSC_STEP = 4e-12
# The varactor's gate and channel nodes lose their start-up step within about 10 ns, so short
# decks are read from 10 to 14 ns.
OSC_WINDOW = (10e-9, 14e-9)
OSC_STOP = OSC_WINDOW[1]
DIVIDER_STOP = 19e-9
TANK_KICK = 0.025

# The off-bit switch nodes and vbank settle with a time constant of 85 ns at typical and
# up to 130 ns at slow, so the long run lasts about three of them before its levels are read.
LONG_STOP = 400e-9
LONG_WINDOW = 40e-9

# The start-up lifts the tail gate, behind 5 kohm and 2 pF, by about 2 mV in its first cycles, and
# the gate takes some 40 ns to return. Short decks therefore start it below its running level by
# that lift, found from two onset runs read over OSC_WINDOW.
TAIL_GATE = "xvco.xcore.gate"
ONSET_SLOPE = (0.2, 2.0)
ONSET_SAME = 1e-6

# nodes of the whole-loop deck
REFD = "v(xpll.xpfd.refd)"
FBD = "v(xpll.xpfd.fbd)"
TANKP = "v(xpll.tankp)"
TANKN = "v(xpll.tankn)"
VTUNE = "v(xpll.vtune)"
SUPPLY_NODE = "v(vdd_pad)"
SUPPLY_CURRENT = "i(vsupply)"
SEARCH_VECTORS = [TANKP, TANKN, REFD, FBD, SUPPLY_NODE]

# nodes of the oscillator-only deck
OSC_TANKP, OSC_TANKN = "v(outp)", "v(outn)"
CHAIN = ["v(xdiv.d2p)", "v(xdiv.d2n)", "v(xdiv.c1)", "v(xdiv.q1)", "v(xdiv.q2)", "v(xdiv.q3)", "v(fb)"]
BANK_KINDS = ("da", "db", "cp", "cn")
BANKS = "xvco.xbanks."

TANK_IC = {"xpll.tankp": f"{{vdd+{TANK_KICK}}}", "xpll.tankn": f"{{vdd-{TANK_KICK}}}"}

# The divider starts at a count of 7 (fb low, q1 to q3 high), so the first fb edge comes
# 8 divider clocks later and the first reference edge can be placed ahead of it.
DIVIDER_IC = {
    "xpll.xdiv.xcml.mp": "{vdd}", "xpll.xdiv.xcml.mn": "{vdd-0.4}",
    "xpll.xdiv.d2p": "{vdd-0.4}", "xpll.xdiv.d2n": "{vdd}",
    "xpll.xdiv.xt1.a": "{vdd}", "xpll.xdiv.xt1.b": "{vdd}", "xpll.xdiv.q1b": "0",
    "xpll.xdiv.xt2.a": "0", "xpll.xdiv.xt2.b": "{vdd}", "xpll.xdiv.q2b": "0",
    "xpll.xdiv.xt3.a": "0", "xpll.xdiv.xt3.b": "{vdd}", "xpll.xdiv.q3b": "0",
    "xpll.xdiv.xt4.a": "{vdd}", "xpll.xdiv.xt4.b": "0", "xpll.xdiv.q4b": "{vdd}",
}

# The detector starts idle with both flip-flops precharged. Left to the operating point,
# its dynamic nodes can settle with dn asserted, and the pump then empties C2 before the first edge.
DETECTOR_IC = {
    "xpll.xpfd.xu": "{vdd}", "xpll.xpfd.yu": "{vdd}", "xpll.up": "0", "xpll.upb": "{vdd}",
    "xpll.xpfd.xd": "{vdd}", "xpll.xpfd.yd": "{vdd}", "xpll.dn": "0", "xpll.dnb": "{vdd}",
}

# niceness of a critical run, against 0 for every other process
RAISED_NICE = -5

LOG_FAILURES = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|ic on non-existent node|"
    r"no such vector|unable to open|is not a valid|undefined parameter|unknown subckt|can't find",
    re.I | re.M)

# signoff names each cell that it took from an extracted layout in a comment line of its netlist
EXTRACTED = re.compile(r"^\*\s+(\S+?),\s+extracted\b", re.M)


class SimulationError(RuntimeError):
    pass


# environment

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    folder, header, netlist = (Path(os.environ[name]).resolve() for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    root = Path.cwd()
    levels = [root / "circuits" / name for name in ("vco.spice", "fb_divider.spice", "txpll.spice")]
    for path in levels:
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        raise SimulationError(f"{cells}: no such file")
    return folder, [header, netlist, *levels, cells]


# what a deck holds

def spice_lines(text):
    """Statements of a SPICE text, continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuit_calls(text):
    """{subcircuit: the subcircuits its instances name}, with the top level under None."""
    calls, current = {None: set()}, None
    for line in spice_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            calls.setdefault(current, set())
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                calls.setdefault(current, set()).add(names[-1].lower())
    return calls


def extracted_cells(text):
    """Cells that a netlist of signoff takes from their extracted layout (a line "* CELL, extracted ...")."""
    return {match.lower() for match in EXTRACTED.findall(text)}


def netlist_source(deck):
    """What the deck (its text) holds, read from the files it includes: every drawn block that its
    instances reach, from its extracted layout, and the rest schematic."""
    paths = [Path(path.strip("'\"")) for path in re.findall(r"^\s*\.include\s+(\S+)", deck, re.I | re.M)]
    if not paths:
        raise SimulationError("the deck includes no netlist")
    calls, drawn = {}, set()
    for path in paths:
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
        text = path.read_text(errors="replace")
        drawn |= extracted_cells(text)
        for name, called in subcircuit_calls(text).items():
            if name is not None:
                calls.setdefault(name, set()).update(called)
    reached, waiting = set(), list(subcircuit_calls(deck)[None])
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting += calls.get(name, ())
    if not reached & set(calls):
        raise SimulationError("the deck instantiates no subcircuit of the files it includes")
    held = sorted(drawn & reached)
    if not held:
        return "schematic"
    return f"schematic, with {', '.join(held)} from the extracted layout"


def corner_supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise edges.MeasurementError("SIGNOFF_VDD is not set")
    try:
        return float(value)
    except ValueError:
        raise edges.MeasurementError(f"SIGNOFF_VDD reads {value!r}") from None


def band_bits(code):
    if not 0 <= code <= 31:
        raise SimulationError(f"band code {code} outside 0 to 31")
    return ["vdd" if code >> bit & 1 else "vss" for bit in range(5)]


# start state

def off_nodes(code):
    """Switch nodes of the bits that are off on code, inside the tank_banks instance."""
    band_bits(code)
    return [f"{kind}{bit}" for bit in range(5) if not code >> bit & 1 for kind in BANK_KINDS]


@dataclass
class StartState:
    """Levels of the off-bit switch nodes and vbank late in a long oscillator-only run."""
    code: int
    vtune: float
    supply: float
    frequency: float
    levels: dict
    drift: float = 0.0
    cpu: float = 0.0
    window: tuple = field(default=(0.0, 0.0))
    offsets: dict = None


def recorded(state, table, node):
    """Value of table for an off-bit node, or the mean over the recorded nodes of its kind."""
    nodes = set(off_nodes(state.code))
    if node in nodes:
        if node not in table:
            raise SimulationError(f"the start state of code {state.code} holds no entry for {node}")
        return table[node]
    kind = [value for name, value in table.items() if name[:2] == node[:2] and name in nodes]
    if not kind:
        raise SimulationError(f"the start state of code {state.code} holds no {node[:2]} node for {node}")
    return float(np.mean(kind))


def start_entries(state, code, prefix=""):
    """.ic entries that set the off-bit nodes of code, the tail gate and vbank, for a deck whose oscillator sits at prefix.

    Each node starts at its running level plus its onset offset. A bit that was on in the long run
    has neither, and its nodes then take the mean of the recorded nodes of their own kind (da, db, cp or cn).
    """
    if state.offsets is None:
        raise SimulationError(f"the start state of code {state.code} holds no onset offsets")
    entries = {}
    for node in off_nodes(code):
        entries[f"{prefix}{BANKS}{node}"] = recorded(state, state.levels, node) + recorded(state, state.offsets, node)
    for name, node, offset in (("vbank", "vbank", False), ("tail_gate", TAIL_GATE, True)):
        if name not in state.levels or offset and name not in state.offsets:
            raise SimulationError(f"the start state of code {state.code} holds no level for {name}")
        entries[f"{prefix}{node}"] = state.levels[name] + (state.offsets[name] if offset else 0.0)
    for node, value in entries.items():
        if not np.isfinite(value) or not 0 < value < 2 * state.supply:
            raise SimulationError(f"start level {value!r} V for {node}")
    return {node: f"{value:.6f}" for node, value in entries.items()}


def level_vectors(code):
    return [f"v({BANKS}{node})" for node in off_nodes(code)] + ["v(vbank)", f"v({TAIL_GATE})"]


def level_name(vector):
    name = vector[2:-1].removeprefix(BANKS)
    return "tail_gate" if name == TAIL_GATE else name


def tank_cycles(data, start, stop):
    """Rising zero crossings of outp - outn in [start, stop], at least five of them."""
    time, positive = data[OSC_TANKP]
    crossings = edges.crossings(time, positive - data[OSC_TANKN][1], 0.0, "rise")
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 5:
        raise edges.MeasurementError(f"{len(crossings)} tank cycles between {start:g} and {stop:g} s")
    return crossings


def running_levels(data, code, start, stop):
    """Late frequency, levels averaged over whole tank cycles in [start, stop], and the drift in Hz/s.

    The levels hold both tank nodes beside the off-bit nodes and vbank. The drift compares the
    frequency of the window's two halves.
    """
    time, positive = data[OSC_TANKP]
    crossings = tank_cycles(data, start, stop)
    first, last = crossings[0], crossings[-1]
    frequency = (len(crossings) - 1) / (last - first)
    levels = {"outp": edges.average(time, positive, first, last),
              "outn": edges.average(time, data[OSC_TANKN][1], first, last)}
    for vector in level_vectors(code):
        if vector not in data:
            raise edges.MeasurementError(f"the long run holds no {vector}")
        levels[level_name(vector)] = edges.average(*data[vector], first, last)
    middle = len(crossings) // 2
    early = middle / (crossings[middle] - first)
    late = (len(crossings) - 1 - middle) / (last - crossings[middle])
    drift = (late - early) / ((last - first) / 2)
    return float(frequency), levels, float(drift), (float(first), float(last))


def long_deck(includes, code, vtune, supply, divider, name, stop=LONG_STOP, start=None):
    """Oscillator-only deck from the operating point and the tank kick, long enough for the keepers to settle.

    divider selects the loads: the whole divider chain for whole-loop decks, or its input stage.
    A start state, when given, sets the off-bit nodes, the tail gate and vbank from the outset.
    """
    return oscillator_deck(f"long run {name}, code {code}, vtune {vtune:.6f} V", includes, name,
                           [(code, vtune, supply)], divider, start, stop, stop - LONG_WINDOW, level_vectors(code))


def settled_state(folder, includes, code, vtune, supply, divider, name, stop, saved, cpu, steps, critical=False):
    """Start state from the late window of a finished long deck, with its onset offsets."""
    data = edges.read_wrdata(folder / f"{name}_0.txt", saved)
    frequency, levels, drift, window = running_levels(data, code, stop - LONG_WINDOW, stop)
    state = StartState(code, vtune, supply, frequency, levels, drift, cpu, window)
    state = onset(folder, includes, state, divider, name, critical)
    shown = ", ".join(f"{node} {value:.4f}" for node, value in levels.items())
    print(f"{name}: code {code}, vtune {vtune:.4f} V, {frequency / 1e6:.3f} MHz at {window[0] * 1e9:.0f} to "
          f"{window[1] * 1e9:.0f} ns, drift {drift / 1e12:.3f} MHz/us, {cpu:.1f} s cpu, {steps} steps; {shown}; "
          f"onset offsets " + ", ".join(f"{node} {value * 1e3:+.2f}" for node, value in state.offsets.items())
          + " mV", file=sys.stderr)
    return state


def long_run(folder, includes, code, vtune, supply, divider, name, stop=LONG_STOP, start=None, critical=False):
    """Long oscillator-only run and the start state from its late window."""
    text, saved = long_deck(includes, code, vtune, supply, divider, name, stop, start)
    _, cpu, steps = simulate(folder, name, text, saved, critical=critical)
    return settled_state(folder, includes, code, vtune, supply, divider, name, stop, saved, cpu, steps,
                         critical)


def onset_level(data):
    """Tail gate averaged over the whole tank cycles of OSC_WINDOW."""
    vector = f"v({TAIL_GATE})"
    if vector not in data:
        raise edges.MeasurementError(f"the onset run holds no {vector}")
    crossings = tank_cycles(data, *OSC_WINDOW)
    return edges.average(*data[vector], crossings[0], crossings[-1])


def onset_offset(target, first, first_level, second, second_level):
    """Start offset whose onset average meets target, on the line through two onset runs.

    first and second are the offsets of the runs from target, and each level is that run's onset average.
    """
    values = (target, first, first_level, second, second_level)
    if not all(np.isfinite(value) for value in values):
        raise edges.MeasurementError(f"onset runs {values!r} give no line")
    if abs(second - first) < ONSET_SAME:
        return float(second)
    slope = (second_level - first_level) / (second - first)
    if not ONSET_SLOPE[0] < slope < ONSET_SLOPE[1]:
        raise edges.MeasurementError(f"an onset average moves {slope:.3f} V a volt of its start")
    return float(first + (target - first_level) / slope)


def first_offsets(state):
    """Start offsets from the running levels: each off-bit node moves with its tank side from the running
    mean to the kicked start (da and cp hang on outp), and the tail gate starts at its running level."""
    for side in ("outp", "outn"):
        if side not in state.levels:
            raise SimulationError(f"the start state of code {state.code} holds no level for {side}")
    shift = {True: state.supply + TANK_KICK - state.levels["outp"],
             False: state.supply - TANK_KICK - state.levels["outn"]}
    offsets = {node: shift[node[1] in "ap"] for node in off_nodes(state.code)}
    return offsets | {"tail_gate": 0.0}


def onset(folder, includes, state, divider, name, critical=False):
    """state with its start offsets, the tail gate's from two onset runs and a line through them."""
    target = state.levels["tail_gate"]
    offsets = first_offsets(state)
    trials, found, cpu = [0.0], [], state.cpu
    for attempt in range(2):
        trial = replace(state, offsets=offsets | {"tail_gate": trials[-1]})
        run = f"{name}_onset{attempt}"
        text, saved = oscillator_deck(f"onset {attempt} of {name}", includes, run,
                                      [(state.code, state.vtune, state.supply)], divider, trial, OSC_STOP,
                                      extra=[f"v({TAIL_GATE})"])
        _, used, _ = simulate(folder, run, text, saved, critical=critical)
        cpu += used
        found.append(onset_level(edges.read_wrdata(folder / f"{run}_0.txt", saved)))
        if attempt == 0:
            trials.append(-(found[0] - target))
    offsets["tail_gate"] = onset_offset(target, trials[0], found[0], trials[1], found[1])
    return replace(state, offsets=offsets, cpu=cpu)


def start_figures(state, prefix):
    figures = {f"{prefix}_freq_mhz": state.frequency / 1e6, f"{prefix}_drift_mhz_per_us": state.drift / 1e12,
               f"{prefix}_cpu_s": state.cpu}
    for node, value in state.levels.items():
        figures[f"{prefix}_{node}_v"] = value
    return figures


# supply, reference and the whole-loop deck

def supply_and_reference(ref_delay):
    return [
        "* supply through 0.5 nH and 0.2 ohm of package and grid",
        "vsupply vdd_pad 0 {vdd}",
        "lsupply vdd_pad vdd_pkg 0.5n",
        "rsupply vdd_pkg vdd 0.2",
        "vground vss 0 0",
        "",
        "* reference from a cmos buffer through 50 ohm",
        f"vref ref_src vss pulse(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:g} {REF_EDGE:g} {1 / F_REF / 2 - REF_EDGE:.6e} "
        f"{1 / F_REF:.6e})",
        "rref ref_src ref_in 50",
        "xrefbuf ref ref_in vdd vss sg13g2_buf_2",
    ]


def deck(title, includes, start, vtune, enabled, ref_delay, stop, vectors, output):
    """Whole-loop deck on the code of start, its off-bit nodes and vbank set to the long run's levels."""
    bits = " ".join(band_bits(start.code))
    states = {"xpll.vtune": f"{vtune:.6f}", "xpll.vint": f"{vtune:.6f}", **TANK_IC, **DIVIDER_IC}
    if enabled:
        states |= DETECTOR_IC
    states |= start_entries(start, start.code, "xpll.")
    initial = "\n+ ".join(f"v({node})={value}" for node, value in states.items())
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        *supply_and_reference(ref_delay),
        "",
        "xpll vdd vss ref vss " + ("vdd" if enabled else "vss") + f" vss {bits} outp outn vt_low vt_high clk_ref2 clk_fb2 clk_fb2b phase_ok txpll",
        "",
        "* loads",
        "xloadp outp vss cparasitic c=90f  $ serializer clock pins and 150 um of top metal",
        "xloadn outn vss cparasitic c=90f  $ serializer clock pins and 150 um of top metal",
        "xloadl vt_low vss cparasitic c=5f",
        "xloadh vt_high vss cparasitic c=5f",
        "xloadr clk_ref2 vss cparasitic c=5f",
        "xloadf clk_fb2 vss cparasitic c=5f",
        "xloadb clk_fb2b vss cparasitic c=5f",
        "xloadk phase_ok vss cparasitic c=5f",
        "",
        f".ic {initial}",
        "* chgtol below the default keeps the nqs varactor model from a time-step collapse in the first cycle",
        *transient(vectors, TMAX, stop, output, "chgtol=1e-16"),
    ]
    return "\n".join(lines) + "\n"


def transient(vectors, step, stop, output, options=""):
    """Deck tail: one trap transient at a fixed maximum step, its vectors written to output."""
    return [
        f".options method=trap {options}".rstrip(),
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set numdgt=16",
        "save " + " ".join(vectors),
        f"tran {step:g} {stop:.6e} 0 {step:g}",
        f"wrdata {output} " + " ".join(vectors),
        "rusage all",
        ".endc",
        ".end",
    ]


def raise_priority():
    os.nice(RAISED_NICE)


def priority(name, critical):
    """Whether the run of name gets the raised priority: asked for, and allowed to the user."""
    raised = critical and os.geteuid() == 0
    if critical and not raised:
        print(f"{name}: run at the normal priority, which only root may raise", file=sys.stderr)
    return raised


def simulate(folder, name, text, vectors, transient=True, critical=False):
    """Runs the deck in folder and reads NAME.txt, or leaves that file to the caller for a deck with no transient.

    A critical run, the longest single simulation of a sign-off, gets a raised scheduling priority
    where the user may set one, so that the benches beside it on a full machine do not stretch it.
    """
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    path.write_text(text)

    raised = priority(name, critical)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              preexec_fn=raise_priority if raised else None)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    steps = check_log(path, log, done.returncode, transient)
    if not transient:
        return None, cpu, 0
    return edges.read_wrdata(output, vectors), cpu, steps


def check_log(path, log, status, transient=True):
    """Accepted time points of a finished ngspice run, or SimulationError when its log or exit shows a failure."""
    report = log.read_text(errors="replace")
    failures = LOG_FAILURES.findall(report)
    if status != 0 or failures:
        found = [line.strip() for line in report.splitlines() if LOG_FAILURES.search(line)][:3]
        raise SimulationError(f"{path.name} failed (exit {status}): {'; '.join(found)}; see {log}")
    if not transient:
        return 0
    steps = re.findall(r"Accepted timepoints\s*=\s*(\d+)", report)
    if not steps:
        raise SimulationError(f"{log}: no transient statistics")
    return sum(int(count) for count in steps)


def simulate_many(folder, runs, most, critical=False):
    """Runs decks (name, text, vectors) in up to most ngspice children at once.

    Returns {name: (cpu, steps)}, with the CPU time of each child alone, and leaves each
    NAME.txt to the caller. A deck whose vectors are None has no transient and reports 0 steps.
    Plain child processes are used because a process pool needs shared-memory semaphores,
    which some hosts do not provide. The first failure stops the rest.
    """
    if most < 1:
        raise SimulationError(f"{most} parallel runs")
    waiting = list(runs)
    running = {}
    results = {}
    transient = {name: vectors is not None for name, _, vectors in waiting}
    try:
        while waiting or running:
            while waiting and len(running) < most:
                name, text, _ = waiting.pop(0)
                path = folder / f"{name}.sp"
                (folder / f"{name}.txt").unlink(missing_ok=True)
                path.write_text(text)
                raised = priority(name, critical)
                with open(folder / f"{name}.log", "w") as handle:
                    process = subprocess.Popen(["ngspice", "-b", str(path)], cwd=folder, stdout=handle,
                                               stderr=subprocess.STDOUT,
                                               preexec_fn=raise_priority if raised else None)
                running[process.pid] = (process, name)
            pid, status, usage = os.wait4(-1, 0)
            if pid not in running:
                continue
            process, name = running.pop(pid)
            process.returncode = os.waitstatus_to_exitcode(status)
            steps = check_log(folder / f"{name}.sp", folder / f"{name}.log", process.returncode, transient[name])
            results[name] = (usage.ru_utime + usage.ru_stime, steps)
    finally:
        for process, _ in running.values():
            process.kill()
            process.wait()
    return results


def supply(data):
    level = data[SUPPLY_NODE][1]
    if not 0.9 < level[0] < 1.5 or level.max() - level.min() > 1e-6:
        raise edges.MeasurementError(f"supply source reads {level[0]:g} V")
    return float(level[0])


def rising(data, name, level):
    time, value = data[name]
    return edges.crossings(time, value, level, "rise")


# open-loop search and reference placement

def search_deck(folder, includes, index, vtune, start, prefix="search"):
    text = deck(f"{prefix} {index} on code {start.code}, vtune {vtune:.6f} V", includes, start, vtune, False,
                SEARCH_REF_DELAY, SEARCH_STOP, SEARCH_VECTORS, folder / f"{prefix}{index}.txt")
    return f"{prefix}{index}", text, SEARCH_VECTORS


def search_frequency(folder, name, vtune, cpu, steps):
    data = edges.read_wrdata(folder / f"{name}.txt", SEARCH_VECTORS)
    time, tankp = data[TANKP]
    frequency = edges.frequency(time, tankp - data[TANKN][1], *SEARCH_WINDOW)
    print(f"{name}: vtune {vtune:.6f} V, {frequency / 1e6:.3f} MHz, {cpu:.1f} s cpu, {steps} steps", file=sys.stderr)
    return frequency, data


def search_runs(folder, includes, start, voltages, prefix, first_index, critical=False):
    """Open-loop runs at each of voltages side by side, as (vtune, frequency, data) in order."""
    runs = [search_deck(folder, includes, first_index + offset, vtune, start, prefix)
            for offset, vtune in enumerate(voltages)]
    used = simulate_many(folder, runs, len(runs), critical)
    return [(vtune, *search_frequency(folder, name, vtune, *used[name]))
            for vtune, (name, _, _) in zip(voltages, runs)]


def next_vtune(points, gain=None, second=VTUNE_SECOND):
    """Tune voltage of the next search run from the (vtune, frequency) points so far.

    One point and no gain gives the fixed second voltage, one point and a gain a Newton step,
    and two or more points a secant through the two nearest the target.
    """
    if not points:
        raise SimulationError("no search point to step from")
    if len(points) == 1 and gain is None:
        return second
    if len(points) == 1:
        vtune, frequency = points[0]
        if not gain:
            raise SimulationError(f"the search cannot step with a gain of {gain!r}")
        return vtune - (frequency - F_TARGET) / gain
    (v_old, f_old), (v_new, f_new) = sorted(points, key=lambda point: abs(point[1] - F_TARGET))[:2]
    if f_new == f_old:
        raise SimulationError(f"the oscillator does not tune between {v_old:.4f} and {v_new:.4f} V")
    return v_new - (f_new - F_TARGET) * (v_new - v_old) / (f_new - f_old)


def first_round(start, first, second, gain):
    """Tune voltages of the first search runs, which go side by side.

    With a gain, one run at first. Without one, runs at first and second and a third guessed
    from the start state's own frequency, unless that guess lies next to one of them.
    """
    if gain is not None:
        return [first]
    voltages = [first, second]
    guess = start.vtune + (F_TARGET - start.frequency) / GUESS_GAIN
    if VTUNE_LIMITS[0] <= guess <= VTUNE_LIMITS[1] and min(abs(guess - first), abs(guess - second)) > GUESS_APART:
        voltages.append(guess)
    return voltages


def search(folder, includes, start, first=VTUNE_FIRST, second=VTUNE_SECOND, prefix="search", gain=None,
           critical=False):
    """vtune within SEARCH_TOLERANCE of F_TARGET on the code of start, from open-loop whole-loop runs.

    Returns the vtune, its frequency, the data of its run and the number of runs.
    """
    points, data = [], {}
    found = search_runs(folder, includes, start, first_round(start, first, second, gain), prefix, 1, critical)
    while True:
        for vtune, frequency, run in found:
            points.append((vtune, frequency))
            data[vtune] = run
        inside = [point for point in points if abs(point[1] - F_TARGET) <= SEARCH_TOLERANCE]
        if inside:
            vtune, frequency = min(inside, key=lambda point: abs(point[1] - F_TARGET))
            return vtune, frequency, data[vtune], len(points)
        if len(points) >= SEARCH_RUNS:
            break
        vtune = next_vtune(points, gain, second)
        if not VTUNE_LIMITS[0] <= vtune <= VTUNE_LIMITS[1]:
            raise SimulationError(f"the search asks for vtune {vtune:.3f} V, outside {VTUNE_LIMITS} "
                                  f"(band code {start.code} may not reach {F_TARGET / 1e6:.0f} MHz)")
        found = search_runs(folder, includes, start, [vtune], prefix, len(points) + 1, critical)
    raise SimulationError(f"no vtune within {SEARCH_TOLERANCE / 1e6:g} MHz of {F_TARGET / 1e6:.0f} MHz "
                          f"after {len(points)} runs: {points}")


def place_reference(data, frequency, offset=START_OFFSET):
    """Source delay that brings the first reference edge at refd offset ahead of the first feedback edge."""
    vdd = supply(data)
    ref_edges = rising(data, REFD, vdd / 2)
    fb_edges = rising(data, FBD, vdd / 2)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise edges.MeasurementError("the search run shows no edges at refd or fbd")
    late = fb_edges[(fb_edges >= SEARCH_WINDOW[0]) & (fb_edges <= SEARCH_WINDOW[1])]
    ratio = frequency * edges.period_over(late, len(late) - 1)
    if abs(ratio / RATIO - 1) > 0.01:
        raise edges.MeasurementError(f"the divider divides by {ratio:.2f}, not {RATIO}")
    path_delay = ref_edges[0] - (SEARCH_REF_DELAY + REF_EDGE / 2)
    if not 0 < path_delay < 1e-9:
        raise edges.MeasurementError(f"reference path delay {path_delay * 1e12:.1f} ps is implausible")

    delay = fb_edges[0] - offset - path_delay - REF_EDGE / 2
    if delay < EARLIEST_REF_DELAY:
        raise edges.MeasurementError(f"the first feedback edge at {fb_edges[0] * 1e9:.3f} ns comes too early to be "
                                     "paired; change the divider start state")
    print(f"reference path {path_delay * 1e12:.1f} ps, first fb edge {fb_edges[0] * 1e9:.4f} ns, "
          f"source delay {delay * 1e9:.4f} ns", file=sys.stderr)
    return delay, fb_edges[0], ratio


# oscillator-only deck

def bits(code, level):
    return [f"alter vb{bit} dc = {level if code >> bit & 1 else 0:.6f}" for bit in range(5)]


def oscillator_deck(title, includes, name, runs, divider=False, start=None, stop=None, record=0.0, extra=()):
    """One deck of oscillator runs, each (code, vtune, supply), every run written to NAME_k.txt.

    The deck also writes its last run to NAME.txt for simulate. A start state sets the off-bit
    nodes and vbank of the runs' one code. Samples before record are not kept.
    """
    saved = [OSC_TANKP, OSC_TANKN] + (CHAIN if divider else []) + list(extra)
    lines = [f"* {title}"] + [f".include {path}" for path in includes] + [
        "",
        "* supply through 0.5 nH and 0.2 ohm of package and grid",
        "vsupply vdd_pad 0 {vdd}",
        "lsupply vdd_pad vdd_pkg 0.5n",
        "rsupply vdd_pkg vdd 0.2",
        "xbias vdd 0 0 ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias",
        "vtune vtune 0 0.6",
        *[f"vb{bit} b{bit} 0 0" for bit in range(5)],
        "xvco vdd 0 outp outn vtune ib_vco 0 vbank b0 b1 b2 b3 b4 vco",
        "",
    ]
    if divider:
        lines += [
            "* whole divider chain, fb into the detector input",
            "xdiv vdd 0 outp outn ib_cml fb fb_divider",
            "xloadfb fb 0 cparasitic c=5f  $ detector input buffer",
        ]
        initial = {node.replace("xpll.", "", 1): value for node, value in DIVIDER_IC.items()}
    else:
        lines += [
            "* divider input stage as in the divider chain",
            "xdiv vdd 0 outp outn d2p d2n ib_cml cml_div2",
            "xcwp outp 0 cparasitic c=8f  $ 80 um from the tank taps to the divider",
            "xcwn outn 0 cparasitic c=8f  $ 80 um from the tank taps to the divider",
            "xld2p d2p 0 cparasitic c=10f  $ converter input pair and 20 um of wire",
            "xld2n d2n 0 cparasitic c=10f  $ converter input pair and 20 um of wire",
        ]
        initial = {}
    initial = {"outp": f"{{vdd+{TANK_KICK}}}", "outn": f"{{vdd-{TANK_KICK}}}", **initial}
    if start is not None:
        codes = {code for code, _, _ in runs}
        if len(codes) != 1:
            raise SimulationError(f"one start state for the codes {sorted(codes)}")
        initial |= start_entries(start, codes.pop())
    lines += [
        "",
        "* output buffer into the serializer clock load",
        "xbuf vdd 0 outp outn clkp clkn ib_buf cml_buffer",
        "xlclkp clkp 0 cparasitic c=90f  $ serializer clock pins and 150 um of top metal",
        "xlclkn clkn 0 cparasitic c=90f  $ serializer clock pins and 150 um of top metal",
        "",
        ".ic " + "\n+ ".join(f"v({node})={value}" for node, value in initial.items()),
        "* chgtol below the default keeps the nqs varactor model from a time-step collapse in the first cycle",
        ".options method=trap chgtol=1e-16",
        "",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set numdgt=16",
        "save " + " ".join(saved),
    ]
    if stop is None:
        stop = DIVIDER_STOP if divider else OSC_STOP
    for index, (code, vtune, supply_level) in enumerate(runs):
        lines += bits(code, supply_level)
        lines += [f"alter vtune dc = {vtune:.6f}", f"alter vsupply dc = {supply_level:.6f}",
                  f"tran {OSC_STEP:g} {stop:g} {record:g} {OSC_STEP:g}",
                  f"wrdata {name}_{index}.txt " + " ".join(saved)]
        if index == len(runs) - 1:
            lines.append(f"wrdata {name}.txt " + " ".join(saved))
        lines.append("destroy all")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved
