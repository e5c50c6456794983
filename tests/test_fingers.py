import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "fingers.py"
spec = importlib.util.spec_from_file_location("fingers", SCRIPT)
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)

SCHEMATIC = """* pair
.subckt pair outp outn sp vss
XM1 outp outn sp vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM3 sp gp vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRG gp vss vss rppd w=0.5u l=60u m=1 b=0
.ends
"""

EXTRACTED = """* pair, extracted by Magic
.subckt pair outp outn sp vss
X0 outp outn sp vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 sp outn outp vss sg13_lv_nmos ad=0.1p pd=1u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 vss gp sp vss sg13_lv_nmos ad=0.5p pd=3u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X3 gp vss vss rppd l=60u w=0.5u
Cw0 outp outn 1.5e-15
.ends pair
"""


def devices(text):
    return {parsed[0]: parsed for parsed in map(fingers.parse_device, fingers.logical_lines(text)) if parsed}


def test_two_fingers_joined_in_the_schematic_orientation():
    text, count, joined = fingers.join(EXTRACTED, SCHEMATIC)
    assert (count, joined) == (3, 2)
    found = devices(text)
    name, terminals, model, parameters = found["XM1"]
    assert terminals == ["outp", "outn", "sp", "vss"]
    assert parameters["ng"] == "2"
    assert fingers.value(parameters["w"]) == pytest.approx(4e-6)
    # X1 runs source to drain, so its as and ad change places before the sums
    assert fingers.value(parameters["ad"]) == pytest.approx(0.38e-12 + 0.38e-12)
    assert fingers.value(parameters["as"]) == pytest.approx(0.68e-12 + 0.1e-12)
    assert fingers.value(parameters["pd"]) == pytest.approx(2.38e-6 + 2.38e-6)
    assert fingers.value(parameters["ps"]) == pytest.approx(4.68e-6 + 1e-6)


def test_single_finger_flipped_to_the_schematic_device():
    text, _, _ = fingers.join(EXTRACTED, SCHEMATIC)
    name, terminals, model, parameters = devices(text)["XM3"]
    assert terminals == ["sp", "gp", "vss", "vss"]
    assert fingers.value(parameters["as"]) == pytest.approx(0.5e-12)
    assert fingers.value(parameters["ad"]) == pytest.approx(0.2e-12)
    assert parameters["ng"] == "1"


def test_other_lines_kept():
    text, _, _ = fingers.join(EXTRACTED, SCHEMATIC)
    assert "X3 gp vss vss rppd l=60u w=0.5u" in text
    assert "Cw0 outp outn 1.5e-15" in text
    assert text.splitlines()[1].startswith(".subckt pair")
    assert text.rstrip().endswith(".ends pair")


def test_different_finger_widths_stay_apart():
    wider = EXTRACTED.replace("X1 sp outn outp vss sg13_lv_nmos ad=0.1p pd=1u as=0.38p ps=2.38u w=2u",
                              "X1 sp outn outp vss sg13_lv_nmos ad=0.1p pd=1u as=0.38p ps=2.38u w=1u")
    text, count, joined = fingers.join(wider, SCHEMATIC)
    assert (count, joined) == (3, 3)
    found = devices(text)
    assert found["XM1"][3]["ng"] == "1" and found["XM1_2"][3]["ng"] == "1"


def test_values_with_suffixes():
    assert fingers.value("0.172m") == pytest.approx(1.72e-4)
    assert fingers.value("2MEG") == pytest.approx(2e6)
    assert fingers.value("18.98p") == pytest.approx(1.898e-11)
    with pytest.raises(fingers.NetlistError):
        fingers.value("2x")


def test_garbled_and_missing_inputs_fail(tmp_path):
    with pytest.raises(fingers.NetlistError):
        fingers.join(EXTRACTED.replace(".ends pair", ""), SCHEMATIC)
    with pytest.raises(fingers.NetlistError):
        fingers.join(EXTRACTED.replace("w=2u l=0.13u pre_layout=0\nX2", "l=0.13u pre_layout=0\nX2"), SCHEMATIC)
    with pytest.raises(fingers.NetlistError):
        fingers.join(EXTRACTED, SCHEMATIC.replace("pair", "other"))
    with pytest.raises(OSError):
        fingers.main(["fingers.py", str(tmp_path / "absent.spice"), str(tmp_path / "absent.spice")])
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt pair outp vss\nR1 outp vss 1k\n.ends\n")
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC)
    with pytest.raises(fingers.NetlistError):
        fingers.main(["fingers.py", str(empty), str(schematic)])
