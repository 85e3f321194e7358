import pickle
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import decks  # noqa: E402
import edges  # noqa: E402
import measure  # noqa: E402
import settling  # noqa: E402
from edges import MeasurementError  # noqa: E402
from model import parameters as model_parameters  # noqa: E402
from model import pump as model_pump  # noqa: E402
from model import linear, tuning  # noqa: E402
from model.loop import OFFSET_VTUNE_V, Loop  # noqa: E402

SUBFOLDER = "model"
CYCLES = decks.CYCLES
LEAST_CYCLES = 2 * CYCLES
PERIOD_TOLERANCE = 0.25
FIT_SCALES = (0.25, 4.0)
# the model's settled error: the loop zero's tail (R C1, about 1 us) is gone well within 12 us
STATIC_LENGTH = 12e-6
STATIC_SETTLED = 0.01e-12

# whole chip with ref and fb in step, the pump's output through an ammeter
STEP_NAME = "in_step"
STEP_STOP = 40e-9
STEP_CURRENT = "i(v.xpll.vpump)"
STEP_VECTORS = [decks.REFD, decks.FBD, decks.SUPPLY_NODE, STEP_CURRENT]
# the first cycle carries the start's own charge (about 1 fC)
STEP_SKIP = 1
STEP_LEAST = 3
STEP_SKEW_LIMIT = 20e-12
PUMP_LINE = re.compile(r"^(xcp(?:[ \t]+\S+){7}[ \t]+)vtune([ \t]+vint[ \t]+cp[ \t]*)$", re.M)


def measure_parameters(folder, includes, corner, code, vtune, state, step_delay):
    """Model parameters for one band code, from decks in a subfolder of folder, started from state.

    step_delay is the reference source's delay that puts ref in step with fb from that start.
    """
    try:
        return measured_parameters(Path(folder) / SUBFOLDER, includes, corner, code, vtune, state, step_delay)
    except (decks.SimulationError, model_parameters.ParameterError) as error:
        raise MeasurementError(f"loop model parameters: {error}") from None


def start_measuring(folder, includes, corner, code, vtune, state, step_delay):
    """Starts measure_parameters in a Python process of its own and returns (process, answer file).

    A plain child process needs no shared-memory semaphores, which a process pool does and which
    some hosts do not provide.
    """
    folder = Path(folder)
    job = folder / "model_job.pickle"
    answer = folder / "model_answer.pickle"
    answer.unlink(missing_ok=True)
    with open(job, "wb") as handle:
        pickle.dump((str(folder), includes, corner, code, vtune, state, step_delay), handle)
    with open(folder / "model_job.log", "w") as log:
        process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), str(job), str(answer)],
                                   stdout=log, stderr=subprocess.STDOUT)
    return process, answer


def collect(process, answer):
    """Waits for a process of start_measuring and returns its parameters, or raises MeasurementError."""
    status = process.wait()
    if not answer.exists():
        raise MeasurementError(f"loop model parameters: the measuring process ended with exit {status} "
                               "and no answer")
    with open(answer, "rb") as handle:
        outcome, value = pickle.load(handle)
    if outcome != "parameters" or status != 0:
        raise MeasurementError(value if outcome == "error" else f"loop model parameters: exit {status}")
    return value


def measure_job(job, answer):
    with open(job, "rb") as handle:
        folder, includes, corner, code, vtune, state, step_delay = pickle.load(handle)
    try:
        outcome = ("parameters", measure_parameters(folder, includes, corner, code, vtune, state, step_delay))
    except MeasurementError as error:
        outcome = ("error", str(error))
    with open(answer, "wb") as handle:
        pickle.dump(outcome, handle)


def pump_ammeter(includes, folder):
    """includes with the top level replaced by a copy in folder whose pump drives vtune through an ammeter."""
    tops = [path for path in includes if Path(path).name == "txpll.spice"]
    if len(tops) != 1:
        raise decks.SimulationError(f"{len(tops)} top-level netlists among the includes, one expected")
    text, count = PUMP_LINE.subn(r"\1pumpout\2\nvpump pumpout vtune 0", Path(tops[0]).read_text())
    if count != 1:
        raise decks.SimulationError(f"{tops[0]}: {count} pump instances on vtune, one expected")
    copy = Path(folder) / "txpll_pump_ammeter.spice"
    copy.write_text(text)
    return [copy if path == tops[0] else path for path in includes]


def in_step_deck(folder, includes, state, vtune, step_delay):
    """The whole chip from the loop run's start with ref in step with fb, the pump's current recorded."""
    text = decks.deck(f"lock_tt in step, vtune {vtune:.6f} V", pump_ammeter(includes, folder), state, vtune, True,
                      step_delay, STEP_STOP, STEP_VECTORS, Path(folder) / f"{STEP_NAME}.txt")
    return STEP_NAME, text, STEP_VECTORS


def in_step_offset(data, period, slope):
    """fb minus ref at which the whole chip's pump leaves no charge, from a run with ref and fb in step.

    Each reference cycle after the first STEP_SKIP gives its skew and the charge through the ammeter over
    the period centred on its edge, and the charge over slope (charge per second of skew) moves the skew
    to where no charge would flow. The detector deck holds the pump's output at a fixed voltage and
    drives the detector from ideal sources. In the whole chip at typ the pump leaves about 0.5 fC a
    cycle more than that deck predicts (Design notes, "Static offset of the whole chip").
    """
    missing = [name for name in STEP_VECTORS if name not in data]
    if missing:
        raise MeasurementError(f"the in-step run lacks {', '.join(missing)}")
    if not slope > 0:
        raise MeasurementError(f"charge per second of skew {slope!r}")
    vdd = decks.supply(data)
    ref_times, skews = edges.phase_errors(decks.rising(data, decks.REFD, vdd / 2),
                                          decks.rising(data, decks.FBD, vdd / 2), period)
    time, current = data[STEP_CURRENT]
    found = []
    for edge, skew in list(zip(ref_times, skews))[STEP_SKIP:]:
        if edge - period / 2 < time[0] or edge + period / 2 > time[-1]:
            continue
        if abs(skew) > STEP_SKEW_LIMIT:
            raise MeasurementError(f"fb is {skew * 1e12:.1f} ps from ref in the in-step run")
        inside = (time >= edge - period / 2) & (time <= edge + period / 2)
        found.append(skew - float(np.trapezoid(current[inside], time[inside])) / slope)
    if len(found) < STEP_LEAST or not np.all(np.isfinite(found)):
        raise MeasurementError(f"{len(found)} usable cycles in the in-step run, {STEP_LEAST} needed")
    return float(np.mean(found))


def in_step_result(folder, period, slope):
    return in_step_offset(edges.read_wrdata(Path(folder) / f"{STEP_NAME}.txt", STEP_VECTORS), period, slope)


def measured_parameters(folder, includes, corner, code, vtune, state, step_delay):
    folder.mkdir(parents=True, exist_ok=True)
    vdd = decks.corner_supply()
    lock_test = measure.detector_has_lock_test()

    # The model never leaves its code, so only that code's row is measured, on the points around
    # the start vtune that the loop reaches, with the divider delay and the share at the start.
    runs = [(code, point, vdd) for point in sorted(measure.bracket(vtune + measure.LOOP_SPAN[0],
                                                                   vtune + measure.LOOP_SPAN[1],
                                                                   measure.LOOP_VTUNE))]
    row_jobs, row_files = measure.oscillator_runs(includes, "bands", runs, state)
    divider_runs = [(code, vtune, vdd)]
    divider_jobs, divider_files = measure.oscillator_runs(includes, "divider", divider_runs, state, divider=True)
    filter_job = measure.filter_run(folder, includes, lock_test)
    pump_job, pump_times = measure.pump_run(includes, vdd, lock_test)
    detector_job = measure.detector_run(includes, vdd, lock_test)
    share_job = measure.share_run(includes, vdd, lock_test, vtune)
    step_job = in_step_deck(folder, includes, state, vtune, step_delay)
    # one deck at a time, since the loop run of lock_tt shares the machine with them
    measure.run_decks(folder, {"filter": [filter_job], "pump": [pump_job], "detector": [detector_job],
                               "share": [share_job], "bands": row_jobs, "divider": divider_jobs,
                               "in step": [step_job]}, most=1)

    filter_values, monitor, preset = measure.filter_result(folder, vdd)
    pump = measure.pump_result(folder, pump_job, pump_times)
    up_at_offset, _ = model_pump.currents(pump, OFFSET_VTUNE_V)
    deck_offset, overlap = measure.detector_result(folder, detector_job, vdd, up_at_offset)
    pump["filter_share"], _ = measure.share_result(folder, share_job, vdd, pump)
    # the model places the offset at OFFSET_VTUNE_V and adds the pump's own mismatch at its vtune
    in_step = in_step_result(folder, 1 / measure.F_REF, model_pump.gain(pump, vtune))
    offset = in_step - model_pump.offset(pump, overlap, vtune) + model_pump.offset(pump, overlap, OFFSET_VTUNE_V)
    print(f"detector offset {deck_offset * 1e12:.2f} ps from the detector deck, {offset * 1e12:.2f} ps from "
          f"the whole chip in step ({in_step * 1e12:.2f} ps at vtune {vtune:.4f} V)", file=sys.stderr)
    results = measure.oscillator_results(folder, runs, row_files)
    row = {point: frequency for (_, point, _), (frequency, _) in zip(runs, results)}
    (_, data), = measure.oscillator_results(folder, divider_runs, divider_files, divider=True)

    # no pushing runs, because lock_tt holds the supply and the loop model never reads the figure
    source = decks.netlist_source(row_jobs[0][1])
    parameters = model_parameters.check({
        "generated_by": f"lock_tt at the {corner} corner on the {source}, band code {code} alone",
        "corner": corner,
        "source": source,
        "vdd_v": vdd,
        "reference_hz": measure.F_REF,
        "ratio": measure.RATIO,
        "tuning": measure.table({code: row}, sorted(row)),
        "pushing_hz_per_v": 0.0,
        "pump": pump,
        "filter": filter_values,
        "detector": {"reset_delay_s": overlap, "offset_s": offset},
        "divider": {"delay_s": measure.divider_delay(data, vdd)},
        "monitor": monitor,
        "preset_v": preset,
        "vtune_current_a": measure.steady_current(folder, vtune),
    })
    return model_parameters.save(parameters, folder / "parameters.json")


def check_trace(times, errors):
    """Phase error trace as arrays, one value per reference cycle, failing on a garbled one."""
    try:
        times = np.asarray(times, dtype=float)
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("the phase error trace is not numeric") from None
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasurementError(f"the phase error trace has {times.shape} times and {errors.shape} errors")
    if len(times) < LEAST_CYCLES:
        raise MeasurementError(f"the phase error trace has {len(times)} cycles, {LEAST_CYCLES} needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("the phase error trace holds nan or inf")
    steps = np.diff(times)
    period = float(np.median(steps))
    if period <= 0 or np.any(np.abs(steps - period) > PERIOD_TOLERANCE * period):
        raise MeasurementError("the phase error trace is not one value per reference cycle")
    return times, errors


def start_offset(parameters, code, vtune, start_frequency_error_hz):
    """Oscillator frequency at the start less the table's frequency at the start vtune."""
    target = parameters["ratio"] * parameters["reference_hz"]
    return float(target + start_frequency_error_hz - tuning.frequency(parameters, code, vtune))


def model_trace(parameters, code, vtune, start_phase_error_s, offset_hz, length_s, pump_scale=1.0, inside_table=False):
    """The model's error trace over length_s from its first reference edge, both filter nodes at vtune.

    With inside_table, a varactor gate that leaves the tuning table's tune voltages fails, since the
    table is held flat beyond its ends.
    """
    loop = Loop(parameters, code, vtune, c1_v=vtune, phase_error_s=start_phase_error_s, frequency_offset_hz=offset_hz)
    loop.pump_scale = pump_scale
    first = 1 / parameters["reference_hz"]
    loop.advance(first + length_s + first / 2)
    if not loop.errors:
        raise MeasurementError("the model gives no edge pairs")
    grid = parameters["tuning"]["vtune_v"]
    low, high = loop.gate_range
    if inside_table and not grid[0] <= low <= high <= grid[-1]:
        raise MeasurementError(f"the model's varactor gate spans {low:.3f} to {high:.3f} V, beyond the tuning "
                               f"table's {grid[0]:.2f} to {grid[-1]:.2f} V")
    times, errors = (np.array(column, dtype=float) for column in zip(*loop.errors))
    times = times - times[0]
    inside = times <= length_s + first / 2
    return times[inside], errors[inside]


def model_comparison(parameters, code, vtune, start_phase_error_s, start_frequency_error_hz, times, errors):
    """Model from the transistor run's start against that run's error trace, as figures."""
    times, errors = check_trace(times, errors)
    times = times - times[0]
    grid = parameters["tuning"]["vtune_v"]
    if not grid[0] <= vtune <= grid[-1]:
        raise MeasurementError(f"start vtune {vtune:.3f} V lies outside the tuning table's {grid[0]:.2f} to {grid[-1]:.2f} V")
    offset = start_offset(parameters, code, vtune, start_frequency_error_hz)
    model_times, model_errors = model_trace(parameters, code, vtune, start_phase_error_s, offset, times[-1],
                                            inside_table=True)
    check_trace(model_times, model_errors)

    model = settling.peak_response(model_times, model_errors, after_crossing=True)
    transistor = settling.peak_response(times, errors, after_crossing=True)
    last = model_errors[-CYCLES:]
    return {
        "model_error_pct": settling.larger_difference_pct(model, transistor),
        "model_peak_ps": model[0] * 1e12,
        "transistor_peak_ps": transistor[0] * 1e12,
        "model_half_time_ns": model[1] * 1e9,
        "transistor_half_time_ns": transistor[1] * 1e9,
        "model_residual_phase_ps": float(last[np.argmax(np.abs(last))]) * 1e12,
        "model_start_offset_mhz": offset / 1e6,
    }


def static_phase(parameters, code, vtune, start_phase_error_s, offset_hz):
    """The model's settled phase error, the mean over the last cycles of a long run from the given start.

    The run must have settled: the mean over the last CYCLES cycles may not move by more than
    STATIC_SETTLED between STATIC_LENGTH less one microsecond and STATIC_LENGTH.
    """
    loop = Loop(parameters, code, vtune, c1_v=vtune, phase_error_s=start_phase_error_s, frequency_offset_hz=offset_hz)
    means = []
    for length in (STATIC_LENGTH - 1e-6, STATIC_LENGTH):
        loop.advance(length)
        last = np.array([error for _, error in loop.errors[-CYCLES:]], dtype=float)
        if len(last) < CYCLES or not np.all(np.isfinite(last)):
            raise MeasurementError(f"the model gives {len(last)} usable edge pairs at {length * 1e6:.0f} us")
        means.append(float(np.mean(last)))
    if abs(means[1] - means[0]) > STATIC_SETTLED:
        raise MeasurementError(f"the model has not settled after {STATIC_LENGTH * 1e6:.0f} us: "
                               f"{means[0] * 1e12:.3f} then {means[1] * 1e12:.3f} ps")
    return means[1]


def static_comparison(parameters, code, vtune, start_phase_error_s, start_frequency_error_hz, times, errors):
    """The model's settled phase error, the transistor trace less the model's over the last CYCLES cycles,
    and from the two the transistor loop's own settled error, all as figures.

    Once both traces carry the same decaying tail the difference between them is the static part that
    the model lacks, so the transistor loop settles at the model's error plus that difference.
    """
    times, errors = check_trace(times, errors)
    times = times - times[0]
    offset = start_offset(parameters, code, vtune, start_frequency_error_hz)
    model_times, model_errors = model_trace(parameters, code, vtune, start_phase_error_s, offset, times[-1])
    if len(model_errors) < len(errors):
        raise MeasurementError(f"the model gives {len(model_errors)} edge pairs against {len(errors)}")
    if np.max(np.abs(model_times[:len(times)] - times)) > 0.1 / parameters["reference_hz"]:
        raise MeasurementError("the model's edge pairs do not fall on the transistor trace's cycles")
    difference = float(np.mean(errors[-CYCLES:] - model_errors[len(errors) - CYCLES:len(errors)]))
    settled = static_phase(parameters, code, vtune, start_phase_error_s, offset)
    figures = {
        "model_static_phase_ps": settled * 1e12,
        "transistor_static_phase_ps": (settled + difference) * 1e12,
        "static_phase_difference_ps": difference * 1e12,
    }
    current = parameters.get("vtune_current_a")
    if current is not None:
        without = static_phase(parameters | {"vtune_current_a": None}, code, vtune, start_phase_error_s, offset)
        figures |= {"model_vtune_current_na": current * 1e9, "model_static_phase_without_current_ps": without * 1e12}
    return figures


def fitted_bandwidth(parameters, code, vtune, start_phase_error_s, start_frequency_error_hz, times, errors):
    """Linear bandwidth at the start vtune for the loop gain that fits the transistor trace best.

    The model is run from the transistor run's start with its pump current scaled by k, and k is chosen to
    minimise the rms difference between the two error traces. The linear response at the start vtune
    then gives the bandwidth at k and at 1, so the fit reads the loop gain of the transistor loop.
    """
    times, errors = check_trace(times, errors)
    times = times - times[0]
    offset = start_offset(parameters, code, vtune, start_frequency_error_hz)

    def misfit(log_scale):
        model_times, model_errors = model_trace(parameters, code, vtune, start_phase_error_s, offset, times[-1],
                                                float(np.exp(log_scale)))
        count = min(len(model_errors), len(errors))
        return float(np.sqrt(np.mean((model_errors[:count] - errors[:count]) ** 2)))

    low, high = np.log(FIT_SCALES)
    found = minimize_scalar(misfit, bounds=(low, high), method="bounded", options={"xatol": 1e-3})
    scale = float(np.exp(found.x))
    if not found.success or min(abs(found.x - low), abs(found.x - high)) < 1e-2:
        raise MeasurementError(f"the loop-gain fit ends at the edge of its range (scale {scale:.3f})")
    gain = tuning.gain(parameters, code, vtune)
    pump = model_pump.gain(parameters["pump"], vtune)
    model_bandwidth, _ = linear.response(parameters, gain, pump)
    fit_bandwidth, _ = linear.response(parameters, gain, pump * scale)
    return {
        "model_bandwidth_mhz": model_bandwidth / 1e6,
        "fit_bandwidth_mhz": fit_bandwidth / 1e6,
        "fit_pump_scale": scale,
        "fit_rms_ps": found.fun * 1e12,
    }


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lock_model.py JOB ANSWER")
    measure_job(Path(sys.argv[1]), Path(sys.argv[2]))
