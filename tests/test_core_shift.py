import math
import shutil
import subprocess

import pytest

import core_shift
from edges import MeasurementError
from spicerun import figures

EXTRACTED = """* vco_core, extracted by Magic
.subckt vco_core outp outn vss
X0 outp outn cap_cmim l=8u w=8u
.ends vco_core
"""


def test_extracted_cell_is_renamed():
    text = core_shift.renamed(EXTRACTED, "vco_core", "vco_core_layout")
    assert ".subckt vco_core_layout outp outn vss" in text
    assert ".ends\n" in text
    assert "vco_core " not in text


def test_netlist_without_the_cell_fails():
    with pytest.raises(MeasurementError):
        core_shift.renamed(EXTRACTED.replace("vco_core", "cap_bank"), "vco_core", "vco_core_layout")


def test_shift_sign_and_size():
    assert core_shift.shift_pct(6.0e9, 6.4e9) == pytest.approx(-6.25)
    assert core_shift.shift_pct(6.4e9, 6.0e9) == pytest.approx(6.6667, abs=1e-3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_resonance_of_two_ideal_tanks(tmp_path):
    tanks = {"small": 250e-15, "large": 500e-15}
    inductance = 2e-9
    lines = ["two ideal tanks"]
    for name, capacitance in tanks.items():
        lines += [f"l{name} {name}_p {name}_n {inductance}", f"c{name} {name}_p {name}_n {capacitance}",
                  f"r{name} {name}_p {name}_n 1k", f"rg{name} {name}_n 0 1",
                  f"i{name} {name}_n {name}_p dc 0 ac 1"]
    lines += [".control", "set num_threads=1", *core_shift.resonance_control(list(tanks)), ".endc", ".end"]
    deck = tmp_path / "tanks.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = tmp_path / "tanks.log"
    with open(log, "w") as output:
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, stdout=output, stderr=subprocess.STDOUT, check=True)
    found = figures(log, ["f_small", "f_large"])
    for name, capacitance in tanks.items():
        assert found[f"f_{name}"] == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)), rel=2e-3)


def test_missing_extraction_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(core_shift, "EXTRACTED", tmp_path / "none.spice")
    with pytest.raises(MeasurementError):
        core_shift.measure(None)
