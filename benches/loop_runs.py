import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import edges  # noqa: E402
import decks  # noqa: E402
from decks import F_REF, F_TARGET, RATIO, REF_EDGE, SimulationError  # noqa: E402
from settling import larger_difference_pct, peak_response  # noqa: E402

BEHAVIOURAL = Path(__file__).resolve().parent / "behavioural"
PERIOD = 1 / F_REF

# settling runs
PHASE_STEP = 110e-12
PHASE_STEP_LEAST = 100e-12
FREQUENCY_STEP = -2.5e6
FREQUENCY_STEP_LEAST = 2.0e6
FIRST_FB = 3.0e-9
CALIBRATION_STOP = 6.0e-9
CALIBRATION_REF_DELAY = 1.0e-9
PHASE_STEP_STOP = 1.6e-6
# The frequency step serves the model comparison alone, whose peak falls near 130 ns.
FREQUENCY_STEP_STOP = 0.4e-6
# The model runs at least this long after either step, so that a model slower than the circuit still
# shows its peak after the short frequency step.
MODEL_STOP = 1.6e-6
SETTLE_TMAX = 200e-12
# The default truncation tolerance (7) moves the phase error by up to 6 ps within 30 cycles
# against a run at a 5 ps step.
SETTLE_OPTIONS = "trtol=1"
CURVE_STEP = 0.01
CYCLES = decks.CYCLES

# ten-cycle run on transistors
TEN_OFFSET = 50e-12
TEN_CYCLES = 10

# nodes of the settling deck
REFD = "v(xpfd.refd)"
FBD = "v(xpfd.fbd)"
VTUNE = "v(vtune)"
C1 = "v(vint)"
# the upper varactor slice's gate, behind its 5 kohm feed from vtune, which the model tunes from
GATE = "v(xvar.gc)"
PHASE = "v(phase)"
SETTLE_VECTORS = [REFD, FBD, VTUNE, C1, GATE, decks.SUPPLY_NODE]
TEN_VECTORS = [decks.TANKP, decks.TANKN, decks.REFD, decks.FBD, decks.VTUNE, "v(xpll.vint)",
               decks.SUPPLY_NODE, decks.SUPPLY_CURRENT]

TOP_LEVELS = ("vco.spice", "fb_divider.spice", "txpll.spice")

# the top level's halving stages, each behind its own buffer
HALVING_STAGES = [
    "xrh1n refh1 ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
    "xrh1p refh1 ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
    "xrh2n refh refh1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
    "xrh2p refh refh1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
    "xfh1n fbh1 fb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1",
    "xfh1p fbh1 fb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
    "xfh2n fbh fbh1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1",
    "xfh2p fbh fbh1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
    "xref2 vdd vss refh clk_ref2 clk_ref2b tspc_div2",
    "xfb2 vdd vss fbh clk_fb2 clk_fb2b tspc_div2",
]


# fitted oscillator

def fitted_curve(parameters, code):
    """Tune voltages on a fine grid over the tuning table and the model's frequencies at them."""
    from model import tuning

    table = parameters["tuning"]["vtune_v"]
    points = max(2, int(round((table[-1] - table[0]) / CURVE_STEP)) + 1)
    voltages = np.linspace(table[0], table[-1], points)
    frequencies = np.asarray(tuning.frequency(parameters, code, voltages), dtype=float)
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise edges.MeasurementError(f"the tuning table gives no usable curve on code {code}")
    return voltages, frequencies


def tune_voltage(parameters, code, target):
    from model import tuning

    vtune = tuning.tune_voltage(parameters, code, target)
    if vtune is None:
        raise edges.MeasurementError(f"code {code} never reaches {target / 1e6:.3f} MHz")
    return vtune


def curve_source(voltages, frequencies):
    """pwl of the frequency offset from F_TARGET in MHz at the varactor gate, held flat beyond the table's ends."""
    points = [(voltages[0] - 10, frequencies[0])] + list(zip(voltages, frequencies))
    points.append((voltages[-1] + 10, frequencies[-1]))
    pairs = ", ".join(f"{voltage:.6f}, {(frequency - F_TARGET) / 1e6:.6f}" for voltage, frequency in points)
    return f"bfit fit vss v = pwl({GATE}, {pairs})"


# settling deck

def port_count(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", Path(netlist).read_text(), re.I | re.M)
    if not match:
        raise SimulationError(f"{netlist}: no subcircuit {name}")
    return len(match[1].split())


def settling_includes(includes):
    kept = [Path(path) for path in includes if Path(path).name not in TOP_LEVELS]
    return kept + [BEHAVIOURAL / "vco_phase.spice", BEHAVIOURAL / "divider_phase.spice"]


def settling_deck(title, includes, parameters, curve, vtune, enabled, ref_delay, stop, output):
    voltages, frequencies = curve
    detector = "xpfd vdd vss ref fb " + ("vdd" if enabled else "vss") + " up upb dn dnb"
    if port_count(includes[1], "pfd") == 10:
        detector += " phase_ok"
    detector += " pfd"
    delay = parameters["divider"]["delay_s"]
    phase = (delay - FIRST_FB) * F_TARGET
    states = {"vtune": f"{vtune:.6f}", "vint": f"{vtune:.6f}", "phase": f"{phase:.6f}"}
    if enabled:
        states |= {node.removeprefix("xpll."): value for node, value in decks.DETECTOR_IC.items()}
    initial = "\n+ ".join(f"v({node})={value}" for node, value in states.items())

    lines = [f"* {title}"]
    lines += [f".include {path}" for path in settling_includes(includes)]
    lines += [
        "",
        *decks.supply_and_reference(ref_delay),
        "",
        "* detector, pump, filter and bias on transistors",
        "xbias vdd vss vss ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias",
        detector,
        "xcp vdd vss ib_cp up upb dn dnb vtune vint cp",
        "xfilter vdd vss vtune vss vref_mid vint loop_filter",
        "xvar vdd vdd vtune vdd vss varactor  $ loads vtune as in the oscillator, tank nodes at their dc level",
        *HALVING_STAGES,
        "",
        "* oscillator and divider fitted at this corner",
        curve_source(voltages, frequencies),
        "xvco fit phase vss vco_phase f0=5e9 kvco=1e6 v0=0",
        f"xdiv vdd vss phase fb divider_phase f0=5e9 ratio={RATIO} delay={delay:.6e} edge=50p rout=200",
        "",
        "* loads",
        "xcwfb fb vss cparasitic c=10f  $ 100 um to the detector and the halving stage",
        "xcmon vtune vss cparasitic c=4f  $ gates of the tune monitor's two comparators",
        "xloadr clk_ref2 vss cparasitic c=5f",
        "xloadf clk_fb2 vss cparasitic c=5f",
        "xloadb clk_fb2b vss cparasitic c=5f",
        "xloadk phase_ok vss cparasitic c=5f",
        "",
        f".ic {initial}",
        *decks.transient(SETTLE_VECTORS, SETTLE_TMAX, stop, output, SETTLE_OPTIONS),
    ]
    return "\n".join(lines) + "\n"


def detector_edges(data, refd=REFD, fbd=FBD):
    vdd = decks.supply(data)
    return decks.rising(data, refd, vdd / 2), decks.rising(data, fbd, vdd / 2)


def settling_run(folder, includes, parameters, code, curve, name, vtune, offset, stop):
    """One settling run from vtune with the first reference edge offset ahead of the first feedback edge."""
    probe = folder / f"{name}_start.txt"
    text = settling_deck(f"loop {name}, start, code {code}, vtune {vtune:.6f} V", includes, parameters, curve,
                         vtune, False, CALIBRATION_REF_DELAY, CALIBRATION_STOP, probe)
    data, _, _ = decks.simulate(folder, f"{name}_start", text, SETTLE_VECTORS)
    ref_edges, fb_edges = detector_edges(data)
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise edges.MeasurementError(f"{name}: the start run shows no edges at refd or fbd")
    path_delay = ref_edges[0] - (CALIBRATION_REF_DELAY + REF_EDGE / 2)
    delay = fb_edges[0] - offset - path_delay - REF_EDGE / 2
    if not 0 < path_delay < 1e-9 or delay < decks.EARLIEST_REF_DELAY:
        raise edges.MeasurementError(f"{name}: reference path {path_delay * 1e12:.1f} ps, source delay "
                                     f"{delay * 1e9:.3f} ns")

    text = settling_deck(f"loop {name}, code {code}, vtune {vtune:.6f} V", includes, parameters, curve, vtune,
                         True, delay, stop, folder / f"{name}.txt")
    data, cpu, steps = decks.simulate(folder, name, text, SETTLE_VECTORS)
    ref_edges, fb_edges = detector_edges(data)
    ref_times, errors = edges.phase_errors(ref_edges, fb_edges, PERIOD)
    if abs(ref_times[0] - ref_edges[0]) > PERIOD / 4:
        raise edges.MeasurementError(f"{name}: the first reference edge has no feedback edge")
    np.savetxt(folder / f"{name}_errors.txt", np.column_stack((ref_times - ref_times[0], errors)),
               header=f"time_s fb_minus_ref_s ({decks.netlist_source(text)}, behavioural oscillator and divider)")
    residual = edges.worst_phase_error(ref_edges, fb_edges, PERIOD, CYCLES)
    ratio_error = edges.frequency_error(ref_edges, fb_edges, CYCLES)
    print(f"{name}: {len(errors)} cycles, start {errors[0] * 1e12:.2f} ps, residual {residual * 1e12:.2f} ps, "
          f"{cpu:.1f} s cpu, {steps} steps", file=sys.stderr)
    return {"ref_times": ref_times, "errors": errors, "residual": residual, "ratio_error": ratio_error,
            "cpu": cpu, "steps": steps}


# step comparisons

# The phase step starts from its largest error, so its peak is the overshoot after the first zero crossing.
AFTER_CROSSING = {"phase_step": True, "freq_step": False}


def step_comparison(step, transistor, model):
    """Larger difference of the model from the transistor run in peak and half-peak time, in percent of the
    transistor run's figure, with each run's (peak, half-peak time).

    transistor and model are (times, errors) from the first reference edge of each run.
    """
    if step not in AFTER_CROSSING:
        raise edges.MeasurementError(f"no comparison for a step named {step!r}")
    runs = []
    for run in (transistor, model):
        if not isinstance(run, (tuple, list)) or len(run) != 2:
            raise edges.MeasurementError(f"{step}: each run needs its times and errors")
        runs.append(peak_response(*run, after_crossing=AFTER_CROSSING[step]))
    measured, modelled = runs
    return larger_difference_pct(modelled, measured), measured, modelled


def model_stop(times):
    """Stop of the model run compared with a transistor run whose edge pairs come at times."""
    return max(float(times[-1]) + PERIOD / 2, MODEL_STOP)


# model runs

def model_run(parameters, code, vtune, phase_error, stop):
    from model.loop import Loop

    loop = Loop(parameters, code, vtune, c1_v=vtune, phase_error_s=phase_error)
    loop.advance(stop)
    if not loop.errors:
        raise edges.MeasurementError("the model gives no edge pairs")
    times, errors = (np.array(column, dtype=float) for column in zip(*loop.errors))
    return times, errors


# ten cycles on transistors

def divide_ratio(tank_time, tank_value, feedback, cycles=TEN_CYCLES):
    """Oscillator periods per feedback period over the first cycles feedback periods."""
    feedback = np.asarray(feedback, dtype=float)
    if len(feedback) < cycles + 1:
        raise edges.MeasurementError(f"{len(feedback)} feedback edges, {cycles + 1} needed")
    start, stop = feedback[0], feedback[cycles]
    crossings = edges.crossings(tank_time, tank_value, 0.0, "rise")
    crossings = crossings[(crossings >= start) & (crossings <= stop)]
    if len(crossings) < 3:
        raise edges.MeasurementError(f"{len(crossings)} oscillator cycles between the feedback edges")
    oscillator = (crossings[-1] - crossings[0]) / (len(crossings) - 1)
    return (stop - start) / cycles / oscillator


def correction(time, vtune, start_vtune, reference, start_error, gain, cycles=TEN_CYCLES):
    """Mean vtune over the last of cycles reference cycles less the start, positive when it reduces the error.

    A positive error (feedback lagging) needs a faster oscillator, so a rise of vtune
    reduces it where the gain is positive.
    """
    reference = np.asarray(reference, dtype=float)
    if len(reference) < cycles + 1:
        raise edges.MeasurementError(f"{len(reference)} reference edges, {cycles + 1} needed")
    if start_error == 0 or gain == 0 or not math.isfinite(start_error) or not math.isfinite(gain):
        raise edges.MeasurementError(f"no sign from start error {start_error!r} and gain {gain!r}")
    change = edges.average(time, vtune, reference[cycles - 1], reference[cycles]) - start_vtune
    return change * math.copysign(1, start_error) * math.copysign(1, gain)


def ten_cycle_run(folder, includes, parameters, code, state):
    """Ten reference cycles of the whole loop on transistors, started from the bench's own long run on code."""
    from model import tuning

    if state.code != code:
        raise SimulationError(f"the long run is on code {state.code}, the ten-cycle run on code {code}")
    first = tune_voltage(parameters, code, F_TARGET)
    vtune, frequency, data, iterations = decks.search(folder, includes, state, first, None, "ten_search",
                                                      tuning.gain(parameters, code, first))
    delay, first_fb, _ = decks.place_reference(data, frequency, TEN_OFFSET)

    stop = first_fb + TEN_CYCLES * PERIOD + 0.5e-9
    text = decks.deck(f"loop ten cycles, code {code}, vtune {vtune:.6f} V", includes, state, vtune, True, delay,
                      stop, TEN_VECTORS, folder / "ten.txt")
    print(f"ten-cycle deck on the {decks.netlist_source(text)}", file=sys.stderr)
    data, cpu, steps = decks.simulate(folder, "ten", text, TEN_VECTORS)
    ref_edges, fb_edges = detector_edges(data, decks.REFD, decks.FBD)
    ref_times, errors = edges.phase_errors(ref_edges, fb_edges, PERIOD)
    if len(ref_times) < TEN_CYCLES + 1 or abs(ref_times[0] - ref_edges[0]) > PERIOD / 4:
        raise edges.MeasurementError(f"ten-cycle run: {len(ref_times)} edge pairs from the first reference edge")
    feedback = ref_times + errors

    time, tankp = data[decks.TANKP]
    ratio = divide_ratio(time, tankp - data[decks.TANKN][1], feedback)
    gain = tuning.gain(parameters, code, vtune)
    change = correction(*data[decks.VTUNE], vtune, ref_times, errors[0], gain)
    c1_change = correction(*data["v(xpll.vint)"], vtune, ref_times, errors[0], gain)
    start, stop = ref_times[0], ref_times[TEN_CYCLES]
    current = data[decks.SUPPLY_CURRENT][1]
    power = -edges.average(time, current * data[decks.SUPPLY_NODE][1], start, stop)
    return {
        "divide_ratio": ratio,
        "correction_mv": change * 1e3,
        "correction_c1_mv": c1_change * 1e3,
        "power_mw": power * 1e3,
        "start_freq_error_mhz": (frequency - F_TARGET) / 1e6,
        "start_phase_error_ps": errors[0] * 1e12,
        "ten_start_vtune_v": vtune,
        "ten_search_iterations": iterations,
        "ten_cpu_s": cpu,
        "ten_timepoints": steps,
        **decks.start_figures(state, "long"),
    }


# bench loop

def curve_reach(folder, name, grid):
    """Fails when the settling run's varactor gate left the fitted curve, which is held flat beyond the table's ends."""
    _, gate = edges.read_wrdata(Path(folder) / f"{name}.txt", SETTLE_VECTORS)[GATE]
    if gate.min() < grid[0] or gate.max() > grid[-1]:
        raise edges.MeasurementError(f"{name}: the varactor gate spans {gate.min():.3f} to {gate.max():.3f} V, "
                                     f"beyond the fitted curve's {grid[0]:.2f} to {grid[-1]:.2f} V")


def run(folder, includes, parameters, state):
    from model import tuning

    if isinstance(parameters, (str, Path)):
        from model import parameters as parameter_file

        parameters = parameter_file.load(parameters)
    folder = Path(folder)
    code = int(tuning.best_band(parameters, F_TARGET))
    curve = fitted_curve(parameters, code)
    lock_voltage = tune_voltage(parameters, code, F_TARGET)
    low_voltage = tune_voltage(parameters, code, F_TARGET + FREQUENCY_STEP)
    figures = {"band": code, "lock_vtune_v": lock_voltage}

    start_offset = float(tuning.frequency(parameters, code, low_voltage)) - F_TARGET
    if abs(start_offset) < FREQUENCY_STEP_LEAST:
        raise edges.MeasurementError(f"the frequency step starts {start_offset / 1e6:.3f} MHz off")

    phase = settling_run(folder, includes, parameters, code, curve, "phase_step", lock_voltage, PHASE_STEP,
                         PHASE_STEP_STOP)
    if phase["errors"][0] < PHASE_STEP_LEAST:
        raise edges.MeasurementError(f"the phase step starts at {phase['errors'][0] * 1e12:.1f} ps")
    frequency = settling_run(folder, includes, parameters, code, curve, "frequency_step", low_voltage, 0.0,
                             FREQUENCY_STEP_STOP)
    for name in ("phase_step", "frequency_step"):
        curve_reach(folder, name, parameters["tuning"]["vtune_v"])

    runs = (("phase_step", "phase_step", phase, lock_voltage), ("freq_step", "frequency_step", frequency, low_voltage))
    traces = {}
    for prefix, name, result, vtune in runs:
        times = result["ref_times"] - result["ref_times"][0]
        model_times, model_errors = model_run(parameters, code, vtune, float(result["errors"][0]),
                                              model_stop(times))
        model_times = model_times - model_times[0]
        np.savetxt(folder / f"{name}_model_errors.txt", np.column_stack((model_times, model_errors)),
                   header="time_s fb_minus_ref_s (model)")
        traces[prefix] = ((times, result["errors"]), (model_times, model_errors))
        figures |= {
            f"{prefix}_settle_phase_ps": abs(result["residual"]) * 1e12,
            f"{prefix}_settle_freq_ppm": abs(result["ratio_error"]) * 1e6,
            f"{prefix}_start_phase_ps": result["errors"][0] * 1e12,
            f"{prefix}_cpu_s": result["cpu"],
        }

    # A comparison that cannot be measured leaves its figures out, so that its row fails for want of
    # a figure while the other runs still report.
    for prefix, (transistor, model) in traces.items():
        try:
            difference, *responses = step_comparison(prefix, transistor, model)
        except edges.MeasurementError as error:
            print(f"{prefix}: no comparison with the model ({error})", file=sys.stderr)
            continue
        for label, (peak, half_time) in zip(("", "model_"), responses):
            figures[f"{prefix}_{label}peak_ps"] = peak * 1e12
            figures[f"{prefix}_{label}half_ns"] = half_time * 1e9
        figures[f"{prefix}_error_pct"] = difference

    figures["freq_step_start_mhz"] = start_offset / 1e6
    # the lock rows read the run from a phase error, which runs until its tail has settled
    figures["settle_phase_ps"] = abs(phase["residual"]) * 1e12
    figures["settle_freq_ppm"] = abs(phase["ratio_error"]) * 1e6

    figures |= ten_cycle_run(folder, includes, parameters, code, state)
    return figures
