import pickle
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import decks  # noqa: E402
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


def neighbour(code):
    return code + 1 if code < 31 else code - 1


def measure_parameters(folder, includes, corner, code, vtune, state):
    """Model parameters for one band code, from decks in a subfolder of folder, started from state."""
    try:
        return measured_parameters(Path(folder) / SUBFOLDER, includes, corner, code, vtune, state)
    except (decks.SimulationError, model_parameters.ParameterError) as error:
        raise MeasurementError(f"loop model parameters: {error}") from None


def start_measuring(folder, includes, corner, code, vtune, state):
    """Starts measure_parameters in a Python process of its own and returns (process, answer file).

    A plain child process needs no shared-memory semaphores, which a process pool does and which
    some hosts do not provide.
    """
    folder = Path(folder)
    job = folder / "model_job.pickle"
    answer = folder / "model_answer.pickle"
    answer.unlink(missing_ok=True)
    with open(job, "wb") as handle:
        pickle.dump((str(folder), includes, corner, code, vtune, state), handle)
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
        folder, includes, corner, code, vtune, state = pickle.load(handle)
    try:
        outcome = ("parameters", measure_parameters(folder, includes, corner, code, vtune, state))
    except MeasurementError as error:
        outcome = ("error", str(error))
    with open(answer, "wb") as handle:
        pickle.dump(outcome, handle)


def measured_parameters(folder, includes, corner, code, vtune, state):
    folder.mkdir(parents=True, exist_ok=True)
    vdd = decks.corner_supply()
    lock_test = measure.detector_has_lock_test()

    # filter, monitor and preset
    filter_values, monitor, preset = measure.measure_filter(folder, includes, vdd, lock_test)

    # pump, detector and charge share
    pump = measure.measure_pump(folder, includes, vdd, lock_test)
    up_at_offset, _ = model_pump.currents(pump, OFFSET_VTUNE_V)
    offset, overlap = measure.measure_detector(folder, includes, vdd, up_at_offset, lock_test)
    # one share at the start vtune, since the loop run never leaves its neighbourhood
    share, _ = measure.measure_share(folder, includes, vdd, pump, lock_test, vtune)
    pump["filter_share"] = share

    # The parameter format needs two codes, so the neighbouring code is measured on the
    # band map's three points. The model never leaves the code it is started on.
    other = neighbour(code)
    runs = [(code, point, vdd) for point in measure.BAND_VTUNE] + [(other, point, vdd) for point in measure.MAP_VTUNE]
    results = measure.run_oscillator(folder, includes, "bands", runs, [state])
    rows = {code: {}, other: {}}
    for (band, point, _), (frequency, _) in zip(runs, results):
        rows[band][point] = frequency

    # divider delay at the lock point
    _, data = measure.run_oscillator(folder, includes, "divider", [(code, vtune, vdd)], [state], divider=True)[0]
    delay = measure.divider_delay(data, vdd)

    # no pushing runs, because lock_tt holds the supply and the loop model never reads the figure
    parameters = model_parameters.check({
        "generated_by": f"lock_tt at the {corner} corner on the schematic, band code {code} alone",
        "corner": corner,
        "source": "schematic",
        "vdd_v": vdd,
        "reference_hz": measure.F_REF,
        "ratio": measure.RATIO,
        "tuning": measure.table(rows, measure.BAND_VTUNE),
        "pushing_hz_per_v": 0.0,
        "pump": pump,
        "filter": filter_values,
        "detector": {"reset_delay_s": overlap, "offset_s": offset},
        "divider": {"delay_s": delay},
        "monitor": monitor,
        "preset_v": preset,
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


def model_trace(parameters, code, vtune, start_phase_error_s, offset_hz, length_s, pump_scale=1.0):
    """The model's error trace over length_s from its first reference edge, both filter nodes at vtune."""
    loop = Loop(parameters, code, vtune, c1_v=vtune, phase_error_s=start_phase_error_s, frequency_offset_hz=offset_hz)
    loop.pump_scale = pump_scale
    first = 1 / parameters["reference_hz"]
    loop.advance(first + length_s + first / 2)
    if not loop.errors:
        raise MeasurementError("the model gives no edge pairs")
    times, errors = (np.array(column, dtype=float) for column in zip(*loop.errors))
    times = times - times[0]
    inside = times <= length_s + first / 2
    return times[inside], errors[inside]


def model_comparison(parameters, code, vtune, start_phase_error_s, start_frequency_error_hz, times, errors):
    """Model from the schematic run's start against the schematic's error trace, as figures."""
    times, errors = check_trace(times, errors)
    times = times - times[0]
    grid = parameters["tuning"]["vtune_v"]
    if not grid[0] <= vtune <= grid[-1]:
        raise MeasurementError(f"start vtune {vtune:.3f} V lies outside the tuning table's {grid[0]:.2f} to {grid[-1]:.2f} V")
    offset = start_offset(parameters, code, vtune, start_frequency_error_hz)
    model_times, model_errors = model_trace(parameters, code, vtune, start_phase_error_s, offset, times[-1])
    check_trace(model_times, model_errors)

    model = settling.peak_response(model_times, model_errors, after_crossing=True)
    schematic = settling.peak_response(times, errors, after_crossing=True)
    last = model_errors[-CYCLES:]
    return {
        "model_error_pct": settling.larger_difference_pct(model, schematic),
        "model_peak_ps": model[0] * 1e12,
        "schematic_peak_ps": schematic[0] * 1e12,
        "model_half_time_ns": model[1] * 1e9,
        "schematic_half_time_ns": schematic[1] * 1e9,
        "model_residual_phase_ps": float(last[np.argmax(np.abs(last))]) * 1e12,
        "model_start_offset_mhz": offset / 1e6,
    }


def fitted_bandwidth(parameters, code, vtune, start_phase_error_s, start_frequency_error_hz, times, errors):
    """Linear bandwidth at the start vtune for the loop gain that fits the schematic trace best.

    The model is run from the schematic's start with its pump current scaled by k, and k is chosen to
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
