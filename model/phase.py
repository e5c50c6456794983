"""Event-driven phase model of the loop, stepped from one PFD edge to the next."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import cumulative_trapezoid

PULSE_STEP_S = 50e-12
IDLE_STEPS_PER_CYCLE = 5
SAMPLES_IDLE = 8
SAMPLES_PULSE = 2
CHUNKS_PER_CYCLE_LIMIT = 400


class ModelError(RuntimeError):
    pass


class FilterPropagator:
    """Exact response of the filter's state space to a constant pump current."""

    def __init__(self, loop_filter):
        a, b, vctrl_row, pump_row = loop_filter.state_space()
        self.size = len(b)
        self.b = b
        self.vctrl_row = vctrl_row
        self.pump_row = pump_row
        eigenvalues, vectors = np.linalg.eig(a)
        self.eigenvalues = eigenvalues
        self.vectors = vectors
        self.inverse = np.linalg.inv(vectors)
        self.input = self.inverse @ b

    def states(self, state, current, durations):
        durations = np.asarray(durations, dtype=float)
        exponent = np.outer(durations, self.eigenvalues)
        with np.errstate(divide="ignore", invalid="ignore"):
            integral = np.where(np.abs(exponent) < 1e-9, 1 + exponent / 2, np.expm1(exponent) / exponent)
        integral = durations[:, None] * integral
        modal = np.exp(exponent) * (self.inverse @ state) + integral * self.input * current
        return np.real(modal @ self.vectors.T)

    def vctrl(self, states, current):
        row, direct = self.vctrl_row
        return states @ row + direct * current

    def pump_node(self, state):
        row, _ = self.pump_row
        return float(state @ row)


@dataclass
class Trajectory:
    time_s: np.ndarray
    phase_error_s: np.ndarray
    vctrl_v: np.ndarray
    feedback_hz: np.ndarray

    def settled_cycle(self, limit_s):
        """First cycle from which |phase error| stays under the limit, or None."""
        outside = np.nonzero(np.abs(self.phase_error_s) >= limit_s)[0]
        if len(outside) == 0:
            return 0
        if outside[-1] == len(self.phase_error_s) - 1:
            return None
        return int(outside[-1] + 1)


class PhaseModel:
    """Tri-state PFD, measured pump, the filter's exact state space, and the VCO phase.

    The pump drives its measured current, taken at the pump node's voltage, for as
    long as UP or DN is held. When the pulse ends, the rest of the measured charge
    for that edge offset (pump_charge less the current at vmid times the offset) is
    added at once. The net charge per cycle then follows the measured table near
    lock, and the currents still clip outside the window.
    """

    def __init__(self, parameters, tuning):
        self.parameters = parameters
        self.tuning = tuning
        self.filter = FilterPropagator(parameters.filter)

    def run(self, code, reference_hz, cycles, vctrl_start, phase_start_s, pfd_state=0, pump_on=True):
        """Phase error (fb minus the nearest ref edge, positive when fb lags) over the given cycles.

        Reference edge k is at k/reference_hz. The filter starts settled at vctrl_start.
        pfd_state is the PFD's state before the first edge (+1 UP pending, -1 DN pending).
        """
        if pfd_state not in (-1, 0, 1):
            raise ValueError(f"pfd_state must be -1, 0 or +1, not {pfd_state!r}")
        if cycles < 1:
            raise ValueError("cycles must be at least 1")
        parameters, tuning, loop_filter = self.parameters, self.tuning, self.filter
        divide = parameters.divide
        period = 1 / reference_hz

        def feedback(vctrl):
            return tuning.frequency(code, vctrl) / divide

        state = np.full(loop_filter.size, float(vctrl_start))
        if phase_start_s >= 0:
            time, phase = 0.0, -phase_start_s * feedback(vctrl_start)
        else:
            time, phase = float(phase_start_s), 0.0

        pfd, set_time = pfd_state, time
        next_reference, next_feedback = 0, 0
        feedback_edges, reference_vctrl = [], []
        current = 0.0
        chunks = 0

        def impulse(offset):
            nonlocal state
            if pump_on:
                state = state + loop_filter.b * parameters.excess_charge(offset)

        end_time = (cycles - 0.5) * period
        while next_reference < cycles or time < end_time:
            chunks += 1
            if chunks > CHUNKS_PER_CYCLE_LIMIT * (cycles + 1):
                raise ModelError(f"no progress after {chunks} steps (band {code}, {reference_hz:.4g} Hz)")

            # edges due now
            reference_time = next_reference * period
            if phase >= next_feedback:
                feedback_edges.append(time)
                next_feedback += 1
                if pfd == 1:
                    impulse(time - set_time)
                    pfd = 0
                elif pfd == 0:
                    pfd, set_time = -1, time
                continue
            if time >= reference_time - 1e-16:
                time = reference_time
                reference_vctrl.append(float(loop_filter.vctrl(state[None, :], current)[0]))
                next_reference += 1
                if pfd == -1:
                    impulse(set_time - time)
                    pfd = 0
                elif pfd == 0:
                    pfd, set_time = 1, time
                continue

            # pump current held over a short step
            if pump_on and pfd != 0:
                node = loop_filter.pump_node(state)
                current = parameters.pump_current(node, up=pfd > 0) * pfd
                step, samples = min(PULSE_STEP_S, reference_time - time), SAMPLES_PULSE
            else:
                current = 0.0
                step, samples = min(period / IDLE_STEPS_PER_CYCLE, reference_time - time), SAMPLES_IDLE

            offsets = np.linspace(0.0, step, samples + 1)
            states = loop_filter.states(state, current, offsets)
            frequencies = feedback(loop_filter.vctrl(states, current))
            phases = phase + cumulative_trapezoid(frequencies, offsets, initial=0.0)
            if phases[-1] >= next_feedback:
                index = int(np.argmax(phases >= next_feedback))
                fraction = (next_feedback - phases[index - 1]) / (phases[index] - phases[index - 1])
                crossing = offsets[index - 1] + fraction * (offsets[index] - offsets[index - 1])
                state = loop_filter.states(state, current, [crossing])[0]
                time += crossing
                phase = float(next_feedback)
            else:
                state = states[-1]
                time += step
                phase = float(phases[-1])
                if abs(time - reference_time) < 1e-16:
                    time = reference_time

        # pair each reference edge with its nearest feedback edge, as the PFD sees them in lock
        edges = np.array(feedback_edges)
        if len(edges) == 0:
            raise ModelError(f"no feedback edge in {cycles} cycles (band {code})")
        times = np.arange(cycles) * period
        if len(edges) == 1:
            nearest = np.full(cycles, edges[0])
        else:
            after = np.clip(np.searchsorted(edges, times), 1, len(edges) - 1)
            before = after - 1
            nearest = np.where(np.abs(edges[after] - times) < np.abs(edges[before] - times), edges[after], edges[before])
        vctrl = np.array(reference_vctrl[:cycles])
        return Trajectory(times, nearest - times, vctrl, feedback(vctrl))
