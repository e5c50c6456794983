import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop import loop_figures
from model.parameters import Filter, LoopParameters, Noise, Tuning
from model.phase import PhaseModel

# type-II loop of R1 and C1 alone: fn 1 MHz, damping 0.7 with 100 uA and 300 MHz/V
PUMP_A = 100e-6
KVCO = 300e6
R1 = 9382.0
C1 = 23.75e-12
DIVIDE = 32
REFERENCE_HZ = 200e6
STEP_S = 200e-12


def second_order(pump_a=PUMP_A, sign=1):
    errors = np.linspace(-300e-12, 300e-12, 61)
    rail = np.array([-20.0, 20.0])
    current = np.array([pump_a, pump_a])
    return LoopParameters(
        reference_hz=REFERENCE_HZ,
        divide=DIVIDE,
        window_v=(0.35, 0.75),
        vmid_v=0.58,
        pump_vctrl_v=rail,
        pump_up_a=current,
        pump_down_a=current,
        charge_error_s=errors,
        charge_c=sign * pump_a * errors,
        offset_s=0.0,
        filter=Filter(R1, C1, 0.0, 0.0, 0.0),
        filter_ac=None,
        first_edge_error_s=100e-12,
        release_latency_s=7e-9,
        vco_start_s=5e-9,
        noise=Noise(0.0, 0.0, None, None, -110.0, 0.0),
    )


def linear_tuning():
    return Tuning({0: ([-20.0, 20.0], [6.4e9 - 20.58 * KVCO, 6.4e9 + 19.42 * KVCO])})


def natural():
    omega = math.sqrt(PUMP_A * KVCO / (DIVIDE * C1))
    return omega, R1 * C1 * omega / 2


def closed_form_margin_and_bandwidth():
    omega, damping = natural()
    tau = R1 * C1
    crossover = math.sqrt(omega**4 * tau**2 / 2 + math.sqrt(omega**8 * tau**4 / 4 + omega**4))
    margin = math.degrees(math.atan(crossover * tau))
    spread = 2 * damping**2 + 1
    bandwidth = omega * math.sqrt(spread + math.sqrt(spread**2 + 1)) / (2 * math.pi)
    return margin, bandwidth


def closed_form_step(times):
    omega, damping = natural()
    ringing = omega * math.sqrt(1 - damping**2)
    return STEP_S * np.exp(-damping * omega * times) * (
        np.cos(ringing * times) - damping / math.sqrt(1 - damping**2) * np.sin(ringing * times)
    )


def test_margin_and_bandwidth_match_closed_form():
    margin, bandwidth = closed_form_margin_and_bandwidth()
    figures = loop_figures(second_order(), KVCO, delay=False)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.05)
    assert figures.bandwidth_hz == pytest.approx(bandwidth, rel=1e-3)


def test_double_pump_current_misses_closed_form():
    margin, bandwidth = closed_form_margin_and_bandwidth()
    figures = loop_figures(second_order(pump_a=2 * PUMP_A), KVCO, delay=False)
    assert figures.bandwidth_hz / bandwidth > 1.3


def test_wrong_pump_sign_has_no_margin():
    figures = loop_figures(second_order(sign=-1), KVCO, delay=False)
    assert figures.phase_margin_deg < 0


def step_deviation(parameters):
    trajectory = PhaseModel(parameters, linear_tuning()).run(0, REFERENCE_HZ, 400, 0.58, STEP_S)
    return np.max(np.abs(trajectory.phase_error_s - closed_form_step(trajectory.time_s))) / STEP_S, trajectory


def test_phase_step_follows_closed_form():
    deviation, trajectory = step_deviation(second_order())
    assert deviation < 0.06
    assert abs(trajectory.phase_error_s[-1]) < 0.1e-12


def test_phase_step_with_double_pump_current_misses():
    deviation, _ = step_deviation(second_order(pump_a=2 * PUMP_A))
    assert deviation > 0.15


def test_pump_pumping_down_for_lagging_feedback_never_locks():
    deviation, trajectory = step_deviation(second_order(sign=-1))
    assert deviation > 1
    assert np.max(np.abs(trajectory.phase_error_s[-100:])) > 100e-12
