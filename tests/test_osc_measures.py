import math
import re
from pathlib import Path

import pytest

from deck_copy import parse_unique_figures, require_line, run_ngspice, substitute, with_stub

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "osc.sp"
STUB = ROOT / "tests" / "cases" / "vco_stub.spice"

VDD = 1.2
PRESET = 13
LOCK = 17
WINDOW = [(0, 0.35), (0, 0.85), (13, 0.55), (13, 0.60), (13, 0.65), (15, 0.35), (15, 0.85), (31, 0.35), (31, 0.85)]
RAILS = [(0, 0.0), (0, VDD)]
EDGES = [(code, tune) for code, tune in WINDOW if code != PRESET]

# stand-in tank: 5.5 GHz at code 0 and 5.0 GHz at code 17 (vtune 0.6 V), 1/f^2 linear in the code
F_TOP = 5.5
XZERO = 1 / F_TOP**2
XSTEP = (1 / 5.0**2 - XZERO) / LOCK
KTUNE = 0.1
LCM = 0.5e-9
CCM = 0.4e-12
CUNIT = 7e-15
RCM = 500.0
RDM = 1000.0
GNEG = 3e-3

BASE = dict(
    xzero=XZERO, xstep=XSTEP, ktune=KTUNE, azero=0.8, aslope=-0.01, deadcode=-10, deadtune=0,
    rcm=RCM, lcm=LCM, ccm=CCM, cunit=CUNIT, cmsb=1, rdm=RDM, cdm=0.75e-12, gneg=GNEG, icore=3.4e-3,
    taildc=0.3, tailgain=0.5, gatedc=0.85, gaingp=0.5, gaingn=0.2,
    rda4=0.4, rdb4=0.1, rcp4=0.1, rda0=0.1, rcp0=0.1,
)

# each case puts the worst of every oxide group on another term, so that every term is picked once
# and the amplitude grows with the code in some cases and falls in the others
WORST = {
    "tail_outn-rail_gate_p-da4": {},
    "tail_outp-gate_p-db4": dict(tailgain=-0.5, azero=0.3, aslope=0.02, gatedc=0.6, gaingp=2.0, rda4=0.1, rdb4=0.4),
    "drains-gate_n-cp4": dict(taildc=VDD, tailgain=0, azero=0.3, aslope=0.02, gatedc=0.6, gaingp=0.2, gaingn=2.0,
                              rda4=0.1, rcp4=0.4),
    "tail_outn-rail_gate_n-da0": dict(gaingp=0.2, gaingn=0.5, rda4=0.1, rda0=0.4),
    "drains-gate_n-cp0": dict(taildc=VDD, tailgain=0, azero=0.3, aslope=0.02, gatedc=0.6, gaingp=0.2, gaingn=2.0,
                              rda4=0.1, rcp0=0.4),
}
NOMINAL = "tail_outn-rail_gate_p-da4"


def frequency(code, tune):
    return 1 / math.sqrt(XZERO + XSTEP * code) + KTUNE * (1 + code / 31) * (tune - 0.6)


def gain(code):
    return KTUNE * (1 + code / 31) * 1e3


def cm_resonance(code):
    return 1 / (2 * math.pi * math.sqrt(LCM * (CCM + code * CUNIT)))


def amplitude(params, code):
    return params["azero"] + params["aslope"] * code


def oxide_terms(params):
    terms = {}

    def keep(name, value):
        terms[name] = max(terms.get(name, 0.0), value)

    for code, tune in WINDOW + RAILS:
        half = amplitude(params, code) / 2
        rail = "rail_" if (code, tune) in RAILS else ""
        keep(rail + "gate_p", abs(params["gatedc"] - tune) + abs(params["gaingp"]) * half)
        keep(rail + "gate_n", abs(params["gatedc"] - tune) + abs(params["gaingn"]) * half)
        if rail:
            continue
        keep("tail_outn", abs(VDD - params["taildc"]) + abs(1 + params["tailgain"]) * half)
        keep("tail_outp", abs(VDD - params["taildc"]) + abs(1 - params["tailgain"]) * half)
        keep("drains", 2 * half)
        for node in ("da4", "db4", "cp4"):
            keep(node, VDD * ((code >> 4) & 1) + abs(params["r" + node]) * half)
        for node in ("da0", "cp0"):
            keep(node, VDD * (code & 1) + abs(params["r" + node]) * half)
    return terms


OXIDE_GROUPS = {
    "oxide_pair_v": ("tail_outn", "tail_outp", "drains"),
    "oxide_var_v": ("gate_p", "gate_n", "rail_gate_p", "rail_gate_n"),
    "oxide_bank_v": ("da4", "db4", "cp4", "da0", "cp0"),
}


def stub_deck(params, stub_text):
    text = DECK.read_text()
    text = substitute(text, r"^\.lib .*\n", "", 3, DECK.name)
    text = substitute(text, r"^\.include \.\./circuits/.*\n", "", 9, DECK.name)
    text = substitute(text, r"^xref ib ib 0 0 sg13_lv_nmos .*\n", "", 1, DECK.name)
    text = substitute(text, r"^xdiv vdd 0 outp outn d2p d2n ib cml_div2\n", "", 1, DECK.name)
    text = substitute(text, r"^xbuf vdd 0 outp outn clkp clkn ib cml_buffer\n", "", 1, DECK.name)
    text = substitute(text, r"^x\w+ \w+ 0 cparasitic c=\d+f .*\n", "", 6, DECK.name)
    # the start-up kick is dropped because its held voltage would drive the stand-in's ac network
    text = substitute(text, r"^\.ic .*\n", "", 1, DECK.name)
    require_line(text, r"xvco vddosc 0 outp outn vtune ib pd b0 b1 b2 b3 b4 vco", DECK.name)
    return with_stub(text, stub_text, params)


def run(tmp_path, params, stub_text=None):
    deck = tmp_path / "osc.sp"
    deck.write_text(stub_deck(params, stub_text or STUB.read_text()))
    result = run_ngspice(deck, timeout=120)
    log = result.stdout + result.stderr
    assert not re.search(r"^\w+ = \s*$", log, flags=re.M), "a figure was printed without a value"
    figures = parse_unique_figures(log)
    errors = re.findall(r"^error: (.*)$", log, flags=re.M)
    return figures, errors


RUNS = {}


def worst_case(tmp_path_factory, case):
    if case not in RUNS:
        params = {**BASE, **WORST[case]}
        RUNS[case] = (params, *run(tmp_path_factory.mktemp("worst"), params))
    return RUNS[case]


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return worst_case(tmp_path_factory, NOMINAL)


@pytest.fixture(scope="module", params=WORST)
def worst(tmp_path_factory, request):
    return request.param, worst_case(tmp_path_factory, request.param)


# frequency, gain and lock code

def test_frequency_at_window_edges(nominal):
    _, figures, errors = nominal
    assert errors == []
    table = {name for name in figures if re.fullmatch(r"f_c\d+_v\d+_ghz", name)}
    assert table == {f"f_c{code}_v{round(tune * 100):03d}_ghz" for code, tune in EDGES}
    for code, tune in EDGES:
        name = f"f_c{code}_v{round(tune * 100):03d}_ghz"
        assert figures[name] == pytest.approx(frequency(code, tune), rel=2e-4), name


def test_frequency_at_preset_and_lock(nominal):
    _, figures, _ = nominal
    assert figures["f_preset_v060_ghz"] == pytest.approx(frequency(PRESET, 0.6), rel=2e-4)
    assert figures["lock_code"] == LOCK
    assert figures["f_lock_v060_ghz"] == pytest.approx(5.0, rel=2e-4)


def test_gain_at_preset_and_lock(nominal):
    _, figures, _ = nominal
    assert figures["kvco_mhz_per_v"] == pytest.approx(gain(PRESET), rel=5e-3)
    assert figures["kvco_lock_mhz_per_v"] == pytest.approx(gain(LOCK), rel=5e-3)


def test_supply_current(nominal):
    _, figures, _ = nominal
    assert figures["i_core_ma"] == pytest.approx(3.4, rel=1e-3)


def test_startup_margin(nominal):
    _, figures, _ = nominal
    expected = 2 * GNEG / (1 / RCM + 2 / RDM)
    assert figures["startup_margin"] == pytest.approx(expected, rel=1e-3)


# alignment

def test_alignment(nominal):
    _, figures, _ = nominal
    for code, tune in EDGES:
        name = f"align_c{code}_v{round(tune * 100):03d}_pct"
        expected = (cm_resonance(code) / (2e9 * frequency(code, tune)) - 1) * 100
        assert figures[name] == pytest.approx(expected, abs=0.02), name


# amplitude and oxide worst cases

def test_amplitude(worst):
    _, (params, figures, _) = worst
    amplitudes = [amplitude(params, code) for code, _ in WINDOW]
    assert figures["amp_vpk"] == pytest.approx(amplitude(params, PRESET), rel=3e-3)
    assert figures["amp_lock_vpk"] == pytest.approx(amplitude(params, LOCK), rel=3e-3)
    assert figures["amp_min_vpk"] == pytest.approx(min(amplitudes), rel=3e-3)
    assert figures["amp_max_vpk"] == pytest.approx(max(amplitudes), rel=3e-3)


def test_oxide(worst):
    case, (params, figures, errors) = worst
    terms = oxide_terms(params)
    assert errors == []
    for figure, group in OXIDE_GROUPS.items():
        ranked = sorted(group, key=terms.get, reverse=True)
        assert ranked[0] in case.split("-")
        assert terms[ranked[0]] > 1.05 * terms[ranked[1]]
        assert figures[figure] == pytest.approx(terms[ranked[0]], rel=3e-3), figure


# failures

def test_oscillation_that_dies(tmp_path):
    figures, errors = run(tmp_path, {**BASE, "deadcode": 31, "deadtune": 0.85})
    assert errors == ["no oscillation at code 31, vtune 085"]
    for name in ("f_c31_v085_ghz", "align_c31_v085_pct", "kvco_mhz_per_v", "lock_code", "kvco_lock_mhz_per_v"):
        assert name not in figures
    assert figures["f_c31_v035_ghz"] == pytest.approx(frequency(31, 0.35), rel=2e-4)


def test_no_common_mode_resonance(tmp_path):
    figures, errors = run(tmp_path, {**BASE, "cmsb": 10})
    assert errors == ["no common-mode resonance at code 31"] * 2
    for name in ("align_c31_v035_pct", "align_c31_v085_pct", "kvco_mhz_per_v", "lock_code"):
        assert name not in figures
    assert figures["f_c31_v085_ghz"] == pytest.approx(frequency(31, 0.85), rel=2e-4)
    assert "align_c0_v035_pct" in figures


def test_pair_without_margin(tmp_path):
    figures, errors = run(tmp_path, {**BASE, "gneg": 1e-3})
    assert errors == ["the pair does not cancel the tank loss"]
    for name in ("startup_margin", "kvco_mhz_per_v", "lock_code"):
        assert name not in figures


@pytest.mark.parametrize("line", ["btail tail ", "bgn gn ", "bcp0 cp0 "])
def test_missing_oxide_node(tmp_path, line):
    stub = STUB.read_text()
    assert stub.count(line) == 1
    figures, errors = run(tmp_path, BASE, stub.replace(line, line.rstrip() + "x "))
    assert errors == ["an oxide node is missing"]
    for name in ("oxide_pair_v", "oxide_var_v", "oxide_bank_v"):
        assert name not in figures
