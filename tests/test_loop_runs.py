import copy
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


def trace(values, stretch=1.0, scale=1.0):
    """Phase errors in ps, one a reference cycle, with the times stretched and the errors scaled."""
    values = np.asarray(values, dtype=float) * 1e-12 * scale
    return np.arange(len(values)) * PERIOD * stretch, values


PHASE_STEP = [100, 60, 20, -4, -10, -12, -8, -4, -2, -1]
FREQUENCY_STEP = [0, 8, 16, 24, 30, 32, 28, 20, 12, 6]


# comparison with the model

def test_phase_step_compares_the_overshoot():
    difference, transistor, model = loop_runs.step_comparison("phase_step", trace(PHASE_STEP),
                                                              trace(PHASE_STEP, scale=2))
    # the start is scaled too, so only the overshoot after the crossing tells the two apart
    assert transistor == pytest.approx((-12e-12, (3 + 1 / 3) * PERIOD))
    assert model == pytest.approx((-24e-12, (3 + 1 / 3) * PERIOD))
    assert difference == pytest.approx(100)


def test_frequency_step_compares_the_whole_trace():
    difference, transistor, model = loop_runs.step_comparison("freq_step", trace(FREQUENCY_STEP),
                                                              trace(FREQUENCY_STEP, stretch=2))
    assert transistor == pytest.approx((32e-12, 2 * PERIOD))
    assert model == pytest.approx((32e-12, 4 * PERIOD))
    assert difference == pytest.approx(100)


@pytest.mark.parametrize("step, values", [("phase_step", PHASE_STEP), ("freq_step", FREQUENCY_STEP)])
def test_the_difference_is_over_the_transistor_figure(step, values):
    assert loop_runs.step_comparison(step, trace(values), trace(values, scale=2))[0] == pytest.approx(100)
    assert loop_runs.step_comparison(step, trace(values, scale=2), trace(values))[0] == pytest.approx(50)


@pytest.mark.parametrize("step, values", [("phase_step", PHASE_STEP), ("freq_step", FREQUENCY_STEP)])
@pytest.mark.parametrize("stretch, scale, expected", [(1.3, 1.1, 30), (1.1, 1.3, 30), (0.9, 1.25, 25),
                                                      (1.25, 0.9, 25)])
def test_the_larger_difference_wins_in_both_orders(step, values, stretch, scale, expected):
    found = loop_runs.step_comparison(step, trace(values), trace(values, stretch, scale))[0]
    assert found == pytest.approx(expected)


def test_an_overshoot_of_the_wrong_sign_reads_large():
    model = trace([-value for value in PHASE_STEP])
    assert loop_runs.step_comparison("phase_step", trace(PHASE_STEP), model)[0] == pytest.approx(200)


def test_identical_runs_read_zero():
    assert loop_runs.step_comparison("phase_step", trace(PHASE_STEP), trace(PHASE_STEP))[0] == 0
    assert loop_runs.step_comparison("freq_step", trace(FREQUENCY_STEP), trace(FREQUENCY_STEP))[0] == 0


@pytest.mark.parametrize("step, transistor, model", [
    ("phase_step", trace([100, 60, 30, 10, 5, 2]), trace(PHASE_STEP)),
    ("phase_step", trace(PHASE_STEP), trace([100, 60, 20, -4, -10, -12, -14])),
    ("freq_step", trace(FREQUENCY_STEP), trace([0, 8, 16, 24, 30])),
    ("freq_step", trace([0, 0, 0, 0, 0]), trace(FREQUENCY_STEP)),
    ("freq_step", trace([0, 4, float("nan"), 8, 2]), trace(FREQUENCY_STEP)),
    ("freq_step", (np.arange(3) * PERIOD, np.array([0, 4e-12, 8e-12, 2e-12])), trace(FREQUENCY_STEP)),
    ("freq_step", (["0", "6.4n", "12.8n"], ["0", "4p", "2p"]), trace(FREQUENCY_STEP)),
    ("freq_step", trace(FREQUENCY_STEP), None),
    ("freq_step", trace(FREQUENCY_STEP), trace(FREQUENCY_STEP) + (0.0,)),
    ("lock_step", trace(FREQUENCY_STEP), trace(FREQUENCY_STEP)),
])
def test_a_missing_or_garbled_run_fails(step, transistor, model):
    with pytest.raises(edges.MeasurementError):
        loop_runs.step_comparison(step, transistor, model)


def test_the_model_runs_past_a_short_transistor_run():
    assert loop_runs.model_stop(np.arange(63) * PERIOD) == pytest.approx(1.6e-6)
    assert loop_runs.model_stop(np.arange(400) * PERIOD) == pytest.approx(399.5 * PERIOD)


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


# the bench's comparison figures

@pytest.fixture
def bench_steps(monkeypatch):
    """run() on the typical corner file, with settling runs that are the model at twice the pump current."""
    data = parameters.load(CASES / "corners" / "typ.json")
    doubled = copy.deepcopy(data)
    for key in ("up_a", "down_a"):
        doubled["pump"][key] = doubled["pump"][key] * 2
    runs = {}

    def settling_run(folder, includes, parameters, code, curve, name, vtune, offset, stop):
        times, errors = loop_runs.model_run(doubled, code, vtune, offset, stop)
        runs[name] = (times - times[0], errors)
        return {"ref_times": times, "errors": errors, "residual": errors[-1], "ratio_error": 0.0, "cpu": 1.0,
                "steps": 1}

    monkeypatch.setattr(loop_runs, "settling_run", settling_run)
    monkeypatch.setattr(loop_runs, "curve_reach", lambda folder, name, grid: None)
    monkeypatch.setattr(loop_runs, "ten_cycle_run", lambda *arguments: {})
    return data, runs


def test_the_bench_prints_the_rows_own_figures(tmp_path, bench_steps):
    data, runs = bench_steps
    figures = loop_runs.run(tmp_path, [], data, None)
    for prefix, name in (("phase_step", "phase_step"), ("freq_step", "frequency_step")):
        model = np.loadtxt(tmp_path / f"{name}_model_errors.txt").T
        expected, transistor, _ = loop_runs.step_comparison(prefix, runs[name], tuple(model))
        assert figures[f"{prefix}_error_pct"] == pytest.approx(expected)
        assert figures[f"{prefix}_peak_ps"] == pytest.approx(transistor[0] * 1e12)
        assert figures[f"{prefix}_half_ns"] == pytest.approx(transistor[1] * 1e9)
        # half the pump current of the settling run
        assert figures[f"{prefix}_error_pct"] > 20
        assert model[0][-1] >= loop_runs.MODEL_STOP - 2 * PERIOD


def test_a_comparison_that_cannot_be_measured_prints_no_figure(tmp_path, bench_steps, monkeypatch):
    data, _ = bench_steps
    settling_run = loop_runs.settling_run

    def flat_phase_step(*arguments):
        result = settling_run(*arguments)
        if arguments[5] == "phase_step":
            # the error decays without ever crossing zero
            result["errors"] = np.abs(result["errors"])
        return result

    monkeypatch.setattr(loop_runs, "settling_run", flat_phase_step)
    figures = loop_runs.run(tmp_path, [], data, None)
    assert "phase_step_error_pct" not in figures and "phase_step_peak_ps" not in figures
    assert figures["freq_step_error_pct"] > 20
