import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.loop import band_sweep, loop_figures, serving_bands
from model.parameters import Tuning, nominal
from model.summary import loop_figures as summary_figures


def flat_tuning(gains):
    """Bands centred on the three targets with the given Kvco each (Hz/V)."""
    bands = {}
    for code, (centre, gain) in enumerate(gains):
        voltages = [0.3, 0.58, 0.8]
        bands[code] = (voltages, [centre + gain * (v - 0.58) for v in voltages])
    return Tuning(bands)


def test_plan_loop_with_420_ua_and_300_mhz_per_volt():
    tuning = flat_tuning([(6.4e9, 300e6)])
    figures = loop_figures(nominal(tuning, pump_a=420e-6), 300e6)
    assert figures.crossover_hz == pytest.approx(5.0e6, rel=0.02)
    assert figures.bandwidth_hz == pytest.approx(7.8e6, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(62, abs=0.5)


def test_loop_gain_spread_stays_in_plan_range():
    tuning = flat_tuning([(6.4e9, 300e6)])
    parameters = nominal(tuning, pump_a=420e-6)
    assert loop_figures(parameters, 0.8 * 300e6).bandwidth_hz == pytest.approx(6.2e6, rel=0.01)
    assert loop_figures(parameters, 1.2 * 300e6).bandwidth_hz == pytest.approx(9.6e6, rel=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_band_in_both_orders(order):
    gains = [(6.56e9, 420e6), (6.4e9, 350e6), (6.24e9, 280e6)][::order]
    tuning = flat_tuning(gains)
    figures = summary_figures(nominal(tuning), tuning)
    slow = 2 if order == 1 else 0
    fast = 0 if order == 1 else 2
    assert figures["bw_min_code"] == slow
    assert figures["bw_max_code"] == fast
    assert figures["pm_min_code"] in (slow, fast)
    assert figures["bw_min_mhz"] < figures["bw_max_mhz"]


def test_band_serves_only_targets_inside_its_window_reach():
    tuning = flat_tuning([(6.4e9, 300e6), (6.48e9, 300e6)])
    serving = serving_bands(tuning, (0.35, 0.75))
    # reach at 300 MHz/V is -69 to +51 MHz around the centre
    assert serving[6.4e9] == [0]
    assert serving[6.24e9] == []
    assert serving[6.56e9] == []


def test_target_without_a_band_fails():
    tuning = flat_tuning([(6.4e9, 300e6)])
    with pytest.raises(ValueError, match="6.24"):
        band_sweep(nominal(tuning), tuning)


def test_measured_filter_response_is_used():
    tuning = flat_tuning([(6.4e9, 300e6)])
    lumped = nominal(tuning)
    measured = nominal(tuning)
    frequencies = np.geomspace(1e3, 1e9, 61)
    measured.filter_ac = (frequencies, 1.2 * lumped.filter.impedance(frequencies))
    ratio = loop_figures(measured, 300e6).crossover_hz / loop_figures(lumped, 300e6).crossover_hz
    assert ratio > 1.1
