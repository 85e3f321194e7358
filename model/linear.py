import numpy as np
from scipy.optimize import brentq, minimize_scalar

from . import pump as model_pump
from . import tuning

SWEEP_DECADES = (3, 10)
SWEEP_POINTS = 2001


def branches(parameters):
    """Series RC branches on vtune beside C2: R with C1, then R3 with C3."""
    block = parameters["filter"]
    return [(block["r_ohm"], block["c1_f"]), (block["r3_ohm"], block["c3_f"])]


def impedance(parameters, s):
    """Filter impedance at vtune: C2 across the series branches R C1 and R3 C3."""
    s = np.asarray(s, dtype=complex)
    admittance = s * parameters["filter"]["c2_f"]
    for resistance, capacitance in branches(parameters):
        admittance = admittance + s * capacitance / (1 + s * resistance * capacitance)
    return 1 / admittance


def gate(parameters, s):
    """Varactor gate voltage over vtune, the pole of the gate feed R3 C3."""
    block = parameters["filter"]
    return 1 / (1 + np.asarray(s, dtype=complex) * block["r3_ohm"] * block["c3_f"])


def open_loop(parameters, gain_hz_per_v, pump_a, s):
    """G(s) = Icp Z(s) H3(s) 2 pi Kvco / (2 pi N s), phase at the detector over phase error.

    H3 is the gate feed's pole, since the oscillator is tuned by the varactor gate.
    """
    s = np.asarray(s, dtype=complex)
    return pump_a * impedance(parameters, s) * gate(parameters, s) * gain_hz_per_v / (parameters["ratio"] * s)


def closed_loop(parameters, gain_hz_per_v, pump_a, s):
    """Feedback phase over reference phase, G / (1 + G); the output phase is N times this."""
    g = open_loop(parameters, gain_hz_per_v, pump_a, s)
    return g / (1 + g)


def magnitude(parameters, gain_hz_per_v, pump_a, frequency_hz):
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return np.abs(closed_loop(parameters, gain_hz_per_v, pump_a, s))


def response(parameters, gain_hz_per_v, pump_a):
    """Closed-loop -3 dB bandwidth in Hz and peaking in dB."""
    if gain_hz_per_v <= 0 or pump_a <= 0:
        raise ValueError(f"gain {gain_hz_per_v} Hz/V and pump {pump_a} A must be positive")
    frequency = np.logspace(*SWEEP_DECADES, SWEEP_POINTS)
    level = magnitude(parameters, gain_hz_per_v, pump_a, frequency)

    # peaking at the sweep's maximum, refined between its neighbours
    top = int(np.argmax(level))
    peak = level[top]
    if 0 < top < len(frequency) - 1:
        refined = minimize_scalar(lambda x: -magnitude(parameters, gain_hz_per_v, pump_a, 10 ** x),
                                  bounds=(np.log10(frequency[top - 1]), np.log10(frequency[top + 1])),
                                  method="bounded", options={"xatol": 1e-9})
        peak = max(peak, -refined.fun)
    peaking = 20 * np.log10(max(peak, 1.0))

    # first fall through 1/sqrt(2) above the peak
    edge = 1 / np.sqrt(2)
    below = np.nonzero((level[:-1] >= edge) & (level[1:] < edge) & (np.arange(len(level) - 1) >= top))[0]
    if len(below) == 0:
        raise ValueError("the closed loop does not fall 3 dB within the sweep")
    index = below[0]
    bandwidth = 10 ** brentq(lambda x: magnitude(parameters, gain_hz_per_v, pump_a, 10 ** x) - edge,
                             np.log10(frequency[index]), np.log10(frequency[index + 1]), xtol=1e-12)
    return float(bandwidth), float(peaking)


def polynomials(parameters, gain_hz_per_v, pump_a):
    """Numerator and denominator of G(s), highest power first.

    Z(s) carries the factor (1 + s R3 C3) above, and the gate pole cancels it.
    """
    block = parameters["filter"]
    zero = np.array([block["r_ohm"] * block["c1_f"], 1.0])
    feed = np.array([block["r3_ohm"] * block["c3_f"], 1.0])
    capacitance = np.polyadd(block["c2_f"] * np.polymul(zero, feed),
                             np.polyadd(block["c1_f"] * feed, block["c3_f"] * zero))
    numerator = pump_a * gain_hz_per_v * zero
    denominator = parameters["ratio"] * np.polymul(capacitance, [1.0, 0.0, 0.0])
    return numerator, denominator


def phase_step(parameters, gain_hz_per_v, pump_a, times_s):
    """Phase error after a unit phase step, 1 / (1 + G) driven by a step, at times_s."""
    from scipy import signal

    numerator, denominator = polynomials(parameters, gain_hz_per_v, pump_a)
    closed = np.polyadd(denominator, numerator)
    _, error = signal.step((denominator, closed), T=np.asarray(times_s, dtype=float))
    return error


def window_response(parameters, target_hz):
    """Loop response on every lock band across the window: its ends, the lock point and the middle of
    every table segment inside it (tuning.window_points), as dicts in that order for each band.

    Before first lock the logic keeps a band while vtune stays inside the window,
    and after lock a drifting supply or temperature can carry vtune anywhere inside it.
    """
    points = []
    for band in tuning.lock_bands(parameters, target_hz):
        lock = tuning.tune_voltage(parameters, band, target_hz)
        for name, vtune in tuning.window_points(parameters, lock):
            gain = tuning.gain(parameters, band, vtune)
            if gain <= 0:
                raise ValueError(f"band {band} does not tune at {vtune:.3f} V ({gain / 1e6:.1f} MHz/V)")
            pump = model_pump.gain(parameters["pump"], vtune)
            bandwidth, peaking = response(parameters, gain, pump)
            points.append({"band": band, "where": name, "vtune_v": vtune, "gain_hz_per_v": gain,
                           "filter_share": model_pump.filter_share(parameters["pump"], vtune), "pump_a": pump,
                           "bandwidth_hz": bandwidth, "peaking_db": peaking})
    return points
