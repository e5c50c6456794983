#!/usr/bin/env python3
"""Oscillator bands over the pump window, divider margin, stress, output clock and drift (bench vco)."""

import bisect
import json
import math
import re
import sys
import threading
import time
from pathlib import Path

import isf
from edges import MeasurementError, crossings, read_table
from oscillator import (CORE, INCLUDES, INSTANCE, TARGET_HZ, VCO_STEP, chain, coupled_nets, cycle_frequency, find_band,
                        frequency, kick, oscillator, restart_lines, settle, tank_expression)
from spicerun import ROOT, UPPER_LEVELS, Corner, main_guard

CODES = list(range(16))
TOP = "pll_top"
OSCILLATOR = "oscillator"
SCHEMATICS = "build/netlist"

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

# bands: two chains at each control voltage, away from the settled band in both directions
SETTLED_BAND = 8
CHAINS = (tuple(range(SETTLED_BAND, 16)), tuple(range(SETTLED_BAND - 1, -1, -1)))
# a band read first after a corrected restart is within 0.01 % of its 7 ns reading after 4 ns; a step that
# switches bit 1 or bit 2 on still moves after 4 ns at ss_hot, so those bands keep 5 ns. The chain held for
# the stress keeps 7 ns and 5 ns, since band 0's amplitude at the end of the hold depends on the whole chain.
FIRST_DWELL = 4e-9
SHORT_DWELL = 4e-9
LONG_DWELL = 5e-9
SLOW_STEPS = (10, 12, 14)

# held settings
SETTLED = 16e-9
MEASURED = 4e-9
EDGE = 20e-12
SUPPLY_EDGE = 1e-9

# output clock, stress, pushing
OUTPUT_CYCLES = 40
STRESS_SPAN = 4e-9
# band 0 is reached last at the top of the window and held while the amplitude loop pulls it in
STRESS_HOLD = 24e-9
AMPLITUDE_TOLERANCE = 0.02
PUSH = 0.02

# drift extremes (temperature, supply)
COLD = (-40.0, 1.26)
HOT = (125.0, 1.14)
EXTREME_SETTLING = 60e-9

# divider chain
RATIO = 32
DRIVE_AMPLITUDE = 0.3
DRIVE_BELOW_SUPPLY = 0.04
DRIVE_RESISTANCE = 50
DRIVE_CAPACITANCE = 0.5e-12
RELEASE = 3e-9
# div_release frees div16 on the first reference edge after div_rst_n, then swallows a
# clk_half period on each later reference edge that fb leads until fb no longer leads,
# which can take several periods with the drive off 32 times the reference
REFERENCE_PERIOD = 5e-9
REFERENCE_LEAD = 0.3e-9
RELEASE_WAIT = 8 * REFERENCE_PERIOD
FEEDBACK_PERIODS = 4
DIVIDER_STEPS = 36
# the row needs 5 %; beyond it a bracket of the largest margin is enough
MARGIN_LADDER = (0.05, 0.4, 0.2, 0.1)
MARGIN_BELOW = -0.1
PORT_LEVELS = {"vdd": "vdd", "vss": "0", "vco_en": "vdd", "pfd_clr": "vdd", "ref_in": "ref_in", "rst_n": "0",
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


def top_connections(body, instance):
    for line in body:
        tokens = line.lower().split()
        if tokens and tokens[0] == instance:
            return tokens[1:-1]
    raise MeasurementError(f"no instance {instance} in the deck")


def oscillator_devices(cells, body, top=OSCILLATOR, instance=INSTANCE):
    """Every core, bank and varactor device: the MOS devices under the vco instance of the deck's top level."""
    cell = cells.get(top)
    if cell is None:
        raise MeasurementError(f"no subcircuit {top}")
    mapping = dict(zip(cell.ports, top_connections(body, instance)))
    found = [child for child in cell.instances if child.cell == "vco"]
    if len(found) != 1:
        raise MeasurementError(f"{top} holds {len(found)} vco instances")
    vco = found[0]
    nodes = [mapping.get(local, f"{instance}.{local}") for local in vco.nodes]
    devices = mos_devices(cells, "vco", f"{instance}.{vco.name}", nodes)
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



# bands

class Band:
    """One band's frequencies at rising control voltages, straight between the readings."""

    def __init__(self, code, voltages, frequencies):
        if len(voltages) < 2 or len(voltages) != len(frequencies):
            raise MeasurementError(f"band {code} needs two readings or more, one a voltage")
        if any(later <= earlier for earlier, later in zip(voltages, voltages[1:])):
            raise MeasurementError(f"band {code} readings are not at rising control voltages")
        if not all(math.isfinite(value) and value > 0 for value in frequencies):
            raise MeasurementError(f"band {code} has a reading that is not a frequency")
        if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
            text = ", ".join(f"{value / 1e9:.5f}" for value in frequencies)
            raise MeasurementError(f"band {code} does not rise with vctrl ({text} GHz)")
        self.code = code
        self.voltages = list(voltages)
        self.frequencies = list(frequencies)

    def at(self, voltage):
        """Frequency at voltage, and the slope of the segment that holds it."""
        if not self.voltages[0] <= voltage <= self.voltages[-1]:
            raise MeasurementError(f"{voltage:.4g} V lies outside band {self.code}'s readings")
        index = min(max(bisect.bisect_right(self.voltages, voltage), 1), len(self.voltages) - 1)
        slope = self.slopes()[index - 1]
        return self.frequencies[index - 1] + slope * (voltage - self.voltages[index - 1]), slope

    def slopes(self):
        pairs = list(zip(zip(self.voltages, self.frequencies), zip(self.voltages[1:], self.frequencies[1:])))
        return [(f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in pairs]

    def reach(self):
        return self.frequencies[0], self.frequencies[-1]

    def solve(self, target, low, high):
        """vctrl in low to high where the band gives target, or None."""
        low, high = max(low, self.voltages[0]), min(high, self.voltages[-1])
        f_low, f_high = self.at(low)[0], self.at(high)[0]
        if not f_low <= target <= f_high:
            return None
        for first, second, f_first, f_second in zip(self.voltages, self.voltages[1:], self.frequencies, self.frequencies[1:]):
            if f_first <= target <= f_second:
                voltage = first + (target - f_first) * (second - first) / (f_second - f_first)
                return min(max(voltage, low), high)
        return None


def band_dwell(code):
    return LONG_DWELL if code in SLOW_STEPS else SHORT_DWELL


def band_jobs(levels, voltages, chains=CHAINS, hold=0.0, vectors=None):
    """One chain of codes a job at each control voltage; the last chain at the top voltage is held for extra vectors."""
    jobs = {}
    top = max(voltages)
    for voltage in voltages:
        for codes in chains:
            extra = codes is chains[-1] and voltage == top
            timing = dict(hold=hold, vectors=vectors) if extra else dict(first=FIRST_DWELL, dwell=band_dwell)
            jobs[name_of(codes, voltage)] = (lambda worker, codes=codes, voltage=voltage, timing=timing:
                                             (voltage, codes, chain(worker, name_of(codes, voltage), list(codes), voltage,
                                                                    levels, **timing)))
    return jobs


def name_of(codes, voltage):
    return f"bands_v{round(voltage * 1000)}_b{codes[0]}_{codes[-1]}"


def collect_bands(results):
    """A Band for each code from the chains' readings."""
    readings = {}
    for voltage, codes, (found, _, _) in results:
        for code, value in zip(codes, found):
            readings.setdefault(code, {})[voltage] = value
    bands = {}
    for code, points in sorted(readings.items()):
        voltages = sorted(points)
        bands[code] = Band(code, voltages, [points[voltage] for voltage in voltages])
    return bands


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


def reach_end(at_middle, low, high, target=TARGET_HZ):
    """The window end that the hold margin reads: the top when the band has drifted slow, the bottom when fast."""
    return high if at_middle <= target else low


def hold_reach(at_middle, at_end, target=TARGET_HZ):
    """Reach left beyond the target at the far extreme, in % of the target, from the reading at the window end
    in the direction the band has drifted.

    Negative when the band no longer reaches the target inside the window.
    """
    if at_middle <= target:
        return 100 * (at_end - target) / target
    return 100 * (target - at_end) / target


def divides_exactly(rises, falls, input_hz, ratio=RATIO, periods=FEEDBACK_PERIODS):
    """True when the last periods of fb, rise to rise and fall to fall, each span exactly ratio input cycles."""
    for edges in (rises, falls):
        if len(edges) < periods + 1:
            return False
        for first, second in zip(edges[-periods - 1:], edges[-periods:]):
            if abs((second - first) * input_hz - ratio) > 0.5:
                return False
    return True


def largest_margin(divides, ladder=MARGIN_LADDER, below=MARGIN_BELOW):
    """Largest margin tried for which divides(m) holds, and the smallest that failed, from a short ladder.

    The first margin is the row's; when it passes the ladder goes to its top
    and then halves the distance to the last pass, stopping at the first
    pass. When the first fails, one run below it brackets the limit. Either
    result is None when no margin tried passed or failed.
    """
    passed = failed = None
    for margin in ladder:
        if divides(margin):
            passed = margin
            if failed is not None or margin == ladder[1]:
                break
        else:
            failed = margin
            if passed is None:
                if divides(below):
                    passed = below
                break
    return passed, failed


# simulation

def simulate(corner, name, title, body, stop, vectors, step=VCO_STEP, start=0.0, options=(), saves=None, includes=UPPER_LEVELS):
    """One transient that writes only the vectors read back, with extra options in the control block."""
    saves = saves or sorted({node for expression in vectors.values() for node in re.findall(r"v\([^)]*\)", expression)})
    lines = list(body)
    for index in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[index:index + 8]))
    control = [f"tran {step:.4g} {stop:.6e} {start:.6e}", f"wrdata {name}.dat {' '.join(vectors.values())}"]
    corner.run(name, corner.deck(title, lines, control, includes, options=("method=trap", "klu", *options)))
    return read_table(corner.folder / f"{name}.dat", list(vectors))


def pwl_text(points):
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
    lines = [f"vb{bit} b{bit} 0 {pwl_text(points)}" for bit, points in enumerate(bits)]
    lines += [f"vforce vforce 0 {pwl_text(control)}", "rforce vforce vctrl 100", f"vdd vdd 0 {pwl_text(rail)}"]
    return lines, spans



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



# stress, output clock and pushing

def stress_of(devices, nodes, times, columns, stop):
    """Stress over the last STRESS_SPAN of a run, once the tank amplitude has held within 2 % over the span before."""
    early = bisect.bisect_left(times, stop - 2 * STRESS_SPAN)
    begin = bisect.bisect_left(times, stop - STRESS_SPAN)
    first = max(abs(value) for value in columns["tank"][early:begin])
    second = max(abs(value) for value in columns["tank"][begin:])
    if abs(second - first) > AMPLITUDE_TOLERANCE * second:
        raise MeasurementError(f"tank amplitude in band 0 still moves from {first:.3f} to {second:.3f} V")
    return device_stress(devices, {node: columns[node][begin:] for node in nodes}), second / 2


def measure_held(corner, code, vctrl, levels):
    """One run in the lock band at its lock point: clk_out at the target, then the supply at -2 % and +2 %.

    Returns the frequency, swing and duty of clk_out, and the supply pushing in Hz/V.
    """
    vdd = corner.vdd
    output = SETTLED + (OUTPUT_CYCLES + 2) / TARGET_HZ
    segments = [(code, vctrl, output), (code, vctrl, SETTLED + MEASURED, vdd * (1 - PUSH)),
                (code, vctrl, SETTLED + MEASURED, vdd * (1 + PUSH))]
    sources, spans = schedule(vdd, segments)
    body = oscillator(vdd) + sources + kick(vdd) + restart_lines(corner, "held", code, vctrl, levels)
    times, columns = simulate(corner, "held", f"band {code} at {vctrl:.3f} V, then the supply moved", body, spans[-1][1],
                              {"tank": tank_expression(), "clk_out": "v(clk_out)"}, includes=INCLUDES)
    rises = crossings(times, columns["tank"], 0.0, "rise")
    # clk_buf's duty-cycle loop takes about 10 ns after the restart
    frequency = cycle_frequency(rises, SETTLED, spans[0][1])
    swing, duty = swing_and_duty(times, columns["clk_out"], vdd, start=SETTLED)
    low_supply, high_supply = (cycle_frequency(rises, stop - MEASURED, stop) for _, stop in spans[1:])
    pushing = (high_supply - low_supply) / (2 * PUSH * vdd)
    return frequency, swing, duty, pushing


# drift

def extreme_levels(corner, name, extreme, middle, code, levels):
    """The corner's process at a temperature and supply extreme, and levels settled there from the corner's own.

    The nets on the tank's capacitors start from their own operating point at
    the extreme, since their bias follows the supply.
    """
    other = corner.at(name, *extreme)
    coupled = set(coupled_nets(other, "vco_core", CORE))
    start = {node: value for node, value in levels.items() if node not in coupled}
    return other, settle(other, code, middle, stop=EXTREME_SETTLING, start_from=start)


def hold_jobs(corner, cells, predicted, levels):
    """Jobs that settle each extreme and find its band at its own mid-rail; each returns (corner, levels, band, readings)."""
    middles = {name: bias_middle(corner, cells, *extreme) for name, extreme in (("cold", COLD), ("hot", HOT))}

    def choose(name, extreme):
        other, settled = extreme_levels(corner, name, extreme, middles[name], predicted, levels)
        code, measured = find_band(other, middles[name], settled, first=FIRST_DWELL)
        return other, settled, code, measured, middles[name]

    return {f"hold_{name}": (lambda worker, name=name, extreme=extreme: choose(name, extreme))
            for name, extreme in (("cold", COLD), ("hot", HOT))}


def reach_jobs(found, low, high):
    """Jobs reading, at each extreme, the band chosen at the other: at mid-rail where not read yet, then at the window end
    that the margin takes; each returns its readings by name."""

    def read(extreme, settled, code, measured, middle, prefix):
        readings = {}
        if code in measured:
            at_middle = measured[code]
        else:
            label = f"{prefix}{round(middle * 1000)}"
            at_middle = readings[label] = frequency(extreme, code, middle, settled, name=label, first=FIRST_DWELL)
        label = f"{prefix}{round(reach_end(at_middle, low, high) * 1000)}"
        readings[label] = frequency(extreme, code, reach_end(at_middle, low, high), settled, name=label, first=FIRST_DWELL)
        return readings

    jobs = {}
    for name, other in (("cold", "hot"), ("hot", "cold")):
        extreme, settled, _, measured, middle = found[other]
        code = found[name][2]
        prefix = f"reach_{other}_b{code}_v"
        jobs[f"reach_{other}_b{code}"] = (lambda worker, arguments=(extreme, settled, code, measured, middle, prefix):
                                          read(*arguments))
    return jobs


def hold_margins(found, readings, low, high):
    """Remaining reach of the band chosen at each extreme, at the other, in % of the target."""
    margins = {}
    for name, other in (("cold", "hot"), ("hot", "cold")):
        _, _, _, measured, middle = found[other]
        code = found[name][2]
        prefix = f"reach_{other}_b{code}_v"
        at_middle = measured[code] if code in measured else readings[f"{prefix}{round(middle * 1000)}"]
        margins[name] = hold_reach(at_middle, readings[f"{prefix}{round(reach_end(at_middle, low, high) * 1000)}"])
    return margins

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
        stop = RELEASE + RELEASE_WAIT + (FEEDBACK_PERIODS + 2) * RATIO / frequency
        reference = (f"vref ref_source 0 pulse(0 {vdd} {RELEASE - REFERENCE_LEAD:.4e} {EDGE:.4e} {EDGE:.4e} "
                     f"{REFERENCE_PERIOD / 2 - EDGE:.4e} {REFERENCE_PERIOD:.4e})")
        body = [f"vdd vdd 0 {vdd}",
                f"vreset reset_source 0 pwl(0 0 {RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd})",
                "rreset reset_source div_rst_n 50",
                reference,
                "rref ref_source ref_in 50",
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
        step = 1 / frequency / DIVIDER_STEPS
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

    # bands at the window's ends and mid-rail, band 0 held at the top for the stress;
    # the chain up from the settled band at mid-rail follows the settling run itself
    levels = settle(corner, SETTLED_BAND, middle, then=CHAINS[0][1:], dwell=band_dwell)
    say(f"band {SETTLED_BAND} settles at {levels.frequency / 1e9:.5f} GHz at {middle:.3f} V")
    devices = oscillator_devices(cells, oscillator(corner.vdd))
    nodes = sorted({node for _, drain, gate, source in devices for node in (drain, gate, source)} - {"0"})
    jobs = band_jobs(levels, (low, middle, high), hold=STRESS_HOLD, vectors={node: f"v({node})" for node in nodes})
    del jobs[name_of(CHAINS[0], middle)]
    results = corner.side_by_side(jobs)
    results[name_of(CHAINS[0], middle)] = (middle, CHAINS[0], ([levels.frequency, *levels.following], None, None))
    bands = collect_bands(results.values())
    if sorted(bands) != CODES or any(len(band.voltages) != 3 for band in bands.values()):
        raise MeasurementError("a band lacks a reading")

    reaches, slopes = {}, []
    for code, band in bands.items():
        f_mid = band.at(middle)[0]
        f_min, f_max = band.reach()
        reaches[code] = (f_min, f_max)
        slopes += band.slopes()
        show(f"f_mid_ghz_b{code}", f_mid / 1e9)
        show(f"reach_down_pct_b{code}", 100 * (f_mid - f_min) / f_mid)
        show(f"reach_up_pct_b{code}", 100 * (f_max - f_mid) / f_mid)
    with open(corner.folder / "tuning.csv", "w") as table:
        table.write("code,vctrl_v,frequency_hz\n")
        for code, band in bands.items():
            for voltage, value in zip(band.voltages, band.frequencies):
                table.write(f"{code},{voltage:.4f},{value:.6e}\n")
    f_low, f_high, overlap, pair = band_ranges(reaches)
    show("f_lo_ghz", f_low / 1e9)
    show("f_hi_ghz", f_high / 1e9)
    show("overlap_min_mhz", overlap / 1e6)
    say(f"smallest overlap between bands {pair[0]} and {pair[1]}")
    show("kvco_min_mhz_per_v", min(slopes) / 1e6)
    show("kvco_max_mhz_per_v", max(slopes) / 1e6)

    code, vctrl = lock_point(bands, middle, low, high)
    show("lock_band", code)
    show("lock_vctrl_v", vctrl)
    show("lock_kvco_mhz_per_v", bands[code].at(vctrl)[1] / 1e6)

    _, held_codes, (_, times, columns) = results[name_of(CHAINS[-1], high)]
    if held_codes[-1] != 0:
        raise MeasurementError("the chain at the top of the window does not end in band 0")
    (stress, device, pair), amplitude = stress_of(devices, nodes, times, columns, times[-1])
    show("stress_v", stress)
    show("stress_amplitude_v", amplitude)
    say(f"largest stress is {pair} of {device}")

    # the held run, the divider search, the drift extremes and the phase noise need only the bands
    noise_jobs, noise_finish = isf.phase_noise_jobs(corner, code, vctrl, levels, bands[code].at(vctrl)[0])
    found = corner.side_by_side({
        "held": lambda worker: measure_held(worker, code, vctrl, levels),
        "divider": lambda worker: measure_divider(worker, cells, f_high),
        **hold_jobs(corner, cells, code, levels),
        **noise_jobs,
    })
    output_frequency, swing, duty, pushing = found["held"]
    show("out_freq_ghz", output_frequency / 1e9)
    show("out_swing_pct", swing)
    show("out_duty_pct", duty)
    show("pushing_mhz_per_v", pushing / 1e6)

    passed, failed = found["divider"]
    if passed is None:
        say(f"divider chain fails at every margin tried, down to {100 * failed:+.1f} %")
        passed = failed
    elif failed is None:
        say(f"divider chain divides at every margin tried, up to {100 * passed:+.1f} %")
    show("div_margin_pct", 100 * passed)
    show("div_max_ghz", f_high * (1 + passed) / 1e9)

    extremes = {name: found[f"hold_{name}"] for name in ("cold", "hot")}
    for name, (_, _, chosen, _, middle_there) in extremes.items():
        show(f"hold_band_{name}", chosen)
        show(f"hold_vmid_{name}_v", middle_there)
    readings = {}
    for found_there in corner.side_by_side(reach_jobs(extremes, low, high)).values():
        readings.update(found_there)
    margins = hold_margins(extremes, readings, low, high)
    show("hold_cold_to_hot_pct", margins["cold"])
    show("hold_hot_to_cold_pct", margins["hot"])
    show("hold_margin_pct", min(margins.values()))

    phase = noise_finish(found)
    print("# phase noise and figure of merit are estimates from the impulse sensitivity, device noise densities, "
          ".noise at the operating point and simulated sensitivities to the bias nodes")
    show("pn_1mhz_dbc", phase["pn_1mhz_dbc"])
    show("fom_db", phase["fom_db"])
    show("core_power_mw", phase["core_power_mw"])
    for name, value in phase.items():
        if (name.startswith("pn_1mhz_") and name != "pn_1mhz_dbc") or name.startswith("k_"):
            show(name, value)
    spectrum = dict(phase["spectrum"], corner=corner.name, note="estimate from .noise and simulated sensitivities")
    (corner.folder / "oscillator_noise.json").write_text(json.dumps(spectrum, indent=1))
    say(f"{corner.runs} ngspice runs in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main_guard("vco", main)
