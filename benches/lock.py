#!/usr/bin/env python3
"""Closed-loop transistor run from preset codes and voltages (bench lock)."""

import os
import subprocess
import sys
import time
from pathlib import Path

from edges import MeasurementError, average, crossings, edge_offsets, read_table, worst_magnitude

ROOT = Path(__file__).resolve().parents[1]
TARGET_HZ = 6.4e9
REFERENCE_HZ = 200e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
VCO_STEP = 1 / TARGET_HZ / 50
WINDOW = (0.35, 0.75)
FREQUENCY_OFFSET = -0.002
START_LEAD = 300e-12
RESET_RELEASE = 3e-9
OSCILLATOR_SETTLED = 14e-9
OSCILLATOR_STOP = 20e-9
CYCLES = 90
SETTLED_CYCLES = 20
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi'
osdi '$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi'
"""


class Corner:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            sys.exit(f"lock: {missing} is not set; run through signoff")
        for path in (self.header, self.netlist):
            if not path.is_file():
                sys.exit(f"lock: {path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.runs = 0


def deck(corner, title, code, body, control_block):
    """A deck on the corner's models and cells, with the band code as levels."""
    bits = [(code >> index) & 1 for index in range(4)]
    lines = [
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {ROOT / 'spice/coil.spice'}",
        f".include {ROOT / 'spice/vco.spice'}",
        f".include {ROOT / 'spice/pll_top.spice'}",
        "",
        f"vdd vdd 0 {corner.vdd}",
    ]
    for index, bit in enumerate(bits):
        lines.append(f"vb{index} b{index} 0 {corner.vdd * bit}")
    lines += body
    lines += [
        ".control",
        "set num_threads=1",
        "option method=trap klu",
        *control_block,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, name, deck):
    corner.runs += 1
    started = time.monotonic()
    path = corner.folder / f"{name}.sp"
    path.write_text(deck)
    log = corner.folder / f"{name}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, stdout=output, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        sys.exit(f"lock: ngspice exited with {result.returncode} in {name}, see {log}")
    print(f"lock: {name} took {time.monotonic() - started:.0f} s", file=sys.stderr, flush=True)
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered:
            sys.exit(f"lock: ngspice reported '{line.strip()}' in {log}")
    return log


def transient(corner, name, title, code, body, stop, saves, vectors):
    """One transient of the deck, saving only what the bench reads back."""
    body = body + [f".save {' '.join(saves)}"]
    block = [f"tran {VCO_STEP:.4g} {stop:.6e}", f"wrdata {name}.dat {' '.join(vectors.values())}"]
    run(corner, name, deck(corner, title, code, body, block))
    return read_table(corner.folder / f"{name}.dat", list(vectors))


def oscillator_frequency(corner, code, vctrl):
    """Tank frequency with vctrl forced, the core loaded by both converters and their loads."""
    name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
    body = [
        f"vco_en vco_en 0 {corner.vdd}",
        "xbias vco_en ib_cp ib_ota vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid vdd 0 bias",
        "xvco outp outn vctrl vco_en b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd 0 vco",
        "xconv_out outp outn clk_fast vdd 0 cml2cmos",
        "xconv_div outn outp clk_div vdd 0 cml2cmos",
        "xbuf clk_fast clk_out vdd 0 clk_buf",
        "xload clk_out 0 cap_cmim w=11.55u l=11.55u m=1",
        "xdiv2 clk_div 0 clk_half vdd 0 div2_tspc",
        "* vctrl forced through 100 ohm",
        f"vforce vforce 0 {vctrl}",
        "rforce vforce vctrl 100",
        "* start-up kick on the tank",
        f".ic v(outp)={corner.vdd + 0.05} v(outn)={corner.vdd - 0.05}",
    ]
    title = f"oscillator run, band {code}, vctrl {vctrl}"
    times, columns = transient(corner, name, title, code, body, OSCILLATOR_STOP, ["v(outp)", "v(outn)"], {"tank": "v(outp)-v(outn)"})
    edges = [moment for moment in crossings(times, columns["tank"], 0.0, "rise") if moment > OSCILLATOR_SETTLED]
    if len(edges) < 10:
        sys.exit(f"lock: band {code} at {vctrl} V does not oscillate ({len(edges)} edges after {OSCILLATOR_SETTLED * 1e9:.0f} ns)")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_band(corner, middle):
    """Band whose mid-window frequency lies nearest the target, higher code being slower."""
    measured = {}
    low, high = 0, 15
    while low <= high:
        code = (low + high) // 2
        measured[code] = oscillator_frequency(corner, code, middle)
        if measured[code] > TARGET_HZ:
            low = code + 1
        else:
            high = code - 1
    for code in (high, low):
        if 0 <= code <= 15 and code not in measured:
            measured[code] = oscillator_frequency(corner, code, middle)
    best = min(measured, key=lambda code: abs(measured[code] - TARGET_HZ))
    return best, measured


def control_for(corner, code, frequency):
    """Control voltage giving frequency in band code by secant steps, and the local slope."""
    points = [(v, oscillator_frequency(corner, code, v)) for v in (0.45, 0.65)]
    for _ in range(2):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            sys.exit("lock: the oscillator does not tune with vctrl")
        guess = v2 + (frequency - f2) * (v2 - v1) / (f2 - f1)
        guess = min(max(guess, 0.2), 1.0)
        points.append((guess, oscillator_frequency(corner, code, guess)))
    (v1, f1), (v2, f2) = points[-2], points[-1]
    slope = (f2 - f1) / (v2 - v1)
    voltage = v2 + (frequency - f2) / slope
    return voltage, slope


def loop_run(corner, name, code, vstart, reference_delay, clear_until, stop, reference_on):
    """The whole transistor deck, pump on, filter preset to vstart."""
    half = REFERENCE_PERIOD / 2
    if reference_on:
        source = f"vref ref_src 0 pulse(0 {corner.vdd} {reference_delay:.6e} 50p 50p {half - 50e-12:.6e} {REFERENCE_PERIOD:.6e})"
    else:
        source = "vref ref_src 0 0"
    body = [
        "xpll ref_in clk_out clk_ctl fb vctrl b0 b1 b2 b3 vco_en cp_en preset pfd_clr div_rst_n rst_n vdd 0 pll_top",
        "* clk_out load, 200 fF",
        "xload clk_out 0 cap_cmim w=11.55u l=11.55u m=1",
        "* static controls",
        f"vco_en vco_en 0 {corner.vdd}",
        f"vcp_en cp_en 0 {corner.vdd}",
        "vpreset preset 0 0",
        "* reference through 50 ohm",
        source,
        "rref ref_src ref_in 50",
        f"vclr pfd_clr 0 pwl(0 {corner.vdd} {clear_until:.6e} {corner.vdd} {clear_until + 50e-12:.6e} 0)",
        f"vdivrst div_rst_n 0 pwl(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 50e-12:.6e} {corner.vdd})",
        "vrst_n rst_n div_rst_n 0",
        "* filter preset and start-up kick on the tank",
        f".ic v(vctrl)={vstart} v(xpll.cpout)={vstart} v(xpll.outp)={corner.vdd + 0.05} v(xpll.outn)={corner.vdd - 0.05}",
    ]
    vectors = {"ref": "v(ref_in)", "fb": "v(fb)", "vctrl": "v(vctrl)", "supply": "i(vdd)", "clk_out": "v(clk_out)"}
    return transient(corner, name, f"closed loop, band {code}", code, body, stop, list(vectors.values()), vectors)


def main():
    corner = Corner()
    started = time.monotonic()
    middle = sum(WINDOW) / 2

    code, measured = find_band(corner, middle)
    vlock, kvco = control_for(corner, code, TARGET_HZ)
    vstart = vlock + TARGET_HZ * FREQUENCY_OFFSET / kvco
    if not WINDOW[0] <= vlock <= WINDOW[1]:
        print(f"lock: band {code} reaches 6.4 GHz at {vlock:.3f} V, outside the pump window", file=sys.stderr)

    times, columns = loop_run(corner, "first_edge", code, vstart, 0, 20e-9, 15e-9, reference_on=False)
    first = [moment for moment in crossings(times, columns["fb"], corner.vdd / 2, "rise") if moment > RESET_RELEASE]
    if not first:
        sys.exit("lock: no feedback edge after the divider's reset")
    reference_first = first[0] - START_LEAD
    reference_delay = reference_first % REFERENCE_PERIOD
    clear_until = reference_first - REFERENCE_PERIOD / 2
    stop = reference_first + CYCLES * REFERENCE_PERIOD

    times, columns = loop_run(corner, "loop", code, vstart, reference_delay, clear_until, stop, reference_on=True)
    threshold = corner.vdd / 2
    reference_edges = [moment for moment in crossings(times, columns["ref"], threshold, "rise") if moment > clear_until]
    feedback_edges = crossings(times, columns["fb"], threshold, "rise")
    offsets = edge_offsets(reference_edges, feedback_edges, REFERENCE_PERIOD)
    if len(offsets) < CYCLES - 2:
        raise MeasurementError(f"only {len(offsets)} reference cycles in the run")
    settled_from = reference_edges[-SETTLED_CYCLES]
    supply = average(times, columns["supply"], settled_from, times[-1])
    output_edges = [moment for moment in crossings(times, columns["clk_out"], threshold, "rise") if moment >= settled_from]
    output_rate = (len(output_edges) - 1) / (output_edges[-1] - output_edges[0]) if len(output_edges) > 1 else 0.0

    print(f"band = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"vctrl_start_v = {vstart:.4f}")
    print(f"vctrl_end_v = {columns['vctrl'][-1]:.4f}")
    print(f"start_error_ps = {abs(offsets[0]) * 1e12:.2f}")
    print(f"phase_error_ps = {abs(worst_magnitude(offsets[-SETTLED_CYCLES:])) * 1e12:.2f}")
    print(f"power_mw = {-supply * corner.vdd * 1e3:.3f}")
    print(f"clk_out_ghz = {output_rate / 1e9:.4f}")
    print(f"ngspice_runs = {corner.runs}")
    with open(corner.folder / "offsets.txt", "w") as output:
        for moment, offset in zip(reference_edges, offsets):
            output.write(f"{moment:.6e} {offset:.6e}\n")
    print(f"lock: {corner.runs} ngspice runs in {time.monotonic() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"lock: {error}")
