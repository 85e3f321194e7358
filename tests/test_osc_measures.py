import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402
import oscillator as osc  # noqa: E402
from edges import MeasurementError  # noqa: E402

STEP = 4e-12


def tank(frequency, stop, amplitude=0.7, drift=0.0, start=0.0):
    """outp - outn of a tank at frequency (Hz), with a linear frequency drift (Hz/s)."""
    time = np.arange(start, stop, STEP)
    phase = 2 * np.pi * (frequency * time + drift * time ** 2 / 2)
    return time, amplitude * np.sin(phase)


def stepped(before, after, step, stop, tau=20e-9, dip=0.3, dip_tau=5e-9, amplitude=0.7):
    """A tank whose frequency moves from before to after at step with time constant tau, its amplitude dipping."""
    time = np.arange(0, stop, STEP)
    late = np.clip(time - step, 0, None)
    frequency = np.where(time < step, before, after + (before - after) * np.exp(-late / tau))
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    envelope = amplitude - np.where(time < step, 0.0, (amplitude - dip) * (late / dip_tau) * np.exp(1 - late / dip_tau))
    return time, envelope * np.sin(phase)


# frequency fits

def test_fitted_frequency_of_a_known_tank():
    time, value = tank(5.0123e9, 60e-9)
    frequency, mean = osc.fitted_frequency(osc.rising(time, value), 20e-9, 40e-9)
    assert frequency == pytest.approx(5.0123e9, rel=1e-7)
    assert mean == pytest.approx(30e-9, abs=0.2e-9)


def test_a_short_window_fails():
    time, value = tank(5e9, 20e-9)
    with pytest.raises(MeasurementError, match="tank cycles"):
        osc.fitted_frequency(osc.rising(time, value), 10e-9, 13e-9)


def test_counted_frequency_after_a_time():
    time, value = tank(4.8e9, 7e-9)
    assert osc.counted_frequency(osc.rising(time, value), 3e-9, 10) == pytest.approx(4.8e9, rel=1e-6)
    with pytest.raises(MeasurementError):
        osc.counted_frequency(osc.rising(time, value), 5.5e-9, 10)


@pytest.mark.parametrize("rate", [3e12, -3e12, 0.05e12])
def test_drift_keeps_its_size_and_sign(rate):
    time, value = tank(5e9, 220e-9, drift=rate)
    found = osc.drift(osc.rising(time, value), (40e-9, 120e-9), (140e-9, 220e-9))
    assert found == pytest.approx(rate, rel=2e-2, abs=2e9)


def test_drift_windows_out_of_order_fail():
    time, value = tank(5e9, 220e-9)
    with pytest.raises(MeasurementError, match="order"):
        osc.drift(osc.rising(time, value), (140e-9, 220e-9), (40e-9, 120e-9))


# band steps

def test_cycle_peaks_follow_the_envelope():
    time, value = stepped(5e9, 5e9, 20e-9, 60e-9, dip=0.35)
    starts, peaks = osc.cycle_peaks(time, value, osc.rising(time, value))
    assert peaks[starts < 19e-9] == pytest.approx(0.7, abs=2e-3)
    assert peaks.min() == pytest.approx(0.35, abs=5e-3)
    assert 23e-9 < starts[np.argmin(peaks)] < 27e-9


def test_window_frequencies_of_a_known_tank():
    time, value = tank(5.02e9, 20e-9)
    stamps, frequencies = osc.window_frequencies(osc.rising(time, value))
    assert frequencies == pytest.approx(5.02e9, rel=1e-5)
    # the first rising crossing is one period in, since the sine starts at zero
    assert stamps[0] == pytest.approx(6 / 5.02e9, abs=5e-12)


@pytest.mark.parametrize("before, after", [(5.030e9, 5.0e9), (4.970e9, 5.0e9)])
def test_settle_time_of_an_exponential_step(before, after):
    tau = 30e-9
    time, value = stepped(before, after, 50e-9, 400e-9, tau=tau)
    stamps, frequencies = osc.window_frequencies(osc.rising(time, value))
    for tolerance in (osc.COUNT, osc.FINE):
        expected = tau * math.log(abs(before - after) / tolerance)
        # a window ends up to five cycles after the frequency it reads
        assert osc.settle_time(stamps, frequencies, after, tolerance, 50e-9) == pytest.approx(expected, abs=2e-9)


def test_a_step_within_the_band_settles_at_once():
    time, value = stepped(5.0e9, 5.01e9, 50e-9, 200e-9)
    stamps, frequencies = osc.window_frequencies(osc.rising(time, value))
    assert osc.settle_time(stamps, frequencies, 5.01e9, osc.COUNT, 50e-9) == pytest.approx(0.0, abs=1e-9)


def test_a_run_that_never_settles_fails():
    time, value = stepped(5.03e9, 5.0e9, 50e-9, 120e-9, tau=200e-9)
    stamps, frequencies = osc.window_frequencies(osc.rising(time, value))
    with pytest.raises(MeasurementError, match="still"):
        osc.settle_time(stamps, frequencies, 5.0e9, osc.FINE, 50e-9)


def test_band_step_figures():
    time, value = stepped(5.030e9, 5.0e9, 60e-9, 400e-9, tau=25e-9, dip=0.42)
    step = osc.band_step(time, value, 60e-9, (20e-9, 60e-9), (360e-9, 400e-9))
    assert step["before"] == pytest.approx(5.030e9, rel=1e-6)
    assert step["after"] == pytest.approx(5.0e9, rel=1e-6)
    assert step["dip"] == pytest.approx(0.42, abs=5e-3)
    assert step["count"] == pytest.approx(25e-9 * math.log(30e6 / osc.COUNT), abs=2e-9)
    assert step["fine"] == pytest.approx(25e-9 * math.log(30e6 / osc.FINE), abs=2e-9)


def test_a_band_step_without_its_fine_time():
    time, value = stepped(5.030e9, 5.0e9, 60e-9, 400e-9, tau=25e-9)
    settled = osc.band_step(time, value, 60e-9, (20e-9, 60e-9), (360e-9, 400e-9))
    assert osc.band_step(time, value, 60e-9, (20e-9, 60e-9), (360e-9, 400e-9), fine=False) == {
        name: value for name, value in settled.items() if name != "fine"}
    time, value = stepped(5.030e9, 5.0e9, 60e-9, 210e-9, tau=100e-9)
    with pytest.raises(MeasurementError, match="still"):
        osc.band_step(time, value, 60e-9, (20e-9, 60e-9), (170e-9, 210e-9))
    step = osc.band_step(time, value, 60e-9, (20e-9, 60e-9), (170e-9, 210e-9), fine=False)
    assert "fine" not in step and 0 < step["count"] < 20e-9


def test_band_step_windows_must_bracket_the_step():
    time, value = stepped(5.030e9, 5.0e9, 60e-9, 400e-9)
    with pytest.raises(MeasurementError):
        osc.band_step(time, value, 60e-9, (20e-9, 70e-9), (360e-9, 400e-9))


# small-signal runs

def write_sweep(path, names, frequency, columns):
    header = " ".join(f"frequency {name}" for name in names)
    rows = [" ".join(f"{point:.16e} {column[index]:.16e}" for column in columns)
            for index, point in enumerate(frequency)]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def admittance(conductance, resonance, frequency):
    """Tank admittance G + j B with B = C (w - w0^2 / w), crossing zero at resonance."""
    omega, omega0 = 2 * np.pi * frequency, 2 * np.pi * resonance
    return conductance + 0 * frequency, 1e-12 * (omega - omega0 ** 2 / omega)


def test_resonance_conductance_and_margin(tmp_path):
    frequency = np.linspace(4e9, 6e9, 201)
    on = tmp_path / "on.txt"
    off = tmp_path / "off.txt"
    write_sweep(on, ["yr", "yi"], frequency, admittance(-3e-3, 5.1e9, frequency))
    write_sweep(off, ["yr", "yi"], frequency, admittance(1.2e-3, 5.1e9, frequency))
    found = [osc.resonance_conductance(osc.read_sweep(path, ["yr", "yi"])) for path in (on, off)]
    assert found == pytest.approx([-3e-3, 1.2e-3])
    assert osc.startup_margin(*found) == pytest.approx(1 + 3 / 1.2)


def test_no_resonance_gives_no_margin(tmp_path):
    frequency = np.linspace(4e9, 6e9, 201)
    path = tmp_path / "on.txt"
    write_sweep(path, ["yr", "yi"], frequency, admittance(-3e-3, 7e9, frequency))
    assert osc.resonance_conductance(osc.read_sweep(path, ["yr", "yi"])) is None
    assert osc.startup_margin(None, 1e-3) is None
    assert osc.startup_margin(-3e-3, -1e-3) is None


def test_first_zero_of_a_phase():
    frequency = np.linspace(7e9, 13e9, 2001)
    phase = -np.arctan((frequency - 10.3e9) / 0.5e9)
    assert osc.first_zero(frequency, phase) == pytest.approx(10.3e9, rel=1e-5)


@pytest.mark.parametrize("edit", ["header", "garble", "nan", "order"])
def test_a_damaged_sweep_fails(tmp_path, edit):
    frequency = np.linspace(4e9, 6e9, 11)
    path = tmp_path / "sweep.txt"
    write_sweep(path, ["yr", "yi"], frequency, admittance(1e-3, 5e9, frequency))
    lines = path.read_text().splitlines()
    if edit == "header":
        lines[0] = lines[0].replace("yi", "yq")
    elif edit == "garble":
        lines[3] = lines[3].replace("e", "x", 1)
    elif edit == "nan":
        lines[3] = " ".join(["nan"] + lines[3].split()[1:])
    else:
        lines[2], lines[3] = lines[3], lines[2]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        osc.read_sweep(path, ["yr", "yi"])
    with pytest.raises(MeasurementError, match="no such file"):
        osc.read_sweep(tmp_path / "missing.txt", ["yr", "yi"])


# tune points and lock figures

def plateau_run(frequencies, amplitudes, settle=14e-9):
    """A tank holding each frequency and amplitude for one plateau after settle."""
    stop = settle + len(frequencies) * osc.PLATEAU
    time = np.arange(0, stop, STEP)
    index = np.clip(((time - settle) // osc.PLATEAU).astype(int), -1, len(frequencies) - 1)
    frequency = np.where(index < 0, 5e9, np.take(frequencies, np.clip(index, 0, None)))
    amplitude = np.where(index < 0, 0.7, np.take(amplitudes, np.clip(index, 0, None)))
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    return time, amplitude * np.sin(phase)


def test_tune_points_read_each_plateau():
    frequencies = [4.97e9, 4.982e9, 4.995e9, 5.008e9, 5.02e9, 5.031e9]
    amplitudes = [0.69, 0.695, 0.70, 0.705, 0.71, 0.715]
    time, value = plateau_run(frequencies, amplitudes)
    points = osc.tune_points(time, value, 14e-9)
    assert list(points) == list(osc.TUNE_POINTS)
    for vtune, frequency, amplitude in zip(osc.TUNE_POINTS, frequencies, amplitudes):
        assert points[vtune][0] == pytest.approx(frequency, rel=2e-6)
        assert points[vtune][1] == pytest.approx(amplitude, abs=1e-3)


def sweep(start, gains, amplitude=0.7):
    """Tune points from a frequency at 0.35 V and the gain (Hz/V) of each 0.1 V segment."""
    points, frequency = {}, start
    for index, vtune in enumerate(osc.TUNE_POINTS):
        if index:
            frequency += gains[index - 1] * 0.1
        points[vtune] = (frequency, amplitude + 0.01 * index)
    return points


def lock_case(order):
    """Two lock bands, 13 and 14, and code 15 short of 5.000 GHz; each worst lies on the other band when reversed."""
    gains = {13: [110e6, 120e6, 130e6, 125e6, 115e6], 14: [105e6, 118e6, 128e6, 133e6, 112e6]}
    amplitudes = {13: 0.7, 14: 0.69}
    scan = {code: 5.4e9 - 29e6 * code for code in range(32)}
    margins = {code: 3.0 - 0.03 * code for code in range(32)}
    drifts = {13: -0.02e12, 14: 0.03e12}
    if order == "base":
        scan[12] += 4e6
    else:
        gains = {13: gains[14], 14: gains[13]}
        amplitudes = {13: 0.69, 14: 0.7}
        scan[15] -= 4e6
        margins = {code: 2.0 + 0.03 * code for code in range(32)}
        drifts = {13: 0.03e12, 14: -0.02e12}
    sweeps = {13: sweep(4.995e9, gains[13], amplitudes[13]), 14: sweep(4.968e9, gains[14], amplitudes[14]),
              15: sweep(4.93e9, gains[13])}
    return sweeps, scan, margins, drifts


@pytest.mark.parametrize("order", ["base", "reversed"])
def test_lock_figures_pick_each_worst(order):
    sweeps, scan, margins, drifts = lock_case(order)
    figures = osc.lock_figures(sweeps, scan, margins, drifts)
    assert figures["lock_bands"] == 2
    assert figures["gain_min_mhz_per_v"] == pytest.approx(105.0)
    assert figures["gain_max_mhz_per_v"] == pytest.approx(133.0)
    assert figures["band_step_mhz"] == pytest.approx(33.0)
    assert figures["window_over_step"] == pytest.approx(105 * 0.5 / 33)
    assert figures["startup_margin_lock"] == pytest.approx(3.0 - 0.03 * 14 if order == "base" else 2.0 + 0.03 * 13)
    assert figures["amp_lock_min_vpk"] == pytest.approx(0.69)
    assert figures["amp_lock_max_vpk"] == pytest.approx(0.75)
    assert figures["drift_mhz_per_us"] == pytest.approx(0.03)


def test_lock_code_is_the_crossing_nearest_the_settling_vtune():
    sweeps, scan, margins, drifts = lock_case("base")
    figures = osc.lock_figures(sweeps, scan, margins, drifts)
    # code 13 crosses 5.000 GHz between 0.35 and 0.45 V, code 14 between 0.55 and 0.65 V
    crossing = 0.55 + 0.1 * (5.0e9 - 4.968e9 - 10.5e6 - 11.8e6) / 12.8e6
    assert figures["lock_code"] == 14
    assert figures["lock_vtune_v"] == pytest.approx(crossing)


def test_a_lock_band_without_a_drift_fails():
    sweeps, scan, margins, drifts = lock_case("base")
    del drifts[14]
    with pytest.raises(MeasurementError, match=r"\[14\]"):
        osc.lock_figures(sweeps, scan, margins, drifts)


def test_no_lock_band_fails():
    sweeps, scan, margins, drifts = lock_case("base")
    with pytest.raises(MeasurementError, match="no band"):
        osc.lock_figures({15: sweeps[15]}, scan, margins, drifts)


def test_candidates_nearest_first():
    scan = {12: 5.06e9, 13: 5.027e9, 14: 4.998e9, 15: 4.969e9, 16: 4.94e9}
    assert osc.candidates(scan) == [14, 13, 15]


def test_alignment():
    assert osc.alignment(10.2e9, 5.0e9) == pytest.approx(2.0)
    assert osc.alignment(9.8e9, 5.0e9) == pytest.approx(-2.0)


# oxide

def oxide_run(worst=None, tail=0.05):
    time = np.arange(0, 10e-9, STEP)
    swing = np.sin(2 * np.pi * 5e9 * time)
    data = {decks.OSC_TANKP: (time, 1.2 + 0.35 * swing), decks.OSC_TANKN: (time, 1.2 - 0.35 * swing),
            osc.TAIL: (time, 0.3 + tail * swing)}
    for node in ("ga", "gb", "gc", "gd", "com", "vc"):
        data[f"v(xvco.xvar.{node})"] = (time, 0.7 + 0.1 * swing)
    data["v(xvco.xvar.com)"] = (time, 0.6 + 0 * swing)
    data["v(xvco.xvar.vc)"] = (time, 1.19 + 0 * swing)
    for node in osc.BANK_NODES:
        data[f"v(xvco.xbanks.{node})"] = (time, 0.05 * swing)
    data["v(b0)"] = (time, 1.2 + 0 * swing)
    data["v(b4)"] = (time, 1.2 + 0 * swing)
    if worst:
        name, value = worst
        data[name] = (time, data[name][1] + value * swing)
    # the first nanoseconds are left out, so a spike there must not count
    for name in list(data):
        if name not in (decks.OSC_TANKP, decks.OSC_TANKN):
            spiked = data[name][1].copy()
            spiked[10] += 5.0
            data[name] = (time, spiked)
    return data


def test_oxide_of_a_known_run():
    found = osc.oxide(oxide_run(), ("pair", "var", "bank"))
    # outn against the tail, which swings with outp
    assert found["pair"] == pytest.approx(0.9 + 0.4, abs=2e-3)
    assert found["var"] == pytest.approx(1.19 - 0.7 + 0.1, abs=2e-3)
    assert found["bank"] == pytest.approx(1.25, abs=2e-3)


@pytest.mark.parametrize("tail, expected", [(0.05, 1.3), (-0.05, 1.3), (0.3, 1.55), (-0.3, 1.55)])
def test_pair_oxide_on_either_side(tail, expected):
    assert osc.oxide(oxide_run(tail=tail), ("pair",))["pair"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("node, value, group, expected", [
    ("v(xvco.xvar.gb)", 0.6, "var", 0.1 + 0.7),
    ("v(xvco.xvar.gd)", 0.3, "var", 1.19 - 0.7 + 0.4),
    ("v(xvco.xbanks.db4)", 0.2, "bank", 1.2 + 0.25),
    ("v(xvco.xbanks.cp0)", 0.2, "bank", 1.2 + 0.25),
])
def test_oxide_finds_the_worst_node(node, value, group, expected):
    found = osc.oxide(oxide_run((node, value)), (group,))
    assert found[group] == pytest.approx(expected, abs=3e-3)


def test_a_missing_oxide_node_fails():
    data = oxide_run()
    del data["v(xvco.xbanks.cp0)"]
    with pytest.raises(MeasurementError, match="cp0"):
        osc.oxide(data, ("bank",))
    assert "bank" not in osc.oxide(data, ("pair",))


# long-run files

def write_run(path, names, time, columns):
    header = " ".join(f"time {name}" for name in names)
    rows = [" ".join(f"{time[index]:.16e} {column[index]:.16e}" for column in columns) for index in range(len(time))]
    path.write_text(header + "\n" + "\n".join(rows) + "\n")


def test_a_long_run_file_reads_back(tmp_path):
    time, value = tank(5e9, 2e-9)
    path = tmp_path / "run.txt"
    write_run(path, ["v(outp)", "v(outn)"], time, [1.2 + value / 2, 1.2 - value / 2])
    data = osc.read_run(path, ["v(outp)", "v(outn)"])
    assert data["v(outp)"][1] == pytest.approx(1.2 + value / 2)
    assert data["v(outn)"][0] == pytest.approx(time)


@pytest.mark.parametrize("edit", ["names", "nan", "short", "time"])
def test_a_damaged_long_run_fails(tmp_path, edit):
    time, value = tank(5e9, 1e-9)
    path = tmp_path / "run.txt"
    write_run(path, ["v(outp)", "v(outn)"], time, [value, -value])
    lines = path.read_text().splitlines()
    if edit == "names":
        lines[0] = lines[0].replace("outn", "outq")
    elif edit == "nan":
        lines[5] = lines[5].rsplit(" ", 1)[0] + " nan"
    elif edit == "short":
        lines[5] = lines[5].rsplit(" ", 1)[0]
    else:
        fields = lines[5].split()
        fields[2] = "1e-3"
        lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        osc.read_run(path, ["v(outp)", "v(outn)"])


# decks

def test_bit_lines_step_once_per_changed_bit():
    codes = [(0.0, 15), (500e-9, 16)]
    for bit in range(4):
        assert osc.bit_levels(codes, bit, 1.2) == [(0.0, 1.2), (500e-9, 1.2), (500e-9 + osc.BIT_EDGE, 0.0)]
    assert osc.bit_levels(codes, 4, 1.2) == [(0.0, 0.0), (500e-9, 0.0), (500e-9 + osc.BIT_EDGE, 1.2)]
    assert osc.bit_levels([(0.0, 13), (60e-9, 14)], 2, 1.2) == [(0.0, 1.2)]
    with pytest.raises(decks.SimulationError):
        osc.bit_levels([(0.0, 13), (60e-9, 14), (50e-9, 15)], 0, 1.2)


def test_vtune_plateaus():
    points = osc.vtune_levels([(0.0, 0.6), (800e-9, 0.35), (820e-9, 0.45)])
    assert points == [(0.0, 0.6), (800e-9, 0.6), (800.1e-9, 0.35), (820e-9, 0.35), (820.1e-9, 0.45)]


def test_plateau_windows():
    windows = osc.plateau_times(800e-9)
    assert windows[0] == ((813.5e-9, 820e-9), (814e-9, 820e-9))
    assert windows[-1][0] == pytest.approx((913.5e-9, 920e-9))


def test_the_small_signal_deck_runs_every_code():
    text = osc.ac_deck(["header.spice"], "ac", 1.2)
    assert text.count("ac lin 201 4e+09 6e+09") == 64 and text.count("ac lin 2001 7e+09 1.3e+10") == 3
    assert "wrdata ac_margin_31_off.txt yr yi" in text and "wrdata ac_cm_15.txt pz" in text
    assert not [line for line in text.splitlines() if line.startswith("tran")]


def test_a_run_deck_starts_from_its_state():
    levels = {node: 0.75 for node in decks.off_nodes(14)}
    state = decks.StartState(14, 0.6, 1.2, 5e9, {**levels, "outp": 1.19, "outn": 1.19, "vbank": 0.82,
                                                 "tail_gate": 0.58},
                             offsets={**{node: 0.01 for node in levels}, "tail_gate": -0.002})
    text, saved = osc.run_deck(["header.spice"], "step", "band step", [(0.0, 14), (60e-9, 13)], [(0.0, 0.6)], 1.2,
                               360e-9, start=state, extra=["v(vbank)"])
    assert saved == ["v(outp)", "v(outn)", "v(vbank)"]
    assert "v(xvco.xbanks.da0)=0.760000" in text and "v(vbank)=0.820000" in text
    assert "vb0 b0 0 pwl(0.000000e+00 0.000000 6.000000e-08 0.000000 6.010000e-08 1.200000)" in text
    assert "tran 4e-12 3.6e-07 0 4e-12" in text
