from pathlib import Path

import pytest

from deck_copy import parse_figures, replace_line, require_line, run_ngspice, with_stub, write_spiceinit

DECK = Path(__file__).resolve().parents[1] / "benches" / "buffer.sp"
FIGURES = ["swing_vpp_diff", "rise_ps", "fall_ps", "i_buf_ma", "duty_pct"]
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-12
BIAS = dict(vdd=1.2, vstart=0.9, latch=0, vleak=0, vgate=0.5, vmid=0.6, isupply=345e-6, ileak=0)


def output_pair(duty=0.6, rise=20e-12, fall=40e-12, low=0.6, high=1.2, period=PERIOD, delay=37e-12):
    # pulse widths are set so that the differential zero crossings are exactly duty * period apart
    width = duty * period - (rise + fall) / 2
    timing = f"{delay} {rise} {fall} {width} {period}"
    return (f"voutp outp 0 pulse({low} {high} {timing})",
            f"voutn outn 0 pulse({high} {low} {timing})")


def run_deck(tmp_path, outputs, extra=()):
    text = DECK.read_text()
    text = replace_line(text, r"\.lib \$PDK_ROOT/ihp-sg13g2/libs\.tech/ngspice/models/corner\w+\.lib \w+", "", DECK.name,
                        count=4)
    text = replace_line(text, r"\.include \.\./circuits/bias\.spice", ".include bias_stub.spice", DECK.name)
    text = replace_line(text, r"\.include \.\./circuits/cml_buffer\.spice", "", DECK.name)
    require_line(text, r"xbias vddb 0 pd ib_cp ib_vco ib_cml ib vref_mid vbank bias", DECK.name)
    text = replace_line(text, r"xcloadp outp 0 cparasitic .*", "", DECK.name)
    text = replace_line(text, r"xcloadn outn 0 cparasitic .*", "", DECK.name)
    text = replace_line(text, r"xdut vdd 0 inp inn outp outn ib cml_buffer", "\n".join([*outputs, *extra]), DECK.name)
    require_line(text, r"set num_threads=1", DECK.name)

    write_spiceinit(tmp_path)
    (tmp_path / "bias_stub.spice").write_text((CASES / "bias_stub.spice").read_text())
    deck = tmp_path / "buffer.sp"
    deck.write_text(with_stub(text, "", BIAS))
    run = run_ngspice(deck, timeout=120)
    return parse_figures(run.stdout), run.stdout


def assert_failed(figures, stdout):
    assert "buffer measures failed" in stdout
    assert not set(FIGURES) & set(figures)


# known answers

def test_duty_60_with_unequal_edges(tmp_path):
    figures, _ = run_deck(tmp_path, output_pair(duty=0.6, rise=20e-12, fall=40e-12))
    assert figures["duty_pct"] == pytest.approx(60.0, abs=0.05)
    assert figures["rise_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["fall_ps"] == pytest.approx(24.0, abs=0.3)
    assert figures["swing_vpp_diff"] == pytest.approx(1.2, abs=0.002)


def test_duty_40_with_edges_the_other_way(tmp_path):
    figures, _ = run_deck(tmp_path, output_pair(duty=0.4, rise=40e-12, fall=20e-12, low=0.8))
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["rise_ps"] == pytest.approx(24.0, abs=0.3)
    assert figures["fall_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["swing_vpp_diff"] == pytest.approx(0.8, abs=0.002)


def test_swapped_polarity_reads_the_complement(tmp_path):
    outp, outn = output_pair(duty=0.6, rise=20e-12, fall=40e-12)
    figures, _ = run_deck(tmp_path, (outp.replace("voutp outp", "voutp outn"), outn.replace("voutn outn", "voutn outp")))
    assert figures["duty_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["rise_ps"] == pytest.approx(24.0, abs=0.3)
    assert figures["fall_ps"] == pytest.approx(12.0, abs=0.3)


def test_offset_output_keeps_thresholds_on_its_own_swing(tmp_path):
    # outp 0.6 to 1.2 V against outn 0.7 to 1.2 V: the differential runs from -0.6 to +0.5 V
    outp, _ = output_pair(duty=0.5, rise=22e-12, fall=22e-12)
    _, outn = output_pair(duty=0.5, rise=22e-12, fall=22e-12, low=0.7)
    figures, _ = run_deck(tmp_path, (outp, outn))
    assert figures["swing_vpp_diff"] == pytest.approx(1.1, abs=0.002)
    assert figures["rise_ps"] == pytest.approx(13.2, abs=0.3)
    assert figures["fall_ps"] == pytest.approx(13.2, abs=0.3)
    # zero is crossed 6/11 up the rising edge and 5/11 down the falling edge
    high = 100e-12 + 22e-12 * (5 / 11 - 6 / 11)
    assert figures["duty_pct"] == pytest.approx(100 * high / PERIOD, abs=0.05)


def test_supply_current_leaves_out_the_bias_block(tmp_path):
    figures, _ = run_deck(tmp_path, output_pair(), extra=["rload vdd 0 240"])
    assert figures["i_buf_ma"] == pytest.approx(5.0, abs=0.005)


def test_input_capacitance_by_drive(tmp_path):
    # 10 fF to ground on inp and 5 fF across the pair: 20 fF differential, 10 fF common mode
    figures, _ = run_deck(tmp_path, output_pair(), extra=["cinp inp 0 10f", "cpair inp inn 5f"])
    assert figures["cin_ff"] == pytest.approx(20.0, abs=0.05)
    assert figures["cin_cm_ff"] == pytest.approx(10.0, abs=0.05)


# outputs that must print no figure

def test_dead_output_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, ("voutp outp 0 1.2", "voutn outn 0 1.2")))


def test_stuck_output_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, ("voutp outp 0 1.2", "voutn outn 0 0.6")))


def test_small_swing_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, output_pair(low=1.15)))


def test_wrong_frequency_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, output_pair(period=202e-12)))


def test_half_frequency_fails(tmp_path):
    assert_failed(*run_deck(tmp_path, output_pair(duty=0.5, period=2 * PERIOD)))


def test_output_that_stops_fails(tmp_path):
    # 20 cycles from 0 ns, so the output settles high at 4 ns, inside the 20-period duty window
    points_p, points_n = [], []
    for cycle in range(20):
        start = cycle * PERIOD
        for time, level in [(0, 0.6), (20e-12, 1.2), (100e-12, 1.2), (120e-12, 0.6)]:
            points_p.append(f"{start + time:.4e} {level}")
            points_n.append(f"{start + time:.4e} {1.8 - level}")
    points_p[-1] = points_p[-1].replace(" 0.6", " 1.2")
    points_n[-1] = points_n[-1].replace(" 1.2", " 0.6")
    outputs = (f"voutp outp 0 pwl({' '.join(points_p)})", f"voutn outn 0 pwl({' '.join(points_n)})")
    assert_failed(*run_deck(tmp_path, outputs))
