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
    # C2 at C1 / 200 puts the third pole far above the loop, and a small fast gate branch adds nothing
    omega = 2 * np.pi * natural_hz
    c1 = PUMP * GAIN / (base["ratio"] * omega ** 2)
    r = 2 * damping / (omega * c1)
    result = copy.deepcopy(base)
    result["filter"] = {"r_ohm": r, "c1_f": c1, "c2_f": c1 / 200, "r3_ohm": r / 100, "c3_f": c1 / 2000}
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


@pytest.mark.parametrize("offset_hz", [0.4e6, -0.5e6])
def test_start_frequency_offset_keeps_the_first_edge(hand, offset_hz):
    step = 100e-12
    model = loop.Loop(hand, 13, 0.6, phase_error_s=step, frequency_offset_hz=offset_hz)
    assert model.frequency_hz == pytest.approx(5e9 + offset_hz, abs=1)
    model.advance(2 * PERIOD)
    assert model.errors[0][1] == pytest.approx(step, abs=1e-15)

    # set after the start, the offset misplaces the first edge by about offset times the first count
    late = loop.Loop(hand, 13, 0.6, phase_error_s=step)
    late.frequency_offset_hz = offset_hz
    late.advance(2 * PERIOD)
    assert abs(late.errors[0][1] - step) > 0.5 * abs(offset_hz) / 5e9 * PERIOD


def test_start_frequency_offset_must_be_a_number(hand):
    with pytest.raises(ValueError):
        loop.Loop(hand, 13, 0.6, frequency_offset_hz=float("nan"))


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


def test_preset_holds_every_node(hand):
    model = loop.Loop(hand, 13, 0.45, c1_v=0.8, phase_error_s=400e-12)
    model.preset = True
    model.advance(0.5e-6)
    assert (model.vtune, model.c1_v, model.gate_v) == (0.6, 0.6, 0.6)


def test_oscillator_follows_the_gate(hand):
    # C2 far above C3, so vtune holds while the gate rises exponentially from 50 mV below it
    block = {"r_ohm": 16e3, "c1_f": 30e-12, "c2_f": 100e-12, "r3_ohm": 300e3, "c3_f": 10e-15}
    case = copy.deepcopy(hand)
    case["filter"] = block
    model = loop.Loop(case, 13, 0.6)
    model._branch = np.array([0.6, 0.55])
    assert model.frequency_hz == pytest.approx(5e9 - GAIN * 0.05, rel=1e-12)
    tau = block["r3_ohm"] * block["c3_f"] * block["c2_f"] / (block["c2_f"] + block["c3_f"])
    span = 10e-9
    lost = 5e9 * span - model._phase_gain(span, 0.0)
    assert lost == pytest.approx(GAIN * 0.05 * tau * (1 - np.exp(-span / tau)), rel=2e-3)


# filter state with three capacitors

def filter_equations(block, current):
    """Node equations of C1, vtune and the gate, written out for an independent integration."""
    r, c1, c2, r3, c3 = (block[key] for key in ("r_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"))

    def slope(_, state):
        v1, v2, v3 = state
        into_c1, into_c3 = (v2 - v1) / r, (v2 - v3) / r3
        return [into_c1 / c1, (current - into_c1 - into_c3) / c2, into_c3 / c3]
    return slope


def started(parameters, v1, v2, v3):
    model = loop.Loop(parameters, 13, v2, c1_v=v1)
    model._branch = np.array([v1, v3])
    model._v2 = v2
    return model


@pytest.mark.parametrize("current", [250e-6, -180e-6])
def test_filter_state_against_an_integration(hand, current):
    from scipy.integrate import solve_ivp

    model = started(hand, 0.55, 0.62, 0.70)
    times = np.array([0.3e-9, 2e-9, 10e-9, 60e-9, 400e-9])
    branch, vtune = model._state(times, current)
    found = solve_ivp(filter_equations(hand["filter"], current), (0, times[-1]), [0.55, 0.62, 0.70],
                      method="Radau", t_eval=times, rtol=1e-10, atol=1e-13)
    assert vtune == pytest.approx(found.y[1], abs=1e-8)
    assert branch[:, 0] == pytest.approx(found.y[0], abs=1e-8)
    assert branch[:, 1] == pytest.approx(found.y[2], abs=1e-8)


def test_filter_state_with_the_branches_swapped(hand):
    # R C1 and R3 C3 exchanged, with their start voltages: vtune must not change
    swapped = copy.deepcopy(hand)
    swapped["filter"] |= {"r_ohm": 3e3, "c1_f": 0.9e-12, "r3_ohm": 16e3, "c3_f": 30e-12}
    times = np.linspace(0, 50e-9, 11)
    branch, vtune = started(hand, 0.5, 0.6, 0.8)._state(times, 200e-6)
    other, other_vtune = started(swapped, 0.8, 0.6, 0.5)._state(times, 200e-6)
    assert other_vtune == pytest.approx(vtune, abs=1e-12)
    assert other[:, ::-1] == pytest.approx(branch, abs=1e-12)


def test_filter_state_conserves_charge(hand):
    model = started(hand, 0.4, 0.6, 0.9)
    times = np.array([0.0, 1e-9, 7e-9, 100e-9, 2e-6])
    branch, vtune = model._state(times, 250e-6)
    block = hand["filter"]
    charge = block["c1_f"] * branch[:, 0] + block["c2_f"] * vtune + block["c3_f"] * branch[:, 1]
    start = block["c1_f"] * 0.4 + block["c2_f"] * 0.6 + block["c3_f"] * 0.9
    assert charge == pytest.approx(start + 250e-6 * times, rel=1e-12, abs=1e-24)
    assert (branch[0, 0], vtune[0], branch[0, 1]) == pytest.approx((0.4, 0.6, 0.9), abs=1e-12)


def test_filter_state_settles_to_a_common_ramp(hand):
    # every node ramps at I / Ctotal, each branch capacitor R C I / Ctotal below vtune
    block = hand["filter"]
    total = block["c1_f"] + block["c2_f"] + block["c3_f"]
    branch, vtune = started(hand, 0.6, 0.6, 0.6)._state(np.array([5e-6, 6e-6]), 100e-6)
    assert np.diff(vtune)[0] == pytest.approx(100e-6 * 1e-6 / total, rel=1e-9)
    assert vtune - branch[:, 0] == pytest.approx(block["r_ohm"] * block["c1_f"] * 100e-6 / total, rel=1e-9)
    assert vtune - branch[:, 1] == pytest.approx(block["r3_ohm"] * block["c3_f"] * 100e-6 / total, rel=1e-9)


def test_filter_state_as_r3_vanishes_joins_c3_to_c2(hand):
    # closed form of the two-capacitor filter with C2 + C3 on vtune
    short = copy.deepcopy(hand)
    short["filter"]["r3_ohm"] = 1e-6
    block = short["filter"]
    r, c1, c2 = block["r_ohm"], block["c1_f"], block["c2_f"] + block["c3_f"]
    rate = (c1 + c2) / (r * c1 * c2)
    times = np.linspace(1e-9, 200e-9, 9)
    current, v1, v2 = 250e-6, 0.5, 0.6
    charge = c1 * v1 + c2 * v2 + current * times
    difference = (v2 - v1) * np.exp(-rate * times) + current / (c2 * rate) * (1 - np.exp(-rate * times))
    expected = (charge + c1 * difference) / (c1 + c2)
    _, vtune = started(short, v1, v2, v2)._state(times, current)
    assert vtune == pytest.approx(expected, abs=1e-9)


def test_filter_state_of_one_time_matches_the_array(hand):
    model = started(hand, 0.5, 0.6, 0.7)
    times = np.array([1e-9, 3e-8, 4e-7])
    branch, vtune = model._state(times, -150e-6)
    for index, time in enumerate(times):
        one_branch, one = model._state(time, -150e-6)
        assert float(one) == pytest.approx(vtune[index], abs=1e-15)
        assert one_branch == pytest.approx(branch[index], abs=1e-15)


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


@pytest.mark.parametrize("current, share", [(60e-9, 1.0), (-120e-9, 1.0), (60e-9, 0.5)])
def test_steady_current_settles_at_its_static_error(hand, current, share):
    # the pump must take current times a period off the filter each cycle
    leaky = copy.deepcopy(hand)
    leaky["vtune_current_a"] = current
    leaky["pump"]["filter_share"] = share
    model = loop.Loop(leaky, 13, 0.6)
    model.advance(6e-6)
    expected = -current * PERIOD / (share * PUMP)
    assert model.errors[-1][1] == pytest.approx(expected, abs=0.02e-12)


@pytest.mark.parametrize("current", [100e-9, -50e-9])
def test_steady_current_moves_vtune_with_the_detector_held(hand, current):
    leaky = copy.deepcopy(hand)
    leaky["vtune_current_a"] = current
    model = loop.Loop(leaky, 13, 0.6)
    model.enable = False
    model.advance(1e-6)
    # every node ramps at current over the total capacitance, vtune ahead by the drop across R and R3
    values = hand["filter"]
    total = values["c1_f"] + values["c2_f"] + values["c3_f"]
    across = [values["r_ohm"] * values["c1_f"] * current / total, values["r3_ohm"] * values["c3_f"] * current / total]
    expected = (current * model.time_s + values["c1_f"] * across[0] + values["c3_f"] * across[1]) / total
    assert model.vtune - 0.6 == pytest.approx(expected, rel=1e-3)
    assert model.c1_v == pytest.approx(model.vtune - across[0], abs=1e-7)


def test_preset_holds_against_the_steady_current(hand):
    leaky = copy.deepcopy(hand)
    leaky["vtune_current_a"] = 1e-6
    model = loop.Loop(leaky, 13, 0.45, c1_v=0.8)
    model.preset = True
    model.advance(0.5e-6)
    assert (model.vtune, model.c1_v, model.gate_v) == (0.6, 0.6, 0.6)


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


@pytest.mark.parametrize("share", [0.5, 0.8])
def test_pump_charge_takes_the_share_on_the_filter(hand, share):
    # one 100 ps lagging edge pair: the charge added to the filter is the share of Icp times 100 ps
    # (the pulses' common overlap cancels with equal currents)
    block = hand["filter"]

    def charge(model):
        return block["c1_f"] * model.c1_v + block["c2_f"] * model.vtune + block["c3_f"] * model.gate_v

    results = []
    for value in (1.0, share):
        shared = copy.deepcopy(hand)
        shared["pump"]["filter_share"] = value
        model = loop.Loop(shared, 13, 0.6, phase_error_s=100e-12)
        start = charge(model)
        model.advance(PERIOD / 2)
        results.append(charge(model) - start)
    assert results[0] == pytest.approx(250e-6 * 100e-12, rel=0.02)
    assert results[1] == pytest.approx(share * results[0], rel=1e-6)


def test_pump_charge_takes_the_share_at_its_vtune():
    shares = parameters.load(CASES / "model_share_table.json")
    single = copy.deepcopy(shares)
    for key in ("share_vtune_v", "share_table"):
        single["pump"].pop(key)
    single["pump"]["filter_share"] = 0.75
    runs = []
    for case in (shares, single):
        model = loop.Loop(case, 13, 0.475, phase_error_s=100e-12)
        model.advance(1.5 * PERIOD)
        runs.append(model.c1_v - 0.475)
    # vtune jumps by about 11 mV during the pulse, which moves the table's share by under 1%
    assert runs[0] == pytest.approx(runs[1], rel=0.02)
