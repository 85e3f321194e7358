import copy
from pathlib import Path

import numpy as np
import pytest

from model import linear, parameters

CASES = Path(__file__).resolve().parent / "cases"
PUMP = 250e-6
GAIN = 100e6
RATIO = 32


def second_order(natural_hz, damping):
    """A loop with C2 negligible, so that it is the textbook second-order loop."""
    base = parameters.load(CASES / "model_hand.json")
    omega = 2 * np.pi * natural_hz
    c1 = PUMP * GAIN / (RATIO * omega ** 2)
    r = 2 * damping / (omega * c1)
    loop = copy.deepcopy(base)
    loop["filter"] = {"r_ohm": r, "c1_f": c1, "c2_f": c1 * 1e-4, "r3_ohm": r / 10, "c3_f": c1 * 1e-4}
    return loop


def closed_form(natural_hz, damping):
    """-3 dB bandwidth and peaking of (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)."""
    z2 = 2 * damping ** 2
    bandwidth = natural_hz * np.sqrt(1 + z2 + np.sqrt((1 + z2) ** 2 + 1))
    x = (np.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    level = (1 + 4 * damping ** 2 * x) / ((1 - x) ** 2 + 4 * damping ** 2 * x)
    return bandwidth, 10 * np.log10(level)


@pytest.mark.parametrize("natural_hz, damping", [(1e6, 0.5), (1e6, 0.707), (0.6e6, 1.3)])
def test_second_order_against_closed_form(natural_hz, damping):
    bandwidth, peaking = linear.response(second_order(natural_hz, damping), GAIN, PUMP)
    expected_bandwidth, expected_peaking = closed_form(natural_hz, damping)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.02)
    assert peaking == pytest.approx(expected_peaking, rel=0.02)


def test_gain_and_pump_enter_as_a_product():
    loop = second_order(1e6, 0.707)
    assert linear.response(loop, 2 * GAIN, PUMP) == pytest.approx(linear.response(loop, GAIN, 2 * PUMP))
    assert linear.response(loop, 2 * GAIN, PUMP)[0] > 1.5 * linear.response(loop, GAIN, PUMP)[0]


def test_third_order_loop_of_the_plan():
    # 250 uA, 16 kohm, 30 pF, 0.6 pF and 110 MHz/V give 2.8 MHz with 0.9 dB of peaking
    # as R3 goes to zero, C3 joins C2, so 0.3 pF and 0.3 pF make the plan's 0.6 pF
    loop = parameters.load(CASES / "model_hand.json")
    loop["filter"] |= {"c2_f": 0.3e-12, "r3_ohm": 1e-3, "c3_f": 0.3e-12}
    bandwidth, peaking = linear.response(loop, 110e6, PUMP)
    assert bandwidth == pytest.approx(2.8e6, rel=0.02)
    assert peaking == pytest.approx(0.93, abs=0.03)


def test_open_loop_is_unity_where_the_closed_loop_says():
    loop = parameters.load(CASES / "model_hand.json")
    frequency = np.logspace(5, 8, 4001)
    g = np.abs(linear.open_loop(loop, GAIN, PUMP, 2j * np.pi * frequency))
    crossing = frequency[np.argmin(np.abs(g - 1))]
    assert 0.3 * linear.response(loop, GAIN, PUMP)[0] < crossing < linear.response(loop, GAIN, PUMP)[0]


def test_phase_step_against_the_analytic_second_order():
    natural_hz, damping = 1e6, 0.5
    loop = second_order(natural_hz, damping)
    times = np.linspace(0, 3e-6, 301)
    omega = 2 * np.pi * natural_hz
    damped = omega * np.sqrt(1 - damping ** 2)
    expected = np.exp(-damping * omega * times) * (np.cos(damped * times)
                                                   - damping / np.sqrt(1 - damping ** 2) * np.sin(damped * times))
    assert linear.phase_step(loop, GAIN, PUMP, times) == pytest.approx(expected, abs=0.01)


def test_gate_branch_peaks_between_absent_and_merged():
    # R3 hides C3 above its corner, so the peaking lies between C3 left out and C3 joined to C2
    loop = parameters.load(CASES / "model_hand.json")
    absent = copy.deepcopy(loop)
    absent["filter"] |= {"r3_ohm": 1e-3, "c3_f": 1e-18}
    merged = copy.deepcopy(loop)
    merged["filter"] |= {"c2_f": 1.4e-12, "r3_ohm": 1e-3}
    peaking = [linear.response(each, 110e6, PUMP)[1] for each in (absent, loop, merged)]
    assert peaking[0] + 0.05 < peaking[1] < peaking[2] - 0.05


def test_impedance_of_the_four_elements():
    loop = parameters.load(CASES / "model_hand.json")
    frequency = np.array([1e3, 1e5, 1e6, 2e7, 5e7, 1e9])
    s = 2j * np.pi * frequency
    admittance = s * 0.5e-12 + 1 / (16e3 + 1 / (s * 30e-12)) + 1 / (3e3 + 1 / (s * 0.9e-12))
    assert linear.impedance(loop, s) == pytest.approx(1 / admittance, rel=1e-12)
    # the low end sees every capacitor, the high end C2 alone beside both resistors
    assert abs(1 / (s[0] * linear.impedance(loop, s[0]))).real == pytest.approx(31.4e-12, rel=1e-3)


def test_branches_enter_in_either_order():
    loop = parameters.load(CASES / "model_hand.json")
    swapped = copy.deepcopy(loop)
    swapped["filter"] |= {"r_ohm": 3e3, "c1_f": 0.9e-12, "r3_ohm": 16e3, "c3_f": 30e-12}
    s = 2j * np.pi * np.logspace(3, 9, 13)
    assert linear.impedance(swapped, s) == pytest.approx(linear.impedance(loop, s), rel=1e-12)
    # the oscillator hangs on the second branch, so only the denominator is the same
    mine, theirs = linear.polynomials(loop, GAIN, PUMP)[1], linear.polynomials(swapped, GAIN, PUMP)[1]
    assert mine == pytest.approx(theirs, rel=1e-12)


def test_gate_pole_at_its_corner():
    loop = parameters.load(CASES / "model_hand.json")
    corner = 1j / (3e3 * 0.9e-12)
    assert linear.gate(loop, corner) == pytest.approx(0.5 - 0.5j, rel=1e-12)
    assert linear.gate(loop, 1e-3j) == pytest.approx(1.0, rel=1e-9)
    at_vtune = PUMP * linear.impedance(loop, corner) * GAIN / (RATIO * corner)
    assert linear.open_loop(loop, GAIN, PUMP, corner) == pytest.approx(at_vtune * (0.5 - 0.5j), rel=1e-12)


def test_polynomials_agree_with_the_open_loop():
    loop = parameters.load(CASES / "model_hand.json")
    numerator, denominator = linear.polynomials(loop, GAIN, PUMP)
    assert len(denominator) == 5 and len(numerator) == 2
    s = 2j * np.pi * np.logspace(4, 9, 11)
    expected = linear.open_loop(loop, GAIN, PUMP, s)
    assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(expected, rel=1e-9)
