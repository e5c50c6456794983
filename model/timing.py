"""Cold start with band search, and relock from standby, on the phase model."""

import math
from dataclasses import dataclass

from model.loop import TARGETS_HZ
from model.phase import PhaseModel

BIAS_CYCLES = 50
SEARCH_SETTLING_S = 80e-9
COUNT_CYCLES = 256
LOCK_WINDOW_CYCLES = 64
LOCK_WINDOWS = 4
WAKE_WAIT_S = 50e-9
SETTLED_LIMIT_S = 20e-12
ACQUIRE_CYCLES = 800
RELOCK_CYCLES = 400


def _search_module(search):
    if search is not None:
        return search
    from model import search as module
    return module


def search_band(parameters, tuning, target_hz, search=None):
    """The control logic's band search on counts taken from the tuning at vmid."""
    search = _search_module(search)
    reference_hz = target_hz / parameters.divide

    def count_of_code(code):
        frequency = tuning.frequency(code, parameters.vmid_v)
        return int(math.floor(2 * COUNT_CYCLES * frequency / (parameters.divide * reference_hz)))

    return search.band_search(count_of_code, search.target_count(target_hz, reference_hz, parameters.divide))


def start_offset_s(parameters, code, target_hz, tuning):
    """First fb edge against the first ref edge after the divider is released on a ref edge.

    The PFD is cleared over the release edge, so the first fb edge, one divided
    period plus the divider delay later, meets the next reference edge.
    """
    period = parameters.divide / target_hz
    feedback_period = parameters.divide / tuning.frequency(code, parameters.vmid_v)
    return parameters.divider_delay_s + feedback_period - period


def lock_windows_pass(trajectory, start_cycle):
    """Four windows of 64 reference cycles, each with exactly 64 fb rising edges (128 both edges).

    The counter's enable is taken into the fb domain through a synchroniser, so a
    window opens and closes between fb edges. The boundaries are placed half a
    period after the reference edges, where no settled fb edge can sit.
    """
    period = trajectory.time_s[1] - trajectory.time_s[0]
    edges = trajectory.time_s + trajectory.phase_error_s
    for window in range(LOCK_WINDOWS):
        begin = (start_cycle + window * LOCK_WINDOW_CYCLES + 0.5) * period
        end = begin + LOCK_WINDOW_CYCLES * period
        if end > trajectory.time_s[-1] - period / 2:
            return False
        count = 2 * int(((edges >= begin) & (edges < end)).sum())
        if count != 2 * LOCK_WINDOW_CYCLES:
            return False
    return True


@dataclass
class Acquisition:
    settled_s: float
    settled_cycle: int
    trajectory: object


def acquire(model, code, target_hz, phase_start_s, pfd_state=0, cycles=ACQUIRE_CYCLES, hold_cycles=LOCK_WINDOWS * LOCK_WINDOW_CYCLES + 2):
    """Time from the divider's release until the phase error stays under 20 ps.

    The settled state must hold for hold_cycles after it is reached, inside the run,
    or the settling time is infinite.
    """
    parameters = model.parameters
    reference_hz = target_hz / parameters.divide
    trajectory = model.run(code, reference_hz, cycles, parameters.vmid_v, phase_start_s, pfd_state=pfd_state)
    settled = trajectory.settled_cycle(SETTLED_LIMIT_S)
    if settled is None or settled + hold_cycles > cycles:
        return Acquisition(math.inf, -1, trajectory)
    # reference edge k of the run comes k + 1 periods after the release
    return Acquisition((settled + 1) / reference_hz, settled, trajectory)


@dataclass
class ColdStart:
    target_hz: float
    code: int
    windows: int
    acquire_s: float
    lock_s: float


def cold_start(parameters, tuning, targets=TARGETS_HZ, search=None):
    """Reset release to the lock flag, for each target."""
    model = PhaseModel(parameters, tuning)
    results = []
    for target in targets:
        period = parameters.divide / target
        result = search_band(parameters, tuning, target, search)
        phase_start = start_offset_s(parameters, result.code, target, tuning)
        acquisition = acquire(model, result.code, target, phase_start)
        bias = BIAS_CYCLES * 2 * period
        searching = result.windows * (SEARCH_SETTLING_S + COUNT_CYCLES * period)
        lock = math.inf
        if math.isfinite(acquisition.settled_s) and lock_windows_pass(acquisition.trajectory, acquisition.settled_cycle):
            lock = bias + searching + acquisition.settled_s + LOCK_WINDOWS * LOCK_WINDOW_CYCLES * period
        results.append(ColdStart(target, result.code, result.windows, acquisition.settled_s, lock))
    return results


@dataclass
class Relock:
    target_hz: float
    code: int
    wake_error: float
    phase_start_s: float
    pfd_state: int
    settle_s: float
    relock_s: float


def relock(parameters, tuning, codes, pfd_states=(0,), targets=TARGETS_HZ):
    """Wake with the kept band and the filter at vmid, for both phase signs and each PFD state.

    codes maps each target to the band kept for it.
    """
    model = PhaseModel(parameters, tuning)
    results = []
    for target in targets:
        code = codes[target]
        period = parameters.divide / target
        wake_error = tuning.frequency(code, parameters.vmid_v) / target - 1
        magnitude = abs(start_offset_s(parameters, code, target, tuning))
        for sign in (1, -1):
            for state in pfd_states:
                acquisition = acquire(model, code, target, sign * magnitude, state, RELOCK_CYCLES, LOCK_WINDOW_CYCLES)
                total = WAKE_WAIT_S + 2 * period + acquisition.settled_s
                results.append(Relock(target, code, wake_error, sign * magnitude, state, acquisition.settled_s, total))
    return results
