import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import decks  # noqa: E402
import edges  # noqa: E402


def state(code=13, levels=None, vbank=0.821, gate=-0.0022, offsets=None):
    if levels is None:
        levels = {node: 0.75 + 0.001 * index for index, node in enumerate(decks.off_nodes(code))}
    if offsets is None:
        # da and cp start 30 mV above their level, db and cn 15 mV below it
        offsets = {node: 0.030 if node[1] in "ap" else -0.015 for node in levels}
    tank = {"outp": 1.195, "outn": 1.19}
    return decks.StartState(code, 0.6, 1.2, 5.0e9, {**levels, **tank, "vbank": vbank, "tail_gate": 0.5177},
                            offsets={**offsets, "tail_gate": gate})


def initial(text):
    """Node and value of every .ic entry of a deck."""
    block = text.split(".ic ", 1)[1].split("\n*", 1)[0]
    entries = [item for line in block.splitlines() for item in line.removeprefix("+ ").split()]
    return dict(entry.removeprefix("v(").split(")=") for entry in entries)


# running average

def oscillation(frequency=5.013e9, drift=0.0, stop=40e-9, step=1e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * (frequency * time + drift * time ** 2 / 2)
    data = {"v(outp)": (time, 1.2 + 0.3 * np.sin(phase)), "v(outn)": (time, 1.2 - 0.3 * np.sin(phase))}
    for index, vector in enumerate(decks.level_vectors(13)):
        data[vector] = (time, 0.7 + 0.01 * index + 0.05 * np.sin(phase + 0.3 * index))
    return data


def test_running_levels_of_a_known_oscillation():
    frequency, levels, drift, window = decks.running_levels(oscillation(), 13, 0.0, 40e-9)
    assert frequency == pytest.approx(5.013e9, rel=1e-5)
    names = [decks.level_name(vector) for vector in decks.level_vectors(13)]
    assert names[-2:] == ["vbank", "tail_gate"] and "da1" in names
    assert list(levels) == ["outp", "outn"] + names
    for index, name in enumerate(names):
        assert levels[name] == pytest.approx(0.7 + 0.01 * index, abs=2e-4)
    assert levels["outp"] == pytest.approx(1.2, abs=2e-4) and levels["outn"] == pytest.approx(1.2, abs=2e-4)
    assert abs(drift) < 1e12
    assert 0 < window[0] < 0.3e-9 and 39.7e-9 < window[1] < 40e-9


def test_running_levels_average_whole_cycles_of_a_slow_ramp():
    data = oscillation()
    time = data["v(vbank)"][0]
    data["v(vbank)"] = (time, 0.80 + time * 1e6)
    _, levels, _, (first, last) = decks.running_levels(data, 13, 10e-9, 30e-9)
    assert levels["vbank"] == pytest.approx(0.80 + (first + last) / 2 * 1e6, abs=1e-6)
    assert 10e-9 <= first < 10.2e-9 and 29.8e-9 < last <= 30e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_running_levels_find_the_drift_and_its_sign(sign):
    # 100 MHz/us of chirp
    _, _, drift, _ = decks.running_levels(oscillation(drift=sign * 1e14), 13, 0.0, 40e-9)
    assert drift == pytest.approx(sign * 1e14, rel=0.05)


def test_running_levels_without_a_node_fail():
    data = oscillation()
    del data["v(xvco.xbanks.cn4)"]
    with pytest.raises(edges.MeasurementError):
        decks.running_levels(data, 13, 0.0, 40e-9)


def test_running_levels_without_oscillation_fail():
    data = oscillation()
    time = data["v(outp)"][0]
    data["v(outp)"] = (time, np.full_like(time, 1.2))
    data["v(outn)"] = (time, np.full_like(time, 1.2))
    with pytest.raises(edges.MeasurementError):
        decks.running_levels(data, 13, 0.0, 40e-9)


# start entries

def test_off_nodes_of_code_13():
    # 13 sets bits 0, 2 and 3
    assert decks.off_nodes(13) == ["da1", "db1", "cp1", "cn1", "da4", "db4", "cp4", "cn4"]
    assert decks.off_nodes(31) == []
    assert len(decks.off_nodes(0)) == 20


def test_oscillator_deck_sets_off_nodes_and_vbank_only():
    text, _ = decks.oscillator_deck("title", [], "osc", [(13, 0.6, 1.2), (13, 0.5, 1.2)], start=state())
    found = initial(text)
    assert found["xvco.xbanks.da1"] == "0.780000" and found["xvco.xbanks.db1"] == "0.736000"
    assert found["xvco.xbanks.cp4"] == "0.786000" and found["xvco.xbanks.cn4"] == "0.742000"
    assert found["vbank"] == "0.821000"
    assert found["xvco.xcore.gate"] == "0.515500"
    assert found["outp"] == "{vdd+0.025}" and found["outn"] == "{vdd-0.025}"
    for bit in (0, 2, 3):
        assert not any(node.endswith(f"{kind}{bit}") for node in found for kind in decks.BANK_KINDS)
    assert len(found) == 2 + 8 + 1 + 1


def test_whole_loop_deck_sets_the_levels_under_xpll():
    text = decks.deck("title", [], state(), 0.55, False, 2e-9, 30e-9, [decks.TANKP], "out.txt")
    found = initial(text)
    banks = {node: value for node, value in found.items() if ".xbanks." in node}
    assert sorted(banks) == sorted(f"xpll.xvco.xbanks.{node}" for node in decks.off_nodes(13))
    assert found["xpll.vbank"] == "0.821000" and found["xpll.xvco.xcore.gate"] == "0.515500"
    assert "vbank" not in found and "xvco.xbanks.da1" not in found
    assert found["xpll.tankp"] == "{vdd+0.025}" and found["xpll.vtune"] == "0.550000"
    assert " vdd vss vdd vdd vss outp " in text


def test_levels_of_another_code_take_the_mean_of_their_kind():
    levels = {"da1": 0.74, "db1": 0.75, "cp1": 0.76, "cn1": 0.77, "da4": 0.76, "db4": 0.77, "cp4": 0.78, "cn4": 0.79}
    offsets = {node: 0.03 if node[1] in "ap" else -0.015 for node in levels} | {"da1": 0.02}
    entries = decks.start_entries(state(levels=levels, offsets=offsets), 0)
    # da0 takes the mean level (0.75) and the mean offset (0.025) of da1 and da4
    assert entries["xvco.xbanks.da0"] == "0.775000" and entries["xvco.xbanks.da4"] == "0.790000"
    assert entries["xvco.xbanks.da1"] == "0.760000" and entries["xvco.xcore.gate"] == "0.515500"
    assert entries["xvco.xbanks.cn2"] == "0.765000" and entries["vbank"] == "0.821000" and len(entries) == 22


def test_a_missing_level_or_offset_fails():
    levels = {node: 0.75 for node in decks.off_nodes(13) if node != "db4"}
    with pytest.raises(decks.SimulationError):
        decks.start_entries(state(levels=levels), 13)
    offsets = {node: 0.0 for node in decks.off_nodes(13) if node != "cp1"}
    with pytest.raises(decks.SimulationError):
        decks.start_entries(state(offsets=offsets), 13)
    with pytest.raises(decks.SimulationError):
        decks.deck("title", [], state(levels=levels), 0.55, False, 2e-9, 30e-9, [decks.TANKP], "out.txt")


@pytest.mark.parametrize("node", ["vbank", "tail_gate"])
def test_a_missing_vbank_gate_or_kind_fails(node):
    broken = state()
    del broken.levels[node]
    with pytest.raises(decks.SimulationError):
        decks.start_entries(broken, 13)
    with pytest.raises(decks.SimulationError):
        decks.start_entries(state(31, levels={}), 0)


def test_an_implausible_level_fails():
    with pytest.raises(decks.SimulationError):
        decks.start_entries(state(vbank=float("nan")), 13)
    with pytest.raises(decks.SimulationError):
        decks.start_entries(state(gate=float("nan")), 13)


def test_a_state_without_onset_offsets_fails():
    broken = state()
    broken.offsets = None
    with pytest.raises(decks.SimulationError):
        decks.start_entries(broken, 13)
    gateless = state()
    del gateless.offsets["tail_gate"]
    with pytest.raises(decks.SimulationError):
        decks.start_entries(gateless, 13)


# onset offsets

def onset_data(level, frequency=5.0e9, stop=14e-9, step=1e-12):
    time = np.arange(0, stop, step)
    phase = 2 * np.pi * frequency * time
    # the tail gate swings at twice the tank frequency around its level
    return {"v(outp)": (time, 1.2 + 0.3 * np.sin(phase)), "v(outn)": (time, 1.2 - 0.3 * np.sin(phase)),
            f"v({decks.TAIL_GATE})": (time, level + 0.02 * np.sin(2 * phase))}


def test_onset_level_of_a_known_gate():
    assert decks.onset_level(onset_data(0.5195)) == pytest.approx(0.5195, abs=2e-5)


def test_onset_level_reads_its_window_only():
    data = onset_data(0.5195)
    vector = f"v({decks.TAIL_GATE})"
    time, value = data[vector]
    # 1 V before the window must not show
    data[vector] = (time, np.where(time < decks.OSC_WINDOW[0] - 0.1e-9, 1.5, value))
    assert decks.onset_level(data) == pytest.approx(0.5195, abs=2e-5)


def test_onset_level_without_the_gate_or_the_tank_fails():
    data = onset_data(0.5)
    del data[f"v({decks.TAIL_GATE})"]
    with pytest.raises(edges.MeasurementError):
        decks.onset_level(data)
    data = onset_data(0.5)
    time = data["v(outp)"][0]
    data["v(outp)"] = data["v(outn)"] = (time, np.full_like(time, 1.2))
    with pytest.raises(edges.MeasurementError):
        decks.onset_level(data)


def test_onset_offset_on_a_known_line():
    # the onset average lies 2 mV above the start and moves 0.8 V a volt of it
    line = lambda offset: 0.5177 + 0.002 + 0.8 * offset  # noqa: E731
    found = decks.onset_offset(0.5177, 0.0, line(0.0), -0.002, line(-0.002))
    assert found == pytest.approx(-0.0025, abs=1e-7)
    # the two runs in either order
    assert decks.onset_offset(0.5177, -0.002, line(-0.002), 0.0, line(0.0)) == pytest.approx(found, abs=1e-9)


def test_onset_offset_of_runs_that_agree_is_the_second():
    assert decks.onset_offset(0.5177, 0.003, 0.5177, 0.003, 0.5177) == 0.003


@pytest.mark.parametrize("slope", [-0.8, 0.05, 5.0])
def test_onset_offset_with_an_implausible_slope_fails(slope):
    with pytest.raises(edges.MeasurementError):
        decks.onset_offset(0.5177, 0.0, 0.5197, -0.002, 0.5197 - slope * 0.002)


def test_onset_offset_of_garbled_runs_fails():
    with pytest.raises(edges.MeasurementError):
        decks.onset_offset(0.5177, 0.0, float("nan"), -0.002, 0.5181)


def test_first_offsets_follow_the_tank_side():
    # outp starts 30 mV above its running mean and outn 15 mV below it
    found = decks.first_offsets(state())
    assert found["da1"] == pytest.approx(0.030) and found["cp4"] == pytest.approx(0.030)
    assert found["db1"] == pytest.approx(-0.015) and found["cn4"] == pytest.approx(-0.015)
    assert found["tail_gate"] == 0.0 and len(found) == 9
    broken = state()
    del broken.levels["outn"]
    with pytest.raises(decks.SimulationError):
        decks.first_offsets(broken)


def test_one_start_state_serves_one_code():
    with pytest.raises(decks.SimulationError):
        decks.oscillator_deck("title", [], "osc", [(13, 0.6, 1.2), (12, 0.6, 1.2)], start=state())


# oscillator decks

def test_oscillator_deck_sets_the_band_bits_and_writes_every_run():
    text, saved = decks.oscillator_deck("title", [Path("header.spice")], "osc", [(13, 0.6, 1.2), (2, 0.4, 1.17)])
    lines = text.splitlines()
    first = lines.index("alter vtune dc = 0.600000")
    assert lines[first - 5:first] == ["alter vb0 dc = 1.200000", "alter vb1 dc = 0.000000", "alter vb2 dc = 1.200000",
                                      "alter vb3 dc = 1.200000", "alter vb4 dc = 0.000000"]
    assert "alter vsupply dc = 1.170000" in lines and "alter vb1 dc = 1.170000" in lines
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["osc_0.txt", "osc_1.txt", "osc.txt"]
    assert saved == ["v(outp)", "v(outn)"]


def test_divider_deck_starts_the_chain_in_its_known_state():
    text, saved = decks.oscillator_deck("title", [], "divider", [(13, 0.6, 1.2)], divider=True)
    assert "xdiv vdd 0 outp outn ib_cml fb fb_divider" in text
    assert "v(xdiv.q4b)={vdd}" in text and "v(fb)" in saved


def test_long_run_deck_keeps_the_late_window_and_the_levels():
    text, saved = decks.oscillator_deck("title", [], "long", [(13, 0.6, 1.2)], stop=400e-9, record=360e-9,
                                        extra=decks.level_vectors(13))
    assert "tran 4e-12 4e-07 3.6e-07 4e-12" in text.splitlines()
    assert saved[-2:] == ["v(vbank)", "v(xvco.xcore.gate)"] and "v(xvco.xbanks.da4)" in saved


# runner

def test_a_failed_run_fails(tmp_path):
    text = "* broken\nx1 a 0 nosuch\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(decks.SimulationError):
        decks.simulate(tmp_path, "broken", text, ["v(a)"])


def test_a_long_run_that_fails_raises(tmp_path, monkeypatch):
    def broken(folder, name, text, vectors, transient=True, critical=False):
        raise decks.SimulationError(f"{name} failed")

    monkeypatch.setattr(decks, "simulate", broken)
    with pytest.raises(decks.SimulationError):
        decks.long_run(tmp_path, [], 13, 0.6, 1.2, True, "long")


# decks side by side, with a stand-in for ngspice that makes no transient

@pytest.fixture
def operating_point_only(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\necho \"print of the operating point\"\n")
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_a_deck_without_vectors_needs_no_transient(operating_point_only):
    results = decks.simulate_many(operating_point_only, [("tailbias", "* op\n", None)], 1)
    assert results["tailbias"][1] == 0


def test_a_transient_deck_without_its_statistics_fails(operating_point_only):
    with pytest.raises(decks.SimulationError, match="no transient statistics"):
        decks.simulate_many(operating_point_only, [("long", "* long\n", ["v(outp)"])], 1)
