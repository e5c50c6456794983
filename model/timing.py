"""Cold start with band search, and relock from standby, on the phase model."""

import math
from dataclasses import dataclass

from model.loop import TARGETS_HZ
from model.phase import ModelError, PhaseModel

BIAS_CYCLES = 50
SEARCH_SETTLING_S = 80e-9
COUNT_CYCLES = 256
LOCK_WINDOW_CYCLES = 64
LOCK_WINDOWS = 4
CONTROL_PERIOD_S = 10e-9
# pll_ctrl's localparam; a test holds the two equal
WAKE_CYCLES = 5
WAKE_WAIT_S = (WAKE_CYCLES + 1) * CONTROL_PERIOD_S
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


def _measured_release(parameters):
    if parameters.first_edge_error_s is None:
        raise ModelError("the characterisation holds no measured release")


def starts_s(parameters):
    """First paired fb-against-ref edge errors after a release, fb lagging and fb leading."""
    _measured_release(parameters)
    return (parameters.first_edge_error_s, -parameters.first_edge_error_s)


def wake_overhead_s(parameters):
    """Wake command to the first fb edge.

    The logic releases div_rst_n WAKE_CYCLES + 1 clk_ctl edges after the wake
    command. A tank that starts later than that delays the first edge by the rest.
    """
    _measured_release(parameters)
    return WAKE_WAIT_S + max(0.0, parameters.vco_start_s - WAKE_WAIT_S) + parameters.release_latency_s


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
    """Time from the first fb edge until the phase error stays under 20 ps.

    The first fb edge lies phase_start_s after reference edge 0. The settled
    state must hold for hold_cycles after it is reached, inside the run, or the
    settling time is infinite.
    """
    parameters = model.parameters
    reference_hz = target_hz / parameters.divide
    trajectory = model.run(code, reference_hz, cycles, parameters.vmid_v, phase_start_s, pfd_state=pfd_state)
    settled = trajectory.settled_cycle(SETTLED_LIMIT_S)
    if settled is None or settled + hold_cycles > cycles:
        return Acquisition(math.inf, -1, trajectory)
    return Acquisition(max(0.0, settled / reference_hz - phase_start_s), settled, trajectory)


@dataclass
class ColdStart:
    target_hz: float
    code: int
    windows: int
    acquire_s: float
    lock_s: float
    phase_start_s: float


def cold_start(parameters, tuning, targets=TARGETS_HZ, search=None):
    """Reset release to the lock flag, for each target, from the worse of the two start signs."""
    model = PhaseModel(parameters, tuning)
    results = []
    for target in targets:
        period = parameters.divide / target
        result = search_band(parameters, tuning, target, search)
        bias = BIAS_CYCLES * 2 * period
        searching = result.windows * (SEARCH_SETTLING_S + COUNT_CYCLES * period)
        worst = None
        for start in starts_s(parameters):
            acquisition = acquire(model, result.code, target, start)
            settled = parameters.release_latency_s + acquisition.settled_s
            lock = math.inf
            if math.isfinite(acquisition.settled_s) and lock_windows_pass(acquisition.trajectory, acquisition.settled_cycle):
                lock = bias + searching + settled + LOCK_WINDOWS * LOCK_WINDOW_CYCLES * period
            if worst is None or lock > worst.lock_s or (lock == worst.lock_s and settled > worst.acquire_s):
                worst = ColdStart(target, result.code, result.windows, settled, lock, start)
        results.append(worst)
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


def relock(parameters, tuning, codes, pfd_states=(0,), targets=TARGETS_HZ, starts=None):
    """Wake with the kept band and the filter at vmid, from each start and PFD state.

    codes maps each target to the band kept for it. The starts are the first
    edge errors (positive when fb lags), both signs of first_edge_error_s unless
    given. The relock time is counted from the wake command.
    """
    model = PhaseModel(parameters, tuning)
    starts = starts_s(parameters) if starts is None else starts
    overhead = wake_overhead_s(parameters)
    results = []
    for target in targets:
        code = codes[target]
        wake_error = tuning.frequency(code, parameters.vmid_v) / target - 1
        for start in starts:
            for state in pfd_states:
                acquisition = acquire(model, code, target, start, state, RELOCK_CYCLES, LOCK_WINDOW_CYCLES)
                total = overhead + acquisition.settled_s
                results.append(Relock(target, code, wake_error, start, state, acquisition.settled_s, total))
    return results
