from pathlib import Path

import numpy as np
import pytest

from deck_copy import parse_figures, replace_line, require_line, run_ngspice, with_stub, write_spiceinit

DECK = Path(__file__).resolve().parents[1] / "benches" / "pfd_cp.sp"
CASES = Path(__file__).resolve().parent / "cases"
FIGURES = ["iup_ua_at_0p35", "idn_ua_at_0p35", "mismatch_pct_at_0p35", "iup_ua_at_0p6", "idn_ua_at_0p6",
           "mismatch_pct_at_0p6", "iup_ua_at_0p85", "idn_ua_at_0p85", "mismatch_pct_at_0p85", "reset_delay_ps",
           "reset_pulse_ps", "overlap_offset_ps", "static_offset_ps", "ua_per_ps", "ua_per_ps_ideal", "pfd_ua",
           "pfd_uw", "cp_ua"]
VOLTAGES = ["0p35", "0p6", "0p85"]
LAGS_PS = np.array([-20.0, 20.0, 0.0])

# known answers of pfd_ideal.spice and cp_ideal.spice
PERIOD_PS = 6400.0
OVERLAP_PS = 300.0
RESET_DELAY_PS = 150.0
PFD_UA = 60.0
CP_STATIC_UA = 400.0
BIAS = dict(vdd=1.2, vstart=0.9, latch=0, vleak=0, vgate=0.5, vmid=0.6, isupply=345e-6, ileak=0)


# up and dn are in uA at vout = 0.35, 0.6 and 0.85 V, and the leak in uA is sourced into vout
def run_deck(tmp_path, up, dn, leak=0.0, pfd_lines=()):
    text = DECK.read_text()
    text = replace_line(text, r"\.lib \$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/models/corner\w+\.lib \w+", "", DECK.name,
                        count=4)
    text = replace_line(text, r"\.include \$PDK_ROOT/ihp-sg13g2/libs\.ref/sg13g2_stdcell/spice/sg13g2_stdcell\.spice",
                        "", DECK.name)
    text = replace_line(text, r"\.include \.\./circuits/pfd\.spice", ".include pfd_ideal.spice", DECK.name)
    currents = " ".join(f"{name}_{level}={value}u" for name, values in (("up", up), ("dn", dn))
                        for level, value in zip(("low", "mid", "high"), values))
    text = replace_line(text, r"\.include \.\./circuits/cp\.spice", f".include cp_ideal.spice\n.param {currents} leak={leak}u",
                        DECK.name)
    text = replace_line(text, r"\.include \.\./circuits/bias\.spice", ".include bias_stub.spice", DECK.name)

    # lines the stand-ins and the expected answers rely on
    for line in [r"xbias vddb vss pd ib ib_vco ib_cml ib_buf vref_mid vbank bias",
                 r"xpfd vddp vss ref fb en up upb dn dnb phase_ok pfd", r"xcp vddc vss ib up upb dn dnb vout vout cp",
                 r"vref refs 0 pulse\(0 \{vdd\} \{tref\} 40p 40p 3\.16n 6\.4n\)",
                 r"vfb fbs 0 pulse\(0 \{vdd\} \{tfb\} 40p 40p 3\.16n 6\.4n\)",
                 r"vo vout 0 \{vtune\}", r"foreach vt 0\.35 0\.6 0\.85", r"foreach start 0\.98n 1\.02n 1n",
                 r"set num_threads=1"]:
        require_line(text, line, DECK.name)

    detector = (CASES / "pfd_ideal.spice").read_text()
    for pattern, replacement in pfd_lines:
        detector = replace_line(detector, pattern, replacement, "pfd_ideal.spice")
    (tmp_path / "pfd_ideal.spice").write_text(detector)
    (tmp_path / "cp_ideal.spice").write_text((CASES / "cp_ideal.spice").read_text())
    (tmp_path / "bias_stub.spice").write_text((CASES / "bias_stub.spice").read_text())

    write_spiceinit(tmp_path)
    deck = tmp_path / "pfd_cp.sp"
    deck.write_text(with_stub(text, "", BIAS))
    run = run_ngspice(deck, timeout=120)
    return parse_figures(run.stdout), run.stdout


def expected(up, dn, leak):
    up, dn = np.asarray(up, float), np.asarray(dn, float)
    iup = up + leak
    idn = dn - leak
    mismatch = 200 * (iup - idn) / (iup + idn)

    # average current over whole cycles at vout = 0.6 V, against the lag of fbd behind refd
    up_width = np.maximum(LAGS_PS, 0) + OVERLAP_PS
    dn_width = np.maximum(-LAGS_PS, 0) + OVERLAP_PS
    average = (up[1] * up_width - dn[1] * dn_width) / PERIOD_PS + leak
    slope, intercept = np.polyfit(LAGS_PS, average, 1)

    answer = {}
    for index, voltage in enumerate(VOLTAGES):
        answer[f"iup_ua_at_{voltage}"] = iup[index]
        answer[f"idn_ua_at_{voltage}"] = idn[index]
        answer[f"mismatch_pct_at_{voltage}"] = mismatch[index]
    answer.update(reset_delay_ps=RESET_DELAY_PS, reset_pulse_ps=OVERLAP_PS,
                  overlap_offset_ps=OVERLAP_PS * np.max(np.abs(mismatch)) / 100,
                  static_offset_ps=-intercept / slope, ua_per_ps=slope, ua_per_ps_ideal=iup[1] / PERIOD_PS,
                  pfd_ua=PFD_UA, pfd_uw=PFD_UA * 1.2, cp_ua=CP_STATIC_UA + up[1] * OVERLAP_PS / PERIOD_PS)
    return answer


def assert_failed(figures, stdout):
    assert "pfd_cp measures failed" in stdout
    assert not set(FIGURES) & set(figures)


# known answers

# The leak sinks 0.5 uA in the first case and sources it in the second, for +12.8 ps and
# -12.8 ps of offset, and the largest mismatch is last and negative, then first and positive.
CASES_KNOWN = [
    pytest.param([252.5, 250.0, 242.5], [250.0, 250.0, 250.0], -0.5, 12.8, -3.452, id="worst_last_negative"),
    pytest.param([258.0, 250.0, 248.0], [250.0, 250.0, 250.0], 0.5, -12.8, 3.543, id="worst_first_positive"),
]


@pytest.mark.parametrize("up, dn, leak, offset_ps, worst_pct", CASES_KNOWN)
def test_known_answer(tmp_path, up, dn, leak, offset_ps, worst_pct):
    figures, _ = run_deck(tmp_path, up, dn, leak)
    answer = expected(up, dn, leak)
    assert answer["static_offset_ps"] == pytest.approx(offset_ps, abs=0.01)
    mismatches = [answer[f"mismatch_pct_at_{voltage}"] for voltage in VOLTAGES]
    assert max(mismatches, key=abs) == pytest.approx(worst_pct, abs=0.001)
    assert set(FIGURES) <= set(figures)

    for name in FIGURES:
        assert figures[name] == pytest.approx(answer[name], rel=1e-4, abs=1e-6), name
    assert figures["static_offset_ps"] == pytest.approx(offset_ps, abs=0.01)
    assert figures["overlap_offset_ps"] == pytest.approx(OVERLAP_PS * abs(worst_pct) / 100, abs=0.01)


def test_unequal_pumps_at_the_sweep_point(tmp_path):
    # up 2 % strong at 0.6 V, so the overlap alone moves the zero-current skew early
    up, dn = [250.0, 255.0, 250.0], [250.0, 250.0, 250.0]
    figures, _ = run_deck(tmp_path, up, dn)
    answer = expected(up, dn, 0.0)
    assert answer["static_offset_ps"] == pytest.approx(-6.07, abs=0.01)
    assert figures["static_offset_ps"] == pytest.approx(answer["static_offset_ps"], abs=0.01)
    assert figures["ua_per_ps"] == pytest.approx(answer["ua_per_ps"], rel=1e-4)
    assert figures["mismatch_pct_at_0p6"] == pytest.approx(1.980, abs=0.001)


# inputs that must print no figure

BROKEN_DETECTORS = {
    "upb_stuck_high": (r"eupb upb vss vdd up 1", "vupb upb vss {vdd}"),
    "missing_feedback_clock": (r"efbd fbd vss fb vss 1", "vfbd fbd vss 0"),
    "missing_reset": (r"vrst rst vss pulse\(.*\)", "vrst rst vss 0"),
    # upb pulses for the first four reference cycles only, short of the fifth that the overlap is read on
    "detector_that_stops": (r"eupb upb vss vdd up 1", "vupb upb vss pulse({vdd} 0 {tref + 10p} 20p 20p 280p 6.4n 4)"),
    # fbd copies ref, so every lag of the sweep reads zero and the fit has no slope
    "skew_that_never_moves": (r"efbd fbd vss fb vss 1", "efbd fbd vss ref vss 1"),
}


@pytest.mark.parametrize("line", BROKEN_DETECTORS.values(), ids=BROKEN_DETECTORS.keys())
def test_broken_detector_fails(tmp_path, line):
    assert_failed(*run_deck(tmp_path, [250] * 3, [250] * 3, pfd_lines=[line]))


@pytest.mark.parametrize("up, dn", [([0] * 3, [0] * 3), ([0] * 3, [250] * 3), ([-250] * 3, [-250] * 3)],
                         ids=["dead", "up_dead", "reversed"])
def test_dead_pump_fails(tmp_path, up, dn):
    assert_failed(*run_deck(tmp_path, up, dn))
