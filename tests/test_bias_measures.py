import math
from pathlib import Path

import pytest

from deck_copy import parse_unique_figures, require_line, run_ngspice, substitute, with_stub

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias.sp"
STUB = ROOT / "tests" / "cases" / "bias_stub.spice"

VDD = 1.2
VGATE = 0.5
TAU = 100e-9
BASE = dict(vdd=VDD, vstart=0.9, latch=0, vleak=0, vgate=VGATE, gm=1.004e-4, vmid=0.6015, isupply=345e-6, ileak=2e-6, rfilter=15.9e3)

# the stand-in turns on when the supply (ramped to 1.2 V in 1 us) passes vstart, and again when pd
# falls through half the supply at 8.025 us, and it settles to 95% tau ln 20 later
SETTLE_US = TAU * math.log(20) * 1e6
START_US = BASE["vstart"] / VDD + SETTLE_US
RESTART_US = 8.025 + SETTLE_US - 8.05


def stub_deck(params, open_filter=False):
    text = DECK.read_text()
    text = substitute(text, r"^\.lib .*\n", "", 4, DECK.name)
    text = substitute(text, r"^\.include \.\./circuits/bias\.spice\n", "", 1, DECK.name)
    text = substitute(text, r"^x(r[cvmb]) (r[cvmb]) (ib_\w+) 0 0 sg13_lv_nmos .*$", r"g\1 \2 0 \3 0 {gm}", 4, DECK.name)
    text = substitute(text, r"^xrf rf 0 0 rppd .*$", "" if open_filter else "rrf rf 0 {rfilter}", 1, DECK.name)
    text = substitute(text, r"^xcl vref_mid 0 cap_cmim .*$", "ccl vref_mid 0 2p", 1, DECK.name)
    require_line(text, r"xbias vdd 0 pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias", DECK.name)
    return with_stub(text, STUB.read_text(), params)


def run(tmp_path, params, open_filter=False):
    deck = tmp_path / "bias.sp"
    deck.write_text(stub_deck(params, open_filter))
    result = run_ngspice(deck, timeout=60)
    log = result.stdout + result.stderr
    return parse_unique_figures(log), log


# operating point

@pytest.mark.parametrize("gm, rfilter", [(1.004e-4, 15.9e3), (0.888e-4, 17.93e3)])
def test_icp_times_r(tmp_path, gm, rfilter):
    figures, _ = run(tmp_path, {**BASE, "gm": gm, "rfilter": rfilter})
    unit = gm * VGATE
    assert figures["i_unit_ua"] == pytest.approx(unit * 1e6, rel=1e-4)
    assert figures["r_filter_kohm"] == pytest.approx(rfilter / 1e3, rel=1e-4)
    assert figures["icp_r_v"] == pytest.approx(5 * unit * rfilter, rel=1e-4)


def test_outputs_and_supply(tmp_path):
    figures, _ = run(tmp_path, BASE)
    unit = BASE["gm"] * VGATE * 1e6
    assert figures["i_vco_ua"] == pytest.approx(0.98 * unit, rel=1e-4)
    assert figures["i_cml_ua"] == pytest.approx(1.02 * unit, rel=1e-4)
    assert figures["i_buf_ua"] == pytest.approx(1.04 * unit, rel=1e-4)
    assert figures["vref_mid_v"] == pytest.approx(0.6015, rel=1e-4)
    assert figures["ibias_ua"] == pytest.approx(347.0, rel=1e-4)


def test_open_filter_resistor(tmp_path):
    figures, _ = run(tmp_path, BASE, open_filter=True)
    assert "icp_r_v" not in figures
    assert "r_filter_kohm" not in figures


# start-up, restart and power-down

def test_start_restart_and_power_down(tmp_path):
    figures, _ = run(tmp_path, BASE)
    assert figures["start_us"] == pytest.approx(START_US, abs=3e-3)
    assert figures["restart_us"] == pytest.approx(RESTART_US, abs=3e-3)
    assert figures["ipd_ua"] == pytest.approx(2.0, rel=1e-2)


@pytest.mark.parametrize("vleak", [0, 1e-3])
def test_block_that_never_starts(tmp_path, vleak):
    figures, log = run(tmp_path, {**BASE, "vstart": 2.0, "vleak": vleak})
    assert "start-up after the supply ramp failed" in log
    assert "restart after power-down failed" in log
    assert "start_us" not in figures and "restart_us" not in figures
    assert figures["icp_r_v"] == pytest.approx(5 * BASE["gm"] * vleak * BASE["rfilter"], abs=1e-9)


def test_block_that_stays_off_after_power_down(tmp_path):
    figures, log = run(tmp_path, {**BASE, "latch": 1})
    assert "restart after power-down failed" in log
    assert "restart_us" not in figures
    assert figures["start_us"] == pytest.approx(START_US, abs=3e-3)
