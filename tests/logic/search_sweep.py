import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from closed_loop import SEARCH, SETTLE, level

PS = 1e-12
# clk_fb2 is the oscillator divided by 64, so a half period is 32 oscillator cycles
HALF_PERIOD_CYCLES = 32
RESET_HOLD_S = 50e-9
# START, six search windows and two more on a tie, at W = 128, with room to spare
SEARCH_LIMIT_S = 20e-6
WINDOW, GUARD = 128, 8


def band_grid(frequencies_hz, code, gain_ratio, target_hz):
    """Frequencies per code scaled about code by gain_ratio, with code on target_hz."""
    centre = frequencies_hz[code]
    return [target_hz + (frequency - centre) * gain_ratio for frequency in frequencies_hz]


def far_pick(grid_hz, kept, target_hz, share=0.1):
    """Whether kept is the farther of the codes around target_hz by more than share of their step.

    Returns (far, steps off): steps off is kept's distance from target_hz in steps of that pair.
    A kept code outside the pair is always far.
    """
    pair = [code for code in range(len(grid_hz) - 1) if grid_hz[code] >= target_hz > grid_hz[code + 1]]
    if len(pair) != 1:
        raise ValueError(f"{target_hz / 1e9:.4f} GHz does not lie inside the band grid")
    upper = pair[0]
    step = grid_hz[upper] - grid_hz[upper + 1]
    off = abs(grid_hz[kept] - target_hz) / step
    middle = (grid_hz[upper] + grid_hz[upper + 1]) / 2
    if kept not in (upper, upper + 1):
        return True, off
    nearer = upper if target_hz > middle else upper + 1
    return kept != nearer and abs(target_hz - middle) > share * step, off


class SearchRig:
    """txpll_ctrl's band search with the oscillator frequency taken from a table per code.

    The preset holds vtune during the search, so the band alone sets the feedback rate.
    """

    def __init__(self, dut, reference_hz):
        self.dut = dut
        self.ref_half_s = 1 / reference_hz
        self.grid_hz = None
        self.task = None

        dut.clk_ref2.value = 0
        dut.clk_fb2.value = 0
        dut.clk_fb2b.value = 1
        for name in ("vt_low", "vt_high", "we", "addr", "wdata"):
            getattr(dut, name).value = 0
        dut.phase_ok.value = 1
        dut.rst_n.value = 0

    def start(self):
        self.task = cocotb.start_soon(self._clocks())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def _clocks(self):
        now = get_sim_time("ps") * PS
        next_ref = now + self.ref_half_s
        next_fb = now + self.ref_half_s / 2
        ref = fb = 0
        while True:
            is_ref = next_ref <= next_fb
            edge = next_ref if is_ref else next_fb
            wait = round(edge / PS) - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, unit="ps")
            if is_ref:
                ref ^= 1
                self.dut.clk_ref2.value = ref
                next_ref += self.ref_half_s
            else:
                fb ^= 1
                self.dut.clk_fb2.value = fb
                self.dut.clk_fb2b.value = 1 - fb
                band = level(self.dut.band)
                next_fb += HALF_PERIOD_CYCLES / self.grid_hz[band if band is not None else 16]

    async def search(self, grid_hz):
        """Resets the logic and returns (kept code, search windows) when the search ends, or None."""
        self.grid_hz = grid_hz
        self.dut.rst_n.value = 0
        await Timer(round(RESET_HOLD_S / PS), unit="ps")
        self.dut.rst_n.value = 1
        began = get_sim_time("ps")
        searched = None
        while (get_sim_time("ps") - began) * PS < SEARCH_LIMIT_S:
            await Timer(round(self.ref_half_s / PS), unit="ps")
            state = level(self.dut.state)
            if state == SEARCH and searched is None:
                searched = get_sim_time("ps")
            elif state == SETTLE and searched is not None:
                windows = (get_sim_time("ps") - searched) * PS / ((WINDOW + GUARD) * 2 * self.ref_half_s)
                return level(self.dut.band), round(windows)
        return None
