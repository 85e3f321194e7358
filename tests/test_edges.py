import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import edges  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 6.4e-9
VDD = 1.2

# known answer of square_156m25.txt (see make_square.py)
LAGS = 40e-12 + np.arange(18) * 0.64e-12
LAGS[0] -= 200e-12
LAGS[9] -= 120e-12
REF_RISE = 2.0e-9 + np.arange(18) * PERIOD


def square_case():
    data = edges.read_wrdata(CASES / "square_156m25.txt", ["v(refd)", "v(fbd)"])
    return data["v(refd)"], data["v(fbd)"]


# reading

def test_reads_names_and_columns():
    data = edges.read_wrdata(CASES / "square_156m25.txt")
    assert list(data) == ["v(refd)", "v(fbd)"]
    time, value = data["v(fbd)"]
    assert len(time) == 967 and time[0] == 0.0
    assert value.max() == pytest.approx(VDD)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "missing_column.txt", "nan.txt", "time_backwards.txt"])
def test_bad_file_fails(name):
    with pytest.raises(edges.MeasurementError):
        edges.read_wrdata(CASES / name, ["v(refd)", "v(fbd)"])


def test_missing_file_fails():
    with pytest.raises(edges.MeasurementError):
        edges.read_wrdata(CASES / "no_such_run.txt")


def test_wrong_vector_names_fail():
    with pytest.raises(edges.MeasurementError):
        edges.read_wrdata(CASES / "square_156m25.txt", ["v(fbd)", "v(refd)"])
    with pytest.raises(edges.MeasurementError):
        edges.read_wrdata(CASES / "square_156m25.txt", ["v(refd)"])


def test_file_without_edges_fails():
    (time, ref), (_, fb) = edges.read_wrdata(CASES / "short.txt", ["v(refd)", "v(fbd)"]).values()
    with pytest.raises(edges.MeasurementError):
        edges.worst_phase_error(edges.crossings(time, ref, VDD / 2), edges.crossings(time, fb, VDD / 2), PERIOD, 16)


# crossings

def test_rising_crossings_on_uneven_steps():
    (time, ref), (_, fb) = square_case()
    assert edges.crossings(time, ref, VDD / 2, "rise") == pytest.approx(REF_RISE, abs=1e-14)
    assert edges.crossings(time, fb, VDD / 2, "rise") == pytest.approx(REF_RISE + LAGS, abs=1e-14)


def test_falling_crossings_are_not_rising():
    (time, ref), (_, fb) = square_case()
    # the case ends before the last cycle falls
    assert edges.crossings(time, ref, VDD / 2, "fall") == pytest.approx(REF_RISE[:-1] + 3.2e-9, abs=1e-14)
    assert edges.crossings(time, fb, VDD / 2, "fall") == pytest.approx(REF_RISE[:-1] + LAGS[:-1] + 2.9e-9, abs=1e-14)


def test_hysteresis_ignores_ringing():
    time = np.arange(8) * 1e-12
    value = np.array([0.0, 0.7, 0.5, 0.65, 0.2, 0.3, 1.2, 1.2])
    assert len(edges.crossings(time, value, 0.6, "rise")) == 3
    found = edges.crossings(time, value, 0.6, "rise", hysteresis=0.2)
    assert found == pytest.approx([0.6 / 0.7 * 1e-12, 5e-12 + 0.3 / 0.9 * 1e-12])


def test_bad_direction_fails():
    with pytest.raises(edges.MeasurementError):
        edges.crossings([0, 1], [0, 1], 0.5, "up")


# phase error

def test_worst_phase_error_of_case():
    (time, ref), (_, fb) = square_case()
    ref_edges = edges.crossings(time, ref, VDD / 2)
    fb_edges = edges.crossings(time, fb, VDD / 2)
    # the -160 ps lag of cycle 0 lies outside the last 16 cycles
    assert edges.worst_phase_error(ref_edges, fb_edges, PERIOD, 16) == pytest.approx(-74.24e-12, abs=0.01e-12)
    assert edges.worst_phase_error(ref_edges, fb_edges, PERIOD, 18) == pytest.approx(-160e-12, abs=0.01e-12)


def test_phase_error_sign_follows_feedback_lag():
    ref = np.arange(20) * PERIOD
    assert edges.worst_phase_error(ref, ref + 30e-12, PERIOD, 16) == pytest.approx(30e-12)
    assert edges.worst_phase_error(ref, ref - 30e-12, PERIOD, 16) == pytest.approx(-30e-12)


@pytest.mark.parametrize("first, second, worst", [(20e-12, -50e-12, -50e-12), (-50e-12, 20e-12, -50e-12),
                                                  (50e-12, -20e-12, 50e-12), (-20e-12, 50e-12, 50e-12)])
def test_worst_phase_error_in_either_order(first, second, worst):
    ref = np.arange(20) * PERIOD
    lag = np.full(20, 5e-12)
    lag[8], lag[14] = first, second
    assert edges.worst_phase_error(ref, ref + lag, PERIOD, 16) == pytest.approx(worst)


def test_missing_feedback_edge_fails():
    ref = np.arange(20) * PERIOD
    fb = np.delete(ref + 10e-12, 12)
    with pytest.raises(edges.MeasurementError):
        edges.worst_phase_error(ref, fb, PERIOD, 16)


def test_too_few_pairs_fails():
    ref = np.arange(10) * PERIOD
    with pytest.raises(edges.MeasurementError):
        edges.worst_phase_error(ref, ref, PERIOD, 16)
    with pytest.raises(edges.MeasurementError):
        edges.worst_phase_error(ref, [], PERIOD, 4)


# frequency

def test_frequency_error_of_case():
    (time, ref), (_, fb) = square_case()
    error = edges.frequency_error(edges.crossings(time, ref, VDD / 2), edges.crossings(time, fb, VDD / 2), 16)
    assert error * 1e6 == pytest.approx(6.4 / 6.40064e0 * 1e6 - 1e6, abs=0.01)


def test_period_of_case():
    (time, ref), (_, fb) = square_case()
    assert edges.period_over(edges.crossings(time, ref, VDD / 2), 16) == pytest.approx(6.4e-9, abs=1e-16)
    assert edges.period_over(edges.crossings(time, fb, VDD / 2), 16) == pytest.approx(6.40064e-9, abs=1e-16)


def test_frequency_error_sign():
    ref = np.arange(20) * PERIOD
    assert edges.frequency_error(ref, ref * (1 - 200e-6), 16) == pytest.approx(200e-6 / (1 - 200e-6))
    assert edges.frequency_error(ref, ref * (1 + 200e-6), 16) == pytest.approx(-200e-6 / (1 + 200e-6))


def test_frequency_error_needs_edges():
    with pytest.raises(edges.MeasurementError):
        edges.frequency_error(np.arange(10) * PERIOD, np.arange(20) * PERIOD, 16)


def test_frequency_from_zero_crossings():
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(2e-12, 6e-12, 12000))
    tank = 0.4 * np.sin(2 * np.pi * 5.0013e9 * time + 0.3)
    assert edges.frequency(time, tank, 10e-9, time[-1]) == pytest.approx(5.0013e9, rel=2e-6)


def test_frequency_needs_crossings():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(edges.MeasurementError):
        edges.frequency(time, np.sin(2 * np.pi * 2e9 * time), 0, 1e-9)


# average

def test_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0, 10.0])
    assert edges.average(time, 3 * time, 0.5, 7.0) == pytest.approx(3 * 3.75)
    assert edges.average(time, np.where(time < 2, 2.0, 2.0), 0.0, 10.0) == pytest.approx(2.0)


def test_average_outside_data_fails():
    with pytest.raises(edges.MeasurementError):
        edges.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)
