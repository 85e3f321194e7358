import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop as bench  # noqa: E402
import measure  # noqa: E402
from edges import MeasurementError  # noqa: E402
from model import drift, parameters  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def hand():
    return json.loads((CASES / "model_hand.json").read_text())


def moved(data, change):
    result = copy.deepcopy(data)
    change(result)
    return result


def scale(group, key, factor, index=None):
    def change(data):
        if index is None:
            data[group][key] *= factor
        else:
            data[group][key][index] *= factor
    return change


def shift_row(code_index, offsets):
    def change(data):
        row = data["tuning"]["freq_hz"][code_index]
        data["tuning"]["freq_hz"][code_index] = [value + offset for value, offset in zip(row, offsets)]
    return change


# known answers

@pytest.mark.parametrize("name", ["typ", "slow", "fast"])
def test_a_corner_file_against_itself_is_zero(name):
    data = parameters.load(CASES / "corners" / f"{name}.json")
    assert drift.drift(data, copy.deepcopy(data))[0] == 0


def test_raw_and_checked_sets_agree(hand):
    assert drift.drift(hand, parameters.check(hand))[0] == 0


@pytest.mark.parametrize("change, name", [
    (scale("filter", "r_ohm", 1.03), "filter.r_ohm"),
    (scale("filter", "c1_f", 0.97), "filter.c1_f"),
    (scale("pump", "up_a", 1.03, 1), "pump.up_a at 0.600 V"),
    (scale("pump", "down_a", 0.97, 2), "pump.down_a at 0.900 V"),
    (scale("pump", "filter_share", 1.03), "pump.filter_share"),
    (shift_row(1, [3e6, 3e6, 3e6]), "tuning code 13 at 0.300 V"),
    # a tilt of 7.5 MHz/V about 0.6 V moves the row by at most 2.25 MHz
    (shift_row(1, [-2.25e6, 0, 2.25e6]), "gain of code 13 from 0.300 to 0.600 V"),
])
def test_one_parameter_moved_by_one_and_a_half_tolerances(hand, change, name):
    worst, found = drift.drift(moved(hand, change), hand)
    assert worst == pytest.approx(1.5)
    assert found == name


def test_the_committed_value_sets_the_scale(hand):
    fresh = moved(hand, scale("filter", "r_ohm", 1.03))
    assert drift.drift(hand, fresh)[0] == pytest.approx(0.03 / 1.03 / 0.02)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("pair", [
    ((scale("filter", "r_ohm", 1.024), "filter.r_ohm"), (scale("filter", "c1_f", 1.036), "filter.c1_f")),
    ((shift_row(1, [2.4e6, 2.4e6, 2.4e6]), "tuning code 13 at 0.300 V"),
     (scale("pump", "filter_share", 0.964), "pump.filter_share")),
])
def test_the_worst_wins_in_both_orders(hand, pair, order):
    (first, first_name), (second, second_name) = pair[::order]
    fresh = moved(moved(hand, first), second)
    worst, found = drift.drift(fresh, hand)
    assert worst == pytest.approx(1.8)
    assert found == (second_name if order == 1 else first_name)


# share against vtune, as bench model writes it

@pytest.fixture
def table():
    return json.loads((CASES / "model_share_table.json").read_text())


def corner_file(name):
    return json.loads((CASES / "corners" / f"{name}.json").read_text())


@pytest.mark.parametrize("index, vtune", [(0, "0.350"), (1, "0.600"), (2, "0.850")])
def test_a_share_table_point_moved_by_one_and_a_half_tolerances(table, index, vtune):
    fresh = moved(table, scale("pump", "share_table", 1.03, index))
    assert drift.drift(fresh, table) == (pytest.approx(1.5), f"pump.share_table at {vtune} V")
    assert drift.drift(table, fresh) == (pytest.approx(0.03 / 1.03 / 0.02), f"pump.share_table at {vtune} V")


def test_the_lock_share_is_compared_beside_the_table(table):
    assert drift.drift(moved(table, scale("pump", "filter_share", 1.03)), table) == (pytest.approx(1.5),
                                                                                       "pump.filter_share")


def test_share_tables_on_different_grids(table):
    fresh = copy.deepcopy(table)
    fresh["pump"] |= {"share_vtune_v": [0.4, 0.8], "share_table": [0.75, 0.88]}
    # the fresh share is held at 0.75 below its first point, against 0.7 in the committed table
    assert drift.drift(fresh, table) == (pytest.approx(0.05 / 0.7 / 0.02), "pump.share_table at 0.350 V")


def test_a_single_share_holds_at_every_point_of_the_other_table(table):
    single = copy.deepcopy(table)
    for key in ("share_vtune_v", "share_table"):
        del single["pump"][key]
    assert drift.drift(single, table) == (pytest.approx(0.1 / 0.7 / 0.02), "pump.share_table at 0.350 V")
    assert drift.drift(table, single) == (pytest.approx(0.1 / 0.8 / 0.02), "pump.share_table at 0.350 V")


@pytest.mark.parametrize("row_shift, share_factor, expected", [
    (2.4e6, 0.964, "pump.share_table at 0.350 V"),
    (3.6e6, 0.976, "tuning code 13 at 0.300 V"),
])
def test_the_worse_of_a_share_point_and_a_tuning_row_wins(table, row_shift, share_factor, expected):
    fresh = moved(moved(table, shift_row(1, [row_shift] * 3)), scale("pump", "share_table", share_factor, 0))
    assert drift.drift(fresh, table) == (pytest.approx(1.8), expected)


@pytest.mark.parametrize("name", ["typ", "slow", "fast"])
def test_a_corner_table_scaled_at_both_window_ends(name):
    committed = corner_file(name)
    fresh = moved(moved(committed, scale("pump", "share_table", 0.9, 0)), scale("pump", "share_table", 0.9, -1))
    ends = {f"pump.share_table at {committed['pump']['share_vtune_v'][index]:.3f} V" for index in (0, -1)}
    worst, found = drift.drift(fresh, committed)
    assert worst == pytest.approx(0.1 / 0.02) and found in ends
    worst, found = drift.drift(committed, fresh)
    assert worst == pytest.approx(0.1 / 0.9 / 0.02) and found in ends


@pytest.mark.parametrize("name", ["typ", "slow", "fast"])
def test_a_raw_corner_file_against_its_loaded_self_is_zero(name):
    assert drift.drift(corner_file(name), parameters.load(CASES / "corners" / f"{name}.json"))[0] == 0


@pytest.mark.parametrize("change", [
    lambda pump: pump.update(filter_share=[0.7, 0.8, 0.9]),
    lambda pump: pump.pop("share_vtune_v"),
    lambda pump: pump.pop("share_table"),
    lambda pump: pump.update(share_table=[0.7, 0.8]),
    lambda pump: pump.update(share_vtune_v=[0.85, 0.6, 0.35]),
    lambda pump: pump.update(share_table=[0.7, "0.8", 0.9]),
    lambda pump: pump.update(share_table=[0.7, 0.8, 1.25]),
])
@pytest.mark.parametrize("side", ["fresh", "committed"])
def test_a_garbled_share_table_fails(table, change, side):
    garbled = copy.deepcopy(table)
    change(garbled["pump"])
    pair = (garbled, table) if side == "fresh" else (table, garbled)
    with pytest.raises(parameters.ParameterError, match=f"the {side} parameters"):
        drift.drift(*pair)


# missing and garbled input

def without_code(data, code):
    result = copy.deepcopy(data)
    index = result["tuning"]["codes"].index(code)
    del result["tuning"]["codes"][index]
    del result["tuning"]["freq_hz"][index]
    return result


@pytest.mark.parametrize("side", ["fresh", "committed"])
def test_a_lock_band_missing_from_either_table_fails(hand, side):
    short = without_code(hand, 13)
    pair = (short, hand) if side == "fresh" else (hand, short)
    with pytest.raises(parameters.ParameterError, match="lock band"):
        drift.drift(*pair)


def test_a_set_without_a_lock_band_fails(hand):
    far = copy.deepcopy(hand)
    far["tuning"]["freq_hz"] = [[value + 1e9 for value in row] for row in far["tuning"]["freq_hz"]]
    with pytest.raises(parameters.ParameterError, match="no lock band"):
        drift.drift(far, hand)


def test_tables_without_a_common_grid_fail(hand):
    shifted = copy.deepcopy(hand)
    shifted["tuning"]["vtune_v"] = [0.31, 0.61, 0.91]
    with pytest.raises(parameters.ParameterError, match="grid"):
        drift.drift(shifted, hand)


@pytest.mark.parametrize("change", [
    lambda data: data["filter"].pop("c1_f"),
    lambda data: data["filter"].update(r_ohm="16k"),
    lambda data: data["filter"].update(r_ohm=float("nan")),
    lambda data: data["pump"].update(up_a=[2.5e-4, 2.5e-4]),
    lambda data: data["pump"].update(filter_share=[1.0, 1.0]),
    lambda data: data["tuning"]["freq_hz"][1].__setitem__(1, None),
    lambda data: data.pop("monitor"),
    lambda data: data.pop("tuning"),
])
@pytest.mark.parametrize("side", ["fresh", "committed"])
def test_garbled_sets_fail(hand, change, side):
    garbled = moved(hand, change)
    pair = (garbled, hand) if side == "fresh" else (hand, garbled)
    with pytest.raises(parameters.ParameterError):
        drift.drift(*pair)


# the bench's figure

@pytest.fixture
def measured(monkeypatch, hand, tmp_path):
    notes = {"lock_point": (13, 0.6, 5e9), "filter_share": {"lock": (0.86, 0.6)}, "start_check": 0.0, "table_offset": 0.0,
             "monitor_high_switched": True}
    monkeypatch.setattr(measure, "measure",
                        lambda folder, includes, corner, with_lock_test=True: (copy.deepcopy(hand), notes))
    # the typical corner's own conditions, as the limits file names them
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    committed = tmp_path / "committed"
    committed.mkdir()
    monkeypatch.setattr(bench, "COMMITTED", committed)
    run = tmp_path / "run"
    run.mkdir()
    return run, committed


def test_the_bench_prints_the_drift(measured, hand, capsys):
    run, committed = measured
    (committed / "typ.json").write_text(json.dumps(moved(hand, scale("filter", "c1_f", 1.03))))
    _, figures = bench.model_figures(run, [], "typ", with_lock_time=False)
    assert figures["parameter_drift"] == pytest.approx(0.03 / 1.03 / 0.02)
    assert "set by filter.c1_f" in capsys.readouterr().err


@pytest.mark.parametrize("text", [None, "", "{\"corner\": \"typ\"", (CASES / "garbled.txt").read_text()])
def test_the_bench_fails_without_a_sound_committed_file(measured, text):
    run, committed = measured
    if text is not None:
        (committed / "typ.json").write_text(text)
    with pytest.raises(MeasurementError, match="parameter drift"):
        bench.model_figures(run, [], "typ", with_lock_time=False)


def test_the_loop_bench_needs_no_committed_file(measured):
    run, _ = measured
    _, figures = bench.model_figures(run, [], "typ", with_lock_time=False, with_drift=False)
    assert "parameter_drift" not in figures


def test_the_bench_fails_on_a_lock_band_missing_from_the_committed_file(measured, hand):
    run, committed = measured
    (committed / "typ.json").write_text(json.dumps(without_code(hand, 13)))
    with pytest.raises(MeasurementError, match="lock band 13"):
        bench.model_figures(run, [], "typ", with_lock_time=False)


def test_the_corner_files_name_their_generator():
    for path in sorted((CASES / "corners").glob("*.json")):
        data = parameters.load(path)
        assert data["corner"] == path.stem
        assert "bench model" in data["generated_by"] and "revision" in data["generated_by"]
        grid = np.asarray(data["tuning"]["vtune_v"])
        # bench model's 25 mV grid from 0.3 V
        assert np.all(np.diff(grid) > 0) and np.allclose((grid - 0.3) / 0.025, np.round((grid - 0.3) / 0.025))
        assert 0.3 <= grid[0] and grid[-1] <= 0.95


# points that the fresh table filled in

def masked(data, code_index, point_index):
    result = copy.deepcopy(data)
    mask = [[True] * len(result["tuning"]["vtune_v"]) for _ in result["tuning"]["codes"]]
    mask[code_index][point_index] = False
    result["tuning"]["measured"] = mask
    return result


@pytest.mark.parametrize("side", ["fresh", "committed"])
def test_a_point_filled_in_by_interpolation_is_not_compared(hand, side):
    filled = masked(moved(hand, shift_row(1, [0, 5e6, 0])), 1, 1)
    pair = (filled, hand) if side == "fresh" else (hand, filled)
    assert drift.drift(*pair)[0] == 0


def test_a_simulated_point_beside_a_filled_one_is_compared(hand):
    filled = masked(moved(hand, shift_row(1, [0, 0, 3e6])), 1, 1)
    # the gain from 0.3 to 0.9 V moves by 5 MHz/V, the row by 1.5 tolerances at 0.9 V
    assert drift.drift(filled, hand) == (pytest.approx(1.5), "tuning code 13 at 0.900 V")


def test_a_lock_band_with_one_simulated_point_fails(hand):
    filled = masked(masked(hand, 1, 0), 1, 1)
    filled["tuning"]["measured"][1][0] = False
    with pytest.raises(parameters.ParameterError, match="fewer than two points"):
        drift.drift(filled, hand)


@pytest.mark.parametrize("mask", [[[1, 1, 1]] * 4, [[True, True]] * 4, "all"])
def test_a_garbled_mask_fails(hand, mask):
    garbled = copy.deepcopy(hand)
    garbled["tuning"]["measured"] = mask
    with pytest.raises(parameters.ParameterError):
        drift.drift(garbled, hand)


def test_a_run_at_a_crossing_is_held_against_no_corner_file(measured, monkeypatch, capsys):
    run, _ = measured
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    _, figures = bench.model_figures(run, [], "typ", with_lock_time=False)
    assert "parameter_drift" not in figures
    assert "not the typ corner's own conditions" in capsys.readouterr().err


LIMITS_TEXT = """
[[corner]]
name = "typ"
vdd = 1.2
temp = 25

[[corner]]
name = "fast"
vdd = 1.26
temp = -40
"""


@pytest.mark.parametrize("corner, vdd, temp, own", [
    ("typ", "1.2", "25", True), ("fast", "1.26", "-40", True), ("fast", "1.26", "125", False),
    ("fast", "1.14", "-40", False), ("typ", "1.26", "-40", False), ("fast", "1.2", "25", False)])
def test_own_conditions_of_a_corner(tmp_path, monkeypatch, corner, vdd, temp, own):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    assert bench.own_conditions(corner, limits) is own


@pytest.mark.parametrize("text, corner, temp", [
    (LIMITS_TEXT, "slow", "25"), ("[[corner]\nname = ", "typ", "25"), (None, "typ", "25"),
    (LIMITS_TEXT, "typ", None), (LIMITS_TEXT, "typ", "warm")])
def test_own_conditions_that_cannot_be_read_fail(tmp_path, monkeypatch, text, corner, temp):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
    with pytest.raises(MeasurementError):
        bench.own_conditions(corner, limits)


def test_the_project_limits_name_every_corner_file(monkeypatch):
    for path in sorted(bench.COMMITTED.glob("*.json")):
        data = parameters.load(path)
        monkeypatch.setenv("SIGNOFF_VDD", str(data["vdd_v"]))
        monkeypatch.setenv("SIGNOFF_TEMP", {"typ": "25", "slow": "125", "fast": "-40"}[data["corner"]])
        assert bench.own_conditions(data["corner"])


def test_the_bench_prints_the_signoff_options_of_a_corner():
    import subprocess

    done = subprocess.run([sys.executable, str(Path(bench.__file__)), "at", "slow"], capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout.strip() == "--at vdd=1.14 --at temp=125"
    done = subprocess.run([sys.executable, str(Path(bench.__file__)), "at", "warm"], capture_output=True, text=True)
    assert done.returncode != 0
