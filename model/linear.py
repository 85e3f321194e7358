import numpy as np
from scipy.optimize import brentq, minimize_scalar

SWEEP_DECADES = (3, 10)
SWEEP_POINTS = 2001


def impedance(parameters, s):
    """Filter impedance at vtune: R and C1 in series, C2 across them."""
    block = parameters["filter"]
    r, c1, c2 = block["r_ohm"], block["c1_f"], block["c2_f"]
    s = np.asarray(s, dtype=complex)
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


def open_loop(parameters, gain_hz_per_v, pump_a, s):
    """G(s) = Icp Z(s) 2 pi Kvco / (2 pi N s), phase at the detector over phase error."""
    s = np.asarray(s, dtype=complex)
    return pump_a * impedance(parameters, s) * gain_hz_per_v / (parameters["ratio"] * s)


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
    """Numerator and denominator of G(s), highest power first."""
    block = parameters["filter"]
    r, c1, c2 = block["r_ohm"], block["c1_f"], block["c2_f"]
    series = c1 * c2 / (c1 + c2)
    numerator = pump_a * gain_hz_per_v * np.array([r * c1, 1.0])
    denominator = parameters["ratio"] * (c1 + c2) * np.array([r * series, 1.0, 0.0, 0.0])
    return numerator, denominator


def phase_step(parameters, gain_hz_per_v, pump_a, times_s):
    """Phase error after a unit phase step, 1 / (1 + G) driven by a step, at times_s."""
    from scipy import signal

    numerator, denominator = polynomials(parameters, gain_hz_per_v, pump_a)
    closed = np.polyadd(denominator, numerator)
    _, error = signal.step((denominator, closed), T=np.asarray(times_s, dtype=float))
    return error
