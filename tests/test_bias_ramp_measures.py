from pathlib import Path

import pytest

from deck_copy import parse_unique_figures, replace_line, require_line, run_ngspice, substitute, with_stub

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "bias_ramp.sp"
STUB = ROOT / "tests" / "cases" / "bias_stub.spice"

VGATE = 0.5
BASE = dict(vdd=1.2, vstart=0.9, latch=0, vleak=0, vgate=VGATE, vmid=0.6015, isupply=345e-6, ileak=2e-6,
            gcp=1.0e-4, gvco=1.0e-4, gcml=1.0e-4, gbuf=1.0e-4)

# stub output of each node against the unit, as in the stub
SHARE = dict(cp=1.0, vco=0.98, cml=1.02, buf=1.04)
FIGURES = ["unit_cp_ua", "unit_vco_ua", "unit_cml_ua", "unit_buf_ua", "ramp_unit_min_ua", "ramp_vref_mid_v",
           "ramp_ibias_ua"]


def stub_deck(params, stop=None):
    text = DECK.read_text()
    text = substitute(text, r"^\.lib .*\n", "", 4, DECK.name)
    text = substitute(text, r"^\.include \.\./circuits/bias\.spice\n", "", 1, DECK.name)
    require_line(text, r"xbias vdd 0 pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias", DECK.name)

    # receivers as transconductances, N units each
    text = replace_line(text, r"xrc rc ib_cp 0 0 sg13_lv_nmos w=8u .*", "grc rc 0 ib_cp 0 {4*gcp}", DECK.name)
    text = replace_line(text, r"xrvf ib_vco tail_gate 0 rppd .*", "rrvf ib_vco tail_gate 5k", DECK.name)
    text = replace_line(text, r"xrvc tail_gate 0 cap_cmim .*", "crvc tail_gate 0 2p", DECK.name)
    text = replace_line(text, r"xrv rv tail_gate 0 0 sg13_lv_nmos w=128u .*", "grv rv 0 tail_gate 0 {64*gvco}",
                        DECK.name)
    text = replace_line(text, r"xrm rm ib_cml 0 0 sg13_lv_nmos w=64u .*", "grm rm 0 ib_cml 0 {32*gcml}", DECK.name)
    text = replace_line(text, r"xrb rb ib_buf 0 0 sg13_lv_nmos w=260u .*", "grb rb 0 ib_buf 0 {130*gbuf}", DECK.name)
    text = replace_line(text, r"xcl vref_mid 0 cap_cmim .*", "ccl vref_mid 0 0.2p", DECK.name)
    if stop:
        text = replace_line(text, r"tran 10n 40u uic", f"tran 10n {stop} uic", DECK.name)
    return with_stub(text, STUB.read_text(), params)


def run(tmp_path, params, stop=None):
    deck = tmp_path / "bias_ramp.sp"
    deck.write_text(stub_deck(params, stop))
    result = run_ngspice(deck, timeout=60)
    log = result.stdout + result.stderr
    return parse_unique_figures(log), log


def unit_ua(params, node):
    return SHARE[node] * VGATE * params["g" + node] * 1e6


# the stand-in starts at 15 us on the 20 us ramp and has settled by 40 us

def test_units_vref_mid_and_supply(tmp_path):
    params = {**BASE, "gcp": 1.1e-4, "gcml": 0.9e-4, "gbuf": 1.2e-4}
    figures, _ = run(tmp_path, params)
    for node in SHARE:
        assert figures[f"unit_{node}_ua"] == pytest.approx(unit_ua(params, node), rel=1e-4)
    assert figures["ramp_vref_mid_v"] == pytest.approx(0.6015, rel=1e-4)
    assert figures["ramp_ibias_ua"] == pytest.approx(347.0, rel=1e-4)


@pytest.mark.parametrize("lowest", list(SHARE))
def test_least_unit_wherever_it_is(tmp_path, lowest):
    params = {**BASE, **{"g" + node: (0.4e-4 if node == lowest else 1.0e-4) for node in SHARE}}
    figures, _ = run(tmp_path, params)
    assert figures["ramp_unit_min_ua"] == pytest.approx(unit_ua(params, lowest), rel=1e-4)
    assert figures["ramp_unit_min_ua"] < min(figures[f"unit_{node}_ua"] for node in SHARE if node != lowest)


def test_block_that_never_starts(tmp_path):
    figures, _ = run(tmp_path, {**BASE, "vstart": 2.0})
    assert figures["ramp_unit_min_ua"] == pytest.approx(0, abs=1e-9)
    assert figures["ramp_vref_mid_v"] == pytest.approx(0, abs=1e-9)
    assert figures["ramp_ibias_ua"] == pytest.approx(2.0, rel=1e-4)


def test_run_that_ends_before_the_measures(tmp_path):
    figures, log = run(tmp_path, BASE, stop="30u")
    assert "a measure at the end of the ramp run failed" in log
    assert not set(FIGURES) & set(figures)
