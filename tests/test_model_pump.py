import copy
from pathlib import Path

import numpy as np
import pytest

from model import parameters, pump

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def table():
    return parameters.load(CASES / "model_hand.json")["pump"]


def test_currents_interpolate_between_table_points(table):
    sloped = copy.deepcopy(table)
    sloped["vtune_v"] = np.array([0.3, 0.6, 0.9])
    sloped["up_a"] = np.array([300e-6, 250e-6, 200e-6])
    sloped["down_a"] = np.array([200e-6, 250e-6, 300e-6])
    assert pump.currents(sloped, 0.45) == pytest.approx((275e-6, 225e-6))
    assert pump.currents(sloped, 0.75) == pytest.approx((225e-6, 275e-6))


@pytest.mark.parametrize("up, down", [(260e-6, 240e-6), (240e-6, 260e-6)])
def test_gain_is_the_mean_in_both_orders(table, up, down):
    skewed = copy.deepcopy(table)
    skewed["up_a"] = np.full(3, up)
    skewed["down_a"] = np.full(3, down)
    assert pump.static_mean(skewed, 0.6) == pytest.approx(250e-6)
    assert pump.gain(skewed, 0.6) == pytest.approx(250e-6)


@pytest.mark.parametrize("share", [0.5, 0.8])
def test_gain_takes_the_share_on_the_filter(table, share):
    shared = copy.deepcopy(table)
    shared["filter_share"] = share
    assert pump.gain(shared, 0.6) == pytest.approx(250e-6 * share)
    assert pump.static_mean(shared, 0.6) == pytest.approx(250e-6)


# share table over vtune

@pytest.fixture
def shares():
    return parameters.load(CASES / "model_share_table.json")["pump"]


@pytest.mark.parametrize("vtune, share", [(0.35, 0.7), (0.475, 0.75), (0.6, 0.8), (0.7, 0.84), (0.85, 0.9)])
def test_share_interpolates_over_vtune(shares, vtune, share):
    assert pump.filter_share(shares, vtune) == pytest.approx(share)
    assert pump.gain(shares, vtune) == pytest.approx(250e-6 * share)


@pytest.mark.parametrize("vtune, share", [(0.2, 0.7), (1.0, 0.9)])
def test_share_is_held_beyond_the_table(shares, vtune, share):
    assert pump.filter_share(shares, vtune) == pytest.approx(share)


def test_single_share_holds_for_every_vtune(table):
    single = copy.deepcopy(table)
    single["filter_share"] = 0.8
    assert [pump.filter_share(single, vtune) for vtune in (0.3, 0.6, 0.9)] == pytest.approx([0.8] * 3)


def test_table_wins_over_the_single_share(shares):
    shares["filter_share"] = 0.5
    assert pump.filter_share(shares, 0.35) == pytest.approx(0.7)


# offset of the pump's own mismatch over the reset pulse

@pytest.mark.parametrize("up, down, offset", [(100e-6, 110e-6, 40e-12), (110e-6, 100e-6, -40e-12)])
def test_offset_in_both_orders(table, up, down, offset):
    skewed = copy.deepcopy(table)
    skewed["up_a"] = np.full(3, up)
    skewed["down_a"] = np.full(3, down)
    assert pump.offset(skewed, 400e-12, 0.6) == pytest.approx(offset)


def test_offset_of_a_matched_pump_is_zero(table):
    matched = copy.deepcopy(table)
    matched["up_a"] = matched["down_a"] = np.full(3, 250e-6)
    assert pump.offset(matched, 400e-12, 0.6) == 0.0
