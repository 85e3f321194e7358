from pathlib import Path

import pytest

from deck_copy import parse_figures, replace_line, require_line, run_ngspice, with_stub, write_spiceinit

DECK = Path(__file__).resolve().parents[1] / "benches" / "phase_test.sp"
STUB = Path(__file__).resolve().parent / "cases" / "pfd_phase_stub.spice"
FIGURES = ["threshold_ref_ps", "threshold_fb_ps", "fall_ref_lead_ps", "rise_ref_lead_ps", "fall_fb_lead_ps",
           "rise_fb_lead_ps"]

# bisection over 800 ps in seven halvings, the answer in the middle of the last bracket
RESOLUTION_PS = 800 / 2 ** 7 / 2 + 0.01

# phase_ok crosses 0.6 V 10 ps into its 20 ps ramp
RAMP_PS = 10


def run_deck(tmp_path, thr_ref=250e-12, thr_fb=400e-12, delay_fall=300e-12, delay_rise=500e-12, held=2,
             stub_lines=()):
    text = DECK.read_text()
    text = replace_line(text, r"\.lib \$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/models/corner\w+\.lib \w+", "", DECK.name,
                        count=3)
    text = replace_line(text, r"\.include \$PDK_ROOT/ihp-sg13g2/libs\.ref/sg13g2_stdcell/spice/sg13g2_stdcell\.spice",
                        "", DECK.name)
    values = f"thr_ref={thr_ref} thr_fb={thr_fb} delay_fall={delay_fall} delay_rise={delay_rise} held={held}"
    text = replace_line(text, r"\.include \.\./circuits/pfd\.spice", f".include pfd_phase_stub.spice\n.param {values}",
                        DECK.name)
    text = replace_line(text, r"xcup up vss cparasitic c=20f", "", DECK.name)
    text = replace_line(text, r"xcupb upb vss cparasitic c=20f", "", DECK.name)
    text = replace_line(text, r"xcdn dn vss cparasitic c=20f", "", DECK.name)
    text = replace_line(text, r"xcdnb dnb vss cparasitic c=20f", "", DECK.name)
    text = replace_line(text, r"xcok phase_ok vss cparasitic c=5f", "cok phase_ok vss 5f", DECK.name)

    # lines the stub's timing relies on
    for line in [r"xpfd vdd vss ref fb en up upb dn dnb phase_ok pfd", r"\.param lag=0 ten=0\.3n hold_ref=0 hold_fb=0",
                 r"vref refs refj pulse\(0 \{vdd\} \{1\.2n \+ max\(-lag, 0\)\} 40p 40p 3\.16n 6\.4n\)",
                 r"vfb fbs fbj pulse\(0 \{vdd\} \{1\.2n \+ max\(lag, 0\)\} 40p 40p 3\.16n 6\.4n\)",
                 r"vjref refj 0 pulse\(0 \{-vdd \* hold_ref\} \{14n \+ max\(-lag, 0\)\} 40p 40p 960p 1\)",
                 r"vjfb fbj 0 pulse\(0 \{-vdd \* hold_fb\} \{14n \+ max\(lag, 0\)\} 40p 40p 960p 1\)",
                 r"set num_threads=1"]:
        require_line(text, line, DECK.name)

    stub = STUB.read_text()
    for pattern, replacement in stub_lines:
        stub = replace_line(stub, pattern, replacement, STUB.name)
    (tmp_path / STUB.name).write_text(stub)
    write_spiceinit(tmp_path)
    deck = tmp_path / DECK.name
    deck.write_text(with_stub(text, "", dict(vdd=1.2)))
    run = run_ngspice(deck, timeout=120)
    return parse_figures(run.stdout), run.stdout


def assert_failed(figures, stdout):
    assert "phase_test measures failed" in stdout
    assert not set(FIGURES) & set(figures)


# known answers, the larger threshold on each side in turn

@pytest.mark.parametrize("thr_ref, thr_fb", [(250e-12, 400e-12), (400e-12, 250e-12)], ids=["fb_wider", "ref_wider"])
def test_thresholds(tmp_path, thr_ref, thr_fb):
    figures, stdout = run_deck(tmp_path, thr_ref=thr_ref, thr_fb=thr_fb)
    assert set(FIGURES) <= set(figures), stdout
    assert figures["threshold_ref_ps"] == pytest.approx(thr_ref * 1e12, abs=RESOLUTION_PS)
    assert figures["threshold_fb_ps"] == pytest.approx(thr_fb * 1e12, abs=RESOLUTION_PS)


def test_hold_edges(tmp_path):
    figures, stdout = run_deck(tmp_path, delay_fall=300e-12, delay_rise=500e-12)
    assert set(FIGURES) <= set(figures), stdout
    for side in ("ref", "fb"):
        assert figures[f"fall_{side}_lead_ps"] == pytest.approx(300 + RAMP_PS, abs=1)
        assert figures[f"rise_{side}_lead_ps"] == pytest.approx(500 + RAMP_PS, abs=1)


# detectors that must print no figure

def test_threshold_past_the_sweep_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, thr_ref=900e-12))


def test_hold_of_one_cycle_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, held=1))


PHASE_OK = r"vok phase_ok vss pwl\(.*\n\+ .*"
BROKEN = {
    "stuck_high": (PHASE_OK, "vok phase_ok vss {vdd}"),
    "stuck_low": (PHASE_OK, "vok phase_ok vss 0"),
    "mid_rail": (PHASE_OK, "vok phase_ok vss {vdd / 2}"),
    "ignores_en": (r"\.param ok_level = .*", ".param ok_level = {lag < thr_ref ? (-lag < thr_fb ? vdd : 0) : 0}"),
}


@pytest.mark.parametrize("line", BROKEN.values(), ids=BROKEN.keys())
def test_broken_detector_fails(tmp_path, line):
    assert_failed(*run_deck(tmp_path, stub_lines=[line]))
