import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.parameters import Tuning, characterisation, nominal
from model.phase import PhaseModel

TARGET = 6.4e9
REFERENCE_HZ = 200e6


def linear_band(kvco=351e6):
    voltages = [0.0, 0.58, 1.2]
    return Tuning({0: (voltages, [TARGET + kvco * (v - 0.58) for v in voltages])})


@pytest.fixture(scope="module")
def plan_model():
    tuning = linear_band()
    return PhaseModel(nominal(tuning), tuning)


def test_locked_start_stays_locked(plan_model):
    trajectory = plan_model.run(0, REFERENCE_HZ, 50, 0.58, 0.0)
    assert len(trajectory.phase_error_s) == len(trajectory.vctrl_v) == len(trajectory.feedback_hz) == 50
    assert np.max(np.abs(trajectory.phase_error_s)) < 0.01e-12
    assert trajectory.feedback_hz == pytest.approx(REFERENCE_HZ, rel=1e-9)


@pytest.mark.parametrize("start", [150e-12, -150e-12])
def test_phase_step_is_corrected_in_its_own_direction(plan_model, start):
    trajectory = plan_model.run(0, REFERENCE_HZ, 120, 0.58, start)
    # a lagging fb pumps up and speeds the oscillator, a leading one slows it
    assert np.sign(trajectory.vctrl_v[3] - 0.58) == np.sign(start)
    assert abs(trajectory.phase_error_s[10]) < 0.5 * abs(start)
    assert abs(trajectory.phase_error_s[-1]) < 0.1e-12


def test_settles_on_the_measured_offset():
    case = json.loads((ROOT / "tests/cases/characterisation_tt.json").read_text())
    parameters, tuning = characterisation(case)
    code = 6
    vctrl = tuning.vctrl_for(code, TARGET, parameters.window_v)
    trajectory = PhaseModel(parameters, tuning).run(code, REFERENCE_HZ, 200, vctrl, 100e-12)
    assert trajectory.phase_error_s[-1] == pytest.approx(parameters.table_offset_s(), abs=0.05e-12)


@pytest.mark.parametrize("state, start", [(1, -100e-12), (-1, 100e-12)])
def test_stale_pfd_state_pumps_the_wrong_way_first(plan_model, state, start):
    cleared = plan_model.run(0, REFERENCE_HZ, 3, 0.58, start)
    stale = plan_model.run(0, REFERENCE_HZ, 3, 0.58, start, pfd_state=state)
    assert np.sign(cleared.vctrl_v[2] - 0.58) == np.sign(start)
    assert np.sign(stale.vctrl_v[2] - 0.58) == state


def test_pump_off_holds_vctrl(plan_model):
    trajectory = plan_model.run(0, REFERENCE_HZ, 20, 0.58, 300e-12, pump_on=False)
    assert trajectory.vctrl_v == pytest.approx(0.58)
    assert trajectory.phase_error_s == pytest.approx(300e-12, abs=1e-15)


def test_pump_current_clips_near_the_rail():
    tuning = linear_band()
    parameters = nominal(tuning)
    model = PhaseModel(parameters, tuning)
    # one nanosecond of DN: at 0.15 V the down source is near its limit
    middle = model.run(0, REFERENCE_HZ, 2, 0.58, -1e-9)
    low = model.run(0, REFERENCE_HZ, 2, 0.15, -1e-9)
    assert 0.58 - middle.vctrl_v[1] > 1.5 * (0.15 - low.vctrl_v[1])


def test_bad_pfd_state_fails(plan_model):
    with pytest.raises(ValueError):
        plan_model.run(0, REFERENCE_HZ, 10, 0.58, 0.0, pfd_state=2)
