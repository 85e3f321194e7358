import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
DECKS = sorted(BENCHES.glob("*.sp"))


# signoff's header sets vdd for the corner, so a deck must leave it alone
def supply_settings(text):
    text = re.sub(r"\n\+", " ", text)
    return re.findall(r"^\.param\b.*?\bvdd\s*=\s*\S+", text, flags=re.MULTILINE | re.IGNORECASE)


@pytest.mark.parametrize("line", [".param vdd=1.2", ".param fin=5e9 vdd=1.2 amp=0.35", ".PARAM VDD = 1.26",
                                  ".param fin=5e9\n+ vdd=1.14"])
def test_supply_setting_found(line):
    assert supply_settings(f"title\n{line}\n.end\n")


@pytest.mark.parametrize("line", [".param vddio=3.0", ".param fin=5e9 amp=0.35", ".csparam half={vdd/2}",
                                  "vdd vdd 0 {vdd}", "* a .param vdd=1.2 here would override the corner"])
def test_other_lines_pass(line):
    assert not supply_settings(f"title\n{line}\n.end\n")


def test_decks_found():
    assert len(DECKS) >= 10


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.stem)
def test_deck_takes_the_corner_supply(deck):
    assert supply_settings(deck.read_text()) == []
