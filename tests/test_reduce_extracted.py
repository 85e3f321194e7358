import pytest

from layout.reduce_extracted import main, reduce

FINGER = "sg13_lv_nmos ad=0.57p pd=3.38u as=0.47p ps=2.88u w=3u l=0.13u pre_layout=0"


def test_fingers_in_both_orientations_become_one_multiplied_device():
    lines = [
        ".subckt s a b g vss\n",
        f"X1 a g b vss {FINGER}\n",
        "X2 b g a vss sg13_lv_nmos ad=0.47p pd=2.88u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0\n",
        "Cw0 a vss 1e-16\n",
        ".ends s\n",
    ]
    out = reduce(lines)
    devices = [line for line in out if line.startswith("X")]
    assert devices == ["X1 a g b vss sg13_lv_nmos ad=0.57p as=0.47p l=0.13u pd=3.38u pre_layout=0 ps=2.88u w=3u m=2\n"]
    assert "Cw0 a vss 1e-16\n" in out


def test_fingers_that_differ_stay_apart():
    lines = [f"X1 a g b vss {FINGER}\n", f"X2 a g b vss {FINGER.replace('w=3u', 'w=2.5u')}\n",
             f"X3 a g c vss {FINGER}\n", f"X4 a g b vss {FINGER}\n"]
    devices = reduce(lines)
    assert [line.split()[0] for line in devices] == ["X1", "X2", "X3"]
    assert devices[0].endswith("m=2\n") and devices[1].endswith("m=1\n") and devices[2].endswith("m=1\n")


def test_swapped_finger_keeps_its_own_junctions():
    lines = [f"X1 a g b vss {FINGER}\n", f"X2 b g a vss {FINGER}\n"]
    assert len(reduce(lines)) == 2


@pytest.mark.parametrize("line", [
    "X1 a g b vss sg13_lv_nmos w=3u\n",
    "X1 a g b vss sg13_lv_nmos w=3u l=0.13u m=2\n",
    "X1 a g b vss sg13_lv_nmos w=3u l 0.13u\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(ValueError):
        reduce([line])


def test_missing_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        main(str(source), str(tmp_path / "out.spice"))
