"""Oscillator runs on the oscillator deck: the VCO, its bias and the blocks that load the tank, vctrl forced."""

import bisect

from edges import MeasurementError, average, crossings
from spicerun import band_sources

TARGET_HZ = 6.4e9
# at 36 steps a cycle the trapezoidal rule reads the tank 0.26 % slow at tt (0.13 % at 50 steps)
# in three quarters of the run time
VCO_STEP = 1 / TARGET_HZ / 36
LOAD = "xload clk_out 0 cap_cmim w=11.55u l=11.55u m=1"
INCLUDES = ("spice/coil.spice", "spice/vco.spice", "spice/oscillator.spice")
RESET_RELEASE = 2e-9
EDGE = 20e-12

# instances of the oscillator deck and of the whole top level; both hold the nets below
INSTANCE = "xosc"
TOP_INSTANCE = "xpll"

# nets and devices the benches read, named below either instance
TANK = ("outp", "outn")
HALVES = ("half_p", "half_n")
CORE = "xvco.xcore"
BANK = "xvco.xbank"
SOURCES = (f"{CORE}.sp", f"{CORE}.sn")
CENTRE_TAP = "xvco.ct"
PAIR = (f"{CORE}.xm1", f"{CORE}.xm2")
DEGENERATION = (f"{CORE}.xm3", f"{CORE}.xm4")
HEADER = f"{CORE}.xmh"
COIL_HALVES = (("xvco.xcoil.lp", "xvco.xcoil.ap", CENTRE_TAP), ("xvco.xcoil.ln", CENTRE_TAP, "xvco.xcoil.an"))
BIAS_NETS = ("vbdeg", "vbv1", "vbv2", "vbv3", "vbv4", "vbv5", "vmid")
# cells whose inner nets hang on their first two ports through capacitors
COUPLED_CELLS = (("vco_core", CORE), ("cap_bank", BANK), ("clk_buf", "xbuf"))


def net(name, instance=INSTANCE):
    return f"{instance}.{name}"


def device(name, model, instance=INSTANCE):
    """An operating-point vector's device path, for a kit device that is a subcircuit around one model."""
    return f"n.{instance}.{name}.n{model}"


def inductor(name, instance=INSTANCE):
    return f"l.{instance}.{name}"


def tank_expression(instance=INSTANCE):
    return f"v({net(TANK[0], instance)})-v({net(TANK[1], instance)})"


# deck

def oscillator(vdd):
    """The oscillator instance, clk_out into 200 fF and vco_en; band, vctrl and supply come from the caller."""
    return [f"{INSTANCE} clk_out clk_half vctrl b0 b1 b2 b3 vco_en vdd 0 oscillator", LOAD, f"vco_en vco_en 0 {vdd}"]


def forced(vctrl):
    """vctrl held through 100 ohm, so the filter and varactors load a real source."""
    return [f"vforce vforce 0 {vctrl}", "rforce vforce vctrl 100"]


def divider_reset(vdd, running):
    """div_rst_n, released after the operating point when the divider runs.

    div16's dynamic nodes have no clock at the operating point, so with the
    reset released there the matrix can be singular (seen at ff_cold).
    """
    if not running:
        return "vdivrst div_rst_n 0 0"
    return f"vdivrst div_rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd})"


def feedback(vdd):
    """div16 on clk_half with the PFD's fb input as its load, as in pll_top with the PFD cleared."""
    return ["xdiv16 clk_half div_rst_n fb vdd 0 div16", "xpfd ref_in fb pfd_clr up upb dn dnb vdd 0 pfd", "vref ref_in 0 0",
            f"vclr pfd_clr 0 {vdd}", divider_reset(vdd, True)]


def deck(vdd, code, vctrl, with_feedback=False):
    lines = oscillator(vdd) + [f"vdd vdd 0 {vdd}", *band_sources(code, vdd), *forced(vctrl)]
    return lines + (feedback(vdd) if with_feedback else [])


KICK_CHARGE = 0.12e-12
KICK_START = 10e-12
KICK_WIDTH = 10e-12


def kick(vdd, instance=INSTANCE):
    """Start-up kick: a charge pulse across the tank just after the operating point, and the divide-by-2 latches set apart.

    A charge pulse moves the tank's AC-coupled nets with it, where an initial
    tank voltage at the operating point would offset them. The latches would
    otherwise start balanced.
    """
    current = KICK_CHARGE / (KICK_WIDTH + 1e-12)
    start, stop = KICK_START, KICK_START + KICK_WIDTH
    points = f"0 0 {start:.4e} 0 {start + 1e-12:.4e} {current:.5g} {stop:.4e} {current:.5g} {stop + 1e-12:.4e} 0"
    return [f"ikick {net(TANK[1], instance)} {net(TANK[0], instance)} pwl({points})",
            f".ic v({net(HALVES[0], instance)})={vdd} v({net(HALVES[1], instance)})={vdd - 0.3}"]


# netlist reading

def subcircuit_nets(corner, cell):
    """Ports of a subcircuit in the corner's netlist, and for each net the kinds of device on it."""
    ports, lines = subcircuit(corner, cell)
    kinds = {}
    for words in lines:
        if words[0][0].lower() in "xrcm":
            plain = [word for word in words[1:] if "=" not in word]
            resistor = words[0][0].lower() == "r" or plain[-1].lower() in ("rppd", "rsil", "rhigh")
            for name in plain[:-1]:
                kinds.setdefault(name, set()).add("resistor" if resistor else "other")
    return ports, kinds


def subcircuit(corner, cell):
    ports, lines, inside = None, [], False
    for line in corner.netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and not words[0].startswith("*"):
            lines.append(words)
    if ports is None:
        raise MeasurementError(f"no subcircuit {cell} in {corner.netlist}")
    return ports, lines


def coupled_nets(corner, cell, prefix):
    """Inner nets of cell that hang on its first two ports (the tank) through a capacitor and are biased through a resistor.

    In steady oscillation such a net's mean is its bias, but a run started at
    the operating point shifts its mean by the rectified swing, which then
    relaxes through the resistor (about 25 ns on the varactor slices at tt).
    """
    ports, lines = subcircuit(corner, cell)
    tank = set(ports[:2])
    coupled, resistive = set(), set()
    for words in lines:
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 3:
            continue
        model, terminals = plain[-1].lower(), plain[:-1]
        if model == "cap_cmim" and len(terminals) == 2 and tank & set(terminals):
            coupled.update(set(terminals) - tank)
        elif model in ("rppd", "rsil", "rhigh"):
            resistive.update(terminals[:2])
    return sorted(f"{prefix}.{name}" for name in coupled & resistive if name not in ports)


def settling_nets(corner):
    """Nets of the bias and the core that the settled levels hold, by name below the instance.

    KLU cannot hold a net at an initial level when only kit resistors touch it,
    so purely resistive nets are left to settle by themselves, which they do at once.
    """
    found = []
    for cell, prefix in (("bias", "xbias"), ("vco_core", CORE), ("clk_buf", "xbuf")):
        ports, kinds = subcircuit_nets(corner, cell)
        for name, kind in sorted(kinds.items()):
            if kind == {"resistor"}:
                continue
            if name in ports:
                if name in BIAS_NETS:
                    found.append(name)
            else:
                found.append(f"{prefix}.{name}")
    return sorted(set(found))


# settled levels

SETTLING = 100e-9
SETTLED_WINDOW = 2e-9
DRIFT_SPAN = 10e-9
DRIFT_LIMIT = 0.5e6
PROBE = 3.5e-9
PROBE_FROM = 1e-9
PROBES = 2


class Levels(dict):
    """Settled net levels by name below the instance, from one settling run, and the oscillator's state there."""

    def __init__(self, values, code, vctrl, frequency, amplitude):
        super().__init__(values)
        self.code, self.vctrl, self.frequency, self.amplitude = code, vctrl, frequency, amplitude
        self.following = []

    def lines(self, instance=INSTANCE):
        return initial_lines(self, instance)


def initial_lines(values, instance=INSTANCE):
    if not values:
        return []
    return [".ic " + " ".join(f"v({net(name, instance)})={value:.5f}" for name, value in values.items())]


def cycle_mean(times, values, rises, start, stop):
    """Mean of values over the whole tank cycles between start and stop."""
    inside = [moment for moment in rises if start <= moment <= stop]
    if len(inside) < 3:
        raise MeasurementError(f"{len(inside)} tank cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return average(times, values, inside[0], inside[-1])


def cycle_frequency(rises, start, stop, minimum=5):
    inside = [moment for moment in rises if start <= moment <= stop]
    if len(inside) < minimum:
        raise MeasurementError(f"{len(inside)} tank cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settled(frequencies, limit=DRIFT_LIMIT):
    """The last reading, when the readings over the drift span differ by less than the limit."""
    if len(frequencies) < 2:
        raise MeasurementError("too few readings to judge settling")
    drift = max(frequencies) - min(frequencies)
    if drift > limit:
        raise MeasurementError(f"the oscillator still moves by {drift / 1e6:.2f} MHz at the end of its settling run")
    return frequencies[-1]


def settle(corner, code, vctrl, stop=SETTLING, start_from=None, then=(), dwell=None):
    """Bias and core levels once the amplitude loop and the varactor slices have settled, for later runs.

    From rest the amplitude loop takes about 70 ns at tt, and the slice nets
    of the quiet varactor bias settle within a few ns of it. The run fails
    when the frequency still moves over its last 10 ns. start_from gives
    levels to begin with instead of rest. The run then steps through the
    codes in then as a chain would, and their frequencies go into the levels'
    following readings.
    """
    names = settling_nets(corner)
    vdd = corner.vdd
    if then:
        sources, spans = band_schedule(vdd, [code, *then], first=stop, dwell=dwell or DWELL)
        body = oscillator(vdd) + [f"vdd vdd 0 {vdd}", *sources, *forced(vctrl)] + kick(vdd)
    else:
        spans = [(0.0, stop)]
        body = deck(vdd, code, vctrl) + kick(vdd)
    if start_from is not None:
        body += restart_lines(corner, f"settle_b{code}", code, vctrl, start_from)
    vectors = {"tank": tank_expression(), **{name: f"v({net(name)})" for name in names}}
    first = stop - DRIFT_SPAN - SETTLED_WINDOW
    times, columns = corner.transient(f"settle_b{code}", f"amplitude loop settling, band {code}", body, VCO_STEP,
                                      spans[-1][1], vectors, start=first, includes=INCLUDES)
    rises = crossings(times, columns["tank"], 0.0, "rise")
    readings = [cycle_frequency(rises, moment - SETTLED_WINDOW, moment)
                for moment in (first + SETTLED_WINDOW, first + SETTLED_WINDOW + DRIFT_SPAN / 2, stop)]
    frequency = settled(readings)
    window = stop - SETTLED_WINDOW
    values = {name: cycle_mean(times, columns[name], rises, window, stop) for name in names}
    index, end = bisect.bisect_left(times, window), bisect.bisect_right(times, stop)
    amplitude = (max(columns["tank"][index:end]) - min(columns["tank"][index:end])) / 2
    levels = Levels(values, code, vctrl, frequency, amplitude)
    for following, (_, finish) in zip(then, spans[1:]):
        try:
            levels.following.append(cycle_frequency(rises, finish - MEASURED, finish, minimum=10))
        except MeasurementError:
            raise MeasurementError(f"band {following} at {vctrl:.3f} V does not oscillate") from None
    return levels


def restart_lines(corner, name, code, vctrl, levels, with_feedback=False):
    """.ic lines for a run started in band code at vctrl from settled levels, with the tank's coupled nets corrected.

    Short probe runs from the kick measure how far each coupled net's mean
    moves from its target (its settled level, or its operating point where it
    has none), and the next start takes that much off, twice over. A second
    restart of the same deck in the same bench takes the first one's lines.
    """
    key = (str(corner.header), code, vctrl, with_feedback, tuple(sorted(levels.items())))
    if key in corner.restarts:
        return corner.restarts[key]
    coupled = sum((coupled_nets(corner, cell, prefix) for cell, prefix in COUPLED_CELLS), [])
    start = dict(levels)
    targets = {}
    vdd = corner.vdd
    for probe in range(PROBES):
        body = deck(vdd, code, vctrl, with_feedback) + kick(vdd) + initial_lines(start)
        vectors = {"tank": tank_expression(), **{node: f"v({net(node)})" for node in coupled}}
        times, columns = corner.transient(f"{name}_probe{probe}", f"restart probe, band {code}, vctrl {vctrl:.3f}", body,
                                          VCO_STEP, PROBE, vectors, includes=INCLUDES)
        rises = crossings(times, columns["tank"], 0.0, "rise")
        for node in coupled:
            targets.setdefault(node, levels.get(node, columns[node][0]))
            mean = cycle_mean(times, columns[node], rises, PROBE_FROM, PROBE)
            start[node] = start.get(node, columns[node][0]) - (mean - targets[node])
    corner.restarts[key] = initial_lines(start)
    return corner.restarts[key]


# band readings

FIRST_DWELL = 7e-9
DWELL = 5e-9
MEASURED = 2e-9


def band_schedule(vdd, codes, first=FIRST_DWELL, dwell=DWELL):
    """Band sources stepping through codes, and each code's span; dwell is a length, or a function giving each code's."""
    bits = [[] for _ in range(4)]
    spans, moment = [], 0.0
    for index, code in enumerate(codes):
        if not 0 <= code <= 15:
            raise ValueError(f"band code {code} out of range")
        length = first if index == 0 else dwell(code) if callable(dwell) else dwell
        for bit, points in enumerate(bits):
            value = vdd * ((code >> bit) & 1)
            if not points:
                points.append((0.0, value))
            elif points[-1][1] != value:
                points += [(moment, points[-1][1]), (moment + EDGE, value)]
        spans.append((moment, moment + length))
        moment += length
    lines = []
    for bit, points in enumerate(bits):
        if len(points) == 1:
            lines.append(f"vb{bit} b{bit} 0 {points[0][1]}")
        else:
            lines.append(f"vb{bit} b{bit} 0 pwl(" + " ".join(f"{when:.6e} {value:g}" for when, value in points) + ")")
    return lines, spans


def chain(corner, name, codes, vctrl, levels, first=FIRST_DWELL, dwell=DWELL, measured=MEASURED, hold=0.0, vectors=None,
          with_feedback=False, corrected=True):
    """Tank frequency of each band in codes at vctrl, stepped through in one run from a corrected restart.

    Neighbouring codes differ a little in amplitude, so the amplitude loop and
    the coupled nets follow each step within a few ns, where a restart far
    from the settled band would take tens. Each band is read over the last
    `measured` of its dwell. The last band is then held `hold` longer for the
    extra vectors, and the run's table comes back with the readings. Without
    correction the run starts from the levels as they are, for a run that
    reads no frequency.
    """
    vdd = corner.vdd
    sources, spans = band_schedule(vdd, codes, first, dwell)
    stop = spans[-1][1] + hold
    body = oscillator(vdd) + [f"vdd vdd 0 {vdd}", *sources, *forced(vctrl)] + kick(vdd)
    if with_feedback:
        body += feedback(vdd)
    body += restart_lines(corner, name, codes[0], vctrl, levels, with_feedback) if corrected else initial_lines(levels)
    wanted = {"tank": tank_expression(), **(vectors or {})}
    title = f"bands {codes[0]} to {codes[-1]} at vctrl {vctrl:.3f}"
    times, columns = corner.transient(name, title, body, VCO_STEP, stop, wanted, includes=INCLUDES)
    rises = crossings(times, columns["tank"], 0.0, "rise")
    found = []
    for code, (_, end) in zip(codes, spans):
        try:
            found.append(cycle_frequency(rises, end - measured, end, minimum=10))
        except MeasurementError:
            raise MeasurementError(f"band {code} at {vctrl:.3f} V does not oscillate") from None
    return found, times, columns


def frequency(corner, code, vctrl, levels, name=None, first=FIRST_DWELL):
    """Tank frequency in band code at vctrl, from a corrected restart."""
    return chain(corner, name or f"osc_b{code}_v{round(vctrl * 1000)}", [code], vctrl, levels, first=first)[0][0]


def find_band(corner, vctrl, levels, target=TARGET_HZ, first=FIRST_DWELL):
    """Band whose frequency at vctrl lies nearest the target, stepping from the settled band towards it; a higher code is slower.

    The search steps in chains of three bands. The first band is also run
    alone beforehand, because where it already passes the target the rest
    of its chain would be read for nothing. Returns the band and the
    frequencies read.
    """
    if abs(vctrl - levels.vctrl) > 1e-6:
        raise MeasurementError(f"levels settled at {levels.vctrl:.3f} V, band wanted at {vctrl:.3f} V")
    measured = {levels.code: levels.frequency}
    step = 1 if levels.frequency > target else -1
    codes = [code for code in range(levels.code + step, 16 if step > 0 else -1, step)][:3]
    if codes:
        nearby = chain(corner, f"find_{codes[0]}", codes[:1], vctrl, levels, first=first)[0][0]
        if (nearby > target) != (levels.frequency > target):
            measured[codes[0]] = nearby
            return nearest(measured, target), measured
    while codes:
        found, _, _ = chain(corner, f"find_{codes[0]}_{codes[-1]}", codes, vctrl, levels, first=first)
        for code, value in zip(codes, found):
            measured[code] = value
            if (value > target) != (levels.frequency > target):
                return nearest(measured, target), measured
        following = codes[-1] + step
        codes = [code for code in range(following, following + 3 * step, step) if 0 <= code <= 15]
    return nearest(measured, target), measured


def nearest(measured, target=TARGET_HZ):
    return min(measured, key=lambda code: abs(measured[code] - target))


def control_for(corner, code, levels, target=TARGET_HZ, first=(0.45, 0.65), limits=(0.2, 1.0)):
    """Control voltage that gives the target in band code (secant steps), and the local gain in Hz/V."""
    points = [(voltage, frequency(corner, code, voltage, levels)) for voltage in first]
    for _ in range(2):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise MeasurementError(f"band {code} does not tune with vctrl")
        guess = min(max(v2 + (target - f2) * (v2 - v1) / (f2 - f1), limits[0]), limits[1])
        points.append((guess, frequency(corner, code, guess, levels)))
    (v1, f1), (v2, f2) = points[-2], points[-1]
    if f2 == f1:
        raise MeasurementError(f"band {code} does not tune with vctrl")
    gain = (f2 - f1) / (v2 - v1)
    return v2 + (target - f2) / gain, gain
