import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402
import tuning  # noqa: E402
from edges import MeasurementError  # noqa: E402

STEP = 29e6
SPAN = 60e6


def known_map(top=5.45e9, step=STEP, width=SPAN):
    """Each code 60 MHz wide, 29 MHz below the one before: every overlap is 31 MHz."""
    return {code: (top - code * step - width, top - code * step) for code in range(32)}


# band map

def test_range_and_overlap_of_a_known_map():
    figures = tuning.summary(known_map())
    assert figures["fmax_ghz"] == pytest.approx(5.45)
    assert figures["fmin_ghz"] == pytest.approx((5.45e9 - 31 * STEP - SPAN) / 1e9)
    assert figures["overlap_mhz"] == pytest.approx(31.0)
    # code 14 spans 4.984 to 5.044 GHz and code 15 4.955 to 5.015 GHz
    assert figures["map_lock_low"] == 14 and figures["map_lock_high"] == 15
    assert figures["map_lock_bands"] == 2


def test_pairs_outside_the_band_are_left_out():
    band_map = known_map()
    pairs = tuning.overlaps(band_map)
    for low, high in pairs:
        joint = (min(band_map[low][0], band_map[high][0]), max(band_map[low][1], band_map[high][1]))
        assert joint[0] <= 5.10e9 and joint[1] >= 4.90e9
    assert (0, 1) not in pairs and (30, 31) not in pairs
    assert (13, 14) in pairs and (18, 19) in pairs


def test_a_gap_gives_a_negative_overlap():
    band_map = known_map()
    for code in range(16, 32):
        low, high = band_map[code]
        band_map[code] = (low - 100e6, high - 100e6)
    figures = tuning.summary(band_map)
    assert figures["overlap_mhz"] == pytest.approx(31.0 - 100.0)
    assert figures["overlap_code"] == 15


def test_a_gap_outside_the_band_does_not_count():
    band_map = known_map()
    for code in range(1, 32):
        low, high = band_map[code]
        band_map[code] = (low - 100e6, high - 100e6)
    assert tuning.summary(band_map)["overlap_mhz"] == pytest.approx(31.0)


def test_a_gap_wider_than_the_band_counts():
    band_map = known_map()
    for code in range(32):
        shift = 160e6 if code <= 15 else -100e6
        band_map[code] = tuple(value + shift for value in band_map[code])
    assert band_map[15][0] > 5.10e9 and band_map[16][1] < 4.90e9
    figures = tuning.summary(band_map)
    assert figures["overlap_mhz"] == pytest.approx(31.0 - 260.0)
    assert figures["map_lock_bands"] == 0 and figures["map_lock_low"] == -1


@pytest.mark.parametrize("worse", [14, 17])
def test_the_least_overlap_is_picked_in_both_orders(worse):
    band_map = known_map()
    for code, shift in ((14, 10e6 if worse == 14 else 5e6), (17, 10e6 if worse == 17 else 5e6)):
        for lower in range(code + 1, 32):
            low, high = band_map[lower]
            band_map[lower] = (low - shift, high - shift)
    figures = tuning.summary(band_map)
    assert figures["overlap_mhz"] == pytest.approx(21.0)
    assert figures["overlap_code"] == worse


def test_codes_and_window_ends_in_either_order():
    band_map = known_map()
    reversed_map = {code: (high, low) for code, (low, high) in reversed(list(band_map.items()))}
    assert tuning.summary(reversed_map) == tuning.summary(band_map)


def test_a_missing_code_fails_where_it_bounds_the_band():
    band_map = known_map()
    del band_map[19]
    # code 18 spans 4.868 to 4.928 GHz and reaches into the band, so its neighbour must be mapped
    with pytest.raises(MeasurementError, match="lacks codes \\[19\\]"):
        tuning.summary(band_map)
    with pytest.raises(MeasurementError, match="lacks codes \\[19\\]"):
        tuning.check_map(band_map, full=True)


def test_a_partial_map_gives_the_figures_of_the_whole():
    band_map = known_map()
    partial = {code: band_map[code] for code in [0, 31] + list(range(9, 20))}
    assert tuning.summary(partial) | {"map_codes": 32} == tuning.summary(band_map)
    for end in (0, 31):
        lacking = dict(partial)
        del lacking[end]
        with pytest.raises(MeasurementError, match=f"lacks codes \\[{end}\\]"):
            tuning.summary(lacking)


def test_unmapped_neighbours_of_codes_in_the_band():
    band_map = known_map()
    partial = {code: band_map[code] for code in [0, 31] + list(range(12, 16))}
    assert tuning.unmapped_neighbours(partial) == [11, 16]
    assert tuning.unmapped_neighbours(band_map) == []


def test_an_extra_code_fails():
    band_map = known_map()
    band_map[32] = (4.3e9, 4.4e9)
    with pytest.raises(MeasurementError):
        tuning.summary(band_map)


@pytest.mark.parametrize("entry", [(5.0e9,), ("five", 5.0e9), (math.nan, 5.0e9), (5.0e9, math.inf), None,
                                   (0.0, 5.0e9), (5.0, 5.03)])
def test_a_garbled_entry_fails(entry):
    band_map = known_map()
    band_map[7] = entry
    with pytest.raises(MeasurementError, match="code 7"):
        tuning.summary(band_map)


# band map file

def test_the_band_map_file_reads_back(tmp_path):
    path = tmp_path / "band_map.csv"
    tuning.write_map(path, known_map(), "test map")
    band_map = tuning.read_map(path)
    for code, (low, high) in known_map().items():
        assert band_map[code] == pytest.approx((low, high), abs=1e3)


@pytest.mark.parametrize("edit", ["drop", "twice", "garble", "header"])
def test_a_damaged_band_map_file_fails(tmp_path, edit):
    path = tmp_path / "band_map.csv"
    tuning.write_map(path, known_map(), "test map")
    lines = path.read_text().splitlines()
    if edit == "drop":
        del lines[10]
    elif edit == "twice":
        lines[10] = lines[11]
    elif edit == "garble":
        lines[10] = lines[10].replace(".", ",", 1)
    else:
        lines[1] = "code,f_ghz"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        tuning.read_map(path, full=True)


def test_a_missing_band_map_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        tuning.read_map(tmp_path / "band_map.csv")


# short runs

def tank(frequency, stop=14e-9, step=4e-12):
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * np.pi * frequency * time
    return time, 1.2 + 0.35 * np.sin(phase), 1.2 - 0.35 * np.sin(phase)


def write_runs(folder, name, frequencies, stop=14e-9):
    for index, frequency in enumerate(frequencies):
        time, positive, negative = tank(frequency, stop)
        rows = np.column_stack([time, positive, time, negative])
        np.savetxt(folder / f"{name}_{index}.txt", rows, header="time v(outp) time v(outn)", comments="")


def test_each_run_is_read_at_its_own_frequency(tmp_path):
    write_runs(tmp_path, "code3", [5.08e9, 5.02e9])
    found = tuning.frequencies(tmp_path, "code3", [decks.OSC_TANKP, decks.OSC_TANKN], 2)
    assert found == pytest.approx([5.08e9, 5.02e9], abs=0.05e6)


def test_a_run_that_ends_before_its_window_fails(tmp_path):
    write_runs(tmp_path, "code3", [5.08e9], stop=8e-9)
    with pytest.raises(MeasurementError):
        tuning.frequencies(tmp_path, "code3", [decks.OSC_TANKP, decks.OSC_TANKN], 1)


def test_a_missing_run_or_an_implausible_frequency_fails(tmp_path):
    write_runs(tmp_path, "code3", [5.08e9])
    with pytest.raises((MeasurementError, OSError)):
        tuning.frequencies(tmp_path, "code3", [decks.OSC_TANKP, decks.OSC_TANKN], 2)
    write_runs(tmp_path, "code4", [2.5e9])
    with pytest.raises(MeasurementError, match="2.500 GHz"):
        tuning.frequencies(tmp_path, "code4", [decks.OSC_TANKP, decks.OSC_TANKN], 1)


# start states and the codes of the map

def test_every_code_starts_from_the_nearest_state():
    assert [tuning.nearest({14, 15}, code) for code in (0, 14, 15, 16, 31)] == [14, 14, 15, 15, 15]
    assert tuning.nearest({9, 15}, 12) == 9 and tuning.nearest({9, 15}, 13) == 15
    with pytest.raises(MeasurementError):
        tuning.nearest(set(), 3)


def scan_of(step=29e6):
    return {code: 5.44e9 - step * code for code in range(32)}


def test_map_codes_from_the_scan():
    scan = scan_of()
    near = [code for code in range(32) if 4.84e9 <= scan[code] <= 5.16e9]
    assert tuning.map_codes(scan) == sorted({0, 15, 31} | set(near))
    assert near == list(range(10, 21))


@pytest.mark.parametrize("code", [1, 17, 31])
def test_a_scan_that_does_not_fall_fails(code):
    scan = scan_of()
    scan[code] = scan[code - 1] + 1e6
    with pytest.raises(MeasurementError, match=f"codes \\[{code}\\]"):
        tuning.map_codes(scan)
    del scan[code]
    with pytest.raises(MeasurementError, match="lacks"):
        tuning.map_codes(scan)


def test_the_worst_check_keeps_its_sign_in_either_order():
    assert tuning.worst([0.2, -0.31, 0.3]) == -0.31
    assert tuning.worst([0.3, -0.31, 0.2][::-1]) == -0.31
    assert tuning.worst([-0.1, 0.4]) == 0.4 and tuning.worst([0.4, -0.1]) == 0.4
    with pytest.raises(MeasurementError):
        tuning.worst([])


# parallel runs, with a stand-in for ngspice on the path

STAND_IN = """#!/bin/sh
case "$(head -n 1 "$2")" in
  *broken*) echo "Error: no such vector v(x)"; exit 1 ;;
esac
i=0
while [ $i -lt 200000 ]; do i=$((i + 1)); done
echo "Accepted timepoints = 1234"
"""


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(STAND_IN)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_parallel_runs_report_each_child(stand_in):
    runs = tuning.Runs(stand_in, 2)
    for index in range(5):
        runs.queue(f"run{index}", f"* run {index}\n")
    runs.run()
    assert sorted(runs.used) == [f"run{index}" for index in range(5)]
    for cpu, steps in runs.used.values():
        assert steps == 1234 and 0 < cpu < 60
    assert runs.cpu() == pytest.approx(sum(cpu for cpu, _ in runs.used.values()))


def test_a_follow_up_queues_more_runs(stand_in):
    runs = tuning.Runs(stand_in, 2)
    order = []

    def first():
        order.append("first")
        runs.queue("second", "* second\n", lambda: order.append("second"), first=True)

    runs.queue("first", "* first\n", first)
    runs.queue("other", "* other\n", lambda: order.append("other"))
    runs.run()
    assert sorted(order) == ["first", "other", "second"] and order.index("first") < order.index("second")
    with pytest.raises(decks.SimulationError):
        runs.queue("first", "* again\n")


def test_a_failed_run_fails(stand_in):
    runs = tuning.Runs(stand_in, 2)
    for name in ("good", "bad", "later"):
        runs.queue(name, "* broken\n" if name == "bad" else f"* {name}\n")
    with pytest.raises(decks.SimulationError, match="bad.sp failed"):
        runs.run()


# tuning curves file of the datasheet plot

def curves_file(path, drop=None):
    lines = ["# test curves", "code,vtune_v,f_ghz"]
    for code in (0, 7, 13, 14, 21, 31):
        for vtune in tuning.CURVE_VTUNE:
            if (code, vtune) != drop:
                lines.append(f"{code},{vtune:.2f},{5.45 - 0.029 * code + 0.12 * (vtune - 0.35):.6f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def plot_tuning():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
    import plot_tuning as module
    return module


def test_the_curves_file_reads_in_vtune_order(tmp_path):
    module = plot_tuning()
    assert module.CODES == tuning.CURVE_CODES and module.VTUNE == tuning.CURVE_VTUNE
    curves = module.read_curves(curves_file(tmp_path / "tuning_curves.csv"))
    assert [vtune for vtune, _ in curves[13]] == list(tuning.CURVE_VTUNE)
    assert dict(curves[13])[0.85] == pytest.approx(5.45 - 0.029 * 13 + 0.06)


def test_a_missing_curve_point_fails(tmp_path):
    module = plot_tuning()
    with pytest.raises(module.CurveError, match="code 21 at 0.9 V"):
        module.read_curves(curves_file(tmp_path / "tuning_curves.csv", drop=(21, 0.9)))


# the bit-4 run and the order of the runs from the lock code's state

def bit4_run(folder, step=10e-12):
    """A bit-4 run at 5.44, 4.97 and 4.94 GHz, code 16 creeping up by 3 MHz with 100 ns."""
    (_, far), (middle, before), (jump, after) = tuning.BIT4_CODES
    time = np.arange(tuning.BIT4_RECORD, tuning.BIT4_STOP + step / 2, step)
    late = np.clip(time - jump, 0, None)
    frequency = np.select([time < middle, time < jump], [5.44e9, 4.97e9], 4.94e9 - 3e6 * np.exp(-late / 100e-9))
    phase = 2 * np.pi * np.cumsum(frequency) * step
    envelope = 0.35 - np.where(time < jump, 0.0, 0.15 * np.exp(-late / 5e-9))
    extra = tuning.state_vectors(before) + tuning.osc.oxide_vectors(("pair", "bank"))
    saved = [decks.OSC_TANKP, decks.OSC_TANKN] + extra
    columns = [1.2 + envelope * np.sin(phase), 1.2 - envelope * np.sin(phase)] + [np.full_like(time, 0.8)
                                                                                  for _ in extra]
    rows = np.column_stack([item for column in columns for item in (time, column)])
    header = " ".join(f"time {name}" for name in saved)
    np.savetxt(folder / "bit4.txt", rows, header=header, comments="", fmt="%.12e")
    return saved


def test_the_bit4_run_gives_both_references_the_state_and_the_step(tmp_path):
    bench = tuning.Bench(tmp_path, [], 1.2)
    recorded = []
    bench.settle = lambda name, code, data, window, then: recorded.append((name, code, window))
    bench.read_bit4(bit4_run(tmp_path))
    assert bench.references["bit4", 0] == pytest.approx(5.44e9, abs=0.1e6)
    assert bench.references["bit4", 15] == pytest.approx(4.97e9, abs=0.1e6)
    assert recorded == [("state15", 15, pytest.approx((460e-9, 500e-9)))]
    before, after, step = bench.steps["bit4"]
    assert (before, after) == (15, 16) and "fine" not in step
    assert step["before"] == pytest.approx(4.97e9, abs=0.1e6)
    assert step["after"] == pytest.approx(4.94e9 - 3e6 * math.exp(-1.3), abs=0.1e6)
    assert step["dip"] == pytest.approx(0.4, abs=0.02)
    assert bench.extra["bit4_late_drift_mhz_per_us"] > 0


def test_a_bit4_run_that_ends_early_fails(tmp_path):
    saved = bit4_run(tmp_path)
    lines = (tmp_path / "bit4.txt").read_text().splitlines()
    (tmp_path / "bit4.txt").write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")
    bench = tuning.Bench(tmp_path, [], 1.2)
    bench.settle = lambda *args: None
    with pytest.raises(MeasurementError):
        bench.read_bit4(saved)


@pytest.mark.parametrize("candidates, lock, neighbour, expected", [
    ([14, 13, 15], 14, 13, [15, 14, 13]),
    ([20, 21, 19], 20, 19, [21, 20, 19]),
    ([20, 19, 21], 20, 19, [21, 20, 19]),
    ([9, 8], 9, 8, [9, 8]),
])
def test_a_candidate_that_may_queue_a_drift_run_starts_first(tmp_path, candidates, lock, neighbour, expected):
    bench = tuning.Bench(tmp_path, [], 1.2)
    bench.candidates, bench.lock, bench.neighbour = candidates, lock, neighbour
    assert bench.plateau_order() == expected


# figures of one corner

def filled_bench(tmp_path, order="base"):
    bench = tuning.Bench(tmp_path, [], 1.2)
    bench.margins = {code: 3.0 - 0.03 * code for code in range(32)}
    bench.cm = {0: 10.9e9, 15: 9.9e9, 31: 9.1e9}
    bench.scan = {code: 5.44e9 - 29e6 * code for code in range(32)}
    bench.scan_amplitude = {code: 0.7 - 0.004 * code for code in range(32)}
    bench.scan_current = {code: 3.6e-3 for code in range(32)}
    bench.oxides = {"pair": [0.9, 0.93], "var": [1.2, 1.23], "bank": [1.24, 1.1]}
    bench.amplitudes = list(bench.scan_amplitude.values())
    rising = {vtune: (4.97e9 + 120e6 * (vtune - 0.35), 0.7) for vtune in tuning.osc.TUNE_POINTS}
    bench.sweeps = {14: rising, 15: {vtune: (value[0] - 40e6, 0.69) for vtune, value in rising.items()}}
    bench.drifts = {14: 0.001e12}
    bench.band_map = {code: (5.40e9 - 29e6 * code, 5.46e9 - 29e6 * code) for code in range(32)}
    steps = [{"before": 5.0e9, "after": 5.03e9, "dip": 0.66, "count": 0.5e-9, "fine": 9e-9},
             {"before": 4.97e9, "after": 4.94e9, "dip": 0.35, "count": 12e-9, "fine": 180e-9}]
    if order == "reversed":
        steps[0]["dip"], steps[1]["dip"] = 0.34, 0.7
        steps[0]["count"], steps[1]["count"] = 20e-9, 1e-9
    bench.steps = {"mid": (14, 13, steps[0]), "bit4": (15, 16, steps[1])}
    bench.checks = {"own": [0.01, -0.02], "reach": [0.3]}
    return bench


@pytest.mark.parametrize("order", ["base", "reversed"])
def test_the_worse_band_step_is_kept(tmp_path, order):
    figures = filled_bench(tmp_path, order).figures()
    assert figures["step_settle_ns"] == pytest.approx(12.0 if order == "base" else 20.0)
    assert figures["step_dip_vpk"] == pytest.approx(0.35 if order == "base" else 0.34)
    assert figures["step_mid_to"] == 13 and figures["step_bit4_to"] == 16


def test_table_codes_read_the_tune_points_of_a_candidate(tmp_path):
    figures = filled_bench(tmp_path).figures()
    # code 15 is a candidate, codes 0 and 31 come from the band map
    assert figures["f_c15_v085_ghz"] == pytest.approx((4.97e9 + 60e6 - 40e6) / 1e9)
    assert figures["f_c0_v035_ghz"] == pytest.approx(5.40)
    assert figures["align_c0_v035_pct"] == pytest.approx((10.9e9 / (2 * 5.40e9) - 1) * 100)
    assert figures["oxide_pair_v"] == 0.93 and figures["oxide_bank_v"] == 1.24
    assert figures["amp_min_vpk"] == pytest.approx(0.7 - 0.004 * 31)
    assert figures["start_check_mhz"] == -0.02 and figures["start_reach_mhz"] == 0.3


def test_a_step_without_a_fine_time_prints_none(tmp_path):
    bench = filled_bench(tmp_path)
    del bench.steps["bit4"][2]["fine"]
    figures = bench.figures()
    assert "step_bit4_fine_ns" not in figures and figures["step_mid_fine_ns"] == pytest.approx(9.0)
    assert figures["step_settle_ns"] == pytest.approx(12.0)


@pytest.mark.parametrize("loss", ["margin", "cm", "step", "oxide"])
def test_a_missing_result_fails(tmp_path, loss):
    bench = filled_bench(tmp_path)
    if loss == "margin":
        bench.margins[7] = None
    elif loss == "cm":
        bench.cm[31] = None
    elif loss == "step":
        del bench.steps["bit4"]
    else:
        bench.oxides["var"] = []
    with pytest.raises(MeasurementError):
        bench.figures()
