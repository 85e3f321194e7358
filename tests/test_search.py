import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402
from decks import F_TARGET, SimulationError, StartState, first_round, next_vtune  # noqa: E402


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


def test_secant_through_the_two_points_nearest_the_target():
    # the far point sits off the line, so a secant through it would miss 0.62 V
    points = [(0.3, F_TARGET + 50e6), (0.6, line(0.6)), (0.65, line(0.65))]
    assert next_vtune(points) == pytest.approx(0.62, abs=1e-12)
    assert next_vtune(points[::-1]) == pytest.approx(0.62, abs=1e-12)


def test_a_factor_of_two_in_the_slope_is_seen():
    points = [(0.6, line(0.6, gain=240e6)), (0.65, line(0.65, gain=240e6))]
    assert next_vtune(points) == pytest.approx(0.62, abs=1e-12)
    assert next_vtune([(0.6, line(0.6, gain=240e6))], gain=120e6) == pytest.approx(0.64, abs=1e-12)


@pytest.mark.parametrize("points, gain", [([], None), ([(0.6, 5.0e9), (0.65, 5.0e9)], None), ([(0.6, 4.99e9)], 0.0)])
def test_no_step_fails(points, gain):
    with pytest.raises(SimulationError):
        next_vtune(points, gain)


def state(vtune, frequency):
    return StartState(14, vtune, 1.2, frequency, {})


def test_first_round_guesses_from_the_start_state():
    # 2.4 MHz low at 0.6 V with the 120 MHz/V guess gives 0.62 V
    voltages = first_round(state(0.6, F_TARGET - 2.4e6), 0.6, 0.65, None)
    assert voltages[:2] == [0.6, 0.65]
    assert voltages[2] == pytest.approx(0.62, abs=1e-9)
    # and 2.4 MHz high gives 0.58 V, below the first voltage
    assert first_round(state(0.6, F_TARGET + 2.4e6), 0.6, 0.65, None)[2] == pytest.approx(0.58, abs=1e-9)


def test_first_round_drops_a_guess_next_to_a_fixed_voltage():
    assert first_round(state(0.6, F_TARGET - 0.1e6), 0.6, 0.65, None) == [0.6, 0.65]
    assert first_round(state(0.6, F_TARGET - 6.0e6), 0.6, 0.65, None) == [0.6, 0.65]


def test_first_round_with_a_gain_is_one_run():
    assert first_round(state(0.6, F_TARGET - 2.4e6), 0.61, None, 120e6) == [0.61]


def test_first_round_drops_a_guess_outside_the_limits():
    assert first_round(state(0.6, F_TARGET + 100e6), 0.6, 0.65, None) == [0.6, 0.65]


def fake_runs(curve, log):
    def runs(folder, includes, start, voltages, prefix, first_index, critical=False):
        log.append(list(voltages))
        return [(vtune, curve(vtune), f"data at {vtune}") for vtune in voltages]
    return runs


def test_search_ends_in_the_first_round_when_the_guess_lands(monkeypatch):
    log = []
    monkeypatch.setattr(decks, "search_runs", fake_runs(line, log))
    vtune, frequency, data, count = decks.search(None, [], state(0.6, line(0.6)))
    assert log == [[0.6, 0.65, pytest.approx(0.62)]]
    assert vtune == pytest.approx(0.62) and count == 3 and data == f"data at {vtune}"
    assert abs(frequency - F_TARGET) < 1e3


def test_search_steps_by_secant_after_a_wrong_guess(monkeypatch):
    # the start state reads 3 MHz high against the open-loop deck, so the guess misses
    log = []
    monkeypatch.setattr(decks, "search_runs", fake_runs(lambda v: line(v, gain=200e6), log))
    vtune, frequency, _, count = decks.search(None, [], state(0.6, line(0.6, gain=200e6) + 3e6))
    assert len(log) == 2 and len(log[1]) == 1 and count == 4
    assert vtune == pytest.approx(0.62, abs=1e-6) and abs(frequency - F_TARGET) <= decks.SEARCH_TOLERANCE


def test_search_that_never_reaches_the_target_fails(monkeypatch):
    monkeypatch.setattr(decks, "search_runs", fake_runs(lambda v: F_TARGET - 50e6 + 1e6 * v, []))
    with pytest.raises(SimulationError):
        decks.search(None, [], state(0.6, F_TARGET - 50e6))
