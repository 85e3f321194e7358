from pathlib import Path

import pytest

from deck_copy import parse_unique_figures, replace_line, require_line, run_ngspice, with_stub, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pump.sp"
CASES = ROOT / "tests" / "cases"
FIGURES = ["iup_ua_at_0p35", "idn_ua_at_0p35", "iup_ua_at_0p6", "idn_ua_at_0p6", "iup_ua_at_0p85", "idn_ua_at_0p85",
           "r_filter_kohm", "icp_r_min_v", "icp_r_max_v"]
VOLTAGES = ["0p35", "0p6", "0p85"]
BIAS = dict(vdd=1.2, vstart=0.9, latch=0, vleak=0, vgate=0.5, vmid=0.6, isupply=345e-6, ileak=0)


# up and dn are in uA at vout = 0.35, 0.6 and 0.85 V, the resistor in ohm
def run_deck(tmp_path, up, dn, resistor=16e3, lines=()):
    text = DECK.read_text()
    text = replace_line(text, r"\.lib \$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/models/corner\w+\.lib \w+", "", DECK.name,
                        count=4)
    text = replace_line(text, r"\.include \.\./circuits/bias\.spice", ".include bias_stub.spice", DECK.name)
    currents = " ".join(f"{name}_{level}={value}u" for name, values in (("up", up), ("dn", dn))
                        for level, value in zip(("low", "mid", "high"), values))
    text = replace_line(text, r"\.include \.\./circuits/cp\.spice", f".include cp_ideal.spice\n.param {currents} leak=0",
                        DECK.name)
    text = replace_line(text, r"xrf rf 0 0 rppd w=1u l=62u", f"rrf rf 0 {resistor}", DECK.name)

    # lines the stand-ins and the expected answers rely on
    for line in [r"xbias vdd vss pd ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias", r"xcp vdd vss ib_cp up upb dn dnb vout vout cp",
                 r"vo vout 0 \{vtune\}", r"vrf rf 0 0\.1", r"foreach vt 0\.35 0\.6 0\.85", r"set num_threads=1"]:
        require_line(text, line, DECK.name)
    for pattern, replacement in lines:
        text = replace_line(text, pattern, replacement, DECK.name, count=2 if "tran" in pattern else 1)

    (tmp_path / "bias_stub.spice").write_text((CASES / "bias_stub.spice").read_text())
    (tmp_path / "cp_ideal.spice").write_text((CASES / "cp_ideal.spice").read_text())
    write_spiceinit(tmp_path)
    deck = tmp_path / "pump.sp"
    deck.write_text(with_stub(text, "", BIAS))
    run = run_ngspice(deck, timeout=120)
    figures = {name: value for name, value in parse_unique_figures(run.stdout).items() if name in FIGURES}
    return figures, run.stdout


def assert_failed(figures, stdout):
    assert "pump measures failed" in stdout
    assert not figures


# known answers

# The least product is dn at 0.85 V and the greatest up at 0.35 V in the first case, and the
# other way round in the second.
CASES_KNOWN = [
    pytest.param([260.0, 250.0, 245.0], [255.0, 250.0, 235.0], 16e3, 3.76, 4.16, id="low_dn_high_up"),
    pytest.param([250.0, 248.0, 230.0], [262.0, 251.0, 240.0], 15e3, 3.45, 3.93, id="low_up_high_dn"),
]


@pytest.mark.parametrize("up, dn, resistor, low_v, high_v", CASES_KNOWN)
def test_known_answer(tmp_path, up, dn, resistor, low_v, high_v):
    figures, _ = run_deck(tmp_path, up, dn, resistor)
    assert set(figures) == set(FIGURES)
    for index, voltage in enumerate(VOLTAGES):
        assert figures[f"iup_ua_at_{voltage}"] == pytest.approx(up[index], rel=1e-4)
        assert figures[f"idn_ua_at_{voltage}"] == pytest.approx(dn[index], rel=1e-4)
    assert figures["r_filter_kohm"] == pytest.approx(resistor / 1e3, rel=1e-6)
    assert figures["icp_r_min_v"] == pytest.approx(low_v, rel=1e-4)
    assert figures["icp_r_max_v"] == pytest.approx(high_v, rel=1e-4)


# inputs that must print no figure

@pytest.mark.parametrize("up, dn", [([0] * 3, [0] * 3), ([250] * 3, [0] * 3), ([-250] * 3, [-250] * 3)],
                         ids=["dead", "dn_dead", "reversed"])
def test_dead_pump_fails(tmp_path, up, dn):
    assert_failed(*run_deck(tmp_path, up, dn))


def test_open_resistor_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, [250] * 3, [250] * 3, resistor=1e15))


def test_run_shorter_than_the_window_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, [250] * 3, [250] * 3, lines=[(r"  tran 10p 96n 0 100p", "  tran 10p 70n 0 100p")]))
