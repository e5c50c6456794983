import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.parameters import Tuning, nominal
from model.summary import timing_figures
from model.timing import WAKE_CYCLES, WAKE_WAIT_S, cold_start, relock

TARGET = 6.4e9


def single_band(offset, gain=300e6):
    voltages = [0.2, 0.58, 1.0]
    return Tuning({0: (voltages, [TARGET * (1 + offset) + gain * (v - 0.58) for v in voltages])})


def plan_loop(tuning):
    return nominal(tuning, pump_a=420e-6)


def spread_bands(top_hz, offsets):
    """Sixteen bands 0.8 % apart from top_hz down, moved by a relative offset each."""
    bands = {}
    voltages = [0.2, 0.35, 0.58, 0.75, 1.0]
    for code in range(16):
        centre = top_hz / 1.008**code * (1 + offsets.get(code, 0.0))
        bands[code] = (voltages, [centre + 350e6 * (v - 0.58) for v in voltages])
    return Tuning(bands)


@dataclass
class StandIn:
    code: int
    count: int
    windows: int


class EndsAtCodeZero:
    """A search that always ends at code 0 after its fifth window."""

    @staticmethod
    def band_search(count_of_code, target_count):
        return StandIn(0, count_of_code(0), 5)

    @staticmethod
    def target_count(target_hz, reference_hz=200e6, divide=32):
        return round(2 * 256 * target_hz / (divide * reference_hz))


def test_relock_from_plan_wake_error():
    tuning = single_band(-0.009)
    cases = relock(plan_loop(tuning), tuning, {TARGET: 0}, targets=(TARGET,))
    assert max(case.relock_s for case in cases) == pytest.approx(0.34e-6, abs=0.04e-6)


@pytest.mark.parametrize("offset, worst_sign", [(-0.009, -1), (0.009, 1)])
def test_worst_phase_sign_in_both_orders(offset, worst_sign):
    tuning = single_band(offset)
    cases = relock(plan_loop(tuning), tuning, {TARGET: 0}, targets=(TARGET,))
    assert {math.copysign(1, case.phase_start_s) for case in cases} == {1, -1}
    worst = max(cases, key=lambda case: case.relock_s)
    assert math.copysign(1, worst.phase_start_s) == worst_sign
    assert min(case.relock_s for case in cases) < worst.relock_s - 0.02e-6


def test_stale_pfd_state_relocks_later():
    tuning = single_band(-0.005)
    parameters = plan_loop(tuning)
    cleared = relock(parameters, tuning, {TARGET: 0}, targets=(TARGET,))
    stale = relock(parameters, tuning, {TARGET: 0}, pfd_states=(1, -1), targets=(TARGET,))
    assert max(case.relock_s for case in stale) > max(case.relock_s for case in cleared) + 0.1e-6


def test_cold_start_with_fifth_window_meets_plan():
    tuning = single_band(-0.005)
    start = cold_start(plan_loop(tuning), tuning, targets=(TARGET,), search=EndsAtCodeZero)[0]
    assert start.windows == 5
    # bias 0.5, five windows 6.8, lock detector 1.28 us, and the acquisition; the plan rounds each up to 9.1 us
    assert 8.6e-6 < start.lock_s < 9.1e-6
    assert start.lock_s - start.acquire_s == pytest.approx(0.5e-6 + 5 * 1.36e-6 + 1.28e-6, rel=1e-9)


def test_cold_start_fails_with_pump_of_wrong_sign():
    tuning = single_band(-0.005)
    parameters = plan_loop(tuning)
    parameters.charge_c = -parameters.charge_c
    start = cold_start(parameters, tuning, targets=(TARGET,), search=EndsAtCodeZero)[0]
    assert math.isinf(start.lock_s)


def test_worst_target_in_both_orders():
    # with the top band at 6.6 GHz the 6.56 GHz search ends at code 0 and takes a fifth window
    tuning = spread_bands(6.6e9, {})
    figures, codes = timing_figures(plan_loop(tuning), tuning)
    assert figures["cold_lock_target_ghz"] == pytest.approx(6.56)
    assert figures["search_windows_max"] == 5
    assert codes[6.56e9] == 1

    # bands 6 and 10 moved so that 6.24 GHz has the largest wake error
    tuning = spread_bands(6.75e9, {6: -0.005, 10: 0.006})
    figures, codes = timing_figures(plan_loop(tuning), tuning)
    assert figures["cold_lock_target_ghz"] == pytest.approx(6.24)
    assert figures["relock_target_ghz"] == pytest.approx(6.24)
    assert figures["search_windows_max"] == 4
    assert codes[6.24e9] == 10


def test_wake_wait_matches_the_logic():
    from standby import LOGIC, rtl_parameter

    assert rtl_parameter(LOGIC.read_text(), "WAKE_CYCLES") == WAKE_CYCLES
    assert WAKE_WAIT_S == pytest.approx(60e-9)


def test_relock_counts_from_the_wake_command():
    tuning = single_band(-0.005)
    parameters = plan_loop(tuning)
    cases = relock(parameters, tuning, {TARGET: 0}, targets=(TARGET,))
    for case in cases:
        assert case.relock_s - case.settle_s == pytest.approx(60e-9 + 7e-9, rel=1e-9)

    later = dataclasses.replace(parameters, release_latency_s=12e-9)
    moved = relock(later, tuning, {TARGET: 0}, targets=(TARGET,))
    for first, second in zip(cases, moved):
        assert second.relock_s - first.relock_s == pytest.approx(5e-9, rel=1e-6)

    # a tank slower than the wait holds the first edge back by the rest
    slow = dataclasses.replace(parameters, vco_start_s=80e-9)
    moved = relock(slow, tuning, {TARGET: 0}, targets=(TARGET,))
    for first, second in zip(cases, moved):
        assert second.relock_s - first.relock_s == pytest.approx(20e-9, rel=1e-6)


def test_relock_starts_from_both_signs_of_the_first_edge_error():
    tuning = single_band(-0.005)
    parameters = plan_loop(tuning)
    for error in (100e-12, 200e-12):
        chosen = dataclasses.replace(parameters, first_edge_error_s=error)
        cases = relock(chosen, tuning, {TARGET: 0}, targets=(TARGET,))
        assert sorted(case.phase_start_s for case in cases) == pytest.approx([-error, error])


def test_larger_first_edge_error_relocks_later():
    tuning = single_band(0.0)
    parameters = plan_loop(tuning)
    near, far = (max(case.relock_s for case in relock(dataclasses.replace(parameters, first_edge_error_s=error), tuning,
                                                       {TARGET: 0}, targets=(TARGET,))) for error in (50e-12, 400e-12))
    assert far > near + 10e-9


def test_cold_start_takes_the_worse_sign():
    tuning = single_band(-0.005)
    parameters = plan_loop(tuning)
    start = cold_start(parameters, tuning, targets=(TARGET,), search=EndsAtCodeZero)[0]
    assert abs(start.phase_start_s) == pytest.approx(parameters.first_edge_error_s)
    assert start.acquire_s > parameters.release_latency_s
    cases = relock(parameters, tuning, {TARGET: 0}, targets=(TARGET,))
    worst = max(cases, key=lambda case: case.settle_s)
    assert start.acquire_s == pytest.approx(parameters.release_latency_s + worst.settle_s, abs=5.1e-9)
