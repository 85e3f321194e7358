import math
import re
from pathlib import Path

import pytest

from deck_copy import parse_unique_figures, require_line, run_ngspice, substitute, with_stub

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "osc.sp"
STUB = ROOT / "tests" / "cases" / "vco_stub.spice"

VDD = 1.2
CODES = range(32)
TABLE = (0, 15, 31)
TAGS = (0.35, 0.45, 0.55, 0.65, 0.75, 0.85)
EDGES = (0.35, 0.85)
RAILS = (0.0, VDD)

# stand-in tank: 5.5 GHz at code 0 and 5.0 GHz at code 17 (vtune 0.6 V), 1/f^2 linear in the code
F_TOP = 5.5
XZERO = 1 / F_TOP**2
XSTEP = (1 / 5.0**2 - XZERO) / 17
LCM = 0.5e-9
CCM = 0.4e-12
CUNIT = 7e-15
RCM = 500.0
RDM = 1000.0

BASE = dict(
    vdd=VDD, xzero=XZERO, xstep=XSTEP, ktune=0.1, kbow=0.1, azero=0.8, aslope=-0.01, atune=0.1,
    deadcode=-10, deadtune=0, rcm=RCM, lcm=LCM, ccm=CCM, cunit=CUNIT, cmsb=1, rdm=RDM, cdm=0.75e-12,
    gneg=3e-3, gcode=0.01, icore=3.4e-3,
    taildc=0.3, tailgain=0.5, gatedc=0.85, gainga=0.5, gaingb=0.2, upperdc=1.0, gaingc=0.3, gaingd=0.05,
    rda4=0.4, rdb4=0.1, rcp4=0.1, rda0=0.1, rcp0=0.1, kdrift=0, kdcode=0, tquit=1,
)

# the same stand-in with every slope reversed, so that each worst pick moves to the other end
REVERSED = dict(kbow=-0.05, aslope=0.01, atune=-0.1, gcode=-0.01)


def frequency(params, code, tune):
    return (1 / math.sqrt(params["xzero"] + params["xstep"] * code)
            + params["ktune"] * (1 + code / 31) * (tune - 0.6) + params["kbow"] * (tune - 0.6) ** 2)


def amplitude(params, code, tune):
    return params["azero"] + params["aslope"] * code + params["atune"] * (tune - 0.6)


def margin(params, code):
    return 2 * params["gneg"] * (1 + params["gcode"] * code) / (1 / params["rcm"] + 2 / params["rdm"])


def cm_resonance(code):
    return 1 / (2 * math.pi * math.sqrt(LCM * (CCM + code * CUNIT)))


def tag(tune):
    return f"{round(tune * 100):03d}"


def candidates(params):
    return [code for code in CODES if abs(frequency(params, code, 0.6) - 5) < 0.04]


def lock_bands(params):
    return [code for code in candidates(params)
            if frequency(params, code, EDGES[0]) <= 5 <= frequency(params, code, EDGES[1])]


def expected_lock(params):
    bands = lock_bands(params)
    slopes = [(frequency(params, code, high) - frequency(params, code, low)) / 0.1 * 1e3
              for code in bands for low, high in zip(TAGS, TAGS[1:])]
    amplitudes = [amplitude(params, code, tune) for code in bands for tune in TAGS]
    steps = [abs(frequency(params, code, 0.6) - frequency(params, other, 0.6)) * 1e3
             for code in bands for other in (code - 1, code + 1) if 0 <= other <= 31]
    best = None
    for code in bands:
        points = [(tune, frequency(params, code, tune)) for tune in TAGS]
        for (v1, f1), (v2, f2) in zip(points, points[1:]):
            if f1 <= 5 <= f2:
                crossing = v1 + (v2 - v1) * (5 - f1) / (f2 - f1)
                if best is None or abs(crossing - 0.6) < abs(best[1] - 0.6):
                    best = (code, crossing)
    return {
        "lock_bands": len(bands), "lock_code": best[0], "lock_vtune_v": best[1],
        "gain_min_mhz_per_v": min(slopes), "gain_max_mhz_per_v": max(slopes),
        "band_step_mhz": max(steps), "window_over_step": min(slopes) * 0.5 / max(steps),
        "startup_margin_lock": min(margin(params, code) for code in bands),
        "amp_lock_min_vpk": min(amplitudes), "amp_lock_max_vpk": max(amplitudes),
    }


def transient_runs(params):
    """(code, tune, oxide groups) of every transient the deck runs, in its own order."""
    runs = [(code, 0.6, ("pair", "bank")) for code in CODES]
    full = set(candidates(params))
    for code in list(TABLE) + [code for code in sorted(full) if code not in TABLE]:
        tunes = (0.6, *TAGS) if code in full else EDGES
        runs += [(code, tune, ("pair", "var", "bank")) for tune in tunes]
    runs += [(0, tune, ("rail",)) for tune in RAILS]
    return runs


def oxide_terms(params):
    terms = {}

    def keep(name, value):
        terms[name] = max(terms.get(name, 0.0), value)

    for code, tune, groups in transient_runs(params):
        half = amplitude(params, code, tune) / 2
        if "var" in groups or "rail" in groups:
            rail = "rail_" if "rail" in groups else ""
            keep(rail + "gate_a", abs(params["gatedc"] - tune) + abs(params["gainga"]) * half)
            keep(rail + "gate_b", abs(params["gatedc"] - tune) + abs(params["gaingb"]) * half)
            keep(rail + "upper_c", abs(params["upperdc"] - tune) + abs(params["gaingc"]) * half)
            keep(rail + "upper_d", abs(params["upperdc"] - tune) + abs(params["gaingd"]) * half)
        if "pair" in groups:
            keep("tail_outn", abs(VDD - params["taildc"]) + abs(1 + params["tailgain"]) * half)
            keep("tail_outp", abs(VDD - params["taildc"]) + abs(1 - params["tailgain"]) * half)
            keep("drains", 2 * half)
        if "bank" in groups:
            for node in ("da4", "db4", "cp4"):
                keep(node, VDD * ((code >> 4) & 1) + abs(params["r" + node]) * half)
            for node in ("da0", "cp0"):
                keep(node, VDD * (code & 1) + abs(params["r" + node]) * half)
    return terms


OXIDE_GROUPS = {
    "oxide_pair_v": ("tail_outn", "tail_outp", "drains"),
    "oxide_var_v": ("gate_a", "gate_b", "upper_c", "upper_d", "rail_gate_a", "rail_gate_b", "rail_upper_c",
                    "rail_upper_d"),
    "oxide_bank_v": ("da4", "db4", "cp4", "da0", "cp0"),
}

# each case puts the worst of every oxide group on another term
WORST = {
    "tail_outn-rail_upper_c-da4": {},
    "tail_outp-gate_a-db4": dict(tailgain=-0.5, azero=0.3, aslope=0.03, gatedc=0.1, gainga=2.0, upperdc=0.2,
                                 gaingc=0.1, gaingd=0.1, rda4=0.1, rdb4=0.4),
    "drains-gate_b-cp4": dict(taildc=VDD, tailgain=0, azero=0.3, aslope=0.02, gatedc=0.9, gainga=0.2,
                                   gaingb=1.5, upperdc=0.5, gaingc=0.1, gaingd=0.1, rda4=0.1, rcp4=0.4),
    "tail_outn-rail_upper_d-da0": dict(gaingc=0.1, gaingd=1.0, rda4=0.1, rda0=0.4),
    "drains-upper_c-cp0": dict(taildc=VDD, tailgain=0, azero=0.3, aslope=0.03, gatedc=0.2, gainga=0.1, gaingb=0.1,
                               upperdc=0.1, gaingc=2.0, gaingd=0.2, rda4=0.1, rcp0=0.4),
}
NOMINAL = "tail_outn-rail_upper_c-da4"


def stub_deck(params, stub_text):
    text = DECK.read_text()
    text = substitute(text, r"^\.lib .*\n", "", 4, DECK.name)
    text = substitute(text, r"^\.include \.\./circuits/.*\n", "", 10, DECK.name)
    text = substitute(text, r"^xbias vdd 0 pdbias ib_cp ib_vco ib_cml ib_buf vref_mid vbank bias\n", "", 1, DECK.name)
    text = substitute(text, r"^xdiv vdd 0 outp outn d2p d2n ib_cml cml_div2\n", "", 1, DECK.name)
    text = substitute(text, r"^xbuf vdd 0 outp outn clkp clkn ib_buf cml_buffer\n", "", 1, DECK.name)
    text = substitute(text, r"^x\w+ \w+ 0 cparasitic c=\d+f .*\n", "", 6, DECK.name)
    # the start-up kick is dropped because its held voltage would drive the stand-in's ac network
    text = substitute(text, r"^\.ic .*\n", "", 1, DECK.name)
    require_line(text, r"xvco vddosc 0 outp outn vtune ib_vco pd vbank b0 b1 b2 b3 b4 vco", DECK.name)
    return with_stub(text, stub_text, params)


def run(tmp_path, params, stub_text=None):
    deck = tmp_path / "osc.sp"
    deck.write_text(stub_deck(params, stub_text or STUB.read_text()))
    result = run_ngspice(deck, timeout=300)
    log = result.stdout + result.stderr
    assert not re.search(r"^\w+ = \s*$", log, flags=re.M), "a figure was printed without a value"
    figures = parse_unique_figures(log)
    errors = re.findall(r"^error: (.*)$", log, flags=re.M)
    return figures, errors


RUNS = {}


def cached(tmp_path_factory, key, params):
    if key not in RUNS:
        RUNS[key] = (params, *run(tmp_path_factory.mktemp("osc"), params))
    return RUNS[key]


@pytest.fixture(scope="module", params=["base", "reversed"])
def ordered(tmp_path_factory, request):
    params = {**BASE, **WORST[NOMINAL]} if request.param == "base" else {**BASE, **REVERSED}
    return cached(tmp_path_factory, request.param, params)


@pytest.fixture(scope="module", params=WORST)
def worst(tmp_path_factory, request):
    if request.param == NOMINAL:
        return request.param, cached(tmp_path_factory, "base", {**BASE, **WORST[NOMINAL]})
    return request.param, cached(tmp_path_factory, request.param, {**BASE, **WORST[request.param]})


# the two stand-ins pick their worst cases at opposite ends

def test_orders_differ():
    base, other = BASE, {**BASE, **REVERSED}
    assert lock_bands(base) == lock_bands(other) == [16, 17, 18]
    for params in (base, other):
        assert len({round(margin(params, code), 6) for code in lock_bands(params)}) == 3
    assert min(CODES, key=lambda code: margin(base, code)) == 0
    assert min(CODES, key=lambda code: margin(other, code)) == 31
    assert min(CODES, key=lambda code: amplitude(base, code, 0.6)) == 31
    assert min(CODES, key=lambda code: amplitude(other, code, 0.6)) == 0


# start-up margin

def test_startup_margin(ordered):
    params, figures, errors = ordered
    assert errors == []
    assert figures["startup_margin_c0"] == pytest.approx(margin(params, 0), rel=1e-3)
    assert figures["startup_margin_c31"] == pytest.approx(margin(params, 31), rel=1e-3)
    assert figures["startup_margin_min"] == pytest.approx(min(margin(params, code) for code in CODES), rel=1e-3)


# lock bands, gain, band step and amplitude

def test_lock_figures(ordered):
    params, figures, _ = ordered
    expected = expected_lock(params)
    assert figures["lock_bands"] == expected["lock_bands"]
    assert figures["lock_code"] == expected["lock_code"]
    assert figures["lock_vtune_v"] == pytest.approx(expected["lock_vtune_v"], abs=2e-3)
    for name in ("gain_min_mhz_per_v", "gain_max_mhz_per_v", "window_over_step"):
        assert figures[name] == pytest.approx(expected[name], rel=1e-2), name
    for name in ("band_step_mhz", "startup_margin_lock", "amp_lock_min_vpk", "amp_lock_max_vpk"):
        assert figures[name] == pytest.approx(expected[name], rel=3e-3), name
    assert figures["i_core_ma"] == pytest.approx(3.4, rel=1e-3)


def test_gain_extremes_move_with_the_bow():
    base = expected_lock(BASE)
    other = expected_lock({**BASE, **REVERSED})
    assert base["gain_max_mhz_per_v"] > 1.05 * other["gain_max_mhz_per_v"]
    assert other["gain_min_mhz_per_v"] > 1.05 * base["gain_min_mhz_per_v"]


def test_least_amplitude(ordered):
    params, figures, _ = ordered
    assert figures["amp_min_vpk"] == pytest.approx(min(amplitude(params, code, 0.6) for code in CODES), rel=3e-3)
    largest = max(amplitude(params, code, tune) for code, tune, groups in transient_runs(params) if "rail" not in groups)
    assert figures["amp_max_vpk"] == pytest.approx(largest, rel=3e-3)


# frequency table and alignment

def test_frequency_and_alignment(ordered):
    params, figures, _ = ordered
    table = {name for name in figures if re.fullmatch(r"f_c\d+_v\d+_ghz", name)}
    points = {(code, tune) for code in TABLE for tune in EDGES} | {(code, tune) for code in candidates(params)
                                                                   for tune in TAGS}
    assert table == {f"f_c{code}_v{tag(tune)}_ghz" for code, tune in points}
    for code, tune in points:
        name = f"f_c{code}_v{tag(tune)}_ghz"
        assert figures[name] == pytest.approx(frequency(params, code, tune), rel=2e-4), name
    for code in TABLE:
        for tune in EDGES:
            expected = (cm_resonance(code) / (2e9 * frequency(params, code, tune)) - 1) * 100
            assert figures[f"align_c{code}_v{tag(tune)}_pct"] == pytest.approx(expected, abs=0.02)


# oxide worst cases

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

def test_oscillation_that_dies_in_the_window(tmp_path):
    figures, errors = run(tmp_path, {**BASE, "deadcode": 31, "deadtune": 0.85})
    assert errors == ["no oscillation at code 31, vtune 085"]
    for name in ("f_c31_v085_ghz", "align_c31_v085_pct", "gain_min_mhz_per_v", "lock_code", "startup_margin_lock"):
        assert name not in figures
    assert figures["f_c31_v035_ghz"] == pytest.approx(frequency(BASE, 31, 0.35), rel=2e-4)


def test_oscillation_that_dies_in_the_scan(tmp_path):
    figures, errors = run(tmp_path, {**BASE, "deadcode": 5, "deadtune": 0.6})
    assert errors == ["no oscillation at code 5, vtune 060"]
    for name in ("amp_min_vpk", "gain_min_mhz_per_v", "lock_code"):
        assert name not in figures
    assert "startup_margin_min" in figures


def test_no_differential_resonance(tmp_path):
    figures, errors = run(tmp_path, {**BASE, "cdm": 3e-12})
    assert errors == [f"no tank resonance in the small-signal run at code {code}" for code in CODES]
    for name in ("startup_margin_c0", "startup_margin_c31", "startup_margin_min", "startup_margin_lock"):
        assert name not in figures
    assert figures["f_c0_v035_ghz"] == pytest.approx(frequency(BASE, 0, 0.35), rel=2e-4)


def test_no_common_mode_resonance(tmp_path):
    figures, errors = run(tmp_path, {**BASE, "cmsb": 10})
    assert errors == ["no common-mode resonance at code 31"] * 2
    for name in ("align_c31_v035_pct", "align_c31_v085_pct", "gain_max_mhz_per_v", "lock_code"):
        assert name not in figures
    assert figures["f_c31_v085_ghz"] == pytest.approx(frequency(BASE, 31, 0.85), rel=2e-4)
    assert "align_c0_v035_pct" in figures


def test_no_band_at_5_ghz(tmp_path):
    high = {**BASE, "xzero": 1 / 6.5**2, "xstep": (1 / 5.8**2 - 1 / 6.5**2) / 31}
    assert candidates(high) == []
    figures, errors = run(tmp_path, high)
    assert errors == ["no band reaches 5 GHz inside the window"]
    for name in ("lock_bands", "lock_code", "gain_min_mhz_per_v", "gain_max_mhz_per_v", "amp_lock_min_vpk"):
        assert name not in figures
    assert "amp_min_vpk" in figures


@pytest.mark.parametrize("line", ["btail tail ", "bgb gb ", "bgd gd ", "bcp0 cp0 "])
def test_missing_oxide_node(tmp_path, line):
    stub = STUB.read_text()
    assert stub.count(line) == 1
    figures, errors = run(tmp_path, BASE, stub.replace(line, line.rstrip() + "x "))
    assert errors == ["an oxide node is missing"]
    for name in ("oxide_pair_v", "oxide_var_v", "oxide_bank_v"):
        assert name not in figures


# drift of the settled runs

DRIFT = 300.0


def drift(params, code):
    """Frequency change of the stand-in in MHz/us (its rate is in GHz/s)."""
    return params["kdrift"] * (1 + params["kdcode"] * (code - 17)) / 1e3


@pytest.mark.parametrize("rate, slope, worst", [(DRIFT, 0.5, 18), (DRIFT, -0.5, 16), (-DRIFT, 0.5, 18)])
def test_drift(tmp_path, rate, slope, worst):
    params = {**BASE, "kdrift": rate, "kdcode": slope}
    assert abs(drift(params, 16)) != abs(drift(params, 18))
    figures, errors = run(tmp_path, params)
    assert errors == []
    for code in candidates(params):
        assert figures[f"drift_c{code}_mhz_per_us"] == pytest.approx(drift(params, code), rel=1e-2), code
    assert figures["drift_mhz_per_us"] == pytest.approx(abs(drift(params, worst)), rel=1e-2)
    assert figures["drift_mhz_per_us"] == pytest.approx(max(abs(drift(params, code)) for code in lock_bands(params)),
                                                        rel=1e-2)


def test_oscillation_that_stops_in_the_settled_run(tmp_path):
    figures, errors = run(tmp_path, {**BASE, "tquit": 700e-9})
    expected = []
    for code in candidates(BASE):
        expected.append(f"no oscillation in the drift windows at code {code}")
        expected += [f"no oscillation at code {code}, vtune {tag(tune)}" for tune in TAGS]
    assert errors == expected
    for name in ("drift_mhz_per_us", "lock_code", "gain_min_mhz_per_v"):
        assert name not in figures
    assert not [name for name in figures if name.startswith("drift_c")]
    assert figures["f_c0_v035_ghz"] == pytest.approx(frequency(BASE, 0, 0.35), rel=2e-4)
