import copy
import json
from pathlib import Path

import numpy as np
import pytest

from model import parameters, tuning

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def raw():
    return json.loads((CASES / "model_hand.json").read_text())


def write(tmp_path, data):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return path


def test_reads_the_hand_file():
    loaded = parameters.load(CASES / "model_hand.json")
    assert loaded["filter"]["c1_f"] == 30e-12
    assert loaded["tuning"]["freq_hz"].shape == (4, 3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(parameters.ParameterError, match="no such file"):
        parameters.load(tmp_path / "absent.json")


@pytest.mark.parametrize("text", ["", "{", "not json", '{"filter": NaN}'])
def test_garbled_file_fails(tmp_path, text):
    with pytest.raises(parameters.ParameterError):
        parameters.load(write(tmp_path, text))


@pytest.mark.parametrize("damage", [
    lambda data: data.pop("filter"),
    lambda data: data["filter"].pop("c2_f"),
    lambda data: data["filter"].pop("r3_ohm"),
    lambda data: data["filter"].pop("c3_f"),
    lambda data: data["filter"].update(r3_ohm=0.0),
    lambda data: data["filter"].update(c3_f=-0.9e-12),
    lambda data: data["detector"].pop("reset_delay_s"),
    lambda data: data.pop("generated_by"),
    lambda data: data["filter"].update(r_ohm="16k"),
    lambda data: data["filter"].update(c1_f=-30e-12),
    lambda data: data.update(ratio=32.0),
    lambda data: data["tuning"]["freq_hz"].pop(),
    lambda data: data["tuning"]["freq_hz"][1].pop(),
    lambda data: data["tuning"].update(vtune_v=[0.9, 0.6, 0.3]),
    lambda data: data["tuning"].update(codes=[0, 13, 13, 31]),
    lambda data: data["tuning"].update(codes=[0, 13, 14, 32]),
    lambda data: data["tuning"].update(codes=[], freq_hz=[]),
    lambda data: data["tuning"].update(measured=[[True, True, True]] * 3),
    lambda data: data["tuning"].update(measured=[[1, 1, 1]] * 4),
    lambda data: data["tuning"].update(measured=[[True, True]] * 4),
    lambda data: data["pump"].update(up_a=[250e-6, 250e-6]),
    lambda data: data["pump"].update(down_a=[250e-6, 0.0, 250e-6]),
    lambda data: data["pump"].pop("filter_share"),
    lambda data: data["pump"].update(filter_share=0.0),
    lambda data: data["pump"].update(filter_share=2.0),
    lambda data: data["pump"].update(filter_share=1.25),
    lambda data: data["pump"].update(filter_share="0.7"),
    lambda data: data["monitor"].update(low_v=0.9),
    lambda data: data["detector"].update(phase_ok_threshold_s=0.0),
    lambda data: data.update(vtune_current_a="60n"),
    lambda data: data.update(vtune_current_a=True),
    lambda data: data.update(vtune_current_a=[60e-9]),
    lambda data: data.pop("source"),
])
def test_damaged_field_fails(tmp_path, raw, damage):
    damage(raw)
    with pytest.raises(parameters.ParameterError):
        parameters.load(write(tmp_path, raw))


def test_one_code_and_the_measured_mask_are_read(tmp_path, raw):
    raw["tuning"] |= {"codes": [13], "freq_hz": raw["tuning"]["freq_hz"][1:2], "measured": [[True, False, True]]}
    loaded = parameters.load(write(tmp_path, raw))
    assert list(loaded["tuning"]["codes"]) == [13]
    assert loaded["tuning"]["measured"].tolist() == [[True, False, True]]
    written = json.loads(write(tmp_path, parameters.plain(loaded)).read_text())
    assert written["tuning"]["measured"] == [[True, False, True]]


def test_threshold_may_be_absent(tmp_path, raw):
    raw["detector"].pop("phase_ok_threshold_s")
    assert parameters.load(write(tmp_path, raw))["detector"]["phase_ok_threshold_s"] is None


@pytest.mark.parametrize("current", [-61.5e-9, 0.0, 2e-9])
def test_steady_current_keeps_its_sign(tmp_path, raw, current):
    raw["vtune_current_a"] = current
    loaded = parameters.load(write(tmp_path, raw))
    assert loaded["vtune_current_a"] == current
    parameters.save(loaded, tmp_path / "copy.json")
    assert parameters.load(tmp_path / "copy.json")["vtune_current_a"] == current


def test_steady_current_may_be_absent(tmp_path, raw):
    raw.pop("vtune_current_a", None)
    loaded = parameters.load(write(tmp_path, raw))
    assert loaded["vtune_current_a"] is None
    parameters.save(loaded, tmp_path / "copy.json")
    assert "vtune_current_a" not in json.loads((tmp_path / "copy.json").read_text())


@pytest.mark.parametrize("source", ["schematic", "schematic, with tank_banks from the extracted layout"])
def test_a_copy_names_the_netlist_of_its_source(tmp_path, raw, source):
    raw["source"] = source
    copied = parameters.copy(write(tmp_path, raw), tmp_path / "typ.json", "written by make corners at typ")
    assert copied["generated_by"] == f"written by make corners at typ, on the {source}"
    assert parameters.load(tmp_path / "typ.json")["source"] == source


@pytest.fixture
def table_raw():
    return json.loads((CASES / "model_share_table.json").read_text())


def test_share_table_loads_and_saves(tmp_path):
    loaded = parameters.load(CASES / "model_share_table.json")
    assert loaded["pump"]["share_vtune_v"] == pytest.approx([0.35, 0.6, 0.85])
    assert loaded["pump"]["share_table"] == pytest.approx([0.7, 0.8, 0.9])
    assert loaded["pump"]["filter_share"] == 0.8
    parameters.save(loaded, tmp_path / "copy.json")
    again = parameters.load(tmp_path / "copy.json")
    assert again["pump"]["share_table"] == pytest.approx([0.7, 0.8, 0.9])


def test_single_share_still_loads():
    pump = parameters.load(CASES / "model_hand.json")["pump"]
    assert pump["filter_share"] == 1.0
    assert "share_table" not in pump


@pytest.mark.parametrize("damage", [
    lambda pump: pump.update(share_table=[0.7, 0.8]),
    lambda pump: pump.update(share_vtune_v=[0.35, 0.6]),
    lambda pump: pump.update(share_vtune_v=[0.85, 0.6, 0.35]),
    lambda pump: pump.update(share_vtune_v=[0.35, 0.35, 0.85]),
    lambda pump: pump.update(share_vtune_v=[0.6], share_table=[0.8]),
    lambda pump: pump.update(share_table=[0.7, 0.8, 1.25]),
    lambda pump: pump.update(share_table=[0.2, 0.8, 0.9]),
    lambda pump: pump.update(share_table=0.8),
    lambda pump: pump.update(share_table=[0.7, "0.8", 0.9]),
    lambda pump: pump.update(share_table=[0.7, None, 0.9]),
    lambda pump: pump.update(share_table=[[0.7, 0.8, 0.9]]),
    lambda pump: pump.update(filter_share=[0.7, 0.8, 0.9]),
    lambda pump: pump.update(filter_share=0.2),
    lambda pump: pump.pop("filter_share"),
    lambda pump: pump.pop("share_table"),
    lambda pump: pump.pop("share_vtune_v"),
    lambda pump: pump.update(up_a=[250e-6, "250e-6", 250e-6]),
])
def test_damaged_share_table_fails(tmp_path, table_raw, damage):
    damage(table_raw["pump"])
    with pytest.raises(parameters.ParameterError):
        parameters.load(write(tmp_path, table_raw))


def test_save_and_load_agree(tmp_path):
    loaded = parameters.load(CASES / "model_hand.json")
    path = tmp_path / "copy.json"
    parameters.save(loaded, path)
    again = parameters.load(path)
    assert np.array_equal(again["tuning"]["freq_hz"], loaded["tuning"]["freq_hz"])


# tuning table

@pytest.fixture
def hand():
    return parameters.load(CASES / "model_hand.json")


def test_measured_code_is_linear_in_vtune_and_held_at_the_ends(hand):
    assert tuning.frequency(hand, 13, 0.45) == pytest.approx(4.985e9)
    assert tuning.frequency(hand, 13, 0.1) == pytest.approx(4.97e9)
    assert tuning.frequency(hand, 13, 1.1) == pytest.approx(5.03e9)
    assert tuning.gain(hand, 13, 0.45) == pytest.approx(100e6)


def test_unmeasured_code_is_linear_in_inverse_square(hand):
    # code 6 lies 6/13 of the way from code 0 to code 13 in 1/f^2
    x0, x13 = 5.45e9 ** -2, 5.00e9 ** -2
    expected = (x0 + 6 / 13 * (x13 - x0)) ** -0.5
    assert tuning.frequency(hand, 6, 0.6) == pytest.approx(expected, rel=1e-12)
    assert 5.00e9 < expected < 5.45e9


def test_code_outside_the_table_fails(hand):
    hand["tuning"]["codes"] = np.array([2, 13, 14, 31])
    with pytest.raises(ValueError):
        tuning.frequency(hand, 1, 0.6)


def test_lock_bands_and_best_band(hand):
    assert tuning.lock_bands(hand, 5e9) == [13]
    assert tuning.best_band(hand, 5e9) == 13
    # 4.985 GHz: code 13 at 0.45 V and code 14 at 0.75 V, both inside the window
    assert tuning.lock_bands(hand, 4.985e9) == [13, 14]
    assert tuning.tune_voltage(hand, 14, 4.985e9) == pytest.approx(0.75)


@pytest.mark.parametrize("first, second, best", [(4.980e9, 4.995e9, 13), (4.995e9, 4.980e9, 14)])
def test_best_band_picks_the_nearer_centre_in_both_orders(hand, first, second, best):
    # at 100 MHz/V a row centred on 4.980 GHz reaches 4.985 GHz at 0.65 V, one on 4.995 GHz at 0.5 V
    table = copy.deepcopy(hand)
    table["tuning"]["freq_hz"][1] = np.array([-0.03e9, 0.0, 0.03e9]) + first
    table["tuning"]["freq_hz"][2] = np.array([-0.03e9, 0.0, 0.03e9]) + second
    assert tuning.best_band(table, 4.985e9) == best
