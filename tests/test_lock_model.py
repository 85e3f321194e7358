import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lock_model  # noqa: E402
from edges import MeasurementError  # noqa: E402
from model import loop, parameters, pump  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CODE = 13
VTUNE = 0.6
STEP = 100e-12
START_ERROR = 0.4e6
LENGTH = 0.8e-6
# transistor edges carry the search run's delay, so the trace does not start at zero
TRANSISTOR_START = 41.3e-9
# stands for the long run's start state, which the stand-in decks only pass on
STATE = object()
STEP_DELAY = 3.36e-9
IN_STEP = -4e-12


@pytest.fixture(scope="module")
def hand():
    return parameters.load(CASES / "model_hand.json")


def trace_at_scale(hand, scale):
    model = loop.Loop(hand, CODE, VTUNE, c1_v=VTUNE, phase_error_s=STEP, frequency_offset_hz=START_ERROR)
    model.pump_scale = scale
    model.advance(LENGTH)
    times, errors = (np.array(column) for column in zip(*model.errors))
    return times - times[0] + TRANSISTOR_START, errors


@pytest.fixture(scope="module")
def own(hand):
    # code 13 gives exactly 5 GHz at 0.6 V in the hand table, so the start error is the whole offset
    return trace_at_scale(hand, 1.0)


def compare(hand, times, errors):
    return lock_model.model_comparison(hand, CODE, VTUNE, STEP, START_ERROR, times, errors)


def after_crossing(errors, factor):
    crossing = np.nonzero(np.sign(errors) != np.sign(errors[0]))[0][0]
    scaled = errors.copy()
    scaled[crossing:] *= factor
    return scaled


def test_own_trace_gives_no_difference(hand, own):
    figures = compare(hand, *own)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["model_peak_ps"] == pytest.approx(figures["transistor_peak_ps"], rel=1e-9)
    assert figures["model_peak_ps"] < -5
    assert figures["model_start_offset_mhz"] == pytest.approx(0.4, abs=1e-9)


def test_model_peak_larger_by_a_third(hand, own):
    times, errors = own
    figures = compare(hand, times, after_crossing(errors, 1 / 1.3))
    assert figures["model_error_pct"] == pytest.approx(30.0, rel=1e-6)
    assert figures["model_half_time_ns"] == pytest.approx(figures["transistor_half_time_ns"], rel=1e-9)


def test_transistor_peak_larger_by_a_third(hand, own):
    times, errors = own
    figures = compare(hand, times, after_crossing(errors, 1.3))
    assert figures["model_error_pct"] == pytest.approx(100 * 0.3 / 1.3, rel=1e-6)


def test_transistor_settling_faster(hand, own):
    times, errors = own
    times = TRANSISTOR_START + (times - TRANSISTOR_START) / 1.25
    figures = compare(hand, times, errors)
    assert figures["model_peak_ps"] == pytest.approx(figures["transistor_peak_ps"], rel=1e-9)
    assert figures["model_error_pct"] == pytest.approx(25.0, rel=1e-3)


def test_offset_from_the_table(hand):
    # 0.63 V gives 5.003 GHz in the hand table, so a search that ended 0.4 MHz high sits 2.6 MHz below the table
    assert lock_model.start_offset(hand, CODE, 0.63, START_ERROR) == pytest.approx(-2.6e6, abs=1)
    assert lock_model.start_offset(hand, CODE, 0.57, -START_ERROR) == pytest.approx(2.6e6, abs=1)


def test_model_residual_is_the_worst_of_the_last_cycles(hand, own):
    times, errors = own
    figures = compare(hand, times, errors)
    last = errors[-lock_model.CYCLES:]
    assert figures["model_residual_phase_ps"] == pytest.approx(last[np.argmax(np.abs(last))] * 1e12, rel=1e-9)


def test_no_figure_names_the_schematic(hand, own):
    assert not [name for name in compare(hand, *own) if "schematic" in name]


# settled error

def static(parameters_set, times, errors):
    return lock_model.static_comparison(parameters_set, CODE, VTUNE, STEP, START_ERROR, times, errors)


def with_current(hand, current):
    return hand | {"vtune_current_a": current}


def leaky_trace(parameters_set):
    model = loop.Loop(parameters_set, CODE, VTUNE, c1_v=VTUNE, phase_error_s=STEP, frequency_offset_hz=START_ERROR)
    model.advance(LENGTH)
    times, errors = (np.array(column) for column in zip(*model.errors))
    return times - times[0] + TRANSISTOR_START, errors


@pytest.mark.parametrize("current", [60e-9, -60e-9])
def test_static_error_of_the_model_own_trace(hand, current):
    leaky = with_current(hand, current)
    figures = static(leaky, *leaky_trace(leaky))
    # 60 nA over a 6.4 ns period against 250 uA of pump current
    expected = -current * 6.4e-9 / 250e-6
    assert figures["model_static_phase_ps"] == pytest.approx(expected * 1e12, abs=0.02)
    assert figures["model_static_phase_without_current_ps"] == pytest.approx(0.0, abs=0.02)
    assert figures["static_phase_difference_ps"] == pytest.approx(0.0, abs=1e-6)
    assert figures["transistor_static_phase_ps"] == pytest.approx(figures["model_static_phase_ps"], abs=1e-6)
    assert figures["model_vtune_current_na"] == pytest.approx(current * 1e9)


@pytest.mark.parametrize("shift", [1.7e-12, -1.7e-12])
def test_a_static_shift_of_the_trace_is_the_difference(hand, own, shift):
    times, errors = own
    figures = static(hand, times, errors + shift)
    assert figures["static_phase_difference_ps"] == pytest.approx(shift * 1e12, rel=1e-6)
    assert figures["transistor_static_phase_ps"] == pytest.approx(figures["model_static_phase_ps"] + shift * 1e12,
                                                                  rel=1e-6)


def test_a_trace_from_a_model_with_the_current_shows_it_against_one_without(hand):
    figures = static(with_current(hand, None), *leaky_trace(with_current(hand, 60e-9)))
    assert "model_vtune_current_na" not in figures
    # 60 nA settles 1.54 ps lower, and at 0.8 us its own tail is within 0.1 ps of that
    assert figures["static_phase_difference_ps"] == pytest.approx(-1.536, abs=0.1)


def test_a_model_that_has_not_settled_fails(hand, own, monkeypatch):
    monkeypatch.setattr(lock_model, "STATIC_LENGTH", 1.5e-6)
    with pytest.raises(MeasurementError, match="not settled"):
        static(hand, *own)


@pytest.mark.parametrize("kind", ["nan", "short", "text"])
def test_static_comparison_of_a_garbled_trace_fails(hand, own, kind):
    with pytest.raises(MeasurementError):
        static(hand, *garbled(*own, kind))


def garbled(times, errors, kind):
    times, errors = times.copy(), errors.copy()
    if kind == "nan":
        errors[30] = np.nan
    elif kind == "backwards":
        times[[20, 21]] = times[[21, 20]]
    elif kind == "missing cycle":
        times, errors = np.delete(times, 25), np.delete(errors, 25)
    elif kind == "lengths":
        errors = errors[:-1]
    elif kind == "short":
        times, errors = times[:10], errors[:10]
    elif kind == "text":
        errors = errors.astype(str)
        errors[5] = "x"
    return times, errors


@pytest.mark.parametrize("kind", ["nan", "backwards", "missing cycle", "lengths", "short", "text"])
def test_garbled_trace_fails(hand, own, kind):
    with pytest.raises(MeasurementError):
        compare(hand, *garbled(*own, kind))


@pytest.mark.parametrize("vtune", [0.29, 0.91])
def test_start_outside_the_table_fails(hand, own, vtune):
    with pytest.raises(MeasurementError, match="outside the tuning table"):
        lock_model.model_comparison(hand, CODE, vtune, STEP, START_ERROR, *own)


# parameter assembly, with the decks replaced by fixed answers

@pytest.fixture
def stand_ins(monkeypatch, hand):
    import decks
    import measure

    used = {"runs": {}}

    def oscillator_runs(includes, name, runs, state=None, divider=False, per_deck=measure.RUNS_PER_DECK):
        assert state is STATE
        used["runs"][name] = (runs, divider)
        return [(name, "", None)], [(name, None)] * len(runs)

    def oscillator_results(folder, runs, files, divider=False):
        if divider:
            return [(5e9, None)]
        return [(4.9e9 + 0.1e9 * vtune, None) for _, vtune, _ in runs]

    def run_decks(folder, groups, most=measure.PARALLEL):
        used.update(folder=folder, most=most, groups=groups)
        return {}

    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setattr(measure, "detector_has_lock_test", lambda: True)
    monkeypatch.setattr(measure, "oscillator_runs", oscillator_runs)
    monkeypatch.setattr(measure, "oscillator_results", oscillator_results)
    monkeypatch.setattr(measure, "run_decks", run_decks)
    monkeypatch.setattr(measure, "filter_result",
                        lambda folder, vdd: (dict(hand["filter"]), dict(hand["monitor"]), 0.61))
    monkeypatch.setattr(measure, "pump_result", lambda folder, deck, times: {
        key: list(value) for key, value in hand["pump"].items() if key != "filter_share"})
    monkeypatch.setattr(measure, "detector_result", lambda folder, deck, vdd, up: (-3e-12, 140e-12))
    monkeypatch.setattr(measure, "share_result", lambda folder, deck, vdd, pump: (0.85, 0.6))
    monkeypatch.setattr(measure, "divider_delay", lambda data, vdd: 310e-12)
    monkeypatch.setattr(measure, "steady_current", lambda folder, vtune: 60e-9 * (vtune - 0.5) / 0.1)
    monkeypatch.setattr(decks, "netlist_source", lambda deck: "schematic, with tank_banks from the extracted layout")

    def in_step_deck(folder, includes, state, vtune, step_delay):
        assert state is STATE
        used["in step"] = (vtune, step_delay)
        return lock_model.STEP_NAME, "", lock_model.STEP_VECTORS

    def in_step_result(folder, period, slope):
        used["slope"] = (period, slope)
        return IN_STEP

    monkeypatch.setattr(lock_model, "in_step_deck", in_step_deck)
    monkeypatch.setattr(lock_model, "in_step_result", in_step_result)
    return used, decks


def test_parameters_of_the_preset_code_alone(tmp_path, stand_ins):
    used, _ = stand_ins
    found = lock_model.measure_parameters(tmp_path, [], "typ", CODE, 0.52, STATE, STEP_DELAY)
    assert used["folder"] == tmp_path / lock_model.SUBFOLDER and used["most"] == 1
    runs, divider = used["runs"]["bands"]
    assert not divider and {code for code, _, _ in runs} == {CODE}
    assert list(found["tuning"]["codes"]) == [CODE]
    # the points span 40 mV below and 80 mV above the start vtune, out to whole grid segments
    assert found["tuning"]["vtune_v"] == pytest.approx([0.45, 0.5, 0.55, 0.6, 0.65])
    assert found["tuning"]["freq_hz"][0] == pytest.approx(4.9e9 + 0.1e9 * found["tuning"]["vtune_v"])
    assert used["runs"]["divider"] == ([(CODE, 0.52, 1.2)], True)
    assert found["divider"]["delay_s"] == 310e-12
    assert found["detector"]["reset_delay_s"] == 140e-12
    assert found["pump"]["filter_share"] == 0.85
    # the offset from the whole chip in step, moved from the start vtune to the offset's own vtune
    assert used["in step"] == (0.52, STEP_DELAY) and "in step" in used["groups"]
    assert used["slope"] == (pytest.approx(6.4e-9), pytest.approx(pump.gain(found["pump"], 0.52)))
    moved = pump.offset(found["pump"], 140e-12, loop.OFFSET_VTUNE_V) - pump.offset(found["pump"], 140e-12, 0.52)
    assert found["detector"]["offset_s"] == pytest.approx(IN_STEP + moved)
    share, = used["groups"]["share"]
    assert ".ic v(vtune)=0.520000 v(vint)=0.520000" in share[1].splitlines()
    assert found["preset_v"] == 0.61
    assert found["detector"]["phase_ok_threshold_s"] is None
    # the steady current at the start vtune, and the netlist that the rows' decks hold
    assert found["vtune_current_a"] == pytest.approx(12e-9)
    assert found["source"] == "schematic, with tank_banks from the extracted layout"
    assert found["generated_by"].startswith("lock_tt at the typ corner on the schematic, with tank_banks")


def test_deck_failure_comes_back_as_a_measurement_error(tmp_path, stand_ins, monkeypatch):
    import measure

    _, decks = stand_ins

    def failing(*_, **__):
        raise decks.SimulationError("share.sp failed (exit 1)")
    monkeypatch.setattr(measure, "run_decks", failing)
    with pytest.raises(MeasurementError, match="share.sp"):
        lock_model.measure_parameters(tmp_path, [], "typ", CODE, 0.52, STATE, STEP_DELAY)


def test_a_model_gate_beyond_the_table_fails(hand, own):
    # the same line between 0.595 and 0.605 V, which the gate leaves after a 100 ps step
    grid = np.array([0.595, 0.605])
    rows = np.array([np.interp(grid, hand["tuning"]["vtune_v"], row) for row in hand["tuning"]["freq_hz"]])
    narrow = hand | {"tuning": {"codes": hand["tuning"]["codes"], "vtune_v": grid, "freq_hz": rows}}
    with pytest.raises(MeasurementError, match="beyond the tuning table"):
        compare(narrow, *own)


# loop-gain fit

def fit(hand, times, errors):
    return lock_model.fitted_bandwidth(hand, CODE, VTUNE, STEP, START_ERROR, times, errors)


def test_fit_of_the_model_own_trace(hand, own):
    found = fit(hand, *own)
    assert found["fit_pump_scale"] == pytest.approx(1.0, abs=0.01)
    assert found["fit_bandwidth_mhz"] == pytest.approx(found["model_bandwidth_mhz"], rel=0.01)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_fit_finds_a_scaled_loop_gain(hand, scale):
    found = fit(hand, *trace_at_scale(hand, scale))
    assert found["fit_pump_scale"] == pytest.approx(scale, rel=0.02)
    if scale > 1:
        assert found["fit_bandwidth_mhz"] > 1.5 * found["model_bandwidth_mhz"]
    else:
        assert found["fit_bandwidth_mhz"] < 0.75 * found["model_bandwidth_mhz"]


def test_fit_of_a_garbled_trace_fails(hand, own):
    times, errors = own
    broken = errors.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        fit(hand, times, broken)


def test_fit_outside_its_range_fails(hand):
    with pytest.raises(MeasurementError, match="edge of its range"):
        fit(hand, *trace_at_scale(hand, 8.0))


def test_measuring_process_reports_its_error(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    process, answer = lock_model.start_measuring(tmp_path, [], "typ", CODE, 0.52, STATE, STEP_DELAY)
    with pytest.raises(lock_model.MeasurementError, match="SIGNOFF_VDD"):
        lock_model.collect(process, answer)
    assert process.returncode == 0


def test_measuring_process_with_a_garbled_job_fails(tmp_path):
    job = tmp_path / "job.pickle"
    job.write_bytes(b"not a pickle")
    answer = tmp_path / "answer.pickle"
    process = subprocess.Popen([sys.executable, lock_model.__file__, str(job), str(answer)],
                               stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    with pytest.raises(lock_model.MeasurementError, match="no answer"):
        lock_model.collect(process, answer)
    assert process.returncode != 0


# whole chip in step

PERIOD = 6.4e-9
SLOPE = 250e-6


def square(time, first):
    """1.2 V square wave of PERIOD with 20 ps ramps, its first rise starting at first."""
    phase = np.mod(time - first, PERIOD)
    level = np.where(phase < PERIOD / 2, np.clip(phase / 20e-12, 0, 1), np.clip(1 - (phase - PERIOD / 2) / 20e-12, 0, 1))
    return np.where(time >= first, 1.2 * level, 0.0)


def in_step_run(skew, charge, cycles=6, first_charge=None, stop=None):
    """Ref and fb square waves fb skew after ref, and a 100 ps pulse of charge through the ammeter at each ref edge."""
    time = np.arange(0.0, stop or (cycles + 0.5) * PERIOD, 1e-12)
    rises = 3.4e-9 + PERIOD * np.arange(cycles)
    ref, fb = (square(time, 3.4e-9 + delay) for delay in (0.0, skew))
    current = np.zeros_like(time)
    for index, rise in enumerate(rises):
        pulse = first_charge if index == 0 and first_charge is not None else charge
        current[(time >= rise) & (time < rise + 100e-12)] = pulse / 100e-12
    supply = np.full_like(time, 1.2)
    return {lock_model.decks.REFD: (time, ref), lock_model.decks.FBD: (time, fb),
            lock_model.decks.SUPPLY_NODE: (time, supply), lock_model.STEP_CURRENT: (time, current)}


@pytest.mark.parametrize("skew, charge, offset", [(-1.5e-12, 0.5e-15, -3.5e-12), (-1.5e-12, -0.5e-15, 0.5e-12),
                                                  (2e-12, 1e-15, -2e-12)])
def test_in_step_offset_moves_the_skew_by_the_charge(skew, charge, offset):
    found = lock_model.in_step_offset(in_step_run(skew, charge), PERIOD, SLOPE)
    assert found == pytest.approx(offset, abs=0.05e-12)


def test_in_step_offset_leaves_out_the_first_cycle():
    found = lock_model.in_step_offset(in_step_run(0.0, 0.5e-15, first_charge=5e-15), PERIOD, SLOPE)
    assert found == pytest.approx(-2e-12, abs=0.05e-12)


def test_in_step_run_out_of_step_fails():
    with pytest.raises(MeasurementError, match="from ref"):
        lock_model.in_step_offset(in_step_run(60e-12, 0.5e-15), PERIOD, SLOPE)


def test_in_step_run_too_short_fails():
    with pytest.raises(MeasurementError, match="usable cycles"):
        lock_model.in_step_offset(in_step_run(0.0, 0.5e-15, cycles=3), PERIOD, SLOPE)


def test_in_step_run_without_the_ammeter_fails():
    data = in_step_run(0.0, 0.5e-15)
    del data[lock_model.STEP_CURRENT]
    with pytest.raises(MeasurementError, match="lacks"):
        lock_model.in_step_offset(data, PERIOD, SLOPE)


@pytest.mark.parametrize("slope", [0.0, -250e-6, float("nan")])
def test_in_step_offset_without_a_slope_fails(slope):
    with pytest.raises(MeasurementError, match="per second of skew"):
        lock_model.in_step_offset(in_step_run(0.0, 0.5e-15), PERIOD, slope)


TOP = """.subckt txpll vdd vss ref
xcp vdd vss ib_cp up upb dn dnb vtune vint cp
xfilter vdd vss vtune preset vref_mid vint loop_filter
.ends txpll
"""


def test_pump_ammeter_copies_the_top_level(tmp_path):
    top = tmp_path / "circuits" / "txpll.spice"
    top.parent.mkdir()
    top.write_text(TOP)
    includes = [tmp_path / "header.spice", top, tmp_path / "cells.spice"]
    found = lock_model.pump_ammeter(includes, tmp_path)
    assert found[0] == includes[0] and found[2] == includes[2] and found[1] != top
    lines = found[1].read_text().splitlines()
    assert lines[1:4] == ["xcp vdd vss ib_cp up upb dn dnb pumpout vint cp", "vpump pumpout vtune 0",
                          "xfilter vdd vss vtune preset vref_mid vint loop_filter"]
    assert top.read_text() == TOP


@pytest.mark.parametrize("text", [TOP.replace(" vtune vint cp", " vout vint cp"),
                                  TOP.replace("xfilter", "xcp vdd vss ib_cp up upb dn dnb vtune vint cp\nxfilter")])
def test_pump_ammeter_without_one_pump_on_vtune_fails(tmp_path, text):
    top = tmp_path / "txpll.spice"
    top.write_text(text)
    with pytest.raises(lock_model.decks.SimulationError, match="pump instances"):
        lock_model.pump_ammeter([top], tmp_path / "out")


def test_pump_ammeter_without_the_top_level_fails(tmp_path):
    with pytest.raises(lock_model.decks.SimulationError, match="top-level"):
        lock_model.pump_ammeter([tmp_path / "header.spice"], tmp_path)
