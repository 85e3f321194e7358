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
        "power_mw": pytest.approx(3.95),
        "area_um2": 39066.0,
        "cells": 2585,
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
    texts = reports(typ=("Total                  2.62e-03", "Total                  2.62e-0x"))
    with pytest.raises(run_flow.FlowError, match="power: unreadable line"):
        run_flow.figures(texts, metrics())


def test_cell_count_missing():
    texts = reports(typ=("  Fill cell                             15074   53250.83\n", ""))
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
