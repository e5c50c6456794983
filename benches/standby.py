#!/usr/bin/env python3
"""Wake from standby and drift between the temperature and supply extremes on the whole transistor deck.

Run outside CI through `benches/corner.sh CORNER FOLDER python3 benches/standby.py wake|drift`.
"""

import json
import re
import sys
from pathlib import Path

import numpy

from edges import MeasurementError, crossings, worst_magnitude
from oscillator import find_band, settle
from pll import PERIOD, REFERENCE_HZ, RESET_RELEASE, TARGET_HZ, characterise, loop_run, pump_static
from spicerun import Corner, SimulationError, main_guard
from vco import COLD, HOT

from model.parameters import LoopParameters, Tuning
from model.phase import PhaseModel

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "rtl/pll_ctrl.sv"
PHASE_LIMIT = 20e-12
HOLD_CYCLES = 20
LOCK_CYCLES = 30
STANDBY_CYCLES = 6
RELOCK_HORIZON = 0.8e-6
FIRST_EDGE_STOP = 20e-9
TANK_STOPPED = 0.02
DRIFT_EXTREMES = {"cold": COLD, "hot": HOT}

# the logic's flops switch this long after the clk_ctl edge
CLOCK_TO_OUTPUT = 100e-12
EDGE = 50e-12
CLOCK_TOLERANCE = 30e-12

# loop_run's static control levels, which the logic's sequence replaces
CONTROL_SOURCES = ("vco_en", "vcp_en", "vpreset", "vclr", "vdivrst", "vrst_n")
CONTROL_PINS = {"vco_en": "vco_en", "cp_en": "vcp_en", "preset": "vpreset", "pfd_clr": "vclr",
                "div_rst_n": "vdivrst", "rst_n": "vrst_n"}

# standby asserts every pin on one clk_ctl edge, wake releases them in three steps
STANDBY_LEVELS = {"vco_en": 0, "cp_en": 0, "preset": 1, "pfd_clr": 1, "div_rst_n": 0}
LOCKED_LEVELS = {"vco_en": 1, "cp_en": 1, "preset": 0, "pfd_clr": 0, "div_rst_n": 1}


def rtl_parameter(text, name):
    """An integer localparam of the control logic."""
    match = re.search(rf"localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text)
    if not match:
        raise MeasurementError(f"no localparam {name} in the control logic")
    return int(match.group(1))


def wake_sequence(clock_edges, wake_index, wake_cycles):
    """Moments at which pll_ctrl moves each pin after a wake on clk_ctl edge wake_index.

    The STANDBY state raises vco_en on the wake edge, WAKE counts wake_cycles edges before
    it releases the preset and turns the pump on, and the next edge (A_CLOSE) releases the
    divider and the PFD clear together.
    """
    close_index = wake_index + wake_cycles + 1
    if wake_index < 0 or close_index >= len(clock_edges):
        raise MeasurementError("the wake sequence runs past the clk_ctl edges given")
    moment = {index: clock_edges[index] + CLOCK_TO_OUTPUT for index in (wake_index, close_index - 1, close_index)}
    return {
        "vco_en": [(moment[wake_index], 1)],
        "preset": [(moment[close_index - 1], 0)],
        "cp_en": [(moment[close_index - 1], 1)],
        "div_rst_n": [(moment[close_index], 1)],
        "pfd_clr": [(moment[close_index], 0)],
    }


def standby_sequence(clock_edges, standby_index):
    moment = clock_edges[standby_index] + CLOCK_TO_OUTPUT
    return {pin: [(moment, level)] for pin, level in STANDBY_LEVELS.items()}


def merge(*sequences):
    merged = {}
    for sequence in sequences:
        for pin, changes in sequence.items():
            merged.setdefault(pin, []).extend(changes)
    return merged


def control_sources(vdd, start_levels, changes):
    """One PWL source a control pin, from its level at the start and its timed changes."""
    lines = []
    for pin, source in CONTROL_PINS.items():
        if pin not in start_levels:
            raise MeasurementError(f"no start level for {pin}")
        level = start_levels[pin]
        points = [(0.0, level)]
        for moment, new in sorted(changes.get(pin, [])):
            if moment <= points[-1][0] + EDGE:
                raise MeasurementError(f"{pin} changes twice within one edge at {moment:.4e} s")
            points += [(moment, level), (moment + EDGE, new)]
            level = new
        text = " ".join(f"{moment:.6e} {vdd * value:g}" for moment, value in points)
        lines.append(f"{source} {pin} 0 pwl({text})")
    return lines


class Sequenced:
    """The corner, with loop_run's static control levels swapped for the logic's sequence."""

    def __init__(self, corner, controls, vectors):
        self.corner = corner
        self.vdd = corner.vdd
        self.controls = controls
        self.vectors = vectors

    def transient(self, name, title, body, step, stop, vectors, **options):
        kept = [line for line in body if line.split()[0] not in CONTROL_SOURCES]
        if len(body) - len(kept) != len(CONTROL_SOURCES):
            raise SimulationError("the loop deck no longer drives every control pin as a level")
        return self.corner.transient(name, title, kept + self.controls, step, stop, dict(vectors, **self.vectors), **options)


def pair_edges(reference_edges, feedback_edges, period):
    """fb minus the nearest reference edge for each reference edge, None where no fb edge lies within half a period."""
    if not reference_edges:
        raise MeasurementError("no reference edges")
    feedback = numpy.asarray(sorted(feedback_edges), dtype=float)
    offsets = []
    for reference in reference_edges:
        if len(feedback) == 0:
            offsets.append(None)
            continue
        index = int(numpy.searchsorted(feedback, reference))
        nearby = [feedback[position] for position in (index - 1, index) if 0 <= position < len(feedback)]
        nearest = min(nearby, key=lambda moment: abs(moment - reference))
        offsets.append(float(nearest - reference) if abs(nearest - reference) <= period / 2 else None)
    return offsets


def settling(reference_edges, offsets, start, limit=PHASE_LIMIT, hold=HOLD_CYCLES):
    """Time from start to the first reference edge after which every edge is paired and under the limit.

    At least hold settled edges must follow inside the run, or it has not settled.
    """
    if len(reference_edges) != len(offsets):
        raise MeasurementError("reference edges and offsets differ in number")
    later = [(moment, offset) for moment, offset in zip(reference_edges, offsets) if moment > start]
    settled = len(later)
    while settled > 0 and later[settled - 1][1] is not None and abs(later[settled - 1][1]) < limit:
        settled -= 1
    if len(later) - settled < hold:
        raise MeasurementError(f"the phase error is not under {limit * 1e12:.0f} ps for {hold} cycles by the end of the run")
    return later[settled][0] - start


def on_clock(clock_edges, moments):
    """Each control moment must follow a clk_ctl rise of the run by the flops' delay."""
    for moment in moments:
        nearest = min(clock_edges, key=lambda edge: abs(moment - CLOCK_TO_OUTPUT - edge), default=None)
        if nearest is None or abs(moment - CLOCK_TO_OUTPUT - nearest) > CLOCK_TOLERANCE:
            raise MeasurementError(f"the control change at {moment:.4e} s does not follow a clk_ctl edge")


def first_after(edges, moment):
    for edge in edges:
        if edge > moment:
            return edge
    raise MeasurementError(f"no edge after {moment:.4e} s")


def extremes(times, values, start):
    inside = [value for moment, value in zip(times, values) if moment >= start]
    if not inside:
        raise MeasurementError(f"no samples after {start:.4e} s")
    return min(inside), max(inside)


def peak(times, values, start, stop):
    inside = [abs(value) for moment, value in zip(times, values) if start <= moment <= stop]
    if not inside:
        raise MeasurementError(f"no samples between {start:.4e} and {stop:.4e} s")
    return max(inside)


def probe(corner, code, vstart, levels, running):
    """First fb edge after the divider's release (None when the oscillator is off), where clk_ctl rises,
    and how long ref_in takes to cross mid-rail after its source's edge.

    clk_ctl rises on every other reference edge after rst_n's release, a fixed delay after
    the reference source's edge, so the main run takes its control moments from these.
    """
    levels = dict(STANDBY_LEVELS, rst_n=0, vco_en=int(running))
    changes = {"rst_n": [(PERIOD / 2, 1)], "div_rst_n": [(RESET_RELEASE, 1)] if running else []}
    run = Sequenced(corner, control_sources(corner.vdd, levels, changes), {"clk_ctl": "v(clk_ctl)"})
    times, columns = loop_run(run, "probe", code, vstart, levels, 0.0, 0.0, FIRST_EDGE_STOP, reference_on=True)
    threshold = corner.vdd / 2
    first = first_after(crossings(times, columns["fb"], threshold, "rise"), RESET_RELEASE) if running else None
    clocks = [edge for edge in crossings(times, columns["clk_ctl"], threshold, "rise") if edge > PERIOD / 2]
    if not clocks:
        raise MeasurementError("clk_ctl does not toggle")
    index = int(clocks[0] // PERIOD)
    return first, clocks[0] - index * PERIOD, index % 2, crossings(times, columns["ref"], threshold, "rise")[0]


def sequence_run(corner, name, code, vstart, levels, first_fb=None):
    """Standby entered from lock (when first_fb is given) or held from the start, then the logic's wake sequence."""
    vdd = corner.vdd
    wake_cycles = rtl_parameter(LOGIC.read_text(), "WAKE_CYCLES")
    in_lock = first_fb is not None

    # the reference keeps its phase to rst_n's release, so clk_ctl rises as in the probe
    _, clock_delay, parity, lag = probe(corner, code, vstart, levels, running=False)
    reference_delay = (first_fb - lag) % PERIOD if in_lock else 1e-9
    release = reference_delay + PERIOD / 2
    clocks = [reference_delay + (parity + 2 * index) * PERIOD + clock_delay for index in range(2000)]

    if in_lock:
        start_levels = dict(LOCKED_LEVELS, pfd_clr=1, div_rst_n=0, rst_n=0)
        changes = {"pfd_clr": [(first_fb - PERIOD / 2, 0)], "div_rst_n": [(RESET_RELEASE, 1)], "rst_n": [(release, 1)]}
        standby_index = next(index for index, moment in enumerate(clocks) if moment > first_fb + LOCK_CYCLES * PERIOD)
        changes = merge(changes, standby_sequence(clocks, standby_index))
    else:
        start_levels = dict(STANDBY_LEVELS, rst_n=0)
        changes = {"rst_n": [(release, 1)]}
        standby_index = next(index for index, moment in enumerate(clocks) if moment > release)
    wake_index = standby_index + STANDBY_CYCLES
    sequence = wake_sequence(clocks, wake_index, wake_cycles)
    changes = merge(changes, sequence)
    wake = clocks[wake_index]
    stop = wake + RELOCK_HORIZON

    # a few hundred microvolts on the tank, about its thermal noise, so the stopped oscillator can start
    kick = f"ikick 0 xpll.outp pulse(0 3u {sequence['vco_en'][0][0] + EDGE:.6e} 10p 10p 10p 1)"
    controls = control_sources(vdd, start_levels, changes) + [kick]
    vectors = {"clk_ctl": "v(clk_ctl)", "tank": "v(xpll.outp)-v(xpll.outn)", "vmid": "v(xpll.vmid)"}
    run = Sequenced(corner, controls, vectors)
    times, columns = loop_run(run, name, code, vstart, levels, reference_delay, 0.0, stop, reference_on=True)
    moments = [changes_at[0] for pin in sequence.values() for changes_at in pin]
    if in_lock:
        moments.append(clocks[standby_index] + CLOCK_TO_OUTPUT)
    on_clock(crossings(times, columns["clk_ctl"], vdd / 2, "rise"), moments)
    events = {"wake": wake, "release": sequence["div_rst_n"][0][0], "standby": clocks[standby_index]}
    return times, columns, events


def relock_figures(corner, times, columns, events, window):
    """Settling after wake, first fb edge after the divider's release, vctrl's range after wake."""
    threshold = corner.vdd / 2
    wake, release = events["wake"], events["release"]
    references = [edge for edge in crossings(times, columns["ref"], threshold, "rise") if edge > release]
    feedback = crossings(times, columns["fb"], threshold, "rise")
    first_fb = first_after(feedback, release)
    offsets = pair_edges(references, feedback, PERIOD)
    settled = settling(references, offsets, wake)
    low, high = extremes(times, columns["vctrl"], wake)
    end = columns["vctrl"][-1]
    figures = {
        "relock_us": settled * 1e6,
        "first_fb_ns": (first_fb - release) * 1e9,
        "vctrl_min_v": low,
        "vctrl_max_v": high,
        "vctrl_end_v": end,
        "vctrl_in_window": float(window[0] <= end <= window[1]),
        "window_low_v": window[0],
        "window_high_v": window[1],
        "end_error_ps": abs(worst_magnitude([offset for offset in offsets[-HOLD_CYCLES:] if offset is not None])) * 1e12,
    }
    with open(corner.folder / "offsets.txt", "w") as output:
        output.write("# reference edge (s), offset (s) or - where no fb edge lies within half a period\n")
        for moment, offset in zip(references, offsets):
            output.write(f"{moment:.6e} {'-' if offset is None else f'{offset:.6e}'}\n")
    return figures, references, offsets


def wake(corner):
    characterisation, levels, _ = characterise(corner, full=False)
    (corner.folder / "characterisation.json").write_text(json.dumps(characterisation, indent=1))
    loop = LoopParameters.from_dict(characterisation)
    tuning = Tuning.from_dict(characterisation)
    code = min(tuning.codes, key=lambda band: abs(tuning.frequency(band, loop.vmid) - TARGET_HZ))
    vlock = tuning.control_for(code, TARGET_HZ)

    first_fb = probe(corner, code, vlock, levels, running=True)[0]
    times, columns, events = sequence_run(corner, "wake", code, vlock, levels, first_fb=first_fb)

    # in lock before standby, and the tank stopped before the wake
    threshold = corner.vdd / 2
    references = [edge for edge in crossings(times, columns["ref"], threshold, "rise") if edge < events["standby"]]
    locked = pair_edges(references[-HOLD_CYCLES // 2:], crossings(times, columns["fb"], threshold, "rise"), PERIOD)
    if any(offset is None or abs(offset) >= PHASE_LIMIT for offset in locked):
        raise MeasurementError("the loop is not in lock before standby")
    residual = peak(times, columns["tank"], events["wake"] - 10e-9, events["wake"])
    if residual > TANK_STOPPED:
        raise MeasurementError(f"the tank still swings {residual:.3f} V at the wake")

    figures, edges, offsets = relock_figures(corner, times, columns, events, loop.window_v)
    if not figures["vctrl_in_window"]:
        raise MeasurementError(f"vctrl ends at {figures['vctrl_end_v']:.3f} V, outside the pump window")

    # the model from the first paired edge after the release
    first = next(index for index, offset in enumerate(offsets) if offset is not None)
    sample = int(numpy.searchsorted(times, edges[first]))
    trajectory = PhaseModel(loop, tuning).run(code, REFERENCE_HZ, len(edges) - first, columns["vctrl"][sample], offsets[first])
    cycle = trajectory.settled_cycle(PHASE_LIMIT)
    if cycle is None or cycle + HOLD_CYCLES > len(trajectory.phase_error_s):
        raise MeasurementError("the model does not settle inside the run")
    figures.update({
        "band": code,
        "lock_error_ps": abs(worst_magnitude(locked)) * 1e12,
        "tank_at_wake_v": residual,
        "relock_model_us": (edges[first] + cycle * PERIOD - events["wake"]) * 1e6,
        "model_start_ps": offsets[first] * 1e12,
    })
    return figures


def extreme(corner, name, folder):
    """The same process at one temperature and supply extreme, with its own header and folder."""
    return corner.at(folder, *DRIFT_EXTREMES[name])


def drift_direction(corner, search, close):
    """Band chosen at mid-rail at the search extreme, loop closed from the preset at the other."""
    searching = extreme(corner, search, "search")
    closing = extreme(corner, close, "loop")
    try:
        _, _, vmid_search = pump_static(searching)
        code, measured = find_band(searching, vmid_search, settle(searching, 8, vmid_search))
        _, window, vmid = pump_static(closing)
        times, columns, events = sequence_run(closing, "drift", code, vmid, [])
    finally:
        corner.runs += searching.runs + closing.runs
    figures, _, _ = relock_figures(closing, times, columns, events, window)
    figures.update({"band": code, "search_ghz": measured[code] / 1e9, "vmid_search_v": vmid_search, "vmid_loop_v": vmid})
    return figures


def drift(corner):
    directions = {"cold_to_hot": ("cold", "hot"), "hot_to_cold": ("hot", "cold")}

    # each direction reports its own failure, so the other's figures still print
    def job(worker, pair):
        try:
            return drift_direction(worker, *pair), None
        except (MeasurementError, SimulationError) as error:
            return {}, str(error)

    jobs = {name: (lambda worker, pair=pair: job(worker, pair)) for name, pair in directions.items()}
    results = corner.side_by_side(jobs, workers=2)
    figures, failures = {}, []
    for name, (values, failure) in results.items():
        figures.update({f"{name}_{key}": value for key, value in values.items()})
        if failure:
            failures.append(f"{name}: {failure}")
        elif not values["vctrl_in_window"]:
            failures.append(f"{name}: vctrl ends at {values['vctrl_end_v']:.3f} V, outside the pump window")
    return figures, failures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("wake", "drift"):
        sys.exit("usage: standby.py wake|drift")
    bench = sys.argv[1]
    corner = Corner(bench)
    figures, failures = (wake(corner), []) if bench == "wake" else drift(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice_runs = {corner.runs}")
    if failures:
        raise MeasurementError("; ".join(failures))


if __name__ == "__main__":
    main_guard("standby", main)
