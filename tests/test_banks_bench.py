from pathlib import Path

import pytest

from deck_copy import parse_unique_figures, require_line, run_ngspice, substitute, with_stub, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "banks.sp"
STUB = ROOT / "tests" / "cases" / "banks_ideal.spice"

FF = 1e-15
PAIR = 1e-12

# stand-in bank: 7 fF differential and 4 fF common-mode steps
BASE = dict(vdd=1.2, cfloat=200 * FF, cfixed=300 * FF, dunit=10 * FF, cunit=4 * FF, invert=0, failat=99,
            at1=99, sense1=1, cdm1=0, ccm1=0, cside1=0,
            at2=99, sense2=1, cdm2=0, ccm2=0, cside2=0)
STEP_DM = 7.0
STEP_CM = 4.0

FIGURES = ("step_dnl_lsb", "worst_step_code", "mean_step_ff", "step_min_ff", "step_max_ff", "c_dm_code0_ff",
           "c_dm_code31_ff", "cm_step_dnl_lsb", "cm_worst_step_code", "cm_mean_step_ff", "cm_step_min_ff",
           "cm_step_max_ff", "c_cm_code0_ff", "c_cm_code31_ff")


def stub_deck(stub):
    text = DECK.read_text()
    text = substitute(text, r"^\.lib .*\n", "", 2, DECK.name)
    text = substitute(text, r"^\.include \.\./circuits/tank_banks\.spice\n", "", 1, DECK.name)
    text = substitute(text, r"^xcvk vbank 0 cap_cmim .*$", "ccvk vbank 0 5p", 1, DECK.name)
    require_line(text, r"xbanks outp outn vdd 0 vbank b0 b1 b2 b3 b4 tank_banks", DECK.name)
    return text


def run(tmp_path, params, stub=None):
    deck = tmp_path / "banks.sp"
    deck.write_text(with_stub(stub_deck(stub), STUB.read_text() if stub is None else stub, params))
    write_spiceinit(tmp_path)
    result = run_ngspice(deck, timeout=120)
    log = result.stdout + result.stderr
    return parse_unique_figures(log), log


# known answer: the stand-in's capacitances by hand

def series(first, second):
    return first * second / (first + second) if first and second else 0.0


def present(params, stage, code):
    return (code - params[f"at{stage}"] + 0.5) * params[f"sense{stage}"] > 0


def capacitances(params):
    differential, common = [], []
    for code in range(32):
        cdm = params["cfloat"] + params["cfixed"] / 2 + code * (params["dunit"] + params["cunit"]) / 2 + PAIR
        ccm = params["cfixed"] + code * params["cunit"]
        for stage in (1, 2):
            if present(params, stage, code):
                cdm += params[f"cdm{stage}"] + params[f"cside{stage}"] / 4
                ccm += series(PAIR, params[f"ccm{stage}"] / 2) + params[f"cside{stage}"] / 2
        differential.append(cdm / FF)
        common.append(ccm / FF)
    return differential, common


def nonlinearity(values):
    steps = [high - low for low, high in zip(values, values[1:])]
    mean = sum(steps) / len(steps)
    deviations = [abs(step - mean) / mean for step in steps]
    worst = max(range(len(steps)), key=lambda index: deviations[index])
    return deviations[worst], worst, mean, min(steps), max(steps)


def expected(params):
    differential, common = capacitances(params)
    dnl, worst, mean, low, high = nonlinearity(differential)
    cm_dnl, cm_worst, cm_mean, cm_low, cm_high = nonlinearity(common)
    return dict(step_dnl_lsb=dnl, worst_step_code=worst, mean_step_ff=mean, step_min_ff=low, step_max_ff=high,
                c_dm_code0_ff=differential[0], c_dm_code31_ff=differential[31],
                cm_step_dnl_lsb=cm_dnl, cm_worst_step_code=cm_worst, cm_mean_step_ff=cm_mean,
                cm_step_min_ff=cm_low, cm_step_max_ff=cm_high, c_cm_code0_ff=common[0], c_cm_code31_ff=common[31])


# the worst of equal steps is rounding noise, so its code is compared only under a fault
def check(figures, params):
    assert sorted(figures) == sorted(FIGURES)
    known = expected(params)
    for name, value in known.items():
        if name.endswith("worst_step_code"):
            if known[name.replace("worst_step_code", "step_dnl_lsb")] > 1e-3:
                assert figures[name] == value, name
        elif name.endswith("dnl_lsb"):
            assert figures[name] == pytest.approx(value, abs=1e-4), name
        else:
            assert figures[name] == pytest.approx(value, rel=1e-4), name


# an extra step of x on a unit step u is 1.5 times the mean when 31 (u + x) = 1.5 (31 u + x)
def extra_for_half(unit):
    return 15.5 / 29.5 * unit


# equal steps

def test_equal_steps(tmp_path):
    figures, log = run(tmp_path, BASE)
    assert "error" not in log
    check(figures, BASE)
    assert figures["step_dnl_lsb"] < 1e-4
    assert figures["cm_step_dnl_lsb"] < 1e-4
    assert figures["mean_step_ff"] == pytest.approx(STEP_DM, rel=1e-4)
    assert figures["cm_mean_step_ff"] == pytest.approx(STEP_CM, rel=1e-4)
    assert figures["c_dm_code0_ff"] == pytest.approx(1350.0, rel=1e-4)
    assert figures["c_cm_code0_ff"] == pytest.approx(300.0, rel=1e-4)


# one step 1.5 times the mean, at either end and in the middle

@pytest.mark.parametrize("code", [1, 16, 31])
def test_one_large_step(tmp_path, code):
    params = {**BASE, "at1": code, "cdm1": extra_for_half(STEP_DM) * FF}
    figures, _ = run(tmp_path, params)
    check(figures, params)
    assert figures["step_dnl_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert figures["worst_step_code"] == code - 1
    assert figures["cm_step_dnl_lsb"] < 1e-4


def test_halved_step(tmp_path):
    params = {**BASE, "at1": 20, "sense1": -1, "cdm1": STEP_DM / 2 * FF}
    figures, _ = run(tmp_path, params)
    check(figures, params)
    assert figures["step_dnl_lsb"] > 0.45
    assert figures["worst_step_code"] == 19
    assert figures["step_min_ff"] == pytest.approx(STEP_DM / 2, rel=1e-3)


# the larger of two faults is the worst, in either order

@pytest.mark.parametrize("first, second, worst", [(0.6, 0.3, 4), (0.3, 0.6, 26)])
def test_two_steps(tmp_path, first, second, worst):
    params = {**BASE, "at1": 5, "cdm1": first * STEP_DM * FF, "at2": 27, "cdm2": second * STEP_DM * FF}
    figures, _ = run(tmp_path, params)
    check(figures, params)
    assert figures["worst_step_code"] == worst


# each mode sees its own fault

def test_common_mode_fault(tmp_path):
    # a 2 fF step per side from the midpoint cap, through the 1 pF pair
    middle = 2 / (1 / (2 * FF) - 1 / PAIR)
    params = {**BASE, "at1": 10, "ccm1": middle}
    figures, _ = run(tmp_path, params)
    check(figures, params)
    assert figures["cm_step_dnl_lsb"] > 0.4
    assert figures["cm_worst_step_code"] == 9
    assert figures["step_dnl_lsb"] < 1e-4


def test_differential_fault(tmp_path):
    params = {**BASE, "at1": 10, "cdm1": 3.5 * FF}
    figures, _ = run(tmp_path, params)
    check(figures, params)
    assert figures["step_dnl_lsb"] > 0.4
    assert figures["worst_step_code"] == 9
    assert figures["cm_step_dnl_lsb"] < 1e-4


# a load on one side only counts at a quarter in antiphase and at half per side in common mode
def test_one_sided_load(tmp_path):
    params = {**BASE, "at1": 12, "cside1": 8 * FF}
    figures, _ = run(tmp_path, params)
    check(figures, params)
    assert figures["step_max_ff"] == pytest.approx(STEP_DM + 2, rel=1e-3)
    assert figures["cm_step_max_ff"] == pytest.approx(STEP_CM + 4, rel=1e-3)


# failed runs and broken banks print no figure

def test_run_failing_at_one_code(tmp_path):
    figures, log = run(tmp_path, {**BASE, "failat": 17})
    assert "error: the differential run failed" in log
    assert "error: the common-mode run failed" in log
    assert figures == {}


def test_missing_bank(tmp_path):
    stub = STUB.read_text().replace(".subckt tank_banks ", ".subckt other_banks ")
    figures, _ = run(tmp_path, BASE, stub)
    assert figures == {}


def test_falling_bank(tmp_path):
    figures, log = run(tmp_path, {**BASE, "invert": 1})
    assert "error: the differential capacitance does not rise with the code" in log
    assert "error: the common-mode capacitance does not rise with the code" in log
    assert figures == {}
