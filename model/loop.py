import bisect
import copy
import math

import numpy as np

from . import linear, pump, tuning

# tune voltage at which the detector's static offset is measured
OFFSET_VTUNE_V = 0.6

# Gauss-Legendre nodes for the phase integral, one panel for every 10 mV that the gate moves
NODES, WEIGHTS = np.polynomial.legendre.leggauss(4)
NODE_LIST, WEIGHT_LIST = NODES.tolist(), WEIGHTS.tolist()
PANEL_V = 0.01
MOST_PANELS = 64

# frequencies kept by gate voltage before the store starts again
KNOWN_FREQUENCIES = 4096

ROOT_TOLERANCE_S = 1e-16
START_ITERATIONS = 8


class Loop:
    """Edge-by-edge model of the loop at one corner.

    The oscillator is tuned by the varactor gate node (C3 behind R3), not by vtune
    itself, so each pump pulse reaches the frequency through the gate feed's pole.
    The steady current of the parameters flows into vtune at all times except in preset.
    The caller may change band, enable, preset, power_down, reference_hz,
    pump_scale and frequency_offset_hz between calls of advance().
    """

    def __init__(self, parameters, band, vtune, c1_v=None, phase_error_s=0.0, frequency_offset_hz=0.0):
        self.parameters = parameters
        self.band = band
        self.enable = True
        self.preset = False
        self.power_down = False
        self.reference_hz = parameters["reference_hz"]
        self.pump_scale = 1.0
        # set ahead of the first edge, which is placed with the oscillator's start frequency
        self.frequency_offset_hz = float(frequency_offset_hz)
        if not math.isfinite(self.frequency_offset_hz):
            raise ValueError(f"frequency offset {frequency_offset_hz!r} is not a number")

        self._filter(parameters)
        self._vdd = parameters["vdd_v"]
        self._ratio = parameters["ratio"]
        self._reset_delay = parameters["detector"]["reset_delay_s"]
        self._threshold = parameters["detector"]["phase_ok_threshold_s"]
        self._divider_delay = parameters["divider"]["delay_s"]
        self._steady_current = parameters.get("vtune_current_a") or 0.0
        self._skew = parameters["detector"]["offset_s"] - self.pump_offset(OFFSET_VTUNE_V)
        if self._skew > self._divider_delay:
            raise ValueError("the detector offset exceeds the divider delay, so the model can't place it")
        tuning.frequency(parameters, band, vtune)

        self.time_s = 0.0
        # branch capacitors: C1, then the varactor gate (C3), which starts settled at vtune
        self._branch = (float(vtune if c1_v is None else c1_v), float(vtune))
        self._v2 = float(vtune)
        self.gate_range = [float(vtune), float(vtune)]
        self._response_of = self._state_of = self._gain_of = self._tuning_of = self._frequency_of = (None, None)
        self.errors = []
        self.phase_ok = None if self._threshold is None else False

        # detector
        self._up = False
        self._down = False
        self._reset_at = None

        # reference
        self._period = 1 / self.reference_hz
        self._next_ref = self._period
        self._last_ref = 0.0
        self._seen = {"reference_hz": self.reference_hz, "power_down": False, "enable": True}

        # oscillator and divider, phase in oscillator cycles
        self._phase = 0.0
        self._target = float(self._ratio)
        self._fb_detector = None
        self._fb_edge = None

        # pairing of reference and feedback edges
        self._open_ref = None
        self._candidate = None
        self._deadline = None
        self._loose_fb = None
        self._verdicts = []

        self._place_first_edge(self._period + phase_error_s)

    # outputs

    @property
    def vtune(self):
        return self._v2

    @property
    def c1_v(self):
        return float(self._branch[0])

    @property
    def gate_v(self):
        return float(self._branch[1])

    @property
    def vt_low(self):
        return self._v2 < self.parameters["monitor"]["low_v"]

    @property
    def vt_high(self):
        return self._v2 > self.parameters["monitor"]["high_v"]

    @property
    def frequency_hz(self):
        if self.power_down:
            return 0.0
        return float(tuning.frequency(self.parameters, self.band, self.gate_v)) + self.frequency_offset_hz

    def pump_currents(self, vtune):
        return pump.currents(self.parameters["pump"], vtune)

    def pump_offset(self, vtune):
        """fb minus ref at which the pump's own mismatch over the reset pulse leaves no net charge."""
        return pump.offset(self.parameters["pump"], self._reset_delay, vtune)

    # first edge

    def _place_first_edge(self, fb_time):
        """Sets the oscillator phase so that the first fb edge comes at fb_time.

        The pump may run before that edge and move vtune, so a copy is run to the
        edge and the phase corrected until the edge lands.
        """
        count_time = fb_time - self._divider_delay
        if count_time <= 0:
            raise ValueError("the phase error puts the first fb edge before the model starts")
        self._phase = self._ratio - count_time * self.frequency_hz
        for _ in range(START_ITERATIONS):
            trial = copy.deepcopy(self)
            found = None
            while found is None and trial.time_s < fb_time + self._period:
                for time, kind in trial.advance(trial.time_s + self._period / 4):
                    if kind == "fb":
                        found = time
                        break
            if found is None:
                raise ValueError("the oscillator gives no fb edge near the one asked for")
            miss = found - fb_time
            if abs(miss) < ROOT_TOLERANCE_S * 10:
                return
            self._phase += miss * self.frequency_hz
        raise ValueError("the first fb edge could not be placed")

    # filter and oscillator between events

    def _filter(self, parameters):
        """Modes of the filter for _state.

        d holds the voltages across R and R3 (vtune less C1, vtune less C3) and obeys
        d' = -[[p, q], [u, w]] d + [1, 1] I / C2, with p = 1 / (R C2) + 1 / (R C1),
        q = 1 / (R3 C2), u = 1 / (R C2) and w = 1 / (R3 C2) + 1 / (R3 C3). Its two
        rates are real and negative, so exp(M t) = V diag(exp(rate t)) V^-1. Under
        constant current every node ramps at I / Ctotal, so d settles at R C I / Ctotal.
        """
        (r1, c1), (r3, c3) = linear.branches(parameters)
        c2 = parameters["filter"]["c2_f"]
        self._c2 = c2
        self._capacitance = np.array([c1, c3])
        self._total = c1 + c2 + c3
        self._settled = np.array([r1 * c1, r3 * c3]) / self._total
        p, q, u, w = 1 / (r1 * c2) + 1 / (r1 * c1), 1 / (r3 * c2), 1 / (r1 * c2), 1 / (r3 * c2) + 1 / (r3 * c3)

        # the slow rate as the determinant over the fast one, which keeps its digits when the two lie far apart
        determinant = 1 / (r1 * c2 * r3 * c3) + 1 / (r1 * c1 * r3 * c2) + 1 / (r1 * c1 * r3 * c3)
        fast = -((p + w) / 2 + np.hypot((p - w) / 2, np.sqrt(q * u)))
        self._rates = np.array([fast, determinant / fast])

        # each eigenvector from the row of M - rate I that does not cancel
        columns = []
        for rate in self._rates:
            first, second = np.array([q, -p - rate]), np.array([-w - rate, u])
            columns.append(first if np.abs(first).sum() >= np.abs(second).sum() else second)
        self._vectors = np.column_stack(columns)
        self._inverse = np.linalg.inv(self._vectors)
        self._c1, self._c3 = c1, c3
        self._rate_list = self._rates.tolist()

    def _state(self, elapsed, current):
        """Branch capacitor voltages (last axis) and vtune after elapsed seconds of constant pump current.

        elapsed may be an array, and the results then have its shape in front.
        """
        if np.ndim(elapsed) == 0:
            branch, vtune = self._state_at(float(elapsed), current)
            return np.array(branch), vtune
        elapsed = np.asarray(elapsed, dtype=float)
        across, vtune = self._states(elapsed.ravel().tolist(), current)
        vtune = np.array(vtune).reshape(elapsed.shape)
        return vtune[..., None] - np.array(across).reshape(elapsed.shape + (2,)), vtune

    def _response(self, current):
        """Charge, settled d and mode amplitudes under a constant current from the present state."""
        key = (current, *self._branch, self._v2)
        if self._response_of[0] != key:
            v1, v3 = self._branch
            charge = self._c1 * v1 + self._c3 * v3 + self._c2 * self._v2
            settled = self._settled * current
            modes = self._inverse @ (self._v2 - np.array([v1, v3]) - settled)
            self._response_of = (key, (charge, settled, modes.tolist()))
        return self._response_of[1]

    def _states(self, times, current):
        """Voltages across R and R3, and vtune, at a list of times, as lists."""
        charge, settled, modes = self._response(current)
        spread = [[math.exp(time * rate) * mode for rate, mode in zip(self._rate_list, modes)] for time in times]
        across = settled + np.array(spread) @ self._vectors.T
        dots = (across @ self._capacitance).tolist()
        return across.tolist(), [(charge + current * time + dot) / self._total for time, dot in zip(times, dots)]

    def _state_at(self, elapsed, current):
        """_state at one time, as ((C1, gate), vtune), with the last one kept.

        BLAS rounds the product with one row differently from that with a matrix, so
        one time keeps the vector product rather than going through _states.
        """
        key = (elapsed, current, *self._branch, self._v2)
        if self._state_of[0] != key:
            charge, settled, modes = self._response(current)
            if self._at_rest(current):
                # every product with a mode or a settled level is zero, so BLAS has nothing to add
                across = [0.0, 0.0]
            else:
                spread = np.array([math.exp(elapsed * rate) * mode for rate, mode in zip(self._rate_list, modes)])
                across = (settled + spread @ self._vectors.T).tolist()
            vtune = (charge + current * elapsed + (across[0] * self._c1 + across[1] * self._c3)) / self._total
            self._state_of = (key, ((vtune - across[0], vtune - across[1]), vtune))
        return self._state_of[1]

    def _at_rest(self, current):
        """Whether the filter holds still: no current, and every node at one level."""
        return current == 0 and not any(self._response(current)[2])

    def _frequencies(self, gates):
        """Oscillator frequencies at a list of gate voltages."""
        self.gate_range = [min(self.gate_range[0], *gates), max(self.gate_range[1], *gates)]
        return [self._frequency(gate) for gate in gates]

    def _instant_frequency(self, gate):
        self.gate_range = [min(self.gate_range[0], gate), max(self.gate_range[1], gate)]
        return self._frequency(gate)

    def _frequency(self, gate):
        key = (gate, self.band, self.frequency_offset_hz)
        if self._frequency_of[0] != key:
            grid, rows, share = self._tuning_rows()
            frequencies = _interpolate(min(max(gate, 0.0), self._vdd), grid, rows)
            frequency = frequencies[0] if share is None else tuning.between(*frequencies, share)
            self._frequency_of = (key, frequency + self.frequency_offset_hz)
        return self._frequency_of[1]

    def _tuning_rows(self):
        """The band's rows of the tuning table as lists, looked up again only when the band changes."""
        if self._tuning_of[0] != self.band:
            table = self.parameters["tuning"]
            lower, upper, share = tuning.rows(self.parameters, self.band)
            rows = [table["freq_hz"][index].tolist() for index in (lower, upper) if index is not None]
            self._tuning_of = (self.band, (table["vtune_v"].tolist(), rows, share))
        return self._tuning_of[1]

    def _phase_gain(self, elapsed, current):
        """Oscillator cycles over elapsed seconds from the present state.

        Each event asks for the span to its time twice, for a count edge and then to move, so the last answer is kept.
        """
        if elapsed <= 0:
            return 0.0
        key = (elapsed, current, *self._branch, self._v2, self.band, self.frequency_offset_hz)
        if self._gain_of[0] != key:
            (_, gate), _ = self._state_at(elapsed, current)
            panels = min(MOST_PANELS, 1 + int(abs(gate - self._branch[1]) / PANEL_V))
            width = elapsed / panels
            if self._at_rest(current):
                frequencies = [self._instant_frequency(gate)] * (panels * len(NODE_LIST))
            else:
                edges = [panel * width for panel in range(panels)] + [elapsed]
                times = [(start + end) / 2 + width / 2 * node for start, end in zip(edges, edges[1:]) for node in NODE_LIST]
                across, vtune = self._states(times, current)
                frequencies = self._frequencies([level - gate for level, (_, gate) in zip(vtune, across)])
            values = [frequency * weight for frequency, weight in zip(frequencies, WEIGHT_LIST * panels)]
            self._gain_of = (key, width / 2 * _sum(values))
        return self._gain_of[1]

    def _count_edge(self, span, current):
        """Seconds from now to the next divider count, or None when it lies beyond span."""
        needed = self._target - self._phase
        if self._phase_gain(span, current) < needed:
            return None
        low, high = 0.0, span
        guess = min(span, max(0.0, needed / max(self._instant_frequency(self._branch[1]), 1.0)))
        for _ in range(100):
            miss = self._phase_gain(guess, current) - needed
            if miss < 0:
                low = guess
            else:
                high = guess
            (_, gate), _ = self._state_at(guess, current)
            step = miss / self._instant_frequency(gate)
            following = guess - step
            if not low <= following <= high:
                following = (low + high) / 2
            if abs(following - guess) < ROOT_TOLERANCE_S or high - low < ROOT_TOLERANCE_S:
                return following
            guess = following
        raise ArithmeticError("the divider count edge did not converge")

    def _move(self, elapsed, current):
        if elapsed > 0:
            if not self.power_down:
                self._phase += self._phase_gain(elapsed, current)
            if self.preset:
                self._hold_preset()
            else:
                self._branch, vtune = self._state_at(elapsed, current)
                self._v2 = min(max(vtune, 0.0), self._vdd)
        elif self.preset:
            self._hold_preset()
        self.time_s += elapsed

    def _pump_current(self):
        """Current into vtune: the pump's share on the filter and the steady current."""
        if self.preset:
            return 0.0
        if self.power_down or not self.enable:
            return self._steady_current
        up, down = self.pump_currents(self._v2)
        share = pump.filter_share(self.parameters["pump"], self._v2)
        return self.pump_scale * share * (up * self._up - down * self._down) + self._steady_current

    # inputs changed between calls

    def _apply_inputs(self):
        self._tuning_rows()
        if self.reference_hz != self._seen["reference_hz"]:
            if self.reference_hz is None:
                self._next_ref = None
            else:
                if self.reference_hz <= 0:
                    raise ValueError("reference_hz must be positive or None")
                self._period = 1 / self.reference_hz
                start = self._last_ref if self._seen["reference_hz"] is not None else self.time_s
                self._next_ref = max(start + self._period, self.time_s)
            self._seen["reference_hz"] = self.reference_hz
        if self.power_down != self._seen["power_down"]:
            # the divider restarts with the oscillator, its first fb edge a whole count after wake-up
            self._fb_detector = None
            self._fb_edge = None
            self._phase = 0.0
            self._target = float(self._ratio)
            self._seen["power_down"] = self.power_down
        if not self.enable:
            self._up = self._down = False
            self._reset_at = None
        self._seen["enable"] = self.enable
        if self.preset:
            self._hold_preset()

    def _hold_preset(self):
        """The switches hold C1 and vtune at the preset level, and the gate follows within nanoseconds."""
        self._branch = (self.parameters["preset_v"],) * 2
        self._v2 = self.parameters["preset_v"]

    # events

    def advance(self, until_s):
        """Runs to until_s and returns the edges on the way as (time_s, "ref" | "fb")."""
        if until_s < self.time_s:
            raise ValueError(f"cannot run back from {self.time_s} to {until_s} s")
        self._apply_inputs()
        self._verdicts = []
        found = []
        while True:
            current = self._pump_current()
            events = {"until": until_s, "ref": self._next_ref, "reset": self._reset_at,
                      "fb_detector": self._fb_detector, "fb": self._fb_edge, "deadline": self._deadline}
            events = {kind: time for kind, time in events.items() if time is not None}
            kind = min(events, key=lambda name: (events[name], name != "until"))
            when = max(events[kind], self.time_s)
            if not self.power_down:
                count = self._count_edge(when - self.time_s, current)
                if count is not None and self.time_s + count < when:
                    kind, when = "count", self.time_s + count
            self._move(when - self.time_s, current)
            self.time_s = when
            if kind == "until":
                break
            self._handle(kind, found)
        self._judge()
        return found

    def _handle(self, kind, found):
        now = self.time_s
        if kind == "count":
            self._target += self._ratio
            self._fb_detector = now + self._divider_delay - self._skew
            self._fb_edge = now + self._divider_delay
        elif kind == "ref":
            found.append((now, "ref"))
            self._last_ref = now
            self._next_ref = now + self._period
            self._reference_edge(now)
            self._request("up")
        elif kind == "fb_detector":
            self._fb_detector = None
            self._request("down")
        elif kind == "fb":
            found.append((now, "fb"))
            self._fb_edge = None
            self._feedback_edge(now)
        elif kind == "reset":
            self._up = self._down = False
            self._reset_at = None
        elif kind == "deadline":
            self._close_cycle()

    def _request(self, side):
        if not self.enable:
            return
        setattr(self, f"_{side}", True)
        if self._up and self._down and self._reset_at is None:
            self._reset_at = self.time_s + self._reset_delay

    # pairing, as in the lock test: each reference edge with the nearest fb edge within half a period

    def _reference_edge(self, now):
        if self._open_ref is not None:
            self._close_cycle()
        self._open_ref = now
        self._candidate = None
        if self._loose_fb is not None and now - self._loose_fb < self._period / 2:
            self._candidate = self._loose_fb
            self._deadline = now + (now - self._loose_fb)
        else:
            self._deadline = now + self._period / 2
        self._loose_fb = None

    def _feedback_edge(self, now):
        if self._open_ref is not None and now <= self._deadline:
            self._candidate = now
            self._close_cycle()
        else:
            self._loose_fb = now

    def _close_cycle(self):
        reference, feedback = self._open_ref, self._candidate
        self._open_ref = self._candidate = self._deadline = None
        if feedback is None:
            self._verdicts.append(False)
            return
        error = feedback - reference
        self.errors.append((reference, error))
        limit = math.inf if self._threshold is None else self._threshold
        self._verdicts.append(self.enable and abs(error) < limit)

    def _judge(self):
        """phase_ok is low when any cycle judged in the last call failed, so no failing cycle is missed."""
        if self._threshold is None:
            return
        if not self.enable:
            self.phase_ok = False
        elif self._verdicts:
            self.phase_ok = all(self._verdicts)
        elif self.power_down or self.reference_hz is None:
            self.phase_ok = False


def _interpolate(x, points, rows):
    """np.interp at one point for each row, with the same arithmetic."""
    index = bisect.bisect_right(points, x) - 1
    if index < 0:
        return [values[0] for values in rows]
    if index >= len(points) - 1:
        return [values[-1] for values in rows]
    if points[index] == x:
        return [values[index] for values in rows]
    offset, span = x - points[index], points[index + 1] - points[index]
    return [(values[index + 1] - values[index]) / span * offset + values[index] for values in rows]


def _sum(values):
    """np.sum of a list, which adds fewer than eight values in order and more in pairs."""
    if len(values) >= 8:
        return float(np.sum(values))
    total = 0.0
    for value in values:
        total += value
    return total
