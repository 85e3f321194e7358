import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402
from decks import F_TARGET, SimulationError, next_vtune  # noqa: E402


def line(vtune, gain=120e6, crossing=0.62):
    return F_TARGET + gain * (vtune - crossing)


def test_second_point_is_the_fixed_voltage():
    assert next_vtune([(0.6, line(0.6))]) == decks.VTUNE_SECOND
    assert next_vtune([(0.6, line(0.6))], second=0.7) == 0.7


def test_newton_step_from_one_point():
    # 2.4 MHz low at 0.6 V with 120 MHz/V lands on 0.62 V
    assert next_vtune([(0.6, line(0.6))], gain=120e6) == pytest.approx(0.62, abs=1e-12)
    # a frequency above the target steps down
    assert next_vtune([(0.65, line(0.65))], gain=120e6) == pytest.approx(0.62, abs=1e-12)


def test_newton_step_follows_the_sign_of_the_gain():
    found = next_vtune([(0.6, line(0.6, gain=-120e6))], gain=-120e6)
    assert found == pytest.approx(0.62, abs=1e-12)


def test_secant_through_the_last_two_points():
    points = [(0.3, F_TARGET + 50e6), (0.6, line(0.6)), (0.65, line(0.65))]
    assert next_vtune(points) == pytest.approx(0.62, abs=1e-12)
    # the same two points in the other order give the same root
    assert next_vtune([points[2], points[1]]) == pytest.approx(0.62, abs=1e-12)


def test_a_factor_of_two_in_the_slope_is_seen():
    points = [(0.6, line(0.6, gain=240e6)), (0.65, line(0.65, gain=240e6))]
    assert next_vtune(points) == pytest.approx(0.62, abs=1e-12)
    assert next_vtune([(0.6, line(0.6, gain=240e6))], gain=120e6) == pytest.approx(0.64, abs=1e-12)


@pytest.mark.parametrize("points, gain", [([], None), ([(0.6, 5.0e9), (0.65, 5.0e9)], None), ([(0.6, 4.99e9)], 0.0)])
def test_no_step_fails(points, gain):
    with pytest.raises(SimulationError):
        next_vtune(points, gain)
