import copy
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop as bench  # noqa: E402
from edges import MeasurementError  # noqa: E402
from model import linear, parameters, tuning  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(autouse=True)
def typical_conditions(monkeypatch):
    # the typical corner's own supply and temperature, as the limits file names them
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")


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


def stand_in(monkeypatch, hand, extra=None, switched=True, asked=None):
    """measure.measure replaced by the hand loop's parameters; asked collects each call's with_lock_test."""
    import measure

    measured = parameters.plain(hand) | {"generated_by": "bench model at the typ corner",
                                         "source": "schematic, with tank_banks from the extracted layout"} | (extra or {})
    notes = {"lock_point": (13, 0.6, 5e9), "filter_share": {"lock": (1.0, 0.6)}, "start_check": 0.0,
             "table_offset": 0.0, "monitor_high_switched": switched}

    def measured_with(folder, includes, corner, with_lock_test=True):
        if asked is not None:
            asked.append(with_lock_test)
        return parameters.check(measured), notes

    monkeypatch.setattr(measure, "measure", measured_with)


@pytest.mark.parametrize("current", [-61.5e-9, 2.5e-9])
def test_the_bench_prints_the_steady_current_and_names_the_netlist(tmp_path, monkeypatch, hand, current):
    stand_in(monkeypatch, hand, {"vtune_current_a": current})
    saved, figures = bench.model_figures(tmp_path, [], "typ", with_lock_time=False, with_drift=False)
    assert figures["vtune_current_na"] == pytest.approx(current * 1e9)
    assert parameters.load(tmp_path / "parameters.json")["vtune_current_a"] == current
    assert saved["source"] == "schematic, with tank_banks from the extracted layout"
    assert "schematic" not in " ".join(figures)


def dipped(hand, dip_at):
    """The hand loop's band 13 on a 25 mV grid at 100 MHz/V, with one segment at 80 MHz/V whose
    middle lies at dip_at."""
    grid = np.round(np.arange(0.3, 0.9001, 0.025), 3)
    slopes = np.where(np.isclose((grid[:-1] + grid[1:]) / 2, dip_at), 80e6, 100e6)
    row = 4.97e9 + np.concatenate([[0.0], np.cumsum(slopes * 0.025)])
    table = copy.deepcopy(hand)
    table["tuning"]["vtune_v"] = grid
    table["tuning"]["freq_hz"] = np.array([row + 450e6, row, row - 30e6, row - 450e6])
    table["tuning"]["measured"] = np.ones((4, len(grid)), dtype=bool)
    return table


@pytest.mark.parametrize("dip_at", [0.4625, 0.7625])
def test_the_window_points_find_a_dip_between_grid_points(hand, dip_at):
    table = dipped(hand, dip_at)
    points = [entry for entry in bench.response_points(table) if entry["band"] == 13]
    # window 0.35 to 0.85 V: its ends, the lock point and the middles of the 20 segments inside it
    assert len(points) == 23
    worst = max(points, key=lambda entry: entry["peaking_db"])
    assert worst["vtune_v"] == pytest.approx(dip_at)
    assert worst["gain_hz_per_v"] == pytest.approx(80e6, rel=1e-6)
    assert worst["peaking_db"] == pytest.approx(linear.response(table, 80e6, 250e-6)[1])
    others = [entry["gain_hz_per_v"] for entry in points if entry is not worst and entry["where"] != "lock"]
    assert others == pytest.approx([100e6] * len(others), rel=1e-6)


def test_the_window_points_keep_the_segments_inside_the_window(hand):
    table = dipped(hand, 0.4625)
    table["monitor"] = {"low_v": 0.362, "high_v": 0.878}
    middles = [vtune for name, vtune in tuning.window_points(table, 0.6) if name not in ("low", "lock", "high")]
    assert middles[0] == pytest.approx(0.3875) and middles[-1] == pytest.approx(0.8625)
    assert len(middles) == 20


@pytest.mark.parametrize("switched", [True, False])
def test_the_bench_prints_whether_vt_high_switched(tmp_path, monkeypatch, hand, switched):
    stand_in(monkeypatch, hand, switched=switched)
    _, figures = bench.model_figures(tmp_path, [], "typ", with_lock_time=False, with_drift=False)
    assert figures["monitor_high_switched"] == int(switched)
    assert figures["response_points"] == 3


@pytest.mark.parametrize("temp, own", [("25", True), ("125", False)])
def test_a_run_at_a_crossing_has_no_lock_test_or_lock_time(tmp_path, monkeypatch, hand, temp, own):
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    asked = []
    stand_in(monkeypatch, hand, asked=asked)
    monkeypatch.setattr(bench, "lock_time", lambda path: 12.5)
    _, figures = bench.model_figures(tmp_path, [], "typ", with_drift=False)
    assert asked == [own]
    assert ("lock_time_us" in figures) is own
