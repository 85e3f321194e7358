import copy
from pathlib import Path

import numpy as np
import pytest

from model import linear, loop, parameters

CASES = Path(__file__).resolve().parent / "cases"
PUMP = 250e-6
GAIN = 100e6
PERIOD = 6.4e-9


@pytest.fixture
def hand():
    return parameters.load(CASES / "model_hand.json")


def second_order(base, natural_hz, damping):
    # C2 at C1 / 200 puts the third pole far above the loop
    omega = 2 * np.pi * natural_hz
    c1 = PUMP * GAIN / (base["ratio"] * omega ** 2)
    result = copy.deepcopy(base)
    result["filter"] = {"r_ohm": 2 * damping / (omega * c1), "c1_f": c1, "c2_f": c1 / 200}
    return result


def error_trace(model):
    times = np.array([time for time, _ in model.errors])
    return times - times[0], np.array([error for _, error in model.errors])


def test_phase_step_against_the_analytic_second_order(hand):
    natural_hz, damping, step = 1e6, 0.5, 100e-12
    model = loop.Loop(second_order(hand, natural_hz, damping), 13, 0.6, phase_error_s=step)
    model.advance(3e-6)
    times, errors = error_trace(model)
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - damping ** 2)
    expected = step * np.exp(-damping * omega * times) * (
        np.cos(damped * times) - damping / np.sqrt(1 - damping ** 2) * np.sin(damped * times))
    assert errors[0] == pytest.approx(step, abs=1e-15)
    assert errors == pytest.approx(expected, abs=0.03 * step)


def test_small_step_against_the_linear_model(hand):
    step = 20e-12
    model = loop.Loop(hand, 13, 0.6, phase_error_s=step)
    model.advance(3e-6)
    times, errors = error_trace(model)
    expected = step * linear.phase_step(hand, GAIN, PUMP, times)
    assert errors == pytest.approx(expected, abs=0.05 * step)


@pytest.mark.parametrize("step", [60e-12, -60e-12])
def test_error_sign_follows_the_lagging_edge(hand, step):
    model = loop.Loop(hand, 13, 0.6, phase_error_s=step)
    edges = model.advance(2 * PERIOD)
    assert [kind for _, kind in edges][:2] == (["ref", "fb"] if step > 0 else ["fb", "ref"])
    assert model.errors[0][1] == pytest.approx(step, abs=1e-15)
    # a lagging fb edge pumps up, a leading one down
    assert (model.vtune > 0.6) == (step > 0)


def test_divider_counts_the_ratio(hand):
    model = loop.Loop(hand, 13, 0.6)
    model.pump_scale = 0.0
    edges = [time for time, kind in model.advance(20 * PERIOD) if kind == "fb"]
    assert np.diff(edges) == pytest.approx(32 / 5e9, rel=1e-9)


def test_dead_pump_holds_vtune_and_error_grows(hand):
    model = loop.Loop(hand, 13, 0.6)
    model.pump_scale = 0.0
    model.frequency_offset_hz = 1e6
    model.advance(1e-6)
    assert model.vtune == pytest.approx(0.6, abs=1e-12)
    # 1 MHz in 5 GHz gains 0.2 ps a reference cycle, fb leading
    assert model.errors[-1][1] == pytest.approx(-(len(model.errors) - 1) * 0.2e-12 * 6.4, rel=0.02)


@pytest.mark.parametrize("offset_hz", [1e6, -2e6])
def test_frequency_offset_moves_vtune_by_offset_over_gain(hand, offset_hz):
    model = loop.Loop(hand, 13, 0.6)
    model.frequency_offset_hz = offset_hz
    model.advance(6e-6)
    assert model.vtune == pytest.approx(0.6 - offset_hz / GAIN, abs=2e-4)
    assert model.frequency_hz == pytest.approx(5e9, abs=2e3)
    assert abs(model.errors[-1][1]) < 1e-12


def test_phase_ok_against_the_threshold(hand):
    model = loop.Loop(hand, 13, 0.6, phase_error_s=20e-12)
    model.advance(1.5 * PERIOD)
    assert model.phase_ok is True
    model = loop.Loop(hand, 13, 0.6, phase_error_s=400e-12)
    model.advance(1.5 * PERIOD)
    assert model.phase_ok is False


def test_enable_low_holds_the_detector(hand):
    model = loop.Loop(hand, 13, 0.6, phase_error_s=400e-12)
    model.enable = False
    model.advance(1e-6)
    assert model.vtune == pytest.approx(0.6, abs=1e-12)
    assert model.phase_ok is False
    model.enable = True
    model.advance(2e-6)
    assert model.vtune != pytest.approx(0.6, abs=1e-4)


def test_preset_holds_both_nodes(hand):
    model = loop.Loop(hand, 13, 0.45, c1_v=0.8, phase_error_s=400e-12)
    model.preset = True
    model.advance(0.5e-6)
    assert (model.vtune, model.c1_v) == (0.6, 0.6)


def test_power_down_stops_fb_and_wakes_from_a_defined_phase(hand):
    model = loop.Loop(hand, 13, 0.6)
    model.advance(3 * PERIOD)
    model.power_down = True
    edges = model.advance(10 * PERIOD)
    assert {kind for _, kind in edges} == {"ref"}
    assert model.frequency_hz == 0.0 and model.phase_ok is False
    wake = model.time_s
    model.power_down = False
    model.pump_scale = 0.0
    edges = model.advance(wake + 2 * PERIOD)
    first = next(time for time, kind in edges if kind == "fb")
    assert first - wake == pytest.approx(32 / 5e9 + hand["divider"]["delay_s"], abs=1e-15)


def test_stopped_reference_rails_vtune_low(hand):
    model = loop.Loop(hand, 13, 0.6)
    model.reference_hz = None
    edges = model.advance(0.5e-6)
    assert "ref" not in {kind for _, kind in edges[1:]}
    assert model.vtune == 0.0 and model.vt_low and not model.vt_high
    assert model.phase_ok is False


def test_vtune_clamps_at_the_upper_rail(hand):
    model = loop.Loop(hand, 13, 0.6)
    model.frequency_offset_hz = -200e6
    model.advance(2e-6)
    assert model.vtune == 1.2 and model.vt_high


def test_detector_offset_appears_in_lock(hand):
    shifted = copy.deepcopy(hand)
    shifted["detector"]["offset_s"] = 15e-12
    model = loop.Loop(shifted, 13, 0.6)
    model.advance(4e-6)
    assert model.errors[-1][1] == pytest.approx(15e-12, abs=0.2e-12)


def test_pump_mismatch_offset_in_both_orders(hand):
    # with no offset measured the skew cancels the mismatch at 0.6 V
    for up, down in ((260e-6, 240e-6), (240e-6, 260e-6)):
        skewed = copy.deepcopy(hand)
        skewed["pump"]["up_a"][:] = up
        skewed["pump"]["down_a"][:] = down
        model = loop.Loop(skewed, 13, 0.6)
        model.advance(4e-6)
        assert model.errors[-1][1] == pytest.approx(0.0, abs=0.2e-12)
        expected = 150e-12 * (down - up) / min(up, down)
        assert model.pump_offset(0.6) == pytest.approx(expected, rel=1e-9)
