import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.parameters import CharacterisationError, LoopParameters, Tuning, characterisation, nominal
from model.phase import ModelError
from model.timing import relock

CASES = ROOT / "tests/cases"


@pytest.fixture
def case():
    return json.loads((CASES / "characterisation_tt.json").read_text())


def test_typical_case_reads(case):
    parameters, tuning = characterisation(case)
    assert parameters.divide == 32
    assert parameters.window_v == (0.35, 0.75)
    assert tuning.codes == list(range(16))
    assert parameters.noise.reference_dbc_floor == -150.0


def test_pump_gain_is_the_slope_near_lock(case):
    parameters, _ = characterisation(case)
    # 360 uA and a 5 % bump within 30 ps, fitted over the points from -10 to 20 ps
    assert parameters.pump_gain_a() == pytest.approx(374.1e-6, rel=0.002)
    assert parameters.table_offset_s() == pytest.approx(3e-12, abs=0.05e-12)


def test_excess_charge_follows_table_and_stays_beyond_it(case):
    parameters, _ = characterisation(case)
    error = 100e-12
    measured = np.interp(error, parameters.charge_error_s, parameters.charge_c)
    assert parameters.excess_charge(error) == pytest.approx(measured - 360e-6 * error, rel=1e-9)
    assert parameters.excess_charge(2e-9) == pytest.approx(parameters.excess_charge(300e-12), rel=1e-6)
    assert parameters.excess_charge(-2e-9) == pytest.approx(parameters.excess_charge(-300e-12), rel=1e-6)


def test_pump_current_clips_outside_the_window(case):
    parameters, _ = characterisation(case)
    assert parameters.pump_current(0.58, up=True) == pytest.approx(360e-6)
    assert parameters.pump_current(1.0, up=True) < 0.5 * 360e-6
    assert parameters.pump_current(0.1, up=False) < 0.5 * 360e-6
    assert parameters.pump_current(1.0, up=False) == pytest.approx(360e-6)


def test_reference_floor_defaults_to_plan_value(case):
    del case["noise"]["reference_dbc_floor"]
    assert characterisation(case)[0].noise.reference_dbc_floor == -150.0


@pytest.mark.parametrize(
    "path",
    [
        ("reference_hz",), ("divide",), ("window_v",), ("vmid_v",), ("tuning",), ("pump",), ("pump", "down_a"),
        ("pump_charge",), ("pump_charge", "charge_c"), ("offset_s",), ("filter",), ("filter", "r3_ohm"),
        ("filter_ac",), ("filter_ac", "z_imag_ohm"), ("first_edge_error_s",), ("release_latency_s",), ("vco_start_s",), ("noise",),
        ("noise", "pump_a2_per_hz"), ("noise", "filter_v2_per_hz"), ("noise", "vco_dbc_1mhz"), ("noise", "vco_spectrum"),
        ("noise", "vco_spectrum", "dbc"), ("temp",), ("corner",),
    ],
)
def test_missing_field_fails(case, path):
    record = case
    for key in path[:-1]:
        record = record[key]
    del record[path[-1]]
    with pytest.raises(CharacterisationError, match=path[-1]):
        characterisation(case)


@pytest.mark.parametrize(
    "change",
    [
        lambda case: case.update(reference_hz="200 MHz"),
        lambda case: case.update(divide=32.5),
        lambda case: case.update(window_v=[0.75, 0.35]),
        lambda case: case.update(vmid_v=0.9),
        lambda case: case["pump"]["up_a"].pop(),
        lambda case: case["pump"]["vctrl_v"].reverse(),
        lambda case: case["pump_charge"]["charge_c"].__setitem__(3, float("nan")),
        lambda case: case["pump_charge"].update(error_s=[-300e-12, -100e-12, 100e-12, 300e-12], charge_c=[-1e-13, -3e-14, 3e-14, 1e-13]),
        lambda case: case["filter"].update(c1_f=-15e-12),
        lambda case: case["tuning"][2].update(code=3),
        lambda case: case["tuning"][5]["vctrl_v"].reverse(),
        lambda case: case["tuning"][5]["frequency_hz"].pop(),
        lambda case: case["noise"].update(vco_dbc_1mhz=None),
        lambda case: case["noise"].update(vco_spectrum={"offset_hz": [1e8, 1e4], "dbc": [-150.0, -70.0]}),
        lambda case: case["noise"].update(vco_spectrum={"offset_hz": [1e4, 1e8], "dbc": [-70.0]}),
        lambda case: case["noise"].update(vco_spectrum={"offset_hz": [0.0, 1e8], "dbc": [-70.0, -150.0]}),
        lambda case: case["noise"].update(vco_spectrum={"offset_hz": [1e4, 1e8], "dbc": ["low", -150.0]}),
        lambda case: case["noise"].update(filter_v2_per_hz={"frequency_hz": [1e3, 1e9], "psd": [1e-16]}),
        lambda case: case.update(tuning=[]),
        lambda case: case["filter_ac"].update(z_imag_ohm=[-value for value in case["filter_ac"]["z_imag_ohm"]]),
    ],
)
def test_garbled_field_fails(case, change):
    change(case)
    with pytest.raises(CharacterisationError):
        characterisation(case)


def test_garbled_case_file_fails():
    with pytest.raises(CharacterisationError, match=r"tuning\[3\]"):
        characterisation(json.loads((CASES / "characterisation_garbled.json").read_text()))


def test_from_json_reads_and_refuses_text(tmp_path):
    parameters = LoopParameters.from_json(CASES / "characterisation_tt.json")
    assert parameters.vmid_v == 0.58
    broken = tmp_path / "broken.json"
    broken.write_text("{'corner': tt}")
    with pytest.raises(CharacterisationError, match="not JSON"):
        LoopParameters.from_json(broken)


def test_tuning_interpolates_and_extrapolates():
    tuning = Tuning({4: ([0.3, 0.5, 0.7], [6.30e9, 6.38e9, 6.44e9])})
    assert tuning.frequency(4, 0.4) == pytest.approx(6.34e9)
    assert tuning.frequency(4, 0.9) == pytest.approx(6.50e9)
    assert tuning.frequency(4, 0.1) == pytest.approx(6.22e9)
    assert tuning.gain(4, 0.5) == pytest.approx(350e6)
    assert tuning.reach(4, (0.35, 0.75)) == pytest.approx((6.32e9, 6.455e9))
    assert tuning.vctrl_for(4, 6.41e9, (0.35, 0.75)) == pytest.approx(0.6)
    with pytest.raises(CharacterisationError):
        tuning.frequency(5, 0.5)


def test_band_measured_at_one_voltage_serves_only_the_search():
    tuning = Tuning({0: ([0.58], [6.7e9]), 1: ([0.35, 0.75], [6.35e9, 6.45e9])})
    assert tuning.frequency(0, 0.58) == 6.7e9
    assert not tuning.serves(0, 6.7e9, (0.35, 0.75))
    with pytest.raises(CharacterisationError, match="only"):
        tuning.frequency(0, 0.6)


def test_tuning_from_csv(tmp_path):
    table = tmp_path / "bands.csv"
    table.write_text("code,vctrl_v,frequency_hz\n1,0.7,6.2e9\n1,0.3,6.1e9\n0,0.3,6.3e9\n0,0.7,6.4e9\n")
    tuning = Tuning.from_csv(table)
    assert tuning.codes == [0, 1]
    assert tuning.frequency(1, 0.5) == pytest.approx(6.15e9)
    table.write_text("code,vctrl_v,frequency_hz\n0,0.3,fast\n")
    with pytest.raises(CharacterisationError, match=":2"):
        Tuning.from_csv(table)
    table.write_text("code,voltage,frequency\n0,0.3,6e9\n")
    with pytest.raises(CharacterisationError, match="columns"):
        Tuning.from_csv(table)


def test_logic_bench_table_gives_plan_loop():
    tuning = Tuning.from_csv(CASES / "bands.csv")
    parameters = nominal(tuning)
    assert parameters.pump_gain_a() == pytest.approx(360e-6)
    with pytest.raises(CharacterisationError, match="window"):
        nominal(Tuning({0: ([0.4, 0.7], [6.3e9, 6.4e9])}))


def test_characterisation_without_a_release_leaves_the_timing_unmeasured(case):
    for key in ("first_edge_error_s", "release_latency_s", "vco_start_s"):
        del case[key]
    parameters, tuning = characterisation(case)
    assert parameters.first_edge_error_s is None
    with pytest.raises(ModelError, match="no measured release"):
        relock(parameters, tuning, {6.4e9: 7}, targets=(6.4e9,))
