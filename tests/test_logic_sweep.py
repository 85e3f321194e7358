import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))

from search_sweep import band_grid, far_pick  # noqa: E402

TARGET = 5e9
STEP = 30e6


def grid(place):
    """Codes 0 to 7 falling by STEP, 5.000 GHz place of a step below code 3."""
    return [TARGET + (3 - code) * STEP + place * STEP for code in range(8)]


def test_nearer_code_is_never_far():
    assert far_pick(grid(0.2), 3, TARGET) == (False, pytest.approx(0.2))
    assert far_pick(grid(0.8), 4, TARGET) == (False, pytest.approx(0.2))


def test_farther_code_past_a_tenth_is_far_in_both_orders():
    assert far_pick(grid(0.2), 4, TARGET) == (True, pytest.approx(0.8))
    assert far_pick(grid(0.8), 3, TARGET) == (True, pytest.approx(0.8))


def test_farther_code_within_a_tenth_of_the_midpoint_is_not_far():
    assert far_pick(grid(0.45), 4, TARGET)[0] is False
    assert far_pick(grid(0.55), 3, TARGET)[0] is False
    assert far_pick(grid(0.39), 4, TARGET)[0] is True
    assert far_pick(grid(0.61), 3, TARGET)[0] is True


def test_code_outside_the_pair_is_far():
    assert far_pick(grid(0.5), 2, TARGET) == (True, pytest.approx(1.5))
    assert far_pick(grid(0.5), 5, TARGET) == (True, pytest.approx(1.5))


def test_target_outside_the_grid_fails():
    with pytest.raises(ValueError):
        far_pick(grid(0.5), 3, TARGET + 10 * STEP)


def test_band_grid_puts_the_code_on_target_and_scales_steps():
    frequencies = [5.1e9, 5.06e9, 5.02e9, 4.99e9]
    scaled = band_grid(frequencies, 2, 1.5, TARGET)
    assert scaled[2] == pytest.approx(TARGET)
    assert scaled[1] - scaled[2] == pytest.approx(1.5 * 40e6)
    assert scaled[2] - scaled[3] == pytest.approx(1.5 * 30e6)
