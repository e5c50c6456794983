"""Phase noise estimate of the oscillator from its impulse sensitivity and device noise densities.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from the linear time-variant
phase-noise model, never a simulated spectrum.
"""

import bisect
import math
import sys
from pathlib import Path

import numpy

from edges import MeasurementError, crossings
from oscillator import (COIL_HALVES, DEGENERATION, HEADER, INCLUDES, PAIR, SOURCES, TANK, TARGET_HZ, deck, device,
                        frequency, inductor, kick, net, restart_lines, settle)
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
    for side, name in zip("pn", DEGENERATION):
        columns[f"degeneration_{side}"] = f"@{device(name, 'sg13_lv_nmos')}[sid]"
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
    total = sum(powers.values())
    if total <= 0:
        raise MeasurementError("no phase noise from any source")
    pn = 10 * math.log10(total)

    isf = differential_isf(tank_phases, tank_values, q_max, grid)
    core_current = -sum(ref_columns["header"][start:stop_index]) / (stop_index - start)
    core_power_mw = vdd * abs(core_current) * 1e3
    frequency_hz = 1 / period
    result = {
        "pn_1mhz_dbc": pn,
        "fom_db": -pn + 20 * math.log10(frequency_hz / OFFSET_HZ) - 10 * math.log10(core_power_mw),
        "core_power_mw": core_power_mw,
        "isf_rms": math.sqrt(periodic_mean(grid, [value * value for value in isf])),
        "frequency_hz": frequency_hz,
        "tank_amplitude_v": amplitude,
        "tank_capacitance_ff": tank_capacitance * 1e15,
        "coil_parallel_ohm": parallel,
        **settling,
        **checks,
    }
    for name, power in powers.items():
        result[f"share_{name}_pct"] = 100 * power / total
    return result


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
    }

    def finish(results):
        result = measure(results[f"{name}_reference"], results[f"{name}_kicked"], plan, stop, header_temperature(corner.header),
                         corner.vdd)
        result["note"] = "estimate from impulse sensitivity and device noise densities, not a periodic noise analysis"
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
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main_guard("isf", main)
