import copy
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop as bench  # noqa: E402
from edges import MeasurementError  # noqa: E402
from model import linear, parameters  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def hand():
    return parameters.load(CASES / "model_hand.json")


def point(bandwidth_mhz, peaking_db):
    return {"bandwidth_hz": bandwidth_mhz * 1e6, "peaking_db": peaking_db}


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_the_worst_in_both_orders(order):
    points = [point(2.5, 0.8), point(3.7, 1.4), point(2.1, 0.6)][::order]
    assert bench.extremes(points) == {"bw_min_mhz": pytest.approx(2.1), "bw_max_mhz": pytest.approx(3.7),
                                      "peaking_db": pytest.approx(1.4)}


def test_extremes_of_nothing_fail():
    with pytest.raises(MeasurementError):
        bench.extremes([])


def test_response_points_of_the_hand_loop(hand):
    points = bench.response_points(hand)
    assert [(entry["band"], entry["where"]) for entry in points] == [(13, "low"), (13, "lock"), (13, "high")]
    lock = points[1]
    assert lock["vtune_v"] == pytest.approx(0.6)
    assert lock["gain_hz_per_v"] == pytest.approx(100e6)
    assert (lock["bandwidth_hz"], lock["peaking_db"]) == pytest.approx(linear.response(hand, 100e6, 250e-6))


def test_no_lock_band_fails(hand):
    far = copy.deepcopy(hand)
    far["tuning"]["freq_hz"] = far["tuning"]["freq_hz"] * 1.2
    with pytest.raises(MeasurementError):
        bench.response_points(far)


def test_a_band_that_does_not_tune_fails(hand):
    flat = copy.deepcopy(hand)
    flat["tuning"]["freq_hz"][1] = np.array([4.95e9, 5.0e9, 5.0e9])
    with pytest.raises(MeasurementError):
        bench.response_points(flat)


@pytest.mark.parametrize("printed, expected", [("lock_time_us = 12.5\nband = 13\n", 12.5)])
def test_lock_time_is_read_from_the_logic_bench(tmp_path, monkeypatch, printed, expected):
    runner = tmp_path / "run.py"
    runner.write_text(f"print({printed!r}, end='')\n")
    monkeypatch.setattr(bench, "LOGIC_RUNNER", runner)
    assert bench.lock_time(tmp_path / "parameters.json") == expected


@pytest.mark.parametrize("script", [
    "print('lock_time_us = soon')",
    "print('band = 13')",
    "print('lock_time_us = 12.5'); raise SystemExit(1)",
    "print('lock_time_us = 12.5'); print('lock_time_us = 13.5')",
    "print('lock_time_us = -1')",
])
def test_a_failed_lock_case_fails(tmp_path, monkeypatch, script):
    runner = tmp_path / "run.py"
    runner.write_text(script + "\n")
    monkeypatch.setattr(bench, "LOGIC_RUNNER", runner)
    with pytest.raises(MeasurementError):
        bench.lock_time(tmp_path / "parameters.json")


def test_no_logic_bench_gives_no_lock_time(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "LOGIC_RUNNER", tmp_path / "absent.py")
    assert bench.lock_time(tmp_path / "parameters.json") is None


def test_response_points_take_the_share_at_each_point():
    shares = parameters.load(CASES / "model_share_table.json")
    points = bench.response_points(shares)
    assert [entry["filter_share"] for entry in points] == pytest.approx([0.7, 0.8, 0.9])
    for entry in points:
        pump = 250e-6 * entry["filter_share"]
        assert entry["pump_a"] == pytest.approx(pump)
        response = linear.response(shares, entry["gain_hz_per_v"], pump)
        assert (entry["bandwidth_hz"], entry["peaking_db"]) == pytest.approx(response)


@pytest.mark.parametrize("current", [-61.5e-9, 2.5e-9])
def test_the_bench_prints_the_steady_current_and_names_the_netlist(tmp_path, monkeypatch, hand, current):
    import measure

    measured = parameters.plain(hand) | {"vtune_current_a": current, "generated_by": "bench model at the typ corner",
                                         "source": "schematic, with tank_banks from the extracted layout"}
    notes = {"lock_point": (13, 0.6, 5e9), "filter_share": {"lock": (1.0, 0.6)}, "start_check": 0.0,
             "table_offset": 0.0}
    monkeypatch.setattr(measure, "measure", lambda folder, includes, corner: (parameters.check(measured), notes))
    saved, figures = bench.model_figures(tmp_path, [], "typ", with_lock_time=False, with_drift=False)
    assert figures["vtune_current_na"] == pytest.approx(current * 1e9)
    assert parameters.load(tmp_path / "parameters.json")["vtune_current_a"] == current
    assert saved["source"] == "schematic, with tank_banks from the extracted layout"
    assert "schematic" not in " ".join(figures)
