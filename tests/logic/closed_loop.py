import copy

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import loop as model_loop

# the model runs in steps of one reference period; RTL outputs are read between steps
STEP_PS = 6400
PS = 1e-12

# sequencer states and the levels their outputs must hold
OFF, START, SEARCH, SETTLE, TRACK = range(5)
STATE_NAMES = {OFF: "OFF", START: "START", SEARCH: "SEARCH", SETTLE: "SETTLE", TRACK: "TRACK"}
OUTPUTS_BY_STATE = {
    OFF: {"pd": 1, "preset": 1, "pfd_en": 0},
    START: {"pd": 0, "preset": 1, "pfd_en": 0},
    SEARCH: {"pd": 0, "preset": 1, "pfd_en": 0},
    SETTLE: {"pd": 0, "preset": 0, "pfd_en": 1},
    TRACK: {"pd": 0, "preset": 0, "pfd_en": 1},
}
# outputs follow the state one clk_ref2 cycle later, so a state is judged after this many steps
STATE_SETTLED_STEPS = 3
RESET_SETTLE_PS = 10000

# register map
CTRL, BAND_OVR, WINDOW, LOCK_CFG, STATUS, BAND, COUNT_ERR, ID = range(8)
CTRL_PD, CTRL_OVERRIDE, CTRL_AUTO_RECAL, CTRL_RESTART = 1, 2, 4, 8
STATUS_LOCK, STATUS_LOL, STATUS_CAL_DONE, STATUS_CAL_FAIL, STATUS_MARGIN = 1, 2, 4, 8, 16

# The detector holds a failing cycle's low phase_ok until the next-but-one reference edge.
PHASE_HOLD_EDGES = 2
# a comparator at its threshold: high for one clk_ref2 cycle (two model steps) in 64
DITHER_CYCLES = 64
DITHER_STEPS = 2 * DITHER_CYCLES


def level(signal):
    """Integer value of a signal, or None while any bit is x or z."""
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value)


class ClosedLoop:
    """The loop model driven by txpll_ctrl, with clk_ref2 and clk_fb2 made from its edges."""

    def __init__(self, dut, parameters, record=False):
        self.dut = dut
        self.parameters = copy.deepcopy(parameters)
        if self.parameters["detector"].get("phase_ok_threshold_s") is None:
            raise ValueError(f"the {self.parameters['corner']} parameters carry no phase_ok threshold")
        self.model = model_loop.Loop(self.parameters, band=16, vtune=self.parameters["preset_v"])
        self.model.power_down = True
        self.model.preset = True
        self.model.enable = False
        self.start_ps = None

        # conditions a case may set between steps
        self.reference_hz = self.parameters["reference_hz"]
        self.enable_stuck_low = False
        self.phase_ok_stuck_high = False
        self.phase_ok_stuck_low = False
        self.phase_ok_low_steps = 0
        # vt_low raised for one clk_ref2 cycle in DITHER_CYCLES while this holds for the model
        self.dither_low = None
        self.steps = 0
        self.pump_scale = 1.0
        self.offset = 0.0

        # input changes in order, kept when the case asks for them
        self.record = [] if record else None
        self._driven = {}

        # clocks and inputs
        self.ref_level = 0
        self.fb_level = 0
        self.phase_hold = 0
        self.drive("clk_ref2", 0)
        self.drive("clk_fb2", 0)
        self.drive("clk_fb2b", 1)
        self.drive("vt_low", 0)
        self.drive("vt_high", 0)
        self.drive("phase_ok", 0)
        self.drive("addr", 0)
        self.drive("wdata", 0)
        self.drive("we", 0)
        self.drive("rst_n", 0)

        # records
        self.release_s = None
        self.lock_rises = []
        self.lock_falls = []
        self.fall_vtunes = []
        self.bands = []
        self.en_falls = []
        self.unknown_outputs = 0
        self.state_violations = []
        self.lock_with_cal_fail = []
        self.states_seen = set()
        self.transitions = []
        self._lock = 0
        self._en = 0
        self._state = None
        self._state_steps = 0
        self.task = None

    def drive(self, name, value):
        getattr(self.dut, name).value = value
        if self.record is not None and self._driven.get(name) != value:
            self._driven[name] = value
            self.record.append((round(get_sim_time("ps")), name, value))

    # time

    def now_s(self):
        return (get_sim_time("ps") - self.start_ps) * PS

    def since_release_s(self):
        return self.now_s() - self.release_s

    # running

    async def start(self):
        """Puts the logic in reset with its clocks stopped, then starts the model at time zero."""
        self.drive("rst_n", 0)
        await Timer(RESET_SETTLE_PS, unit="ps")
        self.start_ps = get_sim_time("ps")
        self.task = cocotb.start_soon(self._run())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def release_reset(self, hold_s=100e-9):
        self.drive("rst_n", 0)
        await Timer(round(hold_s / PS), unit="ps")
        self.drive("rst_n", 1)
        self.release_s = self.now_s()

    async def wait(self, seconds):
        await Timer(max(1, round(seconds / PS)), unit="ps")

    async def wait_for(self, condition, limit_s, poll_s=50e-9):
        """Waits until condition() holds or limit_s passes; returns whether it held."""
        end = self.now_s() + limit_s
        while not condition():
            if self.now_s() >= end:
                return False
            await self.wait(poll_s)
        return True

    async def _run(self):
        while True:
            self._read_outputs()
            end_ps = get_sim_time("ps") + STEP_PS
            last_ps = None
            for time_s, kind in self.model.advance((end_ps - self.start_ps) * PS):
                edge_ps = self.start_ps + round(time_s / PS)
                now_ps = get_sim_time("ps")
                if edge_ps > now_ps:
                    await Timer(edge_ps - now_ps, unit="ps")
                if kind == "ref":
                    self.ref_level ^= 1
                    self.drive("clk_ref2", self.ref_level)
                    if self.phase_hold:
                        self.phase_hold -= 1
                else:
                    self.fb_level ^= 1
                    self.drive("clk_fb2", self.fb_level)
                    self.drive("clk_fb2b", 1 - self.fb_level)
                last_ps = get_sim_time("ps")

            # inputs change away from any clock edge
            now_ps = get_sim_time("ps")
            target = end_ps + 1 if last_ps == end_ps else end_ps
            if target > now_ps:
                await Timer(target - now_ps, unit="ps")
            self._write_inputs()

    def _read_outputs(self):
        dut, model = self.dut, self.model
        now = self.now_s()
        values = {name: level(getattr(dut, name)) for name in ("band", "pd", "preset", "pfd_en", "lock")}
        if self.release_s is not None and now > self.release_s + 30e-9:
            self.unknown_outputs += sum(value is None for value in values.values())

        band = values["band"]
        if band is not None and band != model.band:
            model.band = band
            self.bands.append((now, band))
        model.power_down = bool(values["pd"])
        model.preset = bool(values["preset"])
        model.enable = bool(values["pfd_en"]) and not self.enable_stuck_low
        model.pump_scale = self.pump_scale
        model.reference_hz = self.reference_hz
        model.frequency_offset_hz = self.offset(now) if callable(self.offset) else self.offset

        lock = values["lock"] or 0
        if lock and not self._lock:
            self.lock_rises.append(now)
        elif self._lock and not lock:
            self.lock_falls.append(now)
            self.fall_vtunes.append(model.vtune)
        self._lock = lock
        en = values["pfd_en"] or 0
        if self._en and not en:
            self.en_falls.append(now)
        self._en = en

        # STATUS must never read lock and cal_fail together
        if level(dut.lock_reg) and level(dut.cal_fail) and len(self.lock_with_cal_fail) < 5:
            self.lock_with_cal_fail.append(f"{now * 1e6:.3f} us")

        # outputs against the sequencer state, unless the watchdog holds pfd_en low
        state = level(dut.state)
        if state == self._state:
            self._state_steps += 1
        else:
            self._state, self._state_steps = state, 0
            self.transitions.append((now, state))
        if state in OUTPUTS_BY_STATE:
            self.states_seen.add(STATE_NAMES[state])
            if self._state_steps >= STATE_SETTLED_STEPS and not level(dut.ref_lost) and not level(dut.ref_stalled):
                for name, wanted in OUTPUTS_BY_STATE[state].items():
                    if values[name] != wanted and len(self.state_violations) < 5:
                        self.state_violations.append(f"{name} {values[name]} in {STATE_NAMES[state]} at {now * 1e6:.3f} us")

    def _write_inputs(self):
        model = self.model
        self.steps += 1
        dither = self.dither_low is not None and self.dither_low(model) and self.steps % DITHER_STEPS < 2
        self.drive("vt_low", int(model.vt_low or dither))
        self.drive("vt_high", int(model.vt_high))
        if self.phase_ok_low_steps:
            self.phase_ok_low_steps -= 1
            self.drive("phase_ok", 0)
        elif self.phase_ok_stuck_low:
            self.drive("phase_ok", 0)
        elif self.phase_ok_stuck_high:
            self.drive("phase_ok", 1)
        elif not model.phase_ok:
            self.phase_hold = PHASE_HOLD_EDGES
            self.drive("phase_ok", 0)
        elif not self.phase_hold:
            self.drive("phase_ok", 1)

    # register bus

    async def write(self, address, value):
        await FallingEdge(self.dut.clk_ref2)
        self.drive("addr", address)
        self.drive("wdata", value)
        self.drive("we", 1)
        await FallingEdge(self.dut.clk_ref2)
        self.drive("we", 0)

    async def read(self, address):
        await FallingEdge(self.dut.clk_ref2)
        self.drive("addr", address)
        await RisingEdge(self.dut.clk_ref2)
        await FallingEdge(self.dut.clk_ref2)
        return level(self.dut.rdata)

    async def status(self):
        value = await self.read(STATUS)
        return {
            "lock": bool(value & STATUS_LOCK), "lol": bool(value & STATUS_LOL),
            "cal_done": bool(value & STATUS_CAL_DONE), "cal_fail": bool(value & STATUS_CAL_FAIL),
            "margin": bool(value & STATUS_MARGIN), "state": value >> 5,
        } if value is not None else None
