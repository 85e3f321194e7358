import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import edges  # noqa: E402
import loop_runs  # noqa: E402
from model import parameters  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 6.4e-9


def decaying(step, overshoot=0.0, cycles=200, tau=40e-9, offset=0.0):
    """Phase errors of a first-order decay from step, with a slower overshoot of the other sign."""
    times = np.arange(cycles) * PERIOD
    errors = step * np.exp(-times / tau) - overshoot * (np.exp(-times / (4 * tau)) - np.exp(-times / tau))
    return times, errors + offset


# settling time

def test_settling_time_of_a_decay():
    times, errors = decaying(100e-12)
    # 10% of the step is reached after tau ln 10 = 92.1 ns, so at the next reference edge
    expected = np.ceil(40e-9 * np.log(10) / PERIOD) * PERIOD
    assert loop_runs.settling_time(times, errors, band=0.1) == pytest.approx(expected, abs=1e-15)
    assert loop_runs.settling_time(times, errors, band=0.05) == pytest.approx(
        np.ceil(40e-9 * np.log(20) / PERIOD) * PERIOD, abs=1e-15)


def test_default_band_is_a_fifth_of_the_step():
    times, errors = decaying(100e-12)
    expected = np.ceil(40e-9 * np.log(5) / PERIOD) * PERIOD
    assert loop_runs.settling_time(times, errors) == pytest.approx(expected, abs=1e-15)


def test_settling_time_ignores_sign_and_final_offset():
    times, errors = decaying(100e-12)
    reference = loop_runs.settling_time(times, errors)
    assert loop_runs.settling_time(times, -errors) == pytest.approx(reference)
    assert loop_runs.settling_time(times, errors + 7e-12) == pytest.approx(reference)
    assert loop_runs.settling_time(times + 3e-9, errors) == pytest.approx(reference)


def test_settling_time_waits_for_overshoot():
    times, errors = decaying(100e-12, overshoot=40e-12)
    deviation = np.abs(errors - errors[-16:].mean())
    last_outside = np.nonzero(deviation > 0.1 * deviation.max())[0][-1]
    assert errors[last_outside] < 0
    settle = loop_runs.settling_time(times, errors, band=0.1)
    assert settle == pytest.approx(times[last_outside + 1])
    assert settle > 2 * loop_runs.settling_time(*decaying(100e-12), band=0.1)


def test_settling_time_scales_with_the_loop():
    fast = loop_runs.settling_time(*decaying(100e-12, tau=40e-9, cycles=400))
    slow = loop_runs.settling_time(*decaying(100e-12, tau=160e-9, cycles=400))
    assert slow / fast == pytest.approx(4, rel=0.1)


@pytest.mark.parametrize("errors", [np.zeros(100), np.full(100, np.nan), np.ones(10)])
def test_settling_time_bad_input_fails(errors):
    with pytest.raises(edges.MeasurementError):
        loop_runs.settling_time(np.arange(len(errors)) * PERIOD, errors)


def test_unsettled_errors_fail():
    times, errors = decaying(100e-12, tau=20e-6, cycles=100)
    with pytest.raises(edges.MeasurementError):
        loop_runs.settling_time(times, errors)


def test_settling_time_rejects_unordered_times():
    times, errors = decaying(100e-12)
    times[50] = times[49]
    with pytest.raises(edges.MeasurementError):
        loop_runs.settling_time(times, errors)


# comparison and worst picks

def test_step_error_is_relative_to_the_schematic():
    assert loop_runs.step_error_pct(120e-9, 100e-9) == pytest.approx(20)
    assert loop_runs.step_error_pct(100e-9, 125e-9) == pytest.approx(-20)
    assert loop_runs.step_error_pct(200e-9, 100e-9) == pytest.approx(100)


@pytest.mark.parametrize("model, schematic", [(0, 100e-9), (100e-9, 0), (float("nan"), 100e-9), (-1e-9, 1e-9)])
def test_step_error_bad_input_fails(model, schematic):
    with pytest.raises(edges.MeasurementError):
        loop_runs.step_error_pct(model, schematic)


# fitted curve

def test_fitted_curve_follows_the_table():
    hand = parameters.load(CASES / "model_hand.json")
    voltages, frequencies = loop_runs.fitted_curve(hand, 13)
    assert voltages[0] == pytest.approx(0.3) and voltages[-1] == pytest.approx(0.9) and len(voltages) == 61
    assert frequencies == pytest.approx(5.0e9 + (voltages - 0.6) * 100e6)
    assert loop_runs.tune_voltage(hand, 13, 4.99e9) == pytest.approx(0.5)
    with pytest.raises(edges.MeasurementError):
        loop_runs.tune_voltage(hand, 13, 5.1e9)


def test_curve_source_holds_ends():
    line = loop_runs.curve_source([0.35, 0.85], [4.99e9, 5.02e9])
    assert line.startswith("bfit fit vss v = pwl(v(xvar.gc), -9.650000, -10.000000, 0.350000, -10.000000, ")
    assert line.endswith("0.850000, 20.000000, 10.850000, 20.000000)")


# model runs

def test_model_run_reads_the_share_table_not_the_lock_share():
    table = parameters.load(CASES / "model_share_table.json")
    flat = table | {"pump": {**table["pump"], "share_table": [0.75, 0.75, 0.75]}}
    single = parameters.load(CASES / "model_hand.json")
    single["pump"]["filter_share"] = 0.75
    found = loop_runs.model_run(flat, 13, 0.475, 50e-12, 20 * PERIOD)
    expected = loop_runs.model_run(single, 13, 0.475, 50e-12, 20 * PERIOD)
    assert flat["pump"]["filter_share"] == 0.8
    assert np.allclose(found[1], expected[1], rtol=0, atol=1e-16)
    assert not np.allclose(loop_runs.model_run(table, 13, 0.475, 50e-12, 20 * PERIOD)[1], expected[1],
                           rtol=0, atol=1e-13)


# ten-cycle figures

def tank(frequency, stop, phase=0.3):
    time = np.linspace(0, stop, int(stop * frequency * 40) + 1)
    return time, np.sin(2 * np.pi * (frequency * time + phase))


@pytest.mark.parametrize("ratio", [32, 31, 16])
def test_divide_ratio_of_known_signals(ratio):
    frequency = 5.0e9
    time, value = tank(frequency, 70e-9)
    feedback = 1.37e-9 + np.arange(12) * ratio / frequency
    assert loop_runs.divide_ratio(time, value, feedback) == pytest.approx(ratio, abs=1e-3)


def test_divide_ratio_needs_ten_feedback_periods():
    time, value = tank(5e9, 70e-9)
    with pytest.raises(edges.MeasurementError):
        loop_runs.divide_ratio(time, value, 1e-9 + np.arange(10) * PERIOD)


def test_divide_ratio_without_oscillation_fails():
    time = np.linspace(0, 70e-9, 1000)
    with pytest.raises(edges.MeasurementError):
        loop_runs.divide_ratio(time, np.full_like(time, 0.3), 1e-9 + np.arange(11) * PERIOD)


def ramp(rise_per_cycle, cycles=10):
    time = np.linspace(0, (cycles + 1) * PERIOD, 2000)
    return time, 0.5 + rise_per_cycle * time / PERIOD


def test_correction_is_mean_of_the_last_cycle():
    time, vtune = ramp(1e-3)
    reference = np.arange(12) * PERIOD
    # the mean over the tenth cycle lies 9.5 cycles of rise above the start
    assert loop_runs.correction(time, vtune, 0.5, reference, 50e-12, 150e6) == pytest.approx(9.5e-3)


@pytest.mark.parametrize("error, gain, sign", [(50e-12, 150e6, 1), (-50e-12, 150e6, -1), (50e-12, -150e6, -1),
                                               (-50e-12, -150e6, 1)])
def test_correction_sign(error, gain, sign):
    time, vtune = ramp(1e-3)
    reference = np.arange(12) * PERIOD
    assert loop_runs.correction(time, vtune, 0.5, reference, error, gain) == pytest.approx(sign * 9.5e-3)


def test_correction_without_sign_or_edges_fails():
    time, vtune = ramp(1e-3)
    with pytest.raises(edges.MeasurementError):
        loop_runs.correction(time, vtune, 0.5, np.arange(12) * PERIOD, 0.0, 150e6)
    with pytest.raises(edges.MeasurementError):
        loop_runs.correction(time, vtune, 0.5, np.arange(8) * PERIOD, 50e-12, 150e6)


def test_garbled_run_file_fails():
    with pytest.raises(edges.MeasurementError):
        edges.read_wrdata(CASES / "garbled.txt", loop_runs.SETTLE_VECTORS)


# the settling runs against the fitted curve's span

def settling_file(folder, name, gate, vtune=None):
    """A wrdata file of the settling deck's vectors, the varactor gate and vtune as given and the rest flat."""
    time = np.linspace(0, 1e-6, len(gate))
    given = {loop_runs.GATE: gate, loop_runs.VTUNE: gate if vtune is None else vtune}
    columns = []
    for vector in loop_runs.SETTLE_VECTORS:
        columns += [time, np.asarray(given[vector]) if vector in given else np.full_like(time, 1.2)]
    header = " ".join(f"time {vector}" for vector in loop_runs.SETTLE_VECTORS)
    np.savetxt(folder / f"{name}.txt", np.column_stack(columns), header=header, comments="")


def test_a_settling_run_inside_the_curve_passes(tmp_path):
    settling_file(tmp_path, "phase_step", [0.617, 0.679, 0.610, 0.617])
    loop_runs.curve_reach(tmp_path, "phase_step", [0.55, 0.6, 0.65, 0.7])


@pytest.mark.parametrize("gate", [[0.617, 0.71, 0.617], [0.617, 0.54, 0.617]])
def test_a_settling_run_beyond_the_curve_fails(tmp_path, gate):
    settling_file(tmp_path, "phase_step", gate)
    with pytest.raises(edges.MeasurementError, match="beyond the fitted curve"):
        loop_runs.curve_reach(tmp_path, "phase_step", [0.55, 0.6, 0.65, 0.7])


def test_the_curve_is_read_at_the_varactor_gate(tmp_path):
    # a pump pulse lifts vtune past the table for a moment while the gate stays inside it
    settling_file(tmp_path, "phase_step", [0.617, 0.66, 0.617], vtune=[0.617, 0.72, 0.617])
    loop_runs.curve_reach(tmp_path, "phase_step", [0.55, 0.6, 0.65, 0.7])
    settling_file(tmp_path, "phase_step", [0.617, 0.72, 0.617], vtune=[0.617, 0.66, 0.617])
    with pytest.raises(edges.MeasurementError, match="varactor gate"):
        loop_runs.curve_reach(tmp_path, "phase_step", [0.55, 0.6, 0.65, 0.7])


def test_a_missing_settling_run_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        loop_runs.curve_reach(tmp_path, "phase_step", [0.55, 0.7])


def test_the_ten_cycle_run_needs_a_long_run_on_its_code(tmp_path):
    import decks

    state = decks.StartState(13, 0.6, 1.2, 5e9, {})
    with pytest.raises(decks.SimulationError, match="code 13"):
        loop_runs.ten_cycle_run(tmp_path, [], parameters.load(CASES / "model_hand.json"), 14, state)
