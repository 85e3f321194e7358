#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import edges  # noqa: E402

# preset band and start states
PRESET_CODE = 13
VTUNE_FIRST = 0.60
VTUNE_SECOND = 0.65
VTUNE_LIMITS = (0.15, 1.05)
TANK_IC = {"xpll.tankp": "{vdd+0.2}", "xpll.tankn": "{vdd-0.2}"}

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
LOOP_STOP = 1.2e-6
CYCLES = 16
REF_EDGE = 50e-12

# nodes
REFD = "v(xpll.xpfd.refd)"
FBD = "v(xpll.xpfd.fbd)"
TANKP = "v(xpll.tankp)"
TANKN = "v(xpll.tankn)"
VTUNE = "v(xpll.vtune)"
SUPPLY_NODE = "v(vdd_pad)"
SUPPLY_CURRENT = "i(vsupply)"

LOG_FAILURES = re.compile(
    r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|ic on non-existent node|"
    r"no such vector|unable to open|is not a valid|undefined parameter|unknown subckt|can't find",
    re.I | re.M)


class SimulationError(RuntimeError):
    pass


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


def band_bits(code):
    if not 0 <= code <= 31:
        raise SimulationError(f"band code {code} outside 0 to 31")
    return ["vdd" if code >> bit & 1 else "vss" for bit in range(5)]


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


def deck(title, includes, vtune, enabled, ref_delay, stop, vectors, output, code=PRESET_CODE):
    bits = " ".join(band_bits(code))
    states = {"xpll.vtune": f"{vtune:.6f}", "xpll.vint": f"{vtune:.6f}", **TANK_IC, **DIVIDER_IC}
    if enabled:
        states |= DETECTOR_IC
    initial = "\n+ ".join(f"v({node})={value}" for node, value in states.items())
    lines = [f"* {title}"]
    lines += [f".include {path}" for path in includes]
    lines += [
        "",
        *supply_and_reference(ref_delay),
        "",
        "xpll vdd vss ref vss " + ("vdd" if enabled else "vss") + f" vss {bits} outp outn vt_low vt_high clk_ref2 clk_fb2 phase_ok txpll",
        "",
        "* loads",
        "xloadp outp vss cparasitic c=90f  $ serializer clock pins and 150 um of top metal",
        "xloadn outn vss cparasitic c=90f  $ serializer clock pins and 150 um of top metal",
        "xloadl vt_low vss cparasitic c=5f",
        "xloadh vt_high vss cparasitic c=5f",
        "xloadr clk_ref2 vss cparasitic c=5f",
        "xloadf clk_fb2 vss cparasitic c=5f",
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


def simulate(folder, name, text, vectors, transient=True):
    """Runs the deck in folder and reads NAME.txt, or leaves that file to the caller for a deck with no transient."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    output = folder / f"{name}.txt"
    output.unlink(missing_ok=True)
    path.write_text(text)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    report = log.read_text(errors="replace")
    failures = LOG_FAILURES.findall(report)
    if done.returncode != 0 or failures:
        found = [line.strip() for line in report.splitlines() if LOG_FAILURES.search(line)][:3]
        raise SimulationError(f"{path.name} failed (exit {done.returncode}): {'; '.join(found)}; see {log}")
    if not transient:
        return None, cpu, 0
    steps = re.search(r"Accepted timepoints\s*=\s*(\d+)", report)
    if not steps:
        raise SimulationError(f"{log}: no transient statistics")
    return edges.read_wrdata(output, vectors), cpu, int(steps[1])


def supply(data):
    level = data[SUPPLY_NODE][1]
    if not 0.9 < level[0] < 1.5 or level.max() - level.min() > 1e-6:
        raise edges.MeasurementError(f"supply source reads {level[0]:g} V")
    return float(level[0])


def rising(data, name, level):
    time, value = data[name]
    return edges.crossings(time, value, level, "rise")


def search_run(folder, includes, index, vtune, code=PRESET_CODE, prefix="search"):
    vectors = [TANKP, TANKN, REFD, FBD, SUPPLY_NODE]
    text = deck(f"{prefix} {index} on code {code}, vtune {vtune:.6f} V", includes, vtune, False, SEARCH_REF_DELAY,
                SEARCH_STOP, vectors, folder / f"{prefix}{index}.txt", code)
    data, cpu, steps = simulate(folder, f"{prefix}{index}", text, vectors)
    time, tankp = data[TANKP]
    tank = tankp - data[TANKN][1]
    frequency = edges.frequency(time, tank, *SEARCH_WINDOW)
    print(f"search {index}: vtune {vtune:.6f} V, {frequency / 1e6:.3f} MHz, {cpu:.1f} s cpu, {steps} steps",
          file=sys.stderr)
    return frequency, data


def search(folder, includes, code=PRESET_CODE, first=VTUNE_FIRST, second=VTUNE_SECOND, prefix="search", gain=None):
    points = []
    vtune = first
    for index in range(1, SEARCH_RUNS + 1):
        frequency, data = search_run(folder, includes, index, vtune, code, prefix)
        points.append((vtune, frequency))
        if abs(frequency - F_TARGET) <= SEARCH_TOLERANCE:
            return vtune, frequency, data, index
        if len(points) == 1 and gain is None:
            vtune = second
            continue
        if len(points) == 1:
            vtune -= (frequency - F_TARGET) / gain
            continue
        (v_old, f_old), (v_new, f_new) = points[-2:]
        if f_new == f_old:
            raise SimulationError(f"the oscillator does not tune between {v_old:.4f} and {v_new:.4f} V")
        vtune = v_new - (f_new - F_TARGET) * (v_new - v_old) / (f_new - f_old)
        if not VTUNE_LIMITS[0] <= vtune <= VTUNE_LIMITS[1]:
            raise SimulationError(f"the search asks for vtune {vtune:.3f} V, outside {VTUNE_LIMITS} "
                                  f"(band code {code} may not reach {F_TARGET / 1e6:.0f} MHz)")
    raise SimulationError(f"no vtune within {SEARCH_TOLERANCE / 1e6:g} MHz of {F_TARGET / 1e6:.0f} MHz "
                          f"after {SEARCH_RUNS} runs: {points}")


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


def main():
    folder, includes = environment()
    vtune, frequency, data, iterations = search(folder, includes)
    delay, first_fb, ratio = place_reference(data, frequency)

    # closed loop from 100 ps of phase error, reference leading
    vectors = [REFD, FBD, VTUNE, SUPPLY_NODE, SUPPLY_CURRENT]
    text = deck(f"lock_tt loop, vtune {vtune:.6f} V", includes, vtune, True, delay, LOOP_STOP, vectors,
                folder / "loop.txt")
    data, cpu, steps = simulate(folder, "loop", text, vectors)

    vdd = supply(data)
    ref_edges = rising(data, REFD, vdd / 2)
    fb_edges = rising(data, FBD, vdd / 2)
    period = 1 / F_REF
    ref_times, errors = edges.phase_errors(ref_edges, fb_edges, period)
    if abs(ref_times[0] - ref_edges[0]) > period / 4:
        raise edges.MeasurementError("the first reference edge of the loop run has no feedback edge")
    if abs(ref_times[0] + errors[0] - first_fb) > 20e-12:
        raise edges.MeasurementError("the first feedback edge of the loop run moved from the search run")
    residual = edges.worst_phase_error(ref_edges, fb_edges, period, CYCLES)
    ratio_error = edges.frequency_error(ref_edges, fb_edges, CYCLES)

    stop = data[REFD][0][-1]
    start = stop - CYCLES * period
    time, current = data[SUPPLY_CURRENT]
    power = -edges.average(time, current * data[SUPPLY_NODE][1], start, stop)
    vtune_final = edges.average(*data[VTUNE], start, stop)

    # phase errors are fb minus ref, positive when fb lags
    figures = {
        "residual_phase_ps": abs(residual) * 1e12,
        "residual_phase_signed_ps": residual * 1e12,
        "freq_error_ppm": abs(ratio_error) * 1e6,
        "freq_error_signed_ppm": ratio_error * 1e6,
        "start_freq_error_mhz": (frequency - F_TARGET) / 1e6,
        "start_phase_error_ps": errors[0] * 1e12,
        "start_vtune_v": vtune,
        "search_divide_ratio": ratio,
        "vtune_final_v": vtune_final,
        "power_mw": power * 1e3,
        "search_iterations": iterations,
        "loop_cpu_s": cpu,
        "loop_timepoints": steps,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, edges.MeasurementError) as error:
        print(f"lock_tt failed: {error}", file=sys.stderr)
        sys.exit(1)
