"""Phase noise estimate of the oscillator from its impulse sensitivity and device noise densities.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from the linear time-variant
phase-noise model, never a simulated spectrum.
"""

import bisect
import json
import math
import re
import sys
from pathlib import Path

import numpy

from edges import MeasurementError, crossings
from oscillator import (CENTRE_TAP, COIL_HALVES, CORE, DEGENERATION, HEADER, INCLUDES, PAIR, SOURCES, TANK, TARGET_HZ, VCO_STEP,
                        cycle_mean, deck, device, frequency, inductor, kick, net, restart_lines, settle,
                        subcircuit, tank_expression)
from spicerun import Corner, main_guard

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# 70 steps a cycle give the estimate at 1 MHz within 0.06 dB of 200 and 0.03 dB of 100 at tt,
# in 0.4 and 0.74 of their run times
STEPS_PER_CYCLE = 70

# from a corrected restart the amplitude settles within 3 ns of the start-up kick;
# the slow frequency drift that remains is common to both runs and cancels
SETTLE = 5e-9
SLOT_CYCLES = {"tank": 3, "source": 6}
PHASES = {"tank": 12, "source": 6}
CHECKED = {"tank": (0, 3), "source": (0, 2)}
PULSE_EDGE = 1e-12
PULSE_FLAT = 2e-12
CHARGE = {"tank": 2e-15, "source": 10e-15}
OFFSET_HZ = 1e6
GRID = 72
# power of the offset by which each core part falls
CORE_SLOPES = {"pair": 2, "degeneration": 2, "coil": 2, "pair_flicker": 3, "degeneration_flicker": 3}


def dbc_at(offset_hz, pn_1mhz_dbc):
    """Phase noise at an offset in the 1/f^2 region, from the figure at 1 MHz."""
    if offset_hz <= 0:
        raise ValueError(f"offset {offset_hz} Hz is not positive")
    return pn_1mhz_dbc - 20 * math.log10(offset_hz / OFFSET_HZ)


def single_sideband(weighted, offset_hz):
    """L(df) as a power ratio, from the cycle mean of (dphi/dq)^2 x S (rad^2/C^2 x A^2/Hz, single-sided).

    This is Gamma_eff_rms^2 x (i_n^2/df) / (2 q_max^2 (2 pi df)^2) with q_max
    divided out, so it holds for any normalisation of the ISF.
    """
    if not math.isfinite(weighted) or weighted < 0:
        raise MeasurementError(f"weighted sensitivity {weighted} is not a power")
    if offset_hz <= 0:
        raise ValueError(f"offset {offset_hz} Hz is not positive")
    return weighted / (2 * (2 * math.pi * offset_hz) ** 2)


def flicker_sideband(phases, sensitivities, densities_1hz, offset_hz):
    """L(df) as a power ratio from flicker noise, whose density at 1 Hz (A^2/Hz) varies over the cycle.

    Only the cycle mean of the sensitivity (rad/C) times the noise's rms
    modulation reaches low offsets, so this is Gamma_dc^2 x S(df) /
    (2 q_max^2 (2 pi df)^2) with S(df) = density / df, falling as 1/df^3.
    """
    if any(not math.isfinite(density) or density < 0 for density in densities_1hz):
        raise MeasurementError("a flicker density is negative or not finite")
    if offset_hz <= 0:
        raise ValueError(f"offset {offset_hz} Hz is not positive")
    mean = periodic_mean(phases, [h * math.sqrt(density) for h, density in zip(sensitivities, densities_1hz)])
    return single_sideband(mean * mean / offset_hz, offset_hz)


def wrapped(phase):
    return phase % (2 * math.pi)


def periodic_fit(phases, values):
    """Least-squares Fourier series through samples of a 2 pi periodic function.

    It takes as many harmonics as the samples allow, (n - 1) // 2, because
    straight lines between a dozen samples lower the rms by about 2 %.
    """
    if len(phases) < 3 or len(phases) != len(values):
        raise MeasurementError("too few samples of a periodic function")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a sample of a periodic function is not finite")
    harmonics = (len(phases) - 1) // 2

    def basis(phase):
        row = [1.0]
        for order in range(1, harmonics + 1):
            row += [math.cos(order * phase), math.sin(order * phase)]
        return row

    coefficients, _, rank, _ = numpy.linalg.lstsq(numpy.array([basis(phase) for phase in phases]), numpy.array(values), rcond=None)
    if rank < 2 * harmonics + 1:
        raise MeasurementError("samples too close together to fit a periodic function")
    return lambda phase: float(numpy.dot(basis(phase), coefficients))


def periodic_mean(phases, values):
    """Mean over one cycle of samples at uneven phases (periodic trapezoids)."""
    if len(phases) < 3 or len(phases) != len(values):
        raise MeasurementError("too few samples of a periodic function")
    pairs = sorted((wrapped(phase), value) for phase, value in zip(phases, values))
    total = 0.0
    for index, (phase, value) in enumerate(pairs):
        following, later = pairs[(index + 1) % len(pairs)]
        span = wrapped(following - phase) if index + 1 < len(pairs) else following + 2 * math.pi - phase
        total += 0.5 * (value + later) * span
    if len({round(phase, 9) for phase, _ in pairs}) != len(pairs):
        raise MeasurementError("two samples at the same phase")
    widest = max(wrapped(pairs[(index + 1) % len(pairs)][0] - pairs[index][0]) or 2 * math.pi for index in range(len(pairs)))
    if widest > math.pi / 2:
        raise MeasurementError(f"samples leave a gap of {math.degrees(widest):.0f} deg in the cycle")
    return total / (2 * math.pi)


def differential_isf(phases, sensitivities, q_max, at):
    """Gamma across the tank from one tank node's sensitivity (rad/C), using the other node half a cycle on.

    A charge q into one node moves the differential voltage as q/2 does across
    the tank, so an ideal tank gives dphi/dq = cos(phi)/(2 q_max) on one node
    and Gamma = cos(phi) across it.
    """
    node = periodic_fit(phases, sensitivities)
    return [q_max * (node(phase) - node(phase + math.pi)) for phase in at]


def worst_share_pct(values, scale):
    """Largest magnitude among values in percent of the largest magnitude in scale."""
    if not values or not scale or max(abs(value) for value in scale) == 0:
        raise MeasurementError("nothing to compare")
    return 100 * max(abs(value) for value in values) / max(abs(value) for value in scale)


def median(values):
    if not values:
        raise MeasurementError("no values")
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])


def cycle_phase(rises, moment):
    """Phase of moment within its cycle, 0 at a rising crossing."""
    index = bisect.bisect_right(rises, moment)
    if index == 0 or index == len(rises):
        raise MeasurementError(f"{moment:.4e} s lies outside the measured cycles")
    start, end = rises[index - 1], rises[index]
    return 2 * math.pi * (moment - start) / (end - start)


def phase_track(reference, kicked, period):
    """Phase of the kicked run against the reference at each crossing, in rad.

    Both lists hold every zero crossing in time order. A positive value means
    the kicked run leads.
    """
    if len(reference) < 4 or len(kicked) < 4:
        raise MeasurementError("too few crossings to compare")
    if len(reference) != len(kicked):
        raise MeasurementError(f"{len(reference)} reference crossings against {len(kicked)} kicked ones")
    track = []
    for ours, theirs in zip(reference, kicked):
        if abs(theirs - ours) > period / 4:
            raise MeasurementError(f"kicked crossing at {theirs:.4e} s is over a quarter cycle from the reference")
        track.append((ours, 2 * math.pi * (ours - theirs) / period))
    return track


def level_before(track, moment, count):
    """Mean phase over the last count crossings before moment, and its drift over the count before that."""
    earlier = [phase for when, phase in track if when < moment]
    if len(earlier) < 2 * count:
        raise MeasurementError(f"fewer than {2 * count} crossings before {moment:.4e} s")
    last = sum(earlier[-count:]) / count
    previous = sum(earlier[-2 * count:-count]) / count
    return last, last - previous


def phase_steps(track, kick_times, end, count=2):
    """Phase shift left by each kick: the level before the next kick less the level before this one."""
    if not kick_times or any(later <= earlier for earlier, later in zip(kick_times, kick_times[1:])) or end <= kick_times[-1]:
        raise MeasurementError("kick times must rise and end before the run does")
    levels = [level_before(track, moment, count) for moment in list(kick_times) + [end]]
    steps = [after - before for (before, _), (after, _) in zip(levels, levels[1:])]
    drifts = [drift for _, drift in levels[1:]]
    return steps, drifts


def amplitude_between(times, values, start, stop):
    index, last = bisect.bisect_left(times, start), bisect.bisect_right(times, stop)
    if last - index < 4:
        raise MeasurementError(f"no samples between {start:.4e} and {stop:.4e} s")
    window = values[index:last]
    return (max(window) - min(window)) / 2


def sample_at(times, values, moment):
    index = bisect.bisect_right(times, moment)
    if index == 0 or index == len(times):
        raise MeasurementError(f"{moment:.4e} s lies outside the run")
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def fold(times, values, rises, phases):
    """Mean of values at each phase over the cycles between successive rises."""
    if len(rises) < 2:
        raise MeasurementError("no whole cycle to fold")
    totals = [0.0] * len(phases)
    for start, end in zip(rises, rises[1:]):
        for index, phase in enumerate(phases):
            totals[index] += sample_at(times, values, start + phase / (2 * math.pi) * (end - start))
    return [total / (len(rises) - 1) for total in totals]


def loss_resistance(voltage, current):
    """Least-squares resistance of a branch from its voltage and current."""
    power = sum(v * i for v, i in zip(voltage, current))
    square = sum(i * i for i in current)
    if square <= 0 or power <= 0:
        raise MeasurementError("coil branch carries no current or has no loss")
    return power / square


def variance(values):
    mean = sum(values) / len(values)
    return sum((value - mean) ** 2 for value in values) / len(values)


def header_temperature(header):
    """The corner's temperature from the .temp line of the header."""
    if not Path(header).is_file():
        raise MeasurementError(f"no header at {header}")
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".temp":
            try:
                return float(fields[1])
            except (IndexError, ValueError):
                break
    raise MeasurementError(f"{header} has no usable .temp line")


# deck

def kick_plan(period, start):
    """Kick slots, each (node, charge, planned phase, time), in time order.

    The tank and source nodes take turns over their phase grids, and each
    node's kicks alternate in sign so that no net charge builds up. At the
    grid points in CHECKED a kick of half the charge follows at the same
    phase (linearity), and on the tank a kick of the opposite node half a
    cycle later (symmetry), so that neither check depends on interpolation.
    """
    kicks = []
    for index in range(max(PHASES.values())):
        for node in ("tank", "source"):
            if index >= PHASES[node]:
                continue
            charge = CHARGE[node] if index % 2 == 0 else -CHARGE[node]
            phase = 2 * math.pi * index / PHASES[node]
            kicks.append((node, charge, phase))
            if index in CHECKED[node]:
                kicks.append((node, charge / 2, phase))
                if node == "tank":
                    kicks.append(("opposite", charge, phase + math.pi))
    plan, cycles = [], 0
    for node, charge, phase in kicks:
        plan.append((node, charge, phase, start + (cycles + phase / (2 * math.pi)) * period))
        cycles += SLOT_CYCLES["source" if node == "source" else "tank"]
    return plan


def check_ratio(pairs):
    """Ratio of the checked step to its full-charge partner, at the partner with the largest step."""
    if not pairs:
        raise MeasurementError("no check kicks")
    full, checked = max(pairs, key=lambda pair: abs(pair[0]))
    if full == 0:
        raise MeasurementError("the full-charge kick left no phase shift")
    return checked / full


def kick_sources(plan, scale):
    """One PWL current source a kicked node; a scale of zero keeps the same breakpoints."""
    targets = {"tank": net(TANK[0]), "source": net(SOURCES[0]), "opposite": net(TANK[1])}
    lines = []
    for node, target in targets.items():
        points = ["0 0"]
        for kind, charge, _, moment in plan:
            if kind != node:
                continue
            amplitude = scale * charge / (PULSE_FLAT + PULSE_EDGE)
            start = moment - PULSE_FLAT / 2 - PULSE_EDGE
            for offset, value in ((0, 0), (PULSE_EDGE, amplitude), (PULSE_EDGE + PULSE_FLAT, amplitude),
                                  (2 * PULSE_EDGE + PULSE_FLAT, 0)):
                points.append(f"{start + offset:.6e} {value:.6e}")
        lines.append(f"ikick_{node} 0 {target} pwl({' '.join(points)})")
    return lines


def vectors():
    columns = {"p": f"v({net(TANK[0])})", "n": f"v({net(TANK[1])})", "header": f"@{device(HEADER, 'sg13_lv_pmos')}[ids]"}
    for side, name in zip("pn", PAIR):
        columns[f"pair_{side}"] = f"@{device(name, 'sg13_lv_nmos')}[sid]"
        columns[f"pair_flicker_{side}"] = f"@{device(name, 'sg13_lv_nmos')}[sfl]"
    for side, name in zip("pn", DEGENERATION):
        columns[f"degeneration_{side}"] = f"@{device(name, 'sg13_lv_nmos')}[sid]"
        columns[f"degeneration_flicker_{side}"] = f"@{device(name, 'sg13_lv_nmos')}[sfl]"
    for side, (coil, plus, minus) in zip("pn", COIL_HALVES):
        columns[f"coil_{side}"] = f"i({inductor(coil)})"
        columns[f"coil_plus_{side}"] = f"v({net(plus)})"
        columns[f"coil_minus_{side}"] = f"v({net(minus)})"
    return columns


def simulate(corner, code, vctrl, plan, scale, stop, name, start):
    body = deck(corner.vdd, code, vctrl) + kick(corner.vdd) + list(start) + kick_sources(plan, scale)
    columns = vectors()
    saves = sorted({expression for expression in columns.values()})
    step = 1 / TARGET_HZ / STEPS_PER_CYCLE
    return corner.transient(name, f"impulse sensitivity, band {code}, vctrl {vctrl}", body, step, stop,
                            columns, saves=saves, start=SETTLE - 1e-9, includes=INCLUDES)


# measurement

def differential(columns):
    return [p - n for p, n in zip(columns["p"], columns["n"])]


def measure(reference, kicked, plan, stop, temperature, vdd):
    """Sensitivities, noise densities and the estimate from the two runs."""
    ref_times, ref_columns = reference
    kick_times_axis, kick_columns = kicked
    ref_tank = differential(ref_columns)
    kicked_tank = differential(kick_columns)
    rises = crossings(ref_times, ref_tank, 0.0, "rise")
    ref_all = sorted(rises + crossings(ref_times, ref_tank, 0.0, "fall"))
    kicked_all = sorted(crossings(kick_times_axis, kicked_tank, 0.0, "rise") + crossings(kick_times_axis, kicked_tank, 0.0, "fall"))
    window = [moment for moment in rises if moment >= plan[0][3] - 6 / TARGET_HZ]
    if len(window) < 10:
        raise MeasurementError("the oscillator stopped before the kicks")
    period = (window[-1] - window[0]) / (len(window) - 1)

    track = phase_track(ref_all, kicked_all, period)
    moments = [moment for _, _, _, moment in plan]
    steps, drifts = phase_steps(track, [moment - PULSE_FLAT / 2 - PULSE_EDGE for moment in moments], stop - PULSE_EDGE)

    # sensitivity in rad/C at each kick's measured phase
    phases = [cycle_phase(rises, moment) for moment in moments]
    sensitivity = {"tank": [], "source": []}
    for (node, charge, _, _), phase, step in zip(plan, phases, steps):
        if node in sensitivity and abs(charge) == CHARGE[node]:
            sensitivity[node].append((phase, step / charge))
    tank_phases, tank_values = zip(*sensitivity["tank"])
    source_phases, source_values = zip(*sensitivity["source"])

    tank_at = periodic_fit(tank_phases, tank_values)
    source_at = periodic_fit(source_phases, source_values)

    halves = {"tank": [], "source": []}
    opposites = []
    for index, ((node, charge, _, _), step) in enumerate(zip(plan, steps)):
        if node in halves and abs(charge) != CHARGE[node]:
            partner = plan[index - 1]
            if partner[0] != node or partner[1] != 2 * charge:
                raise MeasurementError(f"half-charge kick {index} does not follow its full-charge kick")
            halves[node].append((steps[index - 1], step))
        if node == "opposite":
            partner = plan[index - 2]
            if partner[0] != "tank" or partner[1] != charge:
                raise MeasurementError(f"opposite-node kick {index} does not follow its tank kick")
            opposites.append((steps[index - 2], step))
    checks = {"tank_half_charge_ratio": check_ratio(halves["tank"]),
              "source_half_charge_ratio": check_ratio(halves["source"]),
              "symmetry_ratio": check_ratio(opposites)}
    for name, value in checks.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")

    # settling between kicks, per kicked node: phase drift over the last cycle
    # and amplitude change left at the next kick, against the largest of each
    def amplitude_change(start, end):
        return amplitude_between(kick_times_axis, kicked_tank, start, end) - amplitude_between(ref_times, ref_tank, start, end)

    settling = {}
    for group in ("tank", "source"):
        members = [index for index, (node, *_) in enumerate(plan) if (node == "source") == (group == "source")]
        residuals, peaks = [], []
        for index in members:
            following = moments[index + 1] if index + 1 < len(moments) else stop
            edges = [moments[index] + PULSE_EDGE * 3]
            while edges[-1] + period < following - PULSE_EDGE * 3:
                edges.append(edges[-1] + period)
            changes = [amplitude_change(start, end) for start, end in zip(edges, edges[1:])]
            peaks.append(max(changes, key=abs))
            residuals.append(changes[-1])
        settling[f"settle_residual_{group}_pct"] = worst_share_pct([drifts[index] for index in members], [steps[index] for index in members])
        settling[f"amplitude_residual_{group}_pct"] = worst_share_pct(residuals, peaks)

    # differential charge swing, from the tank step at each kick with the earlier phase shift taken out
    def aligned_difference(moment):
        lead = level_before(track, moment - PULSE_FLAT, 2)[0] * period / (2 * math.pi)
        return sample_at(kick_times_axis, kicked_tank, moment) - sample_at(ref_times, ref_tank, moment + lead)

    capacitances = []
    for node, charge, _, moment in plan:
        if node == "tank" and abs(charge) == CHARGE["tank"]:
            half = PULSE_FLAT / 2 + PULSE_EDGE
            jump = aligned_difference(moment + half) - aligned_difference(moment - half)
            capacitances.append(charge / (2 * jump))
    tank_capacitance = median(capacitances)
    index = bisect.bisect_left(ref_times, window[0])
    amplitude = (max(ref_tank[index:]) - min(ref_tank[index:])) / 2
    q_max = tank_capacitance * amplitude

    # coil loss as a parallel resistance across the tank
    start = bisect.bisect_left(ref_times, window[0])
    stop_index = bisect.bisect_right(ref_times, window[-1])
    loss = 0.0
    for side in "pn":
        current = ref_columns[f"coil_{side}"][start:stop_index]
        voltage = [plus - minus for plus, minus in zip(ref_columns[f"coil_plus_{side}"][start:stop_index],
                                                       ref_columns[f"coil_minus_{side}"][start:stop_index])]
        loss += loss_resistance(voltage, current) * variance(current)
    parallel = variance(ref_tank[start:stop_index]) / loss
    coil_density = 4 * BOLTZMANN * (temperature + CELSIUS) / parallel

    # noise densities of the reference run folded onto a phase grid; sources
    # are the pair from drain to source, the degeneration devices from source
    # to ground and the coil across the tank
    grid = [2 * math.pi * index / GRID for index in range(GRID)]
    cycles = [rise for rise in rises if plan[0][3] <= rise <= stop]

    def folded(column):
        return fold(ref_times, ref_columns[column], cycles, grid)

    parts = [
        ("pair", [(source_at(phase) - tank_at(phase)) ** 2 for phase in grid], folded("pair_p")),
        ("pair", [(source_at(phase + math.pi) - tank_at(phase + math.pi)) ** 2 for phase in grid], folded("pair_n")),
        ("degeneration", [source_at(phase) ** 2 for phase in grid], folded("degeneration_p")),
        ("degeneration", [source_at(phase + math.pi) ** 2 for phase in grid], folded("degeneration_n")),
        ("coil", [(tank_at(phase) - tank_at(phase + math.pi)) ** 2 for phase in grid], [coil_density] * GRID),
    ]
    powers = {}
    for name, squared, densities in parts:
        weighted = periodic_mean(grid, [h * s for h, s in zip(squared, densities)])
        powers[name] = powers.get(name, 0.0) + single_sideband(weighted, OFFSET_HZ)

    # flicker through the cycle mean of the sensitivity weighted by the noise's own modulation
    flicker = [
        ("pair", [source_at(phase) - tank_at(phase) for phase in grid], folded("pair_flicker_p")),
        ("pair", [source_at(phase + math.pi) - tank_at(phase + math.pi) for phase in grid], folded("pair_flicker_n")),
        ("degeneration", [source_at(phase) for phase in grid], folded("degeneration_flicker_p")),
        ("degeneration", [source_at(phase + math.pi) for phase in grid], folded("degeneration_flicker_n")),
    ]
    for name, sensitivities, densities in flicker:
        key = f"{name}_flicker"
        powers[key] = powers.get(key, 0.0) + flicker_sideband(grid, sensitivities, densities, OFFSET_HZ)
    total = sum(powers.values())
    if total <= 0:
        raise MeasurementError("no phase noise from any source")
    pn = 10 * math.log10(total)

    isf = differential_isf(tank_phases, tank_values, q_max, grid)
    core_current = -sum(ref_columns["header"][start:stop_index]) / (stop_index - start)
    core_power_mw = vdd * abs(core_current) * 1e3
    frequency_hz = 1 / period
    result = {
        "pn_1mhz_core_dbc": pn,
        "core_power_mw": core_power_mw,
        "isf_rms": math.sqrt(periodic_mean(grid, [value * value for value in isf])),
        "frequency_hz": frequency_hz,
        "tank_amplitude_v": amplitude,
        "tank_capacitance_ff": tank_capacitance * 1e15,
        "coil_parallel_ohm": parallel,
        **settling,
        **checks,
    }
    result["core_parts"] = {name: (power, CORE_SLOPES[name]) for name, power in powers.items()}
    return result


# bias nodes: sensitivity of the frequency from one transient, noise from .noise at the operating point

# each group's nets are pushed together, one current a net; the group's sensitivity is that of its mean
# level, and each net takes an equal share of it
BIAS_GROUPS = (
    *((f"slice{line}", (f"{CORE}.vp{line}", f"{CORE}.vn{line}"), 2e-6) for line in range(1, 6)),
    ("degeneration_gates", (f"{CORE}.gp", f"{CORE}.gn"), 0.7e-6),
    ("centre_tap", (CENTRE_TAP,), 0.3e-3),
    ("ib_div", ("ib_div",), 5e-6),
    ("ib_conv", ("ib_conv",), 5e-6),
    ("ib_out", ("ib_out",), 5e-6),
)
# groups whose noise reaches the slices' levels only through the swing, which .noise does not see
INDUCED = ("degeneration_gates", "centre_tap", "ib_div", "ib_conv", "ib_out")
STEP_LEAD = 5e-9
STEP_DWELL = 2e-9
STEP_SKIP = 0.3e-9
STEP_EDGE = 20e-12
NOISE_SWEEP = "dec 5 10k 100meg 1"

# noise sources by group; the core's pair, degeneration devices and coil are counted through the
# impulse sensitivity and left out of the bias nodes' noise
BIAS_SOURCES = ("ladder", "slice_gates", "degeneration_gates", "header", "bias_currents")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SLICE_GATES = {f"{side}{line}" for side in ("vp", "vn") for line in range(1, 6)}
LADDER = {f"vbv{line}" for line in range(1, 6)} | {"ladder_low"}


def step_schedule(count, lead=STEP_LEAD, dwell=STEP_DWELL):
    """On and off times of each group, one group at a time with a rest between, and the read windows.

    Each window is (start, end, index of the group that is on, or None).
    """
    if count < 1:
        raise ValueError("nothing to step")
    spans = [(lead + 2 * index * dwell, lead + (2 * index + 1) * dwell) for index in range(count)]
    windows = [(lead - dwell + STEP_SKIP, lead, None)]
    for index in range(2 * count):
        windows.append((lead + index * dwell + STEP_SKIP, lead + (index + 1) * dwell, index // 2 if index % 2 == 0 else None))
    return spans, windows, lead + 2 * count * dwell


def step_sources(groups, spans):
    lines = []
    for (name, nets, current), (start, stop) in zip(groups, spans):
        points = (f"0 0 {start:.6e} 0 {start + STEP_EDGE:.6e} {current:.4e} {stop:.6e} {current:.4e} "
                  f"{stop + STEP_EDGE:.6e} 0")
        for index, node in enumerate(nets):
            lines.append(f"istep_{name}_{index} 0 {net(node)} pwl({points})")
    return lines


def fit_sensitivities(rows, names, induced=(), smallest_step=1e-3):
    """Hz/V of each group from (time, frequency, {group: level}, group pushed or None) rows.

    The frequency is fitted to every group's mean level in every window and
    a slow cubic drift, so a push that has not settled by the next window is
    still read. For the groups in induced, the sensitivity also carries what
    their push moves elsewhere (the other levels, through the amplitude),
    taken from the pushed window against the window before it. Returns the
    sensitivities and the rms residual of the frequency fit in Hz.
    """
    if len(rows) < len(names) + 5:
        raise MeasurementError(f"{len(rows)} readings for {len(names) + 4} unknowns")
    span = rows[-1][0] - rows[0][0]
    if span <= 0:
        raise MeasurementError("the readings do not advance in time")
    matrix, target = [], []
    for moment, value, levels, _ in rows:
        scaled = 2 * (moment - rows[0][0]) / span - 1
        matrix.append([scaled**power for power in range(4)] + [levels[name] for name in names])
        target.append(value)
    matrix, target = numpy.array(matrix), numpy.array(target)
    if not numpy.all(numpy.isfinite(matrix)) or not numpy.all(numpy.isfinite(target)):
        raise MeasurementError("a reading is not finite")
    # levels about their means keep the columns of a similar size
    matrix[:, 4:] -= matrix[:, 4:].mean(axis=0)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasurementError("the steps do not separate the groups")
    residual = target - matrix @ solution
    sensitivities = dict(zip(names, solution[4:].tolist()))

    result = dict(sensitivities)
    for name in names:
        pushed = [index for index, row in enumerate(rows) if row[3] == name and index > 0]
        if not pushed:
            raise MeasurementError(f"{name} is never pushed")
        index = pushed[0]
        moved = {other: rows[index][2][other] - rows[index - 1][2][other] for other in names}
        if abs(moved[name]) < smallest_step:
            raise MeasurementError(f"{name} moved by {1e3 * moved[name]:.2f} mV, too little to read")
        if name in induced:
            result[name] = sum(sensitivities[other] * moved[other] for other in names) / moved[name]
    return result, float(numpy.sqrt(numpy.mean(residual**2)))


def window_frequency(times, values, begin, end):
    """Frequency from a straight-line fit to every zero crossing between begin and end."""
    edges = sorted(moment for moment in crossings(times, values, 0.0, "rise") + crossings(times, values, 0.0, "fall")
                   if begin <= moment <= end)
    if len(edges) < 10:
        raise MeasurementError(f"{len(edges)} tank crossings between {begin * 1e9:.2f} and {end * 1e9:.2f} ns")
    slope = numpy.polyfit(numpy.arange(len(edges)), numpy.array(edges) - edges[0], 1)[0]
    return 1 / (2 * slope)


def sensitivity_run(corner, name, code, vctrl, start, groups=BIAS_GROUPS):
    """Frequency, group levels and the group pushed in each read window of one stepped transient from the corrected restart."""
    spans, windows, stop = step_schedule(len(groups))
    body = deck(corner.vdd, code, vctrl) + kick(corner.vdd) + list(start) + step_sources(groups, spans)
    vectors = {"tank": tank_expression()}
    for group, nets, _ in groups:
        for index, node in enumerate(nets):
            vectors[f"{group}_{index}"] = f"v({net(node)})"
    times, columns = corner.transient(name, f"bias node steps, band {code}, vctrl {vctrl:.3f}", body, VCO_STEP, stop,
                                      vectors, includes=INCLUDES)
    rises = crossings(times, columns["tank"], 0.0, "rise")
    rows = []
    for begin, end, pushed in windows:
        levels = {group: sum(cycle_mean(times, columns[f"{group}_{index}"], rises, begin, end) for index in range(len(nets)))
                  / len(nets) for group, nets, _ in groups}
        rows.append((0.5 * (begin + end), window_frequency(times, columns["tank"], begin, end), levels,
                     None if pushed is None else groups[pushed][0]))
    return rows


def node_weights(sensitivities, groups=BIAS_GROUPS):
    """Hz/V of each net, an equal share of its group's."""
    weights = {}
    for group, nets, _ in groups:
        for node in nets:
            weights[node] = sensitivities[group] / len(nets)
    return weights


def read_raw(path):
    """Vectors of an ASCII raw file of real values, by name."""
    if not Path(path).is_file():
        raise MeasurementError(f"no noise table {path}")
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + index].split("\t")[2] for index in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path} is not an ASCII raw file ({error})") from None
    if len(values) != count * points or points < 2:
        raise MeasurementError(f"{path} holds {len(values)} values for {count} vectors of {points} points")
    return {name: values[index::count] for index, name in enumerate(names)}


def device_totals(vectors):
    """Each device's output noise density, without the parts that ngspice also lists under the device's name."""
    names = sorted(name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = {}
    for name in names:
        if not any(name.startswith(kept + "_") for kept in totals):
            totals[name] = vectors[name]
    return totals


def core_group(name, model, terminals):
    if model == "rppd" and SLICE_GATES & terminals:
        return "slice_gates"
    if model == "rppd" and {"gp", "gn"} & terminals:
        return "degeneration_gates"
    if model in MOS_MODELS and {"sp", "sn"} & terminals:
        return "core"
    if model in MOS_MODELS and ("en_n" in terminals or "ct" in terminals):
        return "header"
    return None


def noise_groups(corner):
    """(group, pattern) pairs that place each device of the .noise run, first match taken, from the corner's netlist.

    Devices are told apart by their nets, because an extracted cell does not
    keep the schematic's device names.
    """
    groups = [("core", rf"\.{re.escape(net('xvco.xcoil'))}\.")]
    for cell, prefix, placed in (("vco_core", CORE, core_group),
                                 ("bias", "xbias", lambda name, model, terminals: "ladder" if LADDER & terminals else None)):
        _, lines = subcircuit(corner, cell)
        for words in lines:
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 3:
                continue
            group = placed(words[0].lower(), plain[-1].lower(), {word.lower() for word in plain[:-1]})
            if group:
                groups.append((group, rf"\.{re.escape(net(prefix + '.' + words[0].lower()))}\."))
    for needed in ("core", "ladder", "slice_gates", "degeneration_gates", "header"):
        if sum(group == needed for group, _ in groups) < (1 if needed != "slice_gates" else 10):
            raise MeasurementError(f"no {needed} devices found in {corner.netlist}")
    return groups + [("bias_currents", r".")]


def group_spectra(vectors, groups, scale=1.0):
    """Frequency, and the output noise power density (V^2/Hz times scale^2) of each group, from (group, pattern) pairs.

    The devices' parts must add up to the whole output, so that no source is
    lost between the groups.
    """
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in vectors:
            raise MeasurementError(f"the noise table has no {needed}")
    frequency = numpy.array(vectors["frequency"])
    powers = {name: numpy.zeros(len(frequency)) for name, _ in groups}
    totals = device_totals(vectors)
    if not totals:
        raise MeasurementError("the noise table lists no device")
    for name, density in totals.items():
        group = next((group for group, pattern in groups if re.search(pattern, name)), None)
        if group is None:
            raise MeasurementError(f"no group takes {name}")
        powers[group] += (numpy.array(density) * scale) ** 2
    whole = (numpy.array(vectors["onoise_spectrum"]) * scale) ** 2
    found = sum(powers.values())
    if numpy.any(numpy.abs(found - whole) > 0.01 * whole):
        raise MeasurementError("the devices' noise does not add up to the output noise")
    return frequency, powers


def bias_noise(corner, name, code, vctrl, levels, weights):
    """.noise of the weighted sum of the bias nets at the operating point, by group (default solver, KLU fails here).

    At the operating point the tank does not swing, so the amplitude loop
    drives vbdeg to the supply. vbdeg is held at its settled level through
    1 ohm, which also takes its own noise out.
    """
    if "vbdeg" not in levels:
        raise MeasurementError("the settled levels hold no vbdeg")
    terms = " + ".join(f"({weight / 1e6:.6e})*v({net(node)})" for node, weight in weights.items())
    body = deck(corner.vdd, code, vctrl) + [
        f"vhold_vbdeg hold_vbdeg 0 {levels['vbdeg']:.5f}",
        f"rhold_vbdeg hold_vbdeg {net('vbdeg')} 1 noisy=0",
        f"bfm fm 0 v={terms}",
        "vstim stim 0 dc 0 ac 1",
        "rstim stim fm 1e12 noisy=0",
    ]
    control = [f"noise v(fm) vstim {NOISE_SWEEP}", "setplot noise1", "set filetype=ascii", f"write {name}.raw"]
    corner.run(name, corner.deck(f"bias node noise, band {code}, vctrl {vctrl:.3f}", body, control, includes=INCLUDES,
                                 options=()))
    # the weights are in MHz/V, so the output is in MHz
    return group_spectra(read_raw(corner.folder / f"{name}.raw"), noise_groups(corner), scale=1e6)


def fm_sideband(frequency, density):
    """L(f) as a power ratio from frequency noise of density S_f (Hz^2/Hz, single-sided): S_f / (2 f^2)."""
    frequency, density = numpy.asarray(frequency, dtype=float), numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or numpy.any(frequency <= 0):
        raise MeasurementError("frequency noise needs positive offsets, one a density")
    if numpy.any(~numpy.isfinite(density)) or numpy.any(density < 0):
        raise MeasurementError("a frequency noise density is negative or not finite")
    return density / (2 * frequency**2)


def by_source(core_parts, frequency, fm_groups):
    """L(f) as power ratios of every source at the offsets of the .noise run, and their total.

    core_parts gives each core source's power at 1 MHz and the power of the
    offset by which it falls, fm_groups the frequency noise of each bias group.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    spectra = {}
    for name, (power, slope) in core_parts.items():
        if not math.isfinite(power) or power < 0:
            raise MeasurementError(f"{name}: {power} is not a power")
        spectra[name] = power * (OFFSET_HZ / frequency) ** slope
    for name in BIAS_SOURCES:
        if name not in fm_groups:
            raise MeasurementError(f"no frequency noise for {name}")
        spectra[name] = fm_sideband(frequency, fm_groups[name])
    spectra["total"] = sum(spectra.values())
    return spectra


def at_offset(frequency, values, offset_hz=OFFSET_HZ):
    """A power ratio at an offset, by log-log interpolation; the offset must lie inside the table."""
    frequency = numpy.asarray(frequency, dtype=float)
    if not frequency[0] <= offset_hz <= frequency[-1]:
        raise MeasurementError(f"{offset_hz:g} Hz lies outside the table")
    return float(numpy.exp(numpy.interp(math.log(offset_hz), numpy.log(frequency), numpy.log(numpy.asarray(values)))))


def phase_noise_jobs(corner, code, vctrl, levels, guess):
    """The reference and kicked runs as jobs for side_by_side, and the function that turns their results into the estimate.

    guess is the band's frequency at vctrl, read before, which places the kicks.
    Both runs start from the same corrected restart.
    """
    period = 1 / guess
    plan = kick_plan(period, SETTLE)
    stop = plan[-1][3] + SLOT_CYCLES["tank"] * period
    name = f"isf_b{code}_v{int(round(vctrl * 1000))}"
    start = restart_lines(corner, name, code, vctrl, levels)
    jobs = {
        f"{name}_reference": lambda worker: simulate(worker, code, vctrl, plan, 0.0, stop, name + "_reference", start),
        f"{name}_kicked": lambda worker: simulate(worker, code, vctrl, plan, 1.0, stop, name + "_kicked", start),
        f"{name}_steps": lambda worker: sensitivity_run(worker, name + "_steps", code, vctrl, start),
    }

    def finish(results):
        result = measure(results[f"{name}_reference"], results[f"{name}_kicked"], plan, stop, header_temperature(corner.header),
                         corner.vdd)
        sensitivities, residual = fit_sensitivities(results[f"{name}_steps"], [group for group, _, _ in BIAS_GROUPS],
                                                    induced=INDUCED)
        frequency, groups = bias_noise(corner, name + "_noise", code, vctrl, levels, node_weights(sensitivities))
        spectra = by_source(result.pop("core_parts"), frequency, groups)
        total = at_offset(frequency, spectra["total"])
        result["pn_1mhz_dbc"] = 10 * math.log10(total)
        result["fom_db"] = -result["pn_1mhz_dbc"] + 20 * math.log10(result["frequency_hz"] / OFFSET_HZ) - \
            10 * math.log10(result["core_power_mw"])
        for source, values in spectra.items():
            if source != "total":
                result[f"pn_1mhz_{source}_dbc"] = 10 * math.log10(at_offset(frequency, values))
        for group, value in sensitivities.items():
            result[f"k_{group}_mhz_per_v"] = value / 1e6
        result["k_fit_residual_khz"] = residual / 1e3
        result["spectrum"] = {"code": code, "vctrl_v": vctrl, "offset_hz": frequency.tolist(),
                              "dbc": {source: (10 * numpy.log10(values)).tolist() for source, values in spectra.items()}}
        result["note"] = ("estimate from impulse sensitivity, device noise densities, .noise at the operating point and "
                          "simulated sensitivities to the bias nodes, not a periodic noise analysis")
        return result

    return jobs, finish


def phase_noise(corner, code, vctrl, levels):
    """Phase noise estimate at 1 MHz and its figure of merit, band code at vctrl, from the settled levels given."""
    jobs, finish = phase_noise_jobs(corner, code, vctrl, levels, frequency(corner, code, vctrl, levels))
    return finish(corner.side_by_side(jobs))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: isf.py BAND VCTRL")
    corner = Corner("isf")
    code, vctrl = int(sys.argv[1]), float(sys.argv[2])
    result = phase_noise(corner, code, vctrl, settle(corner, code, vctrl))
    print(f"# {result.pop('note')}")
    (corner.folder / "oscillator_noise.json").write_text(json.dumps(result.pop("spectrum"), indent=1))
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main_guard("isf", main)
