import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import decks  # noqa: E402
import loop_runs  # noqa: E402
import measure  # noqa: E402
from model import parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
CELLS = ["bias", "pfd", "cp", "loop_filter", "vco_core", "tank_banks", "varactor", "vtune_monitor", "coil_diff",
         "coil_cm", "cm_decap", "cml_div2", "cml_to_cmos", "tspc_div2", "cml_buffer"]
LEVELS = [ROOT / "circuits" / name for name in ("vco.spice", "fb_divider.spice", "txpll.spice")]
EXTRACTED = "schematic, with tank_banks from the extracted layout"

# a drawn cell as signoff's cells file holds it: its comment lines, then the extracted subcircuit
EXTRACTED_BANKS = """* tank_banks, extracted by the project
* tank_banks
.subckt tank_banks outp outn vdd vss vbank b0 b1 b2 b3 b4
c1 outp outn 60f
c2 outp vss 70f
c3 outn vss 70f
.ends tank_banks
"""


def cells_file(folder, extracted):
    """A cells file of every block in the layout of signoff's, the tank banks from their schematic or as extracted."""
    parts = ["* The cells of bench model"]
    for cell in CELLS:
        if cell == "tank_banks" and extracted:
            parts.append(EXTRACTED_BANKS)
        else:
            parts.append(f"* {cell}\n" + (ROOT / "circuits" / f"{cell}.spice").read_text())
    path = folder / ("extracted.spice" if extracted else "schematic.spice")
    path.write_text("\n".join(parts))
    return path


def includes(folder, extracted):
    header = folder / "header.spice"
    header.write_text(".param vdd=1.2\n")
    return [str(header), str(cells_file(folder, extracted)), *map(str, LEVELS)]


STATE = decks.StartState(14, 0.6, 1.2, 5e9, {"vbank": 0.82, "tail_gate": 0.58},
                         offsets={"tail_gate": 0.0, **{node: 0.0 for node in decks.off_nodes(14)}})
for node in decks.off_nodes(14):
    STATE.levels[node] = 0.78


@pytest.mark.parametrize("extracted, expected", [(False, "schematic"), (True, EXTRACTED)])
def test_an_oscillator_deck_names_its_banks(tmp_path, extracted, expected):
    text, _ = decks.oscillator_deck("range", includes(tmp_path, extracted), "range", [(14, 0.6, 1.2)])
    assert decks.netlist_source(text) == expected


@pytest.mark.parametrize("extracted, expected", [(False, "schematic"), (True, EXTRACTED)])
def test_the_whole_loop_deck_names_its_banks(tmp_path, extracted, expected):
    text = decks.deck("loop", includes(tmp_path, extracted), STATE, 0.6, True, 3e-9, 1e-6, [decks.REFD],
                      tmp_path / "loop.txt")
    assert decks.netlist_source(text) == expected


@pytest.mark.parametrize("extracted", [False, True])
def test_decks_without_the_oscillator_are_schematic(tmp_path, extracted):
    found = includes(tmp_path, extracted)
    assert decks.netlist_source(measure.filter_deck("filter", found, True)) == "schematic"
    hand = parameters.load(CASES / "model_hand.json")
    curve = loop_runs.fitted_curve(hand, 13)
    text = loop_runs.settling_deck("settling", found, hand, curve, 0.6, True, 3e-9, 1e-6, tmp_path / "step.txt")
    assert decks.netlist_source(text) == "schematic"


def test_a_cell_named_in_a_comment_of_another_cell_does_not_count(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED_BANKS.replace("* tank_banks, extracted", "* tank_banks was extracted"))
    deck = f"* title\n.include {path}\nxbanks a b vdd 0 vb 0 0 0 0 0 tank_banks\n.end\n"
    assert decks.netlist_source(deck) == "schematic"


def test_continued_instance_lines_are_followed(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt top a\nxinner a\n+ b vdd 0 vb 0 0 0 0 0 tank_banks  $ the banks\n.ends top\n"
                    + EXTRACTED_BANKS)
    assert decks.netlist_source(f"* title\n.include {path}\nxtop n top\n.end\n") == EXTRACTED


def test_a_deck_without_includes_fails():
    with pytest.raises(decks.SimulationError, match="includes no netlist"):
        decks.netlist_source("* title\nxvco a b vco\n.end\n")


def test_a_missing_include_fails(tmp_path):
    with pytest.raises(decks.SimulationError, match="no such file"):
        decks.netlist_source(f"* title\n.include {tmp_path / 'absent.spice'}\nxvco a b vco\n.end\n")


def test_a_deck_that_reaches_none_of_its_includes_fails(tmp_path):
    path = cells_file(tmp_path, True)
    with pytest.raises(decks.SimulationError, match="no subcircuit"):
        decks.netlist_source(f"* title\n.include {path}\nxdut a b nokit_cell\n.end\n")
