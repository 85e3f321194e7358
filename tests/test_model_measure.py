import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import edges  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def square(time, edges_at, width, vdd=VDD, rise=20e-12):
    """Trapezoid pulses of a given width starting at each time in edges_at."""
    value = np.zeros_like(time)
    for start in edges_at:
        up = np.clip((time - start) / rise, 0, 1)
        down = np.clip((time - start - width) / rise, 0, 1)
        value += vdd * (up - down)
    return value


# oscillator

def test_tank_frequency_of_a_known_sine():
    time = np.arange(0, 14e-9, 4e-12)
    data = {"v(outp)": (time, 1.2 + 0.3 * np.sin(2 * np.pi * 5.013e9 * time)),
            "v(outn)": (time, 1.2 - 0.3 * np.sin(2 * np.pi * 5.013e9 * time))}
    assert measure.tank_frequency(data) == pytest.approx(5.013e9, rel=2e-5)


def divider_case(delays, period=200e-12, stop=11e-9):
    """A divider chain whose every stage toggles a known time after the stage below."""
    time = np.arange(0, stop, 1e-12)
    tank = np.sin(2 * np.pi * time / period)
    data = {"v(outp)": (time, 1.2 + 0.2 * tank), "v(outn)": (time, 1.2 - 0.2 * tank)}
    rises = np.arange(period, stop, period)
    d2 = rises[::2] + delays[0]
    half = np.zeros_like(time)
    for start in d2:
        half += np.where((time >= start) & (time < start + period), 1.0, 0.0)
    data["v(xdiv.d2p)"] = (time, 0.9 + 0.2 * (half - 0.5))
    data["v(xdiv.d2n)"] = (time, 0.9 - 0.2 * (half - 0.5))
    edge_times, stage_period = d2 + delays[1], 2 * period
    data["v(xdiv.c1)"] = (time, square(time, edge_times, stage_period / 2))
    for node, delay in zip(["v(xdiv.q1)", "v(xdiv.q2)", "v(xdiv.q3)", "v(fb)"], delays[2:]):
        edge_times = edge_times[::2] + delay
        stage_period *= 2
        data[node] = (time, square(time, edge_times, stage_period / 2))
    return data


def test_divider_delay_adds_every_stage():
    delays = [60e-12, 40e-12, 70e-12, 50e-12, 55e-12, 65e-12]
    # the trapezoids cross mid-rail half their 20 ps rise after they start
    assert measure.divider_delay(divider_case(delays), VDD) == pytest.approx(sum(delays) + 10e-12, abs=2e-12)


def test_divider_delay_needs_two_fb_edges():
    data = divider_case([60e-12, 40e-12, 70e-12, 50e-12, 55e-12, 65e-12])
    time, value = data["v(fb)"]
    data["v(fb)"] = (time, np.where(time > 6e-9, 0.0, value))
    with pytest.raises(edges.MeasurementError):
        measure.divider_delay(data, VDD)


def test_table_fills_coarse_rows_linearly():
    rows = {0: {0.3: 5.4e9, 0.6: 5.5e9, 0.9: 5.52e9}, 13: {vtune: 5e9 + vtune * 1e8 for vtune in measure.BAND_VTUNE}}
    result = measure.table(rows, measure.BAND_VTUNE)
    assert result["codes"] == [0, 13]
    assert result["freq_hz"][0][measure.BAND_VTUNE.index(0.4)] == pytest.approx(5.4e9 + 0.1e9 / 3)
    assert result["freq_hz"][1][measure.BAND_VTUNE.index(0.7)] == pytest.approx(5.07e9)


# pump

def pump_case(up, down, settle=20e-9):
    """Each copy's current: up after a kick that decays, then down likewise."""
    start_up = 2e-9
    start_down = start_up + measure.PUMP_PHASE + 10e-9
    time = np.arange(0, start_down + measure.PUMP_PHASE + 1e-9, 0.1e-9)
    data = {}
    for index, (up_value, down_value) in enumerate(zip(up, down)):
        current = np.zeros_like(time)
        for start, stop, value in ((start_up, start_down - 6e-9, up_value), (start_down, time[-1] + 1, -down_value)):
            inside = (time >= start) & (time <= stop)
            current[inside] = value * (1 - 0.3 * np.exp(-(time[inside] - start) / (settle / 5)))
        data[f"i(vout{index})"] = (time, current)
    return data, start_up, start_down


def test_pump_currents_of_known_copies():
    up = np.array([251, 250, 248, 244, 236]) * 1e-6
    down = np.array([252, 249, 247, 245, 238]) * 1e-6
    found_up, found_down = measure.pump_currents(*pump_case(up, down))
    assert found_up == pytest.approx(up, rel=1e-4)
    assert found_down == pytest.approx(down, rel=1e-4)


def test_unsettled_pump_fails():
    up = np.full(5, 250e-6)
    with pytest.raises(edges.MeasurementError, match="not settled"):
        measure.pump_currents(*pump_case(up, up, settle=300e-9))


def test_reversed_pump_fails():
    up = np.full(5, 250e-6)
    with pytest.raises(edges.MeasurementError):
        measure.pump_currents(*pump_case(up, -up))


# filter and monitor

def admittance(frequency, r, c1, c2, r3=3e3, c3=0.9e-12, g=1e-9):
    omega = 2 * np.pi * frequency
    return (1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1) + 1j * omega * c3 / (1 + 1j * omega * r3 * c3)
            + g)


# the gate branch faster and slower than the zero, and each written first
@pytest.mark.parametrize("r3, c3", [(3e3, 0.9e-12), (40e3, 1.5e-12)])
@pytest.mark.parametrize("swap", [False, True])
def test_filter_fit_recovers_known_values(r3, c3, swap):
    frequency = np.logspace(3, 9, 121)
    values = admittance(frequency, *((r3, c3, 0.5e-12, 16e3, 30e-12) if swap else (16e3, 30e-12, 0.5e-12, r3, c3)))
    found = measure.fit_filter(frequency, values)
    assert found["r_ohm"] == pytest.approx(16e3, rel=1e-3)
    assert found["c1_f"] == pytest.approx(30e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(0.5e-12, rel=1e-3)
    assert found["r3_ohm"] == pytest.approx(r3, rel=1e-3)
    assert found["c3_f"] == pytest.approx(c3, rel=1e-3)


def test_filter_admittance_of_known_elements():
    frequency = np.array([1e3, 1e6, 1e9])
    expected = admittance(frequency, 16e3, 30e-12, 0.5e-12, 3e3, 0.9e-12, g=0)
    assert measure.filter_admittance(frequency, 16e3, 30e-12, 0.5e-12, 3e3, 0.9e-12) == pytest.approx(expected,
                                                                                                       rel=1e-12)


def test_filter_fit_refuses_a_resistor_alone():
    frequency = np.logspace(3, 9, 121)
    with pytest.raises(edges.MeasurementError):
        measure.fit_filter(frequency, np.full(len(frequency), 1e-4 + 0j))


def test_filter_fit_refuses_a_filter_without_the_gate_branch():
    frequency = np.logspace(3, 9, 121)
    values = admittance(frequency, 16e3, 30e-12, 0.5e-12, c3=0.0)
    with pytest.raises(edges.MeasurementError, match="no second branch"):
        measure.fit_filter(frequency, values)


def test_filter_fit_refuses_a_third_branch():
    frequency = np.logspace(3, 9, 121)
    values = admittance(frequency, 16e3, 30e-12, 0.5e-12) + admittance(frequency, 200e3, 10e-12, 0.0, c3=0.0, g=0)
    with pytest.raises(edges.MeasurementError, match="misses"):
        measure.fit_filter(frequency, values)


def write_columns(path, sweep, columns):
    rows = [" ".join(f"{value:.12e}" for pair in zip([x] * len(columns), values) for value in pair)
            for x, values in zip(sweep, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


def test_read_filter_of_a_file(tmp_path):
    frequency = np.logspace(3, 9, 121)
    values = admittance(frequency, 16e3, 30e-12, 0.5e-12)
    write_columns(tmp_path / "filter.txt", frequency, [values.real, values.imag])
    found_frequency, found = measure.read_filter(tmp_path / "filter.txt")
    assert found == pytest.approx(values, rel=1e-9)


def test_operating_point_of_a_file(tmp_path):
    path = tmp_path / "filterdeck.txt"
    path.write_text("v(vref_mid) = 5.9767742538472213e-01\nv(vtune) = 6.0000000000000000e-01\n")
    found = measure.read_operating_point(path, ["v(vtune)", "v(vref_mid)"])
    assert found == {"v(vtune)": 0.6, "v(vref_mid)": pytest.approx(0.597677425, abs=1e-9)}


@pytest.mark.parametrize("text", ["", "v(vtune) = 0.6\n", "v(vref_mid) = 0.6x\nv(vtune) = 0.6\n",
                                  "v(vref_mid) = nan\nv(vtune) = 0.6\n"])
def test_bad_operating_point_fails(tmp_path, text):
    path = tmp_path / "filterdeck.txt"
    path.write_text(text)
    with pytest.raises(edges.MeasurementError):
        measure.read_operating_point(path, ["v(vref_mid)", "v(vtune)"])


def test_absent_operating_point_fails(tmp_path):
    with pytest.raises(edges.MeasurementError, match="no such file"):
        measure.read_operating_point(tmp_path / "filterdeck.txt", ["v(vtune)"])


def test_filter_deck_reads_the_quiescent_point_without_a_transient():
    text = measure.filter_deck("filter", ["header.spice"], True)
    commands = [line.split()[0] for line in text[text.index(".control"):].splitlines() if line.strip()]
    assert "op" in commands and "ac" in commands and "tran" not in commands
    assert "print v(vref_mid) v(vtune) v(xmon2.vth) > filterdeck.txt" in text


# steady current into vtune

def current_file(path, currents, grid=None):
    grid = measure.current_grid() if grid is None else grid
    np.savetxt(path, np.column_stack((grid, currents)))
    return path


def test_steady_current_of_the_filter_deck_on_stand_ins(tmp_path):
    # 1 Mohm from vdd and 2 Mohm to vss on vtune give (1.2 - v) / 1 Mohm - v / 2 Mohm
    text = measure.filter_deck("filter", [str(CASES / "vtune_node_stub.spice")], True)
    deck = tmp_path / "filterdeck.sp"
    deck.write_text(text.replace("\n", "\n.param vdd=1.2\n", 1))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    voltages, currents = measure.steady_currents(tmp_path / "vtune_current.txt")
    assert currents == pytest.approx((1.2 - voltages) / 1e6 - voltages / 2e6, abs=1e-12)
    assert measure.steady_current(tmp_path, 0.6) == pytest.approx(0.3e-6, abs=1e-12)
    assert measure.steady_current(tmp_path, 0.9) == pytest.approx(-0.15e-6, abs=1e-12)


def test_steady_current_between_sweep_points(tmp_path):
    grid = measure.current_grid()
    current_file(tmp_path / "vtune_current.txt", 40e-9 + 100e-9 * (grid - 0.6))
    assert measure.steady_current(tmp_path, 0.6125) == pytest.approx(41.25e-9, rel=1e-9)
    assert measure.steady_current(tmp_path, 0.3) == pytest.approx(10e-9, rel=1e-9)


@pytest.mark.parametrize("vtune", [0.29, 0.91])
def test_steady_current_outside_the_sweep_fails(tmp_path, vtune):
    current_file(tmp_path / "vtune_current.txt", np.zeros(len(measure.current_grid())))
    with pytest.raises(edges.MeasurementError, match="outside the current sweep"):
        measure.steady_current(tmp_path, vtune)


@pytest.mark.parametrize("grid", [np.linspace(0.3, 0.9, 13), np.linspace(0.2, 0.8, 25), np.logspace(3, 9, 25)])
def test_a_sweep_on_other_points_fails(tmp_path, grid):
    # a failed sweep leaves the previous analysis' vectors, which wrdata would write instead
    path = current_file(tmp_path / "vtune_current.txt", np.zeros(len(grid)), grid)
    with pytest.raises(edges.MeasurementError, match="current sweep holds"):
        measure.steady_currents(path)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "nan.txt", "absent.txt"])
def test_bad_current_file_fails(name):
    with pytest.raises(edges.MeasurementError):
        measure.steady_currents(CASES / name)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "nan.txt", "absent.txt"])
def test_bad_filter_file_fails(name):
    with pytest.raises(edges.MeasurementError):
        measure.read_filter(CASES / name)


def monitor_case(tmp_path, low_v, high_v, flip=False):
    sweep = np.arange(0.2, 1.0005, 0.004)
    low = np.where(sweep < low_v, VDD, 0.0)
    high = np.where(sweep > high_v, VDD, 0.0)
    if flip:
        low, high = VDD - low, VDD - high
    write_columns(tmp_path / "monitor.txt", sweep, [low, high])
    return tmp_path / "monitor.txt"


def test_monitor_thresholds_of_a_known_sweep(tmp_path):
    found = measure.monitor_thresholds(monitor_case(tmp_path, 0.351, 0.849), VDD, 0.83)
    assert found["low_v"] == pytest.approx(0.351, abs=0.003)
    assert found["high_v"] == pytest.approx(0.849, abs=0.003)
    assert found["high_from_tap"] is False


def test_a_vt_high_that_never_rises_gives_the_tap(tmp_path):
    # vt_high low over the whole sweep, as on ff transistors at 125 C
    found = measure.monitor_thresholds(monitor_case(tmp_path, 0.351, 2.0), VDD, 0.8412)
    assert found["low_v"] == pytest.approx(0.351, abs=0.003)
    assert found["high_v"] == 0.8412
    assert found["high_from_tap"] is True


def test_a_vt_high_that_never_rises_without_a_tap_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        measure.monitor_thresholds(monitor_case(tmp_path, 0.351, 2.0), VDD)


@pytest.mark.parametrize("low_v, high_v", [(0.351, 0.0), (-1.0, 2.0), (2.0, 0.849)])
def test_a_monitor_stuck_otherwise_fails_with_a_tap(tmp_path, low_v, high_v):
    # vt_high high from the start, vt_low never high, vt_low never falling
    with pytest.raises(edges.MeasurementError):
        measure.monitor_thresholds(monitor_case(tmp_path, low_v, high_v), VDD, 0.84)


def test_a_tap_below_the_low_threshold_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        measure.monitor_thresholds(monitor_case(tmp_path, 0.351, 2.0), VDD, 0.3)


def test_monitor_of_the_wrong_sense_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        measure.monitor_thresholds(monitor_case(tmp_path, 0.351, 0.849, flip=True), VDD)


def test_missing_monitor_file_fails(tmp_path):
    with pytest.raises(edges.MeasurementError):
        measure.monitor_thresholds(tmp_path / "monitor.txt", VDD)


# detector

def detector_case(offset, overlap, up_a=250e-6, down_a=250e-6, step=0.5e-12):
    """refd and fbd with a skew walking across zero, and the pump's pulses of an ideal detector
    whose ref flip-flop sees its edge offset late."""
    period = measure.PERIOD
    cycles = measure.SWEEP_CYCLES
    skews = measure.SWEEP_START + np.arange(cycles) * measure.SWEEP_STEP
    ref_edges = 2e-9 + np.arange(cycles) * period
    fb_edges = ref_edges + skews
    time = np.arange(0, ref_edges[-1] + period / 2, step)
    data = {"v(xpfd.refd)": (time, square(time, ref_edges, period / 2)),
            "v(xpfd.fbd)": (time, square(time, fb_edges, period / 2))}
    current = np.zeros_like(time)
    upb = np.full_like(time, VDD)
    dn = np.zeros_like(time)
    for ref, fb in zip(ref_edges + offset, fb_edges):
        end = max(ref, fb) + overlap
        up_on = (time >= ref) & (time < end)
        down_on = (time >= fb) & (time < end)
        current += up_a * up_on - down_a * down_on
        upb[up_on] = 0.0
        dn[down_on] = VDD
    data |= {"v(upb)": (time, upb), "v(dn)": (time, dn), "i(vout)": (time, current)}
    return data


@pytest.mark.parametrize("offset", [12e-12, -7e-12])
def test_detector_sweep_finds_offset_and_overlap(offset):
    found_offset, found_overlap = measure.detector_sweep(detector_case(offset, 400e-12), VDD, measure.PERIOD, 250e-6)
    assert found_offset == pytest.approx(offset, abs=0.5e-12)
    assert found_overlap == pytest.approx(400e-12, abs=3e-12)


def test_detector_sweep_sees_pump_mismatch_in_both_orders():
    # a stronger up pump leaves charge at zero skew, so fb must lead, and the other way round
    stronger_up, _ = measure.detector_sweep(detector_case(0, 400e-12, 260e-6, 240e-6), VDD, measure.PERIOD, 260e-6)
    stronger_down, _ = measure.detector_sweep(detector_case(0, 400e-12, 240e-6, 260e-6), VDD, measure.PERIOD, 240e-6)
    assert stronger_up == pytest.approx(-400e-12 * 20 / 260, rel=0.05)
    assert stronger_down == pytest.approx(400e-12 * 20 / 240, rel=0.05)


def test_dead_pump_fails_the_detector_sweep():
    data = detector_case(0, 400e-12)
    time, current = data["i(vout)"]
    data["i(vout)"] = (time, 0 * current)
    with pytest.raises(edges.MeasurementError):
        measure.detector_sweep(data, VDD, measure.PERIOD, 250e-6)


# charge into the filter

PUMP = {"vtune_v": [0.3, 0.6, 0.9], "up_a": [250e-6, 250e-6, 250e-6], "down_a": [250e-6, 250e-6, 250e-6]}


def share_case(early, late, vtune=0.6, step=0.5e-12, overlap=400e-12):
    """refd and fbd in the share deck's blocks, and a pump that delivers early times its
    static current in the first SHARE_SKIP cycles of each block and late times it after."""
    period = measure.PERIOD
    skews = np.array(measure.share_skews())
    ref_edges = 2e-9 + np.arange(len(skews)) * period
    fb_edges = ref_edges + skews
    time = np.arange(0, ref_edges[-1] + period / 2, step)
    data = {"v(xpfd.refd)": (time, square(time, ref_edges, period / 2)),
            "v(xpfd.fbd)": (time, square(time, fb_edges, period / 2))}
    current = np.zeros_like(time)
    for index, (ref, fb) in enumerate(zip(ref_edges, fb_edges)):
        scale = early if index % measure.SHARE_BLOCK < measure.SHARE_SKIP else late
        end = max(ref, fb) + overlap
        current += scale * 250e-6 * (((time >= ref) & (time < end)).astype(float) - ((time >= fb) & (time < end)))
    data |= {"i(vpump)": (time, current), "v(vtune)": (time, np.full_like(time, vtune))}
    return data


@pytest.mark.parametrize("share", [0.7, 0.95])
def test_filter_share_of_a_known_pump(share):
    found, level = measure.filter_share(share_case(1.0, share), VDD, measure.PERIOD, PUMP)
    assert found == pytest.approx(share, rel=0.01)
    assert level == pytest.approx(0.6)


def test_filter_share_leaves_out_the_first_cycles_of_each_block():
    # the first cycles of a block deliver twice the charge, and must not move the figure
    found, _ = measure.filter_share(share_case(1.0, 0.5), VDD, measure.PERIOD, PUMP)
    assert found == pytest.approx(0.5, rel=0.01)
    found, _ = measure.filter_share(share_case(0.5, 1.0), VDD, measure.PERIOD, PUMP)
    assert found == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("vtune, share", [(0.3, 0.8), (0.9, 0.4)])
def test_filter_share_takes_the_static_current_at_the_measured_vtune(vtune, share):
    # the pump's static current doubles from 0.3 to 0.9 V, the delivered charge does not
    pump = {"vtune_v": [0.3, 0.9], "up_a": [250e-6, 500e-6], "down_a": [250e-6, 500e-6]}
    found, _ = measure.filter_share(share_case(0.8, 0.8, vtune=vtune), VDD, measure.PERIOD, pump)
    assert found == pytest.approx(share, rel=0.01)


def test_dead_pump_fails_the_filter_share():
    data = share_case(1.0, 0.7)
    time, current = data["i(vpump)"]
    data["i(vpump)"] = (time, 0 * current)
    with pytest.raises(edges.MeasurementError):
        measure.filter_share(data, VDD, measure.PERIOD, PUMP)


def test_filter_share_needs_both_signs():
    data = share_case(1.0, 0.7)
    data["v(xpfd.fbd)"] = data["v(xpfd.refd)"]
    with pytest.raises(edges.MeasurementError):
        measure.filter_share(data, VDD, measure.PERIOD, PUMP)


def test_lock_test_port_is_read_from_the_detector(tmp_path):
    (tmp_path / "circuits").mkdir()
    path = tmp_path / "circuits" / "pfd.spice"
    path.write_text(".subckt pfd vdd vss ref fb en up upb dn dnb\n.ends pfd\n")
    assert measure.detector_has_lock_test(tmp_path) is False
    path.write_text(".subckt pfd vdd vss ref fb en up upb dn dnb phase_ok\n.ends pfd\n")
    assert measure.detector_has_lock_test(tmp_path) is True
    path.write_text("* nothing\n")
    with pytest.raises(edges.MeasurementError):
        measure.detector_has_lock_test(tmp_path)


# lock test

def lock_test_case(lag_limit, lead_limit, hold=2):
    """refd at every cycle and a phase_ok that falls after the falling edge of ref in every
    cycle beyond either limit and stays low for hold cycles."""
    period = measure.PERIOD
    sweep = measure.lock_test_skews()
    skews = sweep[0]
    ref_edges = 2e-9 + np.arange(len(skews)) * period
    time = np.arange(0, ref_edges[-1] + period / 2, 2e-12)
    flag = np.full_like(time, VDD)
    for edge, skew in zip(ref_edges, skews):
        if (skew > 0 and skew > lag_limit) or (skew < 0 and -skew > lead_limit):
            start = edge + period / 2 + 150e-12
            flag[(time >= start) & (time < start + hold * period)] = 0.0
    return {"v(xpfd.refd)": (time, square(time, ref_edges, period / 2)), "v(phase_ok)": (time, flag)}, sweep


@pytest.mark.parametrize("lag, lead", [(420e-12, 580e-12), (580e-12, 420e-12)])
def test_lock_test_threshold_of_each_sign(lag, lead):
    data, skews = lock_test_case(lag, lead)
    found = measure.lock_test_threshold(data, VDD, skews, measure.PERIOD)
    assert found == pytest.approx((lag, lead), abs=0.5e-12)


@pytest.mark.parametrize("lag, lead", [(420e-12, 580e-12), (580e-12, 420e-12)])
def test_model_takes_the_stricter_threshold_in_both_orders(lag, lead):
    assert measure.model_threshold(lag, lead) == 420e-12


@pytest.mark.parametrize("lag, lead", [(420e-12, 2e-9), (2e-9, 420e-12)])
def test_a_sign_that_never_flags_has_no_threshold(lag, lead):
    data, skews = lock_test_case(lag, lead)
    found = measure.lock_test_threshold(data, VDD, skews, measure.PERIOD)
    assert found == (420e-12 if lag < 1e-9 else None, 420e-12 if lead < 1e-9 else None)
    assert measure.model_threshold(*found) == 420e-12


def test_no_flag_at_all_gives_no_threshold():
    data, skews = lock_test_case(2e-9, 2e-9)
    assert measure.lock_test_threshold(data, VDD, skews, measure.PERIOD) == (None, None)
    assert measure.model_threshold(None, None) is None


def test_lock_test_low_from_the_start_fails():
    data, skews = lock_test_case(100e-12, 300e-12)
    with pytest.raises(edges.MeasurementError):
        measure.lock_test_threshold(data, VDD, skews, measure.PERIOD)


# decks

@pytest.mark.parametrize("lock_test", [False, True])
def test_pump_deck_has_one_pump_for_each_tune_voltage(lock_test):
    text, start_up, start_down, vectors = measure.pump_deck("title", [], VDD, lock_test)
    holds = [line for line in text.splitlines() if line.startswith("vout")]
    assert [float(line.split()[-1]) for line in holds] == list(measure.PUMP_VTUNE)
    assert vectors == [f"i(vout{index})" for index in range(len(measure.PUMP_VTUNE))]
    assert ("phase_ok pfd" in text) == lock_test
    assert text.count(" pfd\n") == 1
    assert start_down > start_up + measure.PUMP_PHASE


def test_share_deck_feeds_the_filter_through_the_ammeter():
    text, vectors = measure.share_deck("title", [], VDD, True)
    lines = text.splitlines()
    assert "xcp vdd 0 ib_cp up upb dn dnb pumpout vint cp" in lines
    assert "vpump pumpout vtune 0" in lines
    assert any(line.startswith("xfilter vdd 0 vtune ") and line.endswith(" vint loop_filter") for line in lines)
    assert any(line.startswith("xvar ") and " vtune " in line for line in lines)
    assert vectors == ["v(xpfd.refd)", "v(xpfd.fbd)", "i(vpump)", "v(vtune)"]
    skews = measure.share_skews()
    assert skews[:measure.SHARE_BLOCK] == [measure.SHARE_SKEW] * measure.SHARE_BLOCK
    assert skews[measure.SHARE_BLOCK:2 * measure.SHARE_BLOCK] == [-measure.SHARE_SKEW] * measure.SHARE_BLOCK


def test_share_deck_starts_the_filter_at_the_asked_vtune():
    text, _ = measure.share_deck("title", [], VDD, True, 0.35, "share_low")
    lines = text.splitlines()
    assert ".ic v(vtune)=0.350000 v(vint)=0.350000" in lines
    assert any(line.startswith("wrdata share_low.txt ") for line in lines)


@pytest.mark.parametrize("order", [1, -1])
def test_share_table_is_ordered_by_vtune(order):
    found = [("low", (0.75, 0.352)), ("lock", (0.8, 0.552)), ("high", (0.86, 0.842))][::order]
    table = measure.share_table(dict(found))
    assert table["share_vtune_v"] == pytest.approx([0.352, 0.552, 0.842])
    assert table["share_table"] == pytest.approx([0.75, 0.8, 0.86])
    assert table["filter_share"] == 0.8


def test_share_decks_on_one_vtune_fail():
    with pytest.raises(edges.MeasurementError):
        measure.share_table({"low": (0.75, 0.352), "lock": (0.8, 0.352), "high": (0.86, 0.842)})


# points and codes that bench model and bench loop simulate

def test_bracket_inside_one_segment():
    assert measure.bracket(0.361, 0.363) == {0.35, 0.375}
    assert measure.bracket(0.361, 0.363, measure.LOOP_VTUNE) == {0.35, 0.4}


def test_bracket_across_a_grid_point_takes_both_segments():
    assert measure.bracket(0.349, 0.351) == {0.325, 0.35, 0.375}
    assert measure.bracket(0.349, 0.351, measure.LOOP_VTUNE) == {0.3, 0.35, 0.4}


def test_bracket_beyond_the_grid_takes_the_end_segment():
    assert measure.bracket(0.1, 0.2) == {0.3, 0.325}
    assert measure.bracket(1.0, 1.1) == {0.925, 0.95}


def test_read_points_of_a_lock_band():
    monitor = {"low_v": 0.362, "high_v": 0.878}
    window = {round(0.35 + 0.025 * index, 3) for index in range(23)}
    assert measure.read_points(monitor, 0.603, 0.612) == window | {0.3, 0.95}
    assert measure.read_points({"low_v": 0.41, "high_v": 0.79}, 0.598) == {
        0.3, 0.4, 0.425, 0.45, 0.475, 0.5, 0.525, 0.55, 0.575, 0.6, 0.625, 0.65, 0.675, 0.7, 0.725, 0.75, 0.775,
        0.8, 0.95}


def test_read_points_take_a_lock_point_outside_the_window():
    # while the passes look for the lock bands, a guessed lock point may lie outside the window
    assert measure.read_points({"low_v": 0.41, "high_v": 0.59}, 0.5, 0.812) == {
        0.3, 0.4, 0.425, 0.45, 0.475, 0.5, 0.525, 0.55, 0.575, 0.6, 0.8, 0.825, 0.95}


def test_bench_loop_reads_its_row_on_the_coarser_grid():
    assert measure.bracket(0.612 - 0.04, 0.612 + 0.08, measure.LOOP_VTUNE) == {0.55, 0.6, 0.65, 0.7}


def test_estimate_moves_toward_the_target():
    assert measure.estimate(0.6, 5.012e9) == pytest.approx(0.5)
    assert measure.estimate(0.6, 4.988e9) == pytest.approx(0.7)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_in_both_orders(order):
    found = dict(list({13: 5.026e9, 14: 4.998e9, 15: 4.970e9}.items())[::order])
    assert measure.nearest_code(found) == 14


def test_nearest_code_of_a_tie_is_the_lower_code():
    assert measure.nearest_code({15: 4.99e9, 14: 5.01e9}) == 14


def test_nearest_code_of_nothing_fails():
    with pytest.raises(edges.MeasurementError):
        measure.nearest_code({})


def test_oscillator_runs_take_one_code_and_a_few_runs_a_deck():
    runs = [(13, 0.3, VDD), (14, 0.3, VDD), (13, 0.35, VDD), (13, 0.4, VDD), (13, 0.6, VDD)]
    jobs, files = measure.oscillator_runs([], "bands0", runs, per_deck=3)
    assert [name for name, _, _ in jobs] == ["bands0_c13_0", "bands0_c13_1", "bands0_c14"]
    assert [name for name, _ in files] == ["bands0_c13_0_0.txt", "bands0_c14_0.txt", "bands0_c13_0_1.txt",
                                           "bands0_c13_0_2.txt", "bands0_c13_1_0.txt"]
    first = jobs[0][1].splitlines()
    assert [line for line in first if line.startswith("alter vtune")] == [
        "alter vtune dc = 0.300000", "alter vtune dc = 0.350000", "alter vtune dc = 0.400000"]
    # without a start state only the tank is kicked
    assert "xbanks" not in jobs[0][1]


def test_table_marks_the_simulated_points():
    rows = {0: {0.3: 5.4e9, 0.9: 5.52e9}, 13: {0.3: 5.0e9, 0.6: 5.03e9, 0.9: 5.06e9}}
    result = measure.table(rows, [0.3, 0.6, 0.9])
    assert result["measured"] == [[True, False, True], [True, True, True]]
    assert result["freq_hz"][0][1] == pytest.approx(5.46e9)


def circuit(code, vtune, supply=VDD):
    """A band map with 30 MHz steps, 120 MHz/V and -90 MHz/V of pushing: 5.000 GHz lies between
    codes 13 (0.517 V) and 14 (0.767 V)."""
    return 5.4e9 - 30e6 * code + 120e6 * (vtune - 0.6) - 90e6 * (supply - VDD)


@pytest.fixture
def stand_ins(monkeypatch):
    import decks

    used = {"runs": [], "groups": [], "long": []}

    def oscillator_runs(includes, name, runs, state=None, divider=False, per_deck=measure.RUNS_PER_DECK):
        used["runs"].append((name, list(runs), None if state is None else state.code))
        return [(name, "", None)], list(runs)

    def oscillator_results(folder, runs, files, divider=False):
        return [(circuit(*run), None) for run in runs]

    def state(code, vtune):
        levels = {node: 0.75 for node in decks.off_nodes(code)} | {"outp": VDD, "outn": VDD, "vbank": 0.82,
                                                                     "tail_gate": 0.58}
        return decks.StartState(code, vtune, VDD, circuit(code, vtune) - 0.02e6, levels)

    def settled(folder, includes, deck, code, vtune, vdd, usage):
        used["long"].append((code, vtune))
        return state(code, vtune)

    monkeypatch.setattr(measure, "oscillator_runs", oscillator_runs)
    monkeypatch.setattr(measure, "oscillator_results", oscillator_results)
    monkeypatch.setattr(measure, "run_decks", lambda folder, groups, most=measure.PARALLEL: used["groups"].append(
        list(groups)) or {})
    monkeypatch.setattr(measure, "long_run_deck", lambda includes, code, vtune, vdd, name="long_lock", start=None:
                        (name, "", None))
    monkeypatch.setattr(measure, "settled", settled)
    monkeypatch.setattr(measure, "tail_bias_run", lambda folder, includes, supplies: ("tailbias", "", None))
    monkeypatch.setattr(measure, "tail_bias_result",
                        lambda folder, supplies: {supply: 0.5 * supply for supply in supplies})
    monkeypatch.setattr(measure, "divider_delay", lambda data, vdd: 500e-12)
    return used, state


MONITOR = {"low_v": 0.35, "high_v": 0.85}
RANGE_ROWS = {0: {0.3: circuit(0, 0.3), 0.9: circuit(0, 0.9)}, 31: {0.3: circuit(31, 0.3), 0.9: circuit(31, 0.9)}}


def measured_points(used, code):
    return {vtune for name, runs, _ in used["runs"] if name.startswith("bands") for run_code, vtune, _ in runs
            if run_code == code}


def test_lock_point_measures_the_read_points_of_every_lock_band(stand_ins):
    used, state = stand_ins
    rows = {code: dict(row) for code, row in RANGE_ROWS.items()}
    found = measure.lock_point(None, [], VDD, MONITOR, 0.6, rows, {13: 0.517, 14: 0.767}, state(13, 0.517))
    assert used["long"] == [] and found["band"] == 13
    # every point of the window's segments (0.35 to 0.85 V) and both grid ends, on both lock bands
    window = {round(0.325 + 0.025 * index, 3) for index in range(23)} | {0.3, 0.95}
    assert measured_points(used, 13) == window
    assert measured_points(used, 14) == window
    # the band map's inner codes come from the long run's levels in the first pass
    assert measured_points(used, 10) == measured_points(used, 20) == {0.3, 0.6, 0.9}
    assert {code for name, runs, code in used["runs"] if name == "bands0"} == {13}
    assert found["grid"] == sorted(window | {0.9})
    assert found["vtune"] == pytest.approx(0.6 - 10 / 120, abs=1e-6)
    assert found["start_check"] == pytest.approx(0.02e6)
    assert found["pushing"] == pytest.approx(-90e6)
    assert found["frequency"] == pytest.approx(5e9)
    assert {"startcheck", "tailbias"} <= set(used["groups"][0])


def test_lock_point_adds_the_band_that_a_guess_missed(stand_ins):
    used, state = stand_ins
    rows = {code: dict(row) for code, row in RANGE_ROWS.items()}
    # code 14 guessed outside the window is left out of the first pass, and its row follows in the second
    found = measure.lock_point(None, [], VDD, MONITOR, 0.6, rows, {13: 0.517, 14: 0.95}, state(13, 0.517))
    passes = [(name, runs) for name, runs, _ in used["runs"] if name.startswith("bands")]
    assert len(passes) == 2 and {run[0] for run in passes[1][1]} == {14}
    assert 0.775 in measured_points(used, 14) and found["band"] == 13


def test_lock_point_moves_the_long_run_to_the_best_band(stand_ins):
    used, state = stand_ins
    rows = {code: dict(row) for code, row in RANGE_ROWS.items()}
    found = measure.lock_point(None, [], VDD, MONITOR, 0.6, rows, {13: 0.517, 14: 0.767}, state(14, 0.767))
    assert used["long"] == [(13, pytest.approx(0.6 - 10 / 120, abs=1e-6))]
    assert found["band"] == 13 and found["state"].code == 13
    # the best band's row and the start check are simulated again from its own long run
    last = [(name, runs, code) for name, runs, code in used["runs"] if name.startswith(("bands", "startcheck"))][-2:]
    assert [code for _, _, code in last] == [13, 13]
    assert {run[0] for run in last[1][1]} == {13}


def test_loop_row_follows_the_target_beyond_its_first_points(stand_ins):
    used, state = stand_ins
    row, lock = measure.loop_row(None, [], VDD, 14, 0.6, state(14, 0.6), MONITOR)
    assert lock == pytest.approx(0.6 + 20 / 120, abs=1e-6)
    assert sorted(row) == [0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85]
    assert row[0.75] == pytest.approx(circuit(14, 0.75))


def test_loop_row_without_a_target_fails(stand_ins):
    _, state = stand_ins
    with pytest.raises(edges.MeasurementError):
        measure.loop_row(None, [], VDD, 20, 0.6, state(20, 0.6), MONITOR)


def test_crossing_from_one_code_takes_the_step_guess():
    # 45 MHz low on code 14 is one and a half band steps of capacitance too many
    assert measure.crossing({14: 4.955e9}) == [12, 13]
    assert measure.crossing({14: 5.005e9}) == [14, 15]


def test_crossing_from_two_codes_takes_their_own_step():
    found = {code: circuit(code, 0.6) for code in (11, 12)}
    assert measure.crossing(found) == [13, 14]
    assert measure.crossing(dict(reversed(list(found.items())))) == [13, 14]


def test_crossing_of_codes_that_do_not_slow_fails():
    with pytest.raises(edges.MeasurementError):
        measure.crossing({11: 5.0e9, 12: 5.1e9})


@pytest.mark.parametrize("first, asked", [([11, 12], [[11, 12], [13, 14]]), ([14], [[14], [13]]),
                                          ([20], [[20], [13, 14]])])
def test_centre_runs_go_on_until_they_bracket_the_target(stand_ins, first, asked):
    used, _ = stand_ins
    found = measure.centre_runs(None, [], VDD, 0.6, first)
    assert [[code for code, _, _ in runs] for name, runs, _ in used["runs"]] == asked
    assert measure.nearest_code(found) == 13


def test_centre_runs_that_never_bracket_fail(stand_ins):
    # every code runs above 5.000 GHz at this supply
    with pytest.raises(edges.MeasurementError):
        measure.centre_runs(None, [], -5.0, 0.6, [29, 30])
