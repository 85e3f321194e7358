import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import run_flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def reports(**changes):
    texts = {corner: (CASES / f"{corner}.rpt").read_text() for corner in ("slow", "fast", "typ")}
    for corner, (old, new) in changes.items():
        assert old in texts[corner]
        texts[corner] = texts[corner].replace(old, new)
    return texts


def metrics():
    return (CASES / "route.json").read_text()


def test_figures_read_back():
    result = run_flow.figures(reports(), metrics())
    assert result == {
        "setup_slack_slow_ns": 3.79,
        "hold_slack_slow_ns": 0.301,
        "setup_slack_fast_ns": 4.93,
        "hold_slack_fast_ns": -0.042,
        "derate_pct": 5.0,
        "route_violations": 3,
        "power_mw": pytest.approx(2.87),
        "area_um2": 37634.0,
        "cells": 2492,
    }


def test_corners_swapped():
    texts = reports()
    with pytest.raises(run_flow.FlowError, match="timed with sg13g2_stdcell_fast"):
        run_flow.figures({"slow": texts["fast"], "fast": texts["slow"], "typ": texts["typ"]}, metrics())


def test_setup_and_hold_swapped():
    texts = reports(slow=("worst slack max 3.790\n== hold\nworst slack min 0.301",
                          "worst slack min 0.301\n== hold\nworst slack max 3.790"))
    with pytest.raises(run_flow.FlowError, match="setup: a min slack"):
        run_flow.figures(texts, metrics())


def test_missing_section():
    texts = reports(fast=("== hold\nworst slack min -0.042\n", ""))
    with pytest.raises(run_flow.FlowError, match="no hold section"):
        run_flow.figures(texts, metrics())


def test_empty_section():
    texts = reports(slow=("worst slack max 3.790\n", ""))
    with pytest.raises(run_flow.FlowError, match="empty setup section"):
        run_flow.figures(texts, metrics())


def test_garbled_slack():
    texts = reports(fast=("worst slack max 4.930", "worst slack max INF"))
    with pytest.raises(run_flow.FlowError, match="unreadable line"):
        run_flow.figures(texts, metrics())


def test_untimed_gray_bus():
    section = (CASES / "slow.rpt").read_text().split("== gray_fall\n")[1].split("== check_setup")[0]
    texts = reports(slow=(section, "No paths found.\n"))
    with pytest.raises(run_flow.FlowError, match="gray_fall: the Gray bus is not timed"):
        run_flow.figures(texts, metrics())


def test_check_setup_warning():
    texts = reports(fast=("end of check_setup", "Warning: There is 1 unconstrained endpoint.\nend of check_setup"))
    with pytest.raises(run_flow.FlowError, match="unconstrained endpoint"):
        run_flow.figures(texts, metrics())


def test_derate_smallest_side():
    texts = reports(fast=("set_timing_derate -late 1.0500",
                          "set_timing_derate -cell_delay -late 1.0500\nset_timing_derate -net_delay -late 1.0200"))
    assert run_flow.figures(texts, metrics())["derate_pct"] == 2.0
    texts = reports(fast=("set_timing_derate -early 0.9500",
                          "set_timing_derate -net_delay -early 0.9700\nset_timing_derate -cell_delay -early 0.9500"))
    assert run_flow.figures(texts, metrics())["derate_pct"] == 3.0


def test_derate_missing():
    texts = reports(slow=("set_timing_derate -late 1.0500", "set_timing_derate -cell_delay -late 1.0500"))
    with pytest.raises(run_flow.FlowError, match="no -late -net_delay"):
        run_flow.figures(texts, metrics())


def test_route_count_missing():
    with pytest.raises(run_flow.FlowError, match="no violation count"):
        run_flow.figures(reports(), metrics().replace('"detailedroute__route__drc_errors":', '"drc":'))
    with pytest.raises(run_flow.FlowError, match="no violation count"):
        run_flow.figures(reports(), "")


def test_garbled_power():
    texts = reports(typ=("Total                  2.43e-03", "Total                  2.43e-0x"))
    with pytest.raises(run_flow.FlowError, match="power: unreadable line"):
        run_flow.figures(texts, metrics())


def test_cell_count_missing():
    texts = reports(typ=("  Fill cell                             20192   71915.56\n", ""))
    with pytest.raises(run_flow.FlowError, match="no cell count"):
        run_flow.figures(texts, metrics())


def test_flow_make_runs_without_the_parent_make_flags(monkeypatch, tmp_path):
    """A make -j above the flow must not reach the stock flow's make."""
    seen = {}

    class Done:
        returncode = 0

    def fake_run(command, cwd, env, stdout, stderr):
        seen["env"] = env
        return Done()

    monkeypatch.setattr(run_flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(run_flow.subprocess, "run", fake_run)
    monkeypatch.setenv("MAKEFLAGS", "-j3 -Oline")
    monkeypatch.setenv("MAKELEVEL", "1")
    monkeypatch.setenv("TXPLL_KEPT", "yes")
    run_flow.run_flow()
    assert "MAKEFLAGS" not in seen["env"] and "MAKELEVEL" not in seen["env"]
    assert seen["env"]["TXPLL_KEPT"] == "yes"


def test_flow_stop_is_an_error(monkeypatch, tmp_path):
    class Done:
        returncode = 2

    monkeypatch.setattr(run_flow, "WORK", tmp_path / "flow")
    monkeypatch.setattr(run_flow.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(run_flow.FlowError, match="exit 2"):
        run_flow.run_flow()


# activity of the routed netlist

SUMMARY = {"lock_ps": 19805202, "band": 14, "window_ps": [20310000, 26863600]}


def replay_log(lock_rise=19805200, low=0, band=14):
    return f"VCD info: dumpfile locked.vcd opened for output.\nlock_rise_ps = {lock_rise}\n" \
           f"lock_low_in_window = {low}\nband = {band}\n"


def test_replay_read_back():
    assert run_flow.replay_figures(replay_log(), SUMMARY) == {"lock_rise_ps": 19805200, "lock_low_in_window": 0,
                                                              "band": 14}


@pytest.mark.parametrize("lock_rise", [19805202 - 25600, 19805202 + 25600])
def test_replay_lock_two_cycles_off_fails(lock_rise):
    with pytest.raises(run_flow.FlowError, match="locked at"):
        run_flow.replay_figures(replay_log(lock_rise=lock_rise), SUMMARY)


def test_replay_without_lock_fails():
    with pytest.raises(run_flow.FlowError, match="never locked"):
        run_flow.replay_figures(replay_log(lock_rise=-1), SUMMARY)


@pytest.mark.parametrize("band", [13, 15])
def test_replay_other_band_fails(band):
    with pytest.raises(run_flow.FlowError, match="band"):
        run_flow.replay_figures(replay_log(band=band), SUMMARY)


def test_replay_lock_lost_in_window_fails():
    with pytest.raises(run_flow.FlowError, match="lock low in 3 cycles"):
        run_flow.replay_figures(replay_log(low=3), SUMMARY)


@pytest.mark.parametrize("log", ["", replay_log().replace("band = 14", "band = x"), replay_log() + "band = 14\n"])
def test_replay_missing_or_garbled_fails(log):
    with pytest.raises(run_flow.FlowError, match="expected one"):
        run_flow.replay_figures(log, SUMMARY)


ACTIVITY = ["Annotated 7971 pin activities.", "clock pins 545", "unannotated 0"]


def test_activity_read_back():
    assert run_flow.activity_pins({"activity": ACTIVITY}) == (7971, 545)


def test_activity_pins_left_out_fail():
    lines = ACTIVITY[:2] + ["unannotated 2", "unannotated pin _123_/A", "unannotated pin _124_/B"]
    with pytest.raises(run_flow.FlowError, match="2 pins without activity from the VCD \\(_123_/A, _124_/B\\)"):
        run_flow.activity_pins({"activity": lines})


def test_activity_nothing_annotated_fails():
    with pytest.raises(run_flow.FlowError, match="0 pins without"):
        run_flow.activity_pins({"activity": ["Annotated 0 pin activities.", "clock pins 545", "unannotated 0"]})


def test_activity_clock_rate_off_the_vcd_fails():
    lines = ["[WARNING STA-1452] clock clk_fb2 vcd period 12.800 differs from SDC clock period 11.628"] + ACTIVITY
    with pytest.raises(run_flow.FlowError, match="clock rate differs"):
        run_flow.activity_pins({"activity": lines})


@pytest.mark.parametrize("lines", [ACTIVITY[1:], ACTIVITY[:2], [ACTIVITY[0], ACTIVITY[2]],
                                   ACTIVITY + ["[WARNING STA-1450] VCD max time is zero."],
                                   ACTIVITY + ["unannotated 3"]])
def test_activity_missing_or_garbled_fails(lines):
    with pytest.raises(run_flow.FlowError, match="activity"):
        run_flow.activity_pins({"activity": lines})


def test_figures_need_the_activity_section():
    texts = reports(typ=("== activity\n", "== unread\n"))
    with pytest.raises(run_flow.FlowError, match="no activity section"):
        run_flow.figures(texts, metrics())


def test_activity_section_missing_fails():
    with pytest.raises(run_flow.FlowError, match="no activity section"):
        run_flow.activity_pins({})
