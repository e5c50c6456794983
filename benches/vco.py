#!/usr/bin/env python3
"""Oscillator bands over the pump window, divider margin, stress, output clock and drift (bench vco)."""

import bisect
import math
import re
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

from edges import MeasurementError, crossings, read_table
from isf import phase_noise
from oscillator import TARGET_HZ, VCO_STEP, kick, settle, top_level
from spicerun import ROOT, UPPER_LEVELS, WORKERS, Corner, main_guard

CODES = list(range(16))
TOP = "pll_top"
SCHEMATICS = "build/netlist"
INSTANCE = "xpll"

# pump window
SWEEP = (0.2, 1.0, 0.005)
PUMP_TOLERANCE = 0.05
# largest idle buffer error that still holds the dummy at the output
BUFFER_LIMIT = 0.02
PUMP_PORTS = {"up", "upb", "dn", "dnb", "en", "preset", "vmid", "ib", "dum", "out", "vdd", "vss"}
BUFFER_PORTS = {"inp", "out", "ib", "vdd", "vss"}
BIAS_PORTS = {"ib_cp", "ib_ota", "vmid", "vdd", "vss"}
ENABLES = {"en", "vco_en"}
SUPPLIES = {"vdd", "vss"}
TANK_SENSE = {"outp", "outn"}
FALLBACK_PUMP_REFERENCE = 20e-6
FALLBACK_BUFFER_REFERENCE = 10e-6
FALLBACK_MIDDLE = 0.58

# band sweep: one run through every band, a triangle of vctrl in each
# A run from rest starts with START at its first setting, because the amplitude
# loop overshoots after the kick and holds the amplitude within 2 % only after
# about 70 ns at tt. Runs at the corner's own temperature and supply start from
# the levels of oscillator.settle() and need only START_SETTLED.
START = 90e-9
START_SETTLED = 30e-9
SWITCH_HOLD = 6e-9
RAMP = 10e-9
RAMP_MARGIN = 0.04
FIT_HALF_WIDTH = 0.04
FIT_POINTS = 5
GRID = 40

# held settings after the first
SETTLED = 16e-9
MEASURED = 4e-9
EDGE = 20e-12
SUPPLY_EDGE = 1e-9
RESET_RELEASE = 2e-9

# output clock, stress, pushing
OUTPUT_CYCLES = 40
STRESS_SPAN = 4e-9
STRESS_CHECK = 10e-9
PUSH = 0.02

# drift extremes (temperature, supply)
COLD = (-40.0, 1.26)
HOT = (125.0, 1.14)

# divider chain
RATIO = 32
DRIVE_AMPLITUDE = 0.3
DRIVE_BELOW_SUPPLY = 0.04
DRIVE_RESISTANCE = 50
DRIVE_CAPACITANCE = 0.5e-12
RELEASE = 3e-9
FEEDBACK_PERIODS = 4
MARGIN_FIRST = 0.05
MARGIN_STEP = 0.05
MARGIN_FLOOR = -0.3
MARGIN_CEILING = 0.6
MARGIN_RUNS = 6
PORT_LEVELS = {"vdd": "vdd", "vss": "0", "vco_en": "vdd", "pfd_clr": "vdd", "ref_in": "0", "rst_n": "0",
               "cp_en": "0", "preset": "0", "b0": "0", "b1": "0", "b2": "0", "b3": "0", "div_rst_n": "div_rst_n"}


PRINTING = threading.Lock()


def say(text):
    with PRINTING:
        print(f"vco: {text}", file=sys.stderr, flush=True)


def show(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is {value}")
    with PRINTING:
        print(f"{name} = {value:.6g}", flush=True)


# netlist reading

class Cell:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.directions = {}
        self.instances = []

    def direction(self, port):
        if port in self.directions:
            return self.directions[port]
        if port in SUPPLIES:
            return "b"
        raise MeasurementError(f"cell {self.name} gives no direction for its pin {port}")


class Instance:
    def __init__(self, name, nodes, cell, tail):
        self.name = name
        self.nodes = nodes
        self.cell = cell
        self.tail = tail


def logical_lines(path):
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_cells(paths):
    """Subcircuits of the named files and of the files they include, by lower-case name."""
    cells = {}

    def read(path):
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"no netlist at {path}")
        current = None
        for line in logical_lines(path):
            text = line.strip().lower()
            if text.startswith("*.pininfo"):
                if current is None:
                    raise MeasurementError(f"{path}: pin directions outside a subcircuit")
                for token in text.split()[1:]:
                    pin, _, direction = token.partition(":")
                    current.directions[pin] = direction
                continue
            if not text or text.startswith("*"):
                continue
            tokens = text.split()
            if tokens[0] == ".include":
                read(path.parent / tokens[1].strip("'\""))
            elif tokens[0] == ".subckt":
                if current is not None or len(tokens) < 2:
                    raise MeasurementError(f"{path}: garbled subcircuit line {line.strip()!r}")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                current = Cell(tokens[1], ports)
            elif tokens[0] == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends without a subcircuit")
                cells[current.name] = current
                current = None
            elif current is not None and tokens[0].startswith("x"):
                positional = []
                for token in tokens[1:]:
                    if "=" in token:
                        break
                    positional.append(token)
                if len(positional) < 2:
                    raise MeasurementError(f"{path}: garbled instance {line.strip()!r}")
                current.instances.append(Instance(tokens[0], positional[:-1], positional[-1], tokens[len(positional):]))
        if current is not None:
            raise MeasurementError(f"{path}: subcircuit {current.name} has no .ends")

    for path in paths:
        read(path)
    return cells


def add_directions(cells, folder):
    """Pin directions from the schematic netlists, for cells read from a netlist that lost its comments."""
    for name, cell in cells.items():
        path = Path(folder) / f"{name}.spice"
        if cell.directions or not path.is_file():
            continue
        for line in logical_lines(path):
            text = line.strip().lower()
            if text.startswith("*.pininfo"):
                for token in text.split()[1:]:
                    pin, _, direction = token.partition(":")
                    cell.directions[pin] = direction


def is_mos(cell):
    return cell.endswith(("nmos", "pmos"))


def mos_devices(cells, cell, path, connections):
    """(name, drain, gate, source) of every MOS device under an instance, as top-level node names."""
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell}")
    definition = cells[cell]
    if len(connections) != len(definition.ports):
        raise MeasurementError(f"{path} has {len(connections)} nodes, {cell} has {len(definition.ports)} ports")
    mapping = dict(zip(definition.ports, connections))

    def node(local):
        if local in ("0", "gnd"):
            return "0"
        return mapping.get(local, f"{path}.{local}")

    devices = []
    for instance in definition.instances:
        nodes = [node(local) for local in instance.nodes]
        if is_mos(instance.cell):
            if len(nodes) != 4:
                raise MeasurementError(f"{path}.{instance.name} has {len(nodes)} terminals")
            devices.append((f"{path}.{instance.name}", nodes[0], nodes[1], nodes[2]))
        elif instance.cell in cells:
            devices += mos_devices(cells, instance.cell, f"{path}.{instance.name}", nodes)
    return devices


def top_connections(body):
    for line in body:
        tokens = line.lower().split()
        if tokens and tokens[0] == INSTANCE:
            return tokens[1:-1]
    raise MeasurementError(f"no instance {INSTANCE} in the deck")


def oscillator_devices(cells, body):
    """Every core, bank and varactor device: the MOS devices under the top level's vco instance."""
    top = cells.get(TOP)
    if top is None:
        raise MeasurementError(f"no subcircuit {TOP}")
    mapping = dict(zip(top.ports, top_connections(body)))
    found = [instance for instance in top.instances if instance.cell == "vco"]
    if len(found) != 1:
        raise MeasurementError(f"{TOP} holds {len(found)} vco instances")
    vco = found[0]
    nodes = [mapping.get(local, f"{INSTANCE}.{local}") for local in vco.nodes]
    devices = mos_devices(cells, "vco", f"{INSTANCE}.{vco.name}", nodes)
    if not devices:
        raise MeasurementError("no devices under the vco instance")
    return devices


def tank_nodes(cells):
    top = cells[TOP]
    found = [instance for instance in top.instances if instance.cell == "vco"]
    if len(found) != 1:
        raise MeasurementError(f"{TOP} holds {len(found)} vco instances")
    ports = dict(zip(cells["vco"].ports, found[0].nodes))
    return ports["outp"], ports["outn"]


def divider_chain(cells, output="fb"):
    """Instances of the top level between the tank and fb, and the instances they load.

    Returns the chain in order from fb back to the tank, the loads, and the
    nets of the chain.
    """
    top = cells[TOP]
    tank = set(tank_nodes(cells))
    ports = set(top.ports)

    def pins(instance):
        cell = cells.get(instance.cell)
        if cell is None:
            raise MeasurementError(f"no subcircuit {instance.cell}")
        return [(cell.direction(port), node) for port, node in zip(cell.ports, instance.nodes)]

    chain, nets, pending = [], [], [output]
    while pending:
        net = pending.pop(0)
        if net in nets:
            continue
        nets.append(net)
        touching = [instance for instance in top.instances if net in instance.nodes]
        drivers = [instance for instance in touching if ("o", net) in pins(instance)]
        if len(drivers) != 1:
            raise MeasurementError(f"net {net} of the divider chain has {len(drivers)} drivers")
        if drivers[0] not in chain:
            chain.append(drivers[0])
        for direction, node in pins(drivers[0]):
            if direction == "i" and node not in ports and node not in tank:
                pending.append(node)
    loads = []
    for instance in top.instances:
        if instance in chain or not set(instance.nodes) & set(nets):
            continue
        if any(direction == "i" and node in nets for direction, node in pins(instance)):
            loads.append(instance)
    return chain, loads, nets


# pump window

def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise MeasurementError(f"{x:.4g} lies outside {xs[0]:.4g} to {xs[-1]:.4g}")
    index = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[index - 1], xs[index]
    return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)


def pump_window(voltages, up, down, buffer_errors, middle, tolerance=PUMP_TOLERANCE, buffer_limit=BUFFER_LIMIT):
    """Output voltages about mid-rail where both currents lie within tolerance of their mean there and the buffer holds.

    buffer_errors holds, for each voltage, the buffer's error in every pump
    state. Each edge is interpolated to the first limit that it crosses.
    """
    count = len(voltages)
    if count < 3 or len(up) != count or len(down) != count or len(buffer_errors) != count:
        raise MeasurementError("pump sweep is short or its columns differ in length")
    if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
        raise MeasurementError("pump sweep does not rise")
    mean = (interpolate(voltages, up, middle) + interpolate(voltages, down, middle)) / 2
    if mean <= 0:
        raise MeasurementError(f"pump current at mid-rail is {mean:.3g} A")

    def margins(index):
        return [tolerance - abs(up[index] - mean) / mean, tolerance - abs(down[index] - mean) / mean,
                buffer_limit - max(abs(error) for error in buffer_errors[index])]

    def edge(indices):
        previous = None
        for index in indices:
            now = margins(index)
            if min(now) < 0:
                if previous is None:
                    raise MeasurementError(f"pump fails its limits next to mid-rail ({voltages[index]:.3f} V)")
                last, before = voltages[index], voltages[previous]
                candidates = []
                for inside, outside in zip(margins(previous), now):
                    if outside < 0:
                        candidates.append(before + (last - before) * inside / (inside - outside))
                return min(candidates, key=lambda voltage: abs(voltage - middle))
            previous = index
        raise MeasurementError("pump window reaches the end of the sweep")

    above = bisect.bisect_right(voltages, middle)
    if above == 0 or above == count:
        raise MeasurementError(f"mid-rail {middle:.3f} V lies outside the sweep")
    return edge(range(above - 1, -1, -1)), edge(range(above, count)), mean


# band curves

def sample(times, values, moment):
    return interpolate(times, values, moment)


def cycle_points(times, tank, control, start, stop):
    """(control voltage, frequency) of each whole tank cycle between start and stop, control taken mid-cycle."""
    rises = [moment for moment in crossings(times, tank, 0.0, "rise") if start <= moment <= stop]
    if len(rises) < 3:
        raise MeasurementError(f"{len(rises)} tank cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return [(sample(times, control, (first + second) / 2), 1 / (second - first)) for first, second in zip(rises, rises[1:])]


def local_fit(points, voltage, half_width=FIT_HALF_WIDTH, minimum=FIT_POINTS):
    """Frequency and slope at voltage from a straight line through the cycles within half_width of it."""
    near = [(v, f) for v, f in points if abs(v - voltage) <= half_width]
    if len(near) < minimum or not min(v for v, _ in near) < voltage < max(v for v, _ in near):
        raise MeasurementError(f"{len(near)} cycles about {voltage:.3f} V, too few to fit")
    count = len(near)
    mean_v = sum(v for v, _ in near) / count
    mean_f = sum(f for _, f in near) / count
    spread = sum((v - mean_v) ** 2 for v, _ in near)
    if spread <= 0:
        raise MeasurementError(f"control voltage does not move about {voltage:.3f} V")
    slope = sum((v - mean_v) * (f - mean_f) for v, f in near) / spread
    return mean_f + slope * (voltage - mean_v), slope


class Curve:
    """Frequency against vctrl of one band, the mean of its rising and falling ramps."""

    def __init__(self, segments):
        if not segments:
            raise MeasurementError("band curve without cycles")
        self.segments = segments

    def at(self, voltage):
        fits = [local_fit(points, voltage) for points in self.segments]
        return sum(f for f, _ in fits) / len(fits), sum(slope for _, slope in fits) / len(fits)

    def reach(self, low, high, steps=GRID):
        """Lowest and highest frequency, lowest and highest slope over low to high."""
        values = [self.at(low + (high - low) * index / steps) for index in range(steps + 1)]
        frequencies = [f for f, _ in values]
        slopes = [slope for _, slope in values]
        return min(frequencies), max(frequencies), min(slopes), max(slopes)

    def solve(self, target, low, high, iterations=40):
        """vctrl in low to high where the band gives target, or None."""
        f_low, f_high = self.at(low)[0], self.at(high)[0]
        if not min(f_low, f_high) <= target <= max(f_low, f_high):
            return None
        for _ in range(iterations):
            middle = (low + high) / 2
            f_middle = self.at(middle)[0]
            if (f_middle < target) == (f_low < target):
                low, f_low = middle, f_middle
            else:
                high = middle
        return (low + high) / 2


def band_ranges(reaches):
    """Lowest and highest frequency of all bands, and the smallest overlap of adjacent codes with its pair.

    reaches maps a code to its (lowest, highest) frequency; an overlap is
    negative where adjacent bands leave a gap.
    """
    codes = sorted(reaches)
    if len(codes) < 2:
        raise MeasurementError("fewer than two bands")
    for code in codes:
        low, high = reaches[code]
        if not low <= high:
            raise MeasurementError(f"band {code} reaches {low:.4g} to {high:.4g} Hz")
    f_low = min(low for low, _ in reaches.values())
    f_high = max(high for _, high in reaches.values())
    overlaps = {}
    for first, second in zip(codes, codes[1:]):
        (low_a, high_a), (low_b, high_b) = reaches[first], reaches[second]
        overlaps[(first, second)] = min(high_a, high_b) - max(low_a, low_b)
    pair = min(overlaps, key=overlaps.get)
    return f_low, f_high, overlaps[pair], pair


def lock_point(curves, middle, low, high, target=TARGET_HZ):
    """Band and vctrl for the target inside the window, the band whose solution lies nearest mid-rail."""
    found = []
    for code, curve in curves.items():
        voltage = curve.solve(target, low, high)
        if voltage is not None:
            found.append((abs(voltage - middle), code, voltage))
    if not found:
        raise MeasurementError(f"no band reaches {target / 1e9:.3f} GHz inside the window")
    _, code, voltage = min(found)
    return code, voltage


# stress, output clock, drift, divider

def device_stress(devices, columns):
    """Largest |VGS|, |VGD| or |VDS| over the run: (volts, device, pair)."""
    worst = None
    length = None
    for name, drain, gate, source in devices:
        levels = {}
        for node in (drain, gate, source):
            if node == "0":
                continue
            if node not in columns:
                raise MeasurementError(f"no waveform of {node} for {name}")
            levels[node] = columns[node]
            if length is None:
                length = len(columns[node])
            elif len(columns[node]) != length:
                raise MeasurementError(f"waveform of {node} has {len(columns[node])} points, expected {length}")
        if length is None:
            continue
        for pair, (first, second) in (("vgs", (gate, source)), ("vgd", (gate, drain)), ("vds", (drain, source))):
            a = levels.get(first, [0.0] * length)
            b = levels.get(second, [0.0] * length)
            peak = max(abs(x - y) for x, y in zip(a, b))
            if worst is None or peak > worst[0]:
                worst = (peak, name, pair)
    if worst is None:
        raise MeasurementError("no device to judge")
    return worst


def swing_and_duty(times, values, vdd, cycles=OUTPUT_CYCLES, start=0.0):
    """Lowest high level less highest low level in % of vdd, and duty cycle at vdd/2 in %, over cycles whole cycles."""
    half = vdd / 2
    rises = [moment for moment in crossings(times, values, half, "rise") if moment >= start]
    falls = [moment for moment in crossings(times, values, half, "fall") if moment >= start]
    if len(rises) < cycles + 1:
        raise MeasurementError(f"{len(rises) - 1} whole output cycles, {cycles} needed")
    highs, lows = [], []
    high_time = total = 0.0
    for first, second in zip(rises[:cycles], rises[1:cycles + 1]):
        inside = [moment for moment in falls if first < moment < second]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the cycle at {first * 1e9:.3f} ns")
        lower = bisect.bisect_left(times, first)
        upper = bisect.bisect_right(times, second)
        levels = values[lower:upper]
        highs.append(max(levels))
        lows.append(min(levels))
        high_time += inside[0] - first
        total += second - first
    return 100 * (min(highs) - max(lows)) / vdd, 100 * high_time / total


def frequency_between(times, tank, start, stop):
    rises = [moment for moment in crossings(times, tank, 0.0, "rise") if start <= moment <= stop]
    if len(rises) < 5:
        raise MeasurementError(f"{len(rises)} tank cycles between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def hold_reach(at_middle, at_low, at_high, target=TARGET_HZ):
    """Reach left beyond the target at the far extreme, in % of the target, in the direction the band has drifted.

    Negative when the band no longer reaches the target inside the window.
    """
    lowest, highest = min(at_low, at_high), max(at_low, at_high)
    if at_middle <= target:
        return 100 * (highest - target) / target
    return 100 * (target - lowest) / target


def next_candidate(measured, target=TARGET_HZ, codes=CODES):
    """The band to try next when the measured bands do not bracket the target, or None.

    measured maps a code to its frequency; a higher code is slower.
    """
    if not measured:
        raise MeasurementError("no band measured")
    if min(measured.values()) <= target <= max(measured.values()):
        return None
    following = max(measured) + 1 if min(measured.values()) > target else min(measured) - 1
    return following if following in codes else None


def nearest(measured, target=TARGET_HZ):
    return min(measured, key=lambda code: abs(measured[code] - target))


def divides_exactly(rises, falls, input_hz, ratio=RATIO, periods=FEEDBACK_PERIODS):
    """True when the last periods of fb, rise to rise and fall to fall, each span exactly ratio input cycles."""
    for edges in (rises, falls):
        if len(edges) < periods + 1:
            return False
        for first, second in zip(edges[-periods - 1:], edges[-periods:]):
            if abs((second - first) * input_hz - ratio) > 0.5:
                return False
    return True


def largest_margin(divides, first=MARGIN_FIRST, step=MARGIN_STEP, floor=MARGIN_FLOOR, ceiling=MARGIN_CEILING, runs=MARGIN_RUNS):
    """Largest margin m for which divides(m) holds, widening by doubling steps, then halving.

    Returns the largest passing and the smallest failing margin tried; either
    is None when the search met its floor or ceiling first.
    """
    passed = failed = None
    margin = first
    widening = step
    for _ in range(runs):
        if divides(margin):
            passed = margin
        else:
            failed = margin
        if passed is not None and failed is not None:
            if failed < passed:
                raise MeasurementError(f"chain divides at {passed:+.3f} but not at {failed:+.3f}")
            margin = (passed + failed) / 2
        elif failed is None:
            margin = passed + widening
            if margin > ceiling:
                break
            widening *= 2
        else:
            margin = failed - widening
            if margin < floor:
                break
            widening *= 2
    return passed, failed


# simulation

def supply(vdd):
    """Stand-in for the corner in top_level and kick, with a supply of its own."""
    return SimpleNamespace(vdd=vdd)


def simulate(corner, name, title, body, stop, vectors, step=VCO_STEP, start=0.0, options=(), saves=None):
    """One transient that writes only the vectors read back, with extra options in the control block."""
    saves = saves or sorted({node for expression in vectors.values() for node in re.findall(r"v\([^)]*\)", expression)})
    lines = list(body)
    for index in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[index:index + 8]))
    control = [f"tran {step:.4g} {stop:.6e} {start:.6e}", f"wrdata {name}.dat {' '.join(vectors.values())}"]
    corner.run(name, corner.deck(title, lines, control, options=("method=trap", "klu", *options)))
    return read_table(corner.folder / f"{name}.dat", list(vectors))


def levels(points):
    """A PWL source text from (time, value) corners, or a DC value when it never moves."""
    if all(value == points[0][1] for _, value in points):
        return f"{points[0][1]:.6g}"
    return "pwl(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"


def schedule(vdd, segments):
    """Band bits, vctrl (through 100 ohm) and supply for (code, vctrl, duration[, supply]) segments.

    Bands switch with 20 ps edges and the supply moves over 1 ns. A vctrl
    given as a pair (from, to) is ramped over the segment.
    """
    moment = 0.0
    bits = [[] for _ in range(4)]
    control, rail, spans = [], [], []
    for segment in segments:
        code, vctrl, duration = segment[:3]
        level = segment[3] if len(segment) > 3 else vdd
        first, last = vctrl if isinstance(vctrl, tuple) else (vctrl, vctrl)
        for bit, points in enumerate(bits):
            value = vdd * ((code >> bit) & 1)
            if not points:
                points.append((0.0, value))
            elif points[-1][1] != value:
                points += [(moment, points[-1][1]), (moment + EDGE, value)]
        if not control:
            control.append((0.0, first))
        elif control[-1][1] != first:
            control += [(moment, control[-1][1]), (moment + EDGE, first)]
        control.append((moment + duration, last))
        if not rail:
            rail.append((0.0, level))
        elif rail[-1][1] != level:
            rail += [(moment, rail[-1][1]), (moment + SUPPLY_EDGE, level)]
        rail.append((moment + duration, level))
        spans.append((moment, moment + duration))
        moment += duration
    lines = [f"vb{bit} b{bit} 0 {levels(points)}" for bit, points in enumerate(bits)]
    lines += [f"vforce vforce 0 {levels(control)}", "rforce vforce vctrl 100", f"vdd vdd 0 {levels(rail)}"]
    return lines, spans


def oscillator_body(source, segments, initial=()):
    """pll_top with the pump off, clk_out into 200 fF, band, vctrl and supply scheduled.

    The dividers are held in reset through the operating point, where their
    dynamic nodes have no clock and leave the matrix singular, and run after.
    """
    lines = [line for line in top_level(source, segments[0][0]) if line.split()[0] not in ("vb0", "vb1", "vb2", "vb3", "vdd")]
    sources, spans = schedule(source.vdd, segments)
    reset = f"vdivrst div_rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + EDGE:.4e} {source.vdd})"
    return lines + sources + [reset] + kick(source) + list(initial), spans


TANK = {"tank": "v(xpll.outp)-v(xpll.outn)"}


# pump

def connect(cells, name, cell, connections):
    """An instance line with its nodes given by port name."""
    if cell not in cells:
        raise MeasurementError(f"no subcircuit {cell}")
    ports = cells[cell].ports
    missing = [port for port in ports if port not in connections]
    if missing:
        raise MeasurementError(f"no node for {cell} ports {', '.join(missing)}")
    return f"{name} {' '.join(connections[port] for port in ports)} {cell}"


def bias_usable(cells):
    """True when the bias cell has the ports the pump deck connects, tank sense inputs and only outputs besides."""
    bias = cells.get("bias")
    if bias is None or not BIAS_PORTS <= set(bias.ports) or len(ENABLES & set(bias.ports)) != 1:
        return False
    return all(port in BIAS_PORTS | ENABLES | TANK_SENSE or bias.directions.get(port) == "o" for port in bias.ports)


def bias_line(cells, suffix):
    """The bias cell with its tank sense at vdd, where nothing oscillates."""
    connections = {port: f"{port}_{suffix}" for port in cells["bias"].ports}
    connections.update(vdd="vdd", vss="0", ib_cp=f"ib_{suffix}", ib_ota=f"ibota_{suffix}", vmid=f"vmid_{suffix}")
    connections.update({port: "vdd" for port in ENABLES | TANK_SENSE})
    return connect(cells, f"xbias_{suffix}", "bias", connections)


PUMP_STATES = {"up": (1, 0), "down": (0, 1), "idle": (0, 0)}


def measure_pump(corner, cells):
    """Pump window from a DC sweep of the output in the up, down and idle states, and mid-rail.

    Only the idle pump keeps its buffer: a steered pump's dummy takes the
    whole opposite current, which the buffer's output capacitor carries for
    the length of a pulse but which no buffer holds at DC, so that dummy is
    held at the output voltage instead.
    """
    for cell, ports in (("cp", PUMP_PORTS), ("cp_ota", BUFFER_PORTS)):
        if cell not in cells or set(cells[cell].ports) != ports:
            raise MeasurementError(f"ports of {cell} are not those the pump sweep connects")
    with_bias = bias_usable(cells)
    if not with_bias:
        say(f"bias cell ports have changed, so each pump takes {FALLBACK_PUMP_REFERENCE * 1e6:.0f} uA from a source "
            f"and mid-rail is taken as {FALLBACK_MIDDLE} V")
    body = [f"vdd vdd 0 {corner.vdd}", f"vsweep sweep 0 {(SWEEP[0] + SWEEP[1]) / 2}"]
    for state, (up, down) in PUMP_STATES.items():
        if with_bias:
            body.append(bias_line(cells, state))
        else:
            body += [f"iref_{state} vdd ib_{state} {FALLBACK_PUMP_REFERENCE}",
                     f"iota_{state} vdd ibota_{state} {FALLBACK_BUFFER_REFERENCE}",
                     f"vmid_{state} vmid_{state} 0 {FALLBACK_MIDDLE}"]
        nodes = dict(up="vdd" if up else "0", upb="0" if up else "vdd", dn="vdd" if down else "0", dnb="0" if down else "vdd",
                     en="vdd", preset="0", vmid=f"vmid_{state}", ib=f"ib_{state}", dum=f"dum_{state}", out=f"out_{state}",
                     vdd="vdd", vss="0")
        body.append(connect(cells, f"xcp_{state}", "cp", nodes))
        body.append(f"vout_{state} sweep out_{state} 0")
        if state == "idle":
            body.append(connect(cells, "xota_idle", "cp_ota", dict(inp="out_idle", out="dum_idle", ib="ibota_idle", vdd="vdd", vss="0")))
        else:
            body.append(f"vdum_{state} sweep dum_{state} 0")
    vectors = {"up": "i(vout_up)", "down": "i(vout_down)", "buffer": "v(dum_idle)-v(sweep)", "vmid": "v(vmid_up)"}
    control = [f"dc vsweep {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", f"wrdata pump.dat {' '.join(vectors.values())}"]
    corner.run("pump", corner.deck("charge pump output window", body, control, includes=(), options=()))
    voltages, columns = read_table(corner.folder / "pump.dat", list(vectors))
    middle = sum(columns["vmid"]) / len(columns["vmid"])
    up = [-current for current in columns["up"]]
    errors = [(error,) for error in columns["buffer"]]
    low, high, mean = pump_window(voltages, up, columns["down"], errors, middle)
    return low, high, middle, mean


def bias_middle(corner, cells, temperature, vdd):
    """Mid-rail from the bias cell alone at a temperature and supply of its own."""
    if not bias_usable(cells):
        return FALLBACK_MIDDLE
    body = [f"vdd vdd 0 {vdd}", bias_line(cells, "alone"), "vib ib_alone 0 0.6", "viota ibota_alone 0 0.6"]
    name = f"middle_{'m' if temperature < 0 else ''}{abs(temperature):.0f}c"
    control = [f"option temp={temperature}", "op", "print v(vmid_alone)"]
    log = corner.run(name, corner.deck(f"bias mid-rail at {temperature} C and {vdd} V", body, control, includes=(), options=()))
    for line in Path(log).read_text(errors="replace").splitlines():
        tokens = line.replace("=", " ").split()
        if len(tokens) == 2 and tokens[0].lower() == "v(vmid_alone)":
            return float(tokens[1])
    raise MeasurementError(f"no mid-rail level in {log}")


# bands

def sweep_bands(corner, low, high, initial, codes=CODES, ramp=RAMP, name="bands"):
    """One run through the bands, each ramped up and down over the window; a curve for each band.

    The bands follow each other in one run, so the slow bias nodes of the
    varactors settle once at the start, not once a band.
    """
    bottom, top = low - RAMP_MARGIN, high + RAMP_MARGIN
    segments = [(codes[0], bottom, START_SETTLED)]
    for index, code in enumerate(codes):
        if index:
            segments.append((code, bottom, SWITCH_HOLD))
        segments += [(code, (bottom, top), ramp), (code, (top, bottom), ramp)]
    body, spans = oscillator_body(corner, segments, initial)
    times, columns = simulate(corner, name, f"bands {codes[0]} to {codes[-1]}, vctrl {bottom:.3f} to {top:.3f} V", body,
                              spans[-1][1], dict(TANK, vctrl="v(vctrl)"))
    curves = {}
    for (code, vctrl, _), span in zip(segments, spans):
        if isinstance(vctrl, tuple):
            curves.setdefault(code, []).append(cycle_points(times, columns["tank"], columns["vctrl"], *span))
    return {code: Curve(segments) for code, segments in curves.items()}


def sweep_bands_side_by_side(corner, low, high, initial, codes=CODES):
    """sweep_bands over consecutive groups of codes, one worker each."""
    size = math.ceil(len(codes) / WORKERS)
    groups = [codes[index:index + size] for index in range(0, len(codes), size)]
    jobs = {f"bands_{group[0]}_{group[-1]}": (lambda worker, group=group: sweep_bands(worker, low, high, initial, group))
            for group in groups}
    curves = {}
    for part in corner.side_by_side(jobs).values():
        curves.update(part)
    return curves


# stress, output clock and pushing

def measure_held(corner, cells, high, code, vctrl, initial):
    """One run: band 0 at the top of the window for the stress, then the lock point for clk_out, then at vdd -2 % and +2 %.

    Returns the stress (volts, device, pair), the tank amplitude, the
    frequency, swing and duty of clk_out, and the supply pushing in Hz/V.
    """
    output = SETTLED + (OUTPUT_CYCLES + 2) / TARGET_HZ
    segments = [(0, high, START + STRESS_SPAN), (code, vctrl, output),
                (code, vctrl, SETTLED + MEASURED, corner.vdd * (1 - PUSH)), (code, vctrl, SETTLED + MEASURED, corner.vdd * (1 + PUSH))]
    body, spans = oscillator_body(corner, segments, initial)
    devices = oscillator_devices(cells, body)
    nodes = sorted({node for _, drain, gate, source in devices for node in (drain, gate, source)} - {"0"})
    vectors = dict(TANK, clk_out="v(clk_out)", **{node: f"v({node})" for node in nodes})
    times, columns = simulate(corner, "held", f"band 0 at {high:.3f} V, then band {code} at {vctrl:.3f} V", body, spans[-1][1],
                              vectors, start=START - STRESS_CHECK)

    early = bisect.bisect_right(times, START - STRESS_CHECK + STRESS_SPAN)
    begin = bisect.bisect_left(times, START)
    end = bisect.bisect_right(times, spans[0][1])
    first = max(abs(value) for value in columns["tank"][:early])
    second = max(abs(value) for value in columns["tank"][begin:end])
    if abs(second - first) > 0.02 * second:
        raise MeasurementError(f"tank amplitude in band 0 still moves from {first:.3f} to {second:.3f} V")
    stress = device_stress(devices, {node: columns[node][begin:end] for node in nodes})

    begin = spans[1][0] + SETTLED
    frequency = frequency_between(times, columns["tank"], begin, spans[1][1])
    swing, duty = swing_and_duty(times, columns["clk_out"], corner.vdd, start=begin)

    low_supply, high_supply = (frequency_between(times, columns["tank"], stop - MEASURED, stop) for _, stop in spans[2:])
    pushing = (high_supply - low_supply) / (2 * PUSH * corner.vdd)
    return stress, second / 2, frequency, swing, duty, pushing


# drift

def extreme_run(corner, name, temperature, vdd, middle, candidates, low, high):
    """At one temperature and supply: each candidate band's frequency at mid-rail, and its curve over the window."""
    bottom, top = low - RAMP_MARGIN, high + RAMP_MARGIN
    segments = [(candidates[0], middle, START)] + [(code, middle, SETTLED + MEASURED) for code in candidates[1:]]
    held = len(segments)
    for code in candidates:
        segments += [(code, bottom, SWITCH_HOLD), (code, (bottom, top), RAMP), (code, (top, bottom), RAMP)]
    body, spans = oscillator_body(supply(vdd), segments)
    title = f"bands {', '.join(map(str, candidates))} at {temperature} C and {vdd} V"
    times, columns = simulate(corner, name, title, body, spans[-1][1], dict(TANK, vctrl="v(vctrl)"), options=(f"temp={temperature}",))
    at_middle = {code: frequency_between(times, columns["tank"], stop - MEASURED, stop) for code, (_, stop) in zip(candidates, spans)}
    curves = {}
    for (code, vctrl, _), span in zip(segments[held:], spans[held:]):
        if isinstance(vctrl, tuple):
            curves.setdefault(code, []).append(cycle_points(times, columns["tank"], columns["vctrl"], *span))
    return at_middle, {code: Curve(points) for code, points in curves.items()}


def measure_hold(corner, cells, low, high, predicted, target=TARGET_HZ):
    """Smaller remaining reach of the band chosen at one extreme, at the other, in % of the target.

    Each extreme runs once with the predicted band and its neighbours; a
    further run follows only where the target is not bracketed by them or
    where the other extreme chose a band outside them.
    """
    extremes = {"cold": COLD, "hot": HOT}
    middles = {name: bias_middle(corner, cells, *extreme) for name, extreme in extremes.items()}
    at_middle = {name: {} for name in extremes}
    curves = {name: {} for name in extremes}

    def run(worker, name, candidates):
        temperature, vdd = extremes[name]
        tag = "_".join(map(str, candidates))
        measured, swept = extreme_run(worker, f"hold_{name}_b{tag}", temperature, vdd, middles[name], candidates, low, high)
        at_middle[name].update(measured)
        curves[name].update(swept)

    def choose(worker, name):
        candidates = [code for code in (predicted, predicted - 1, predicted + 1) if code in CODES]
        run(worker, name, candidates)
        following = next_candidate(at_middle[name], target)
        while following is not None:
            run(worker, name, [following])
            following = next_candidate(at_middle[name], target)
        return nearest(at_middle[name], target)

    # each extreme in a worker of its own, as they share nothing until the reaches are compared
    chosen = corner.side_by_side({name: (lambda worker, name=name: choose(worker, name)) for name in extremes})
    for name in extremes:
        show(f"hold_band_{name}", chosen[name])
        show(f"hold_vmid_{name}_v", middles[name])
    missing = {other: chosen[name] for name, other in (("cold", "hot"), ("hot", "cold")) if chosen[name] not in curves[other]}
    corner.side_by_side({f"{other}_again": (lambda worker, other=other, code=code: run(worker, other, [code]))
                         for other, code in missing.items()})
    margins = {}
    for name, other in (("cold", "hot"), ("hot", "cold")):
        code = chosen[name]
        f_min, f_max, _, _ = curves[other][code].reach(low, high)
        margins[name] = hold_reach(curves[other][code].at(middles[other])[0], f_min, f_max)
        show(f"hold_{name}_to_{other}_pct", margins[name])
    return min(margins.values())


# divider chain

def measure_divider(corner, cells, top_hz):
    """Largest margin above top_hz at which the chain of the top level divides by exactly 32."""
    chain, loads, nets = divider_chain(cells)
    top = cells[TOP]
    tank_p, tank_n = tank_nodes(cells)
    vdd = corner.vdd
    centre = vdd - DRIVE_BELOW_SUPPLY

    def node(net):
        if net in top.ports and net not in nets:
            if net not in PORT_LEVELS:
                raise MeasurementError(f"no level for the top-level port {net} in the divider chain")
            return PORT_LEVELS[net]
        return net

    lines = []
    for instance in chain + loads:
        lines.append(" ".join([instance.name, *[node(net) for net in instance.nodes], *instance.tail]))
    # a balanced latch pair driven by a balanced source stays balanced in simulation, so its start is tipped
    tips = []
    for instance in chain:
        cell = cells[instance.cell]
        if not {tank_p, tank_n} & set(instance.nodes):
            continue
        outputs = [net for port, net in zip(cell.ports, instance.nodes) if cell.directions.get(port) == "o"]
        if len(outputs) == 2:
            tips.append(f".ic v({outputs[0]})={vdd} v({outputs[1]})={vdd - 0.3}")
    say(f"divider chain {' -> '.join(instance.cell for instance in reversed(chain))}, loads {', '.join(instance.cell for instance in loads) or 'none'}")

    def divides(margin):
        frequency = top_hz * (1 + margin)
        inductance = 1 / ((2 * math.pi * frequency) ** 2 * DRIVE_CAPACITANCE)
        stop = RELEASE + (FEEDBACK_PERIODS + 2) * RATIO / frequency
        body = [f"vdd vdd 0 {vdd}",
                f"vreset reset_source 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd})",
                "rreset reset_source div_rst_n 50",
                f"vdrive_p drive_p 0 sin({centre} {DRIVE_AMPLITUDE} {frequency:.6e})",
                f"vdrive_n drive_n 0 sin({centre} {-DRIVE_AMPLITUDE} {frequency:.6e})",
                f"rdrive_p drive_p {tank_p} {DRIVE_RESISTANCE}",
                f"rdrive_n drive_n {tank_n} {DRIVE_RESISTANCE}",
                f"vcentre centre 0 {centre}",
                f"ltank_p {tank_p} centre {inductance:.4e}",
                f"ltank_n {tank_n} centre {inductance:.4e}",
                f"ctank_p {tank_p} centre {DRIVE_CAPACITANCE}",
                f"ctank_n {tank_n} centre {DRIVE_CAPACITANCE}",
                *lines, *tips]
        name = f"divider_{int(round(margin * 1000)):+d}".replace("+", "p").replace("-", "m")
        step = 1 / frequency / 50
        times, columns = simulate(corner, name, f"divider chain at {frequency / 1e9:.3f} GHz", body, stop, {"fb": "v(fb)"},
                                  step=step)
        half = vdd / 2
        rises = [moment for moment in crossings(times, columns["fb"], half, "rise") if moment > RELEASE]
        falls = [moment for moment in crossings(times, columns["fb"], half, "fall") if moment > RELEASE]
        result = divides_exactly(rises, falls, frequency)
        say(f"divider at {frequency / 1e9:.3f} GHz ({100 * margin:+.1f} %): {'divides by 32' if result else 'fails'}")
        return result

    return largest_margin(divides)


def main():
    started = time.monotonic()
    corner = Corner("vco")
    cells = read_cells([corner.netlist, *(ROOT / path for path in UPPER_LEVELS)])
    add_directions(cells, ROOT / SCHEMATICS)

    low, high, middle, current = measure_pump(corner, cells)
    show("window_lo_v", low)
    show("window_hi_v", high)
    show("vmid_v", middle)
    show("pump_ua", current * 1e6)

    initial = settle(corner, 8, middle)
    curves = sweep_bands_side_by_side(corner, low, high, initial)
    reaches, slopes = {}, []
    for code, curve in sorted(curves.items()):
        f_min, f_max, slope_min, slope_max = curve.reach(low, high)
        f_mid = curve.at(middle)[0]
        reaches[code] = (f_min, f_max)
        slopes += [slope_min, slope_max]
        show(f"f_mid_ghz_b{code}", f_mid / 1e9)
        show(f"reach_down_pct_b{code}", 100 * (f_mid - f_min) / f_mid)
        show(f"reach_up_pct_b{code}", 100 * (f_max - f_mid) / f_mid)
    with open(corner.folder / "tuning.csv", "w") as table:
        table.write("code,vctrl_v,frequency_hz\n")
        for code, curve in sorted(curves.items()):
            for index in range(GRID + 1):
                voltage = low + (high - low) * index / GRID
                table.write(f"{code},{voltage:.4f},{curve.at(voltage)[0]:.6e}\n")
    f_low, f_high, overlap, pair = band_ranges(reaches)
    show("f_lo_ghz", f_low / 1e9)
    show("f_hi_ghz", f_high / 1e9)
    show("overlap_min_mhz", overlap / 1e6)
    say(f"smallest overlap between bands {pair[0]} and {pair[1]}")
    show("kvco_min_mhz_per_v", min(slopes) / 1e6)
    show("kvco_max_mhz_per_v", max(slopes) / 1e6)

    code, vctrl = lock_point(curves, middle, low, high)
    show("lock_band", code)
    show("lock_vctrl_v", vctrl)
    show("lock_kvco_mhz_per_v", curves[code].at(vctrl)[1] / 1e6)

    # the held run, the divider search, the drift row and the phase noise need only the bands
    results = corner.side_by_side({
        "held": lambda worker: measure_held(worker, cells, high, code, vctrl, initial),
        "divider": lambda worker: measure_divider(worker, cells, f_high),
        "hold": lambda worker: measure_hold(worker, cells, low, high, code),
        "isf": lambda worker: phase_noise(worker, code, vctrl, initial),
    }, workers=4)

    (stress, device, pair), amplitude, frequency, swing, duty, pushing = results["held"]
    show("stress_v", stress)
    show("stress_amplitude_v", amplitude)
    say(f"largest stress is {pair} of {device}")
    show("out_freq_ghz", frequency / 1e9)
    show("out_swing_pct", swing)
    show("out_duty_pct", duty)
    show("pushing_mhz_per_v", pushing / 1e6)

    passed, failed = results["divider"]
    if passed is None:
        say(f"divider chain fails at every margin tried, down to {100 * failed:+.1f} %")
        passed = failed
    elif failed is None:
        say(f"divider chain divides at every margin tried, up to {100 * passed:+.1f} %")
    show("div_margin_pct", 100 * passed)
    show("div_max_ghz", f_high * (1 + passed) / 1e9)

    show("hold_margin_pct", results["hold"])

    noise = results["isf"]
    say(f"phase noise: {noise['note']}")
    for name in ("pn_1mhz_dbc", "fom_db", "core_power_mw"):
        show(name, noise[name])

    say(f"{corner.runs} ngspice runs in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main_guard("vco", main)
