from pathlib import Path

import pytest

from deck_copy import parse_unique_figures, replace_line, run_ngspice, substitute, with_stub, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "divider.sp"
CASES = ROOT / "tests" / "cases"
LABELS = ["4p3", "4p5", "4p7", "4p9", "5p1", "5p3", "5p5", "5p7"]
BAND_GHZ = [4.3, 4.5, 4.7, 4.9, 5.1, 5.3, 5.5, 5.7]
FIGURES = [f"sensitivity_mv_at_{label}" for label in LABELS] + ["sensitivity_mv", "sensitivity_ghz"]
BIAS = dict(vdd=1.2, vstart=0.9, latch=0, vleak=0, vgate=0.5, vmid=0.6, isupply=345e-6, ileak=0)


# the deck's bisection, in volts peak a side
def bisected(threshold, low=0.025, high=0.25, halvings=6):
    for _ in range(halvings):
        middle = (low + high) / 2
        if middle >= threshold:
            high = middle
        else:
            low = middle
    return high


# thresholds in volts peak a side, one for each band point
def run_deck(tmp_path, thresholds, ratio_below=31):
    text = DECK.read_text()
    text = replace_line(text, r"\.lib \$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/models/corner\w+\.lib \w+", "", DECK.name,
                        count=4)
    text = replace_line(text, r"\.include \.\./circuits/bias\.spice", ".include bias_stub.spice", DECK.name)
    text = replace_line(text, r"\.include \.\./circuits/cml_div2\.spice", ".include divider_stub.spice", DECK.name)
    for name in ["cml_to_cmos", "tspc_div2", "fb_divider"]:
        text = replace_line(text, rf"\.include \.\./circuits/{name}\.spice", "", DECK.name)

    # the stand-in has no inner nodes, so the split copy, the start state and the full runs go
    text = substitute(text, r"(?s)^\* the same chain split over three supplies.*?(?=^\* start state)", "", 1, DECK.name)
    text = substitute(text, r"^\.(ic|nodeset) .*\n(\+.*\n)*", "", 4, DECK.name)
    text = substitute(text, r"(?s)^\* full runs at 5\.000 GHz.*?(?=^\* a sweep run passes)", "", 1, DECK.name)
    text = substitute(text, r"(?s)^\* top input frequency.*?(?=^\.endc)", "", 1, DECK.name)
    # the stand-in's edges are straight ramps between breakpoints, so five steps a cycle read them exactly
    text = replace_line(text, r"    let tstep = 1 / \(50 \* \$f\)", "    let tstep = 1 / (5 * $f)", DECK.name)

    for line in [r"xdiv vdd 0 inp inn ib fb fb_divider", r"xbias vddb 0 pd ib_cp ib_vco ib ibs vref_mid vbank bias",
                 r"foreach f 4\.3e9 4\.5e9 4\.7e9 4\.9e9 5\.1e9 5\.3e9 5\.5e9 5\.7e9", r"set num_threads=1"]:
        replace_line(text, line, r"\g<0>", DECK.name)

    (tmp_path / "bias_stub.spice").write_text((CASES / "bias_stub.spice").read_text())
    (tmp_path / "divider_stub.spice").write_text((CASES / "divider_stub.spice").read_text())
    write_spiceinit(tmp_path)
    deck = tmp_path / "divider.sp"
    params = dict(BIAS, ratio_below=ratio_below, **{f"t{label}": value for label, value in zip(LABELS, thresholds)})
    deck.write_text(with_stub(text, "", params))
    run = run_ngspice(deck, timeout=120)
    figures = {name: value for name, value in parse_unique_figures(run.stdout).items() if name in FIGURES}
    return figures, run.stdout


def assert_failed(figures, stdout):
    assert "divider sensitivity failed" in stdout
    assert not figures


# known answers

# the worst point first, in the middle and last, with a tie that keeps the lower frequency
CASES_KNOWN = [
    pytest.param([0.140, 0.100, 0.080, 0.060, 0.050, 0.070, 0.090, 0.120], 0, id="worst_first"),
    pytest.param([0.060, 0.070, 0.080, 0.090, 0.100, 0.110, 0.120, 0.180], 7, id="worst_last"),
    pytest.param([0.050, 0.060, 0.150, 0.070, 0.080, 0.150, 0.060, 0.050], 2, id="tie_keeps_the_first"),
]


@pytest.mark.parametrize("thresholds, worst", CASES_KNOWN)
def test_known_answer(tmp_path, thresholds, worst):
    figures, _ = run_deck(tmp_path, thresholds)
    assert set(figures) == set(FIGURES)
    for label, threshold in zip(LABELS, thresholds):
        value = figures[f"sensitivity_mv_at_{label}"]
        assert value == pytest.approx(2e3 * bisected(threshold), abs=1e-3), label
        assert 2e3 * threshold <= value < 2e3 * threshold + 7.1, label
    assert figures["sensitivity_mv"] == pytest.approx(2e3 * bisected(thresholds[worst]), abs=1e-3)
    assert figures["sensitivity_ghz"] == pytest.approx(BAND_GHZ[worst], abs=1e-6)


def test_threshold_below_the_floor_reads_the_floor(tmp_path):
    figures, _ = run_deck(tmp_path, [0.01] * 7 + [0.2])
    assert figures["sensitivity_mv_at_4p3"] == pytest.approx(2e3 * bisected(0.025), abs=1e-3)
    assert figures["sensitivity_ghz"] == pytest.approx(5.7, abs=1e-6)


# inputs that must print no figure

def test_no_division_at_the_top_amplitude_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, [0.1] * 4 + [0.3] + [0.1] * 3))


def test_wrong_ratio_everywhere_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, [1.0] * 8))


def test_dead_output_fails(tmp_path):
    # a ratio of zero gives a pulse source with no period, which holds fb at its first level
    assert_failed(*run_deck(tmp_path, [1.0] * 8, ratio_below=0))
