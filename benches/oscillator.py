"""Oscillator runs on the whole transistor top level with vctrl forced."""

from edges import MeasurementError, crossings
from spicerun import band_sources

TARGET_HZ = 6.4e9
VCO_STEP = 1 / TARGET_HZ / 50
SETTLED = 14e-9
STOP = 20e-9
LOAD = "xload clk_out 0 cap_cmim w=11.55u l=11.55u m=1"
RESET_RELEASE = 2e-9


def divider_reset(vdd, running):
    """div_rst_n, released after the operating point when the divider runs.

    div16's dynamic nodes have no clock at the operating point, so with the
    reset released there the matrix can be singular (seen at ff_cold).
    """
    if not running:
        return "vdivrst div_rst_n 0 0"
    return f"vdivrst div_rst_n 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {vdd})"


def top_level(corner, code, vco_en=True):
    """pll_top with the pump off, the reference held low and clk_out into 200 fF."""
    vdd = corner.vdd
    return [
        "xpll ref_in clk_out clk_ctl fb vctrl b0 b1 b2 b3 vco_en cp_en preset pfd_clr div_rst_n rst_n vdd 0 pll_top",
        LOAD,
        f"vdd vdd 0 {vdd}",
        *band_sources(code, vdd),
        f"vco_en vco_en 0 {vdd if vco_en else 0}",
        "vcp_en cp_en 0 0",
        "vpreset preset 0 0",
        f"vclr pfd_clr 0 {vdd}",
        "vref ref_in 0 0",
        "vrst_n rst_n 0 0",
    ]


def forced(vctrl):
    """vctrl held through 100 ohm, so the filter and varactors load a real source."""
    return [f"vforce vforce 0 {vctrl}", "rforce vforce vctrl 100"]


def kick(corner):
    """Start-up kick on the tank, and the divide-by-2 latches set apart, which would otherwise start balanced."""
    vdd = corner.vdd
    return [f".ic v(xpll.outp)={vdd + 0.05} v(xpll.outn)={vdd - 0.05} v(xpll.half_p)={vdd} v(xpll.half_n)={vdd - 0.3}"]


def frequency(corner, code, vctrl, settled=SETTLED, stop=STOP, divider_running=False, initial=()):
    """Tank frequency in band code at a forced control voltage, from the levels of settle() when given."""
    name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
    reset = divider_reset(corner.vdd, divider_running)
    body = top_level(corner, code) + forced(vctrl) + [reset] + kick(corner) + list(initial)
    times, columns = corner.transient(name, f"oscillator, band {code}, vctrl {vctrl}", body, VCO_STEP, stop,
                                      {"tank": "v(xpll.outp)-v(xpll.outn)"})
    edges = [moment for moment in crossings(times, columns["tank"], 0.0, "rise") if moment > settled]
    if len(edges) < 10:
        raise MeasurementError(f"band {code} at {vctrl} V does not oscillate ({len(edges)} edges after {settled * 1e9:.0f} ns)")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_band(corner, vctrl, target=TARGET_HZ, initial=()):
    """Band whose frequency at vctrl lies nearest the target; a higher code is slower."""
    measured = {}
    low, high = 0, 15
    while low <= high:
        code = (low + high) // 2
        measured[code] = frequency(corner, code, vctrl, initial=initial)
        if measured[code] > target:
            low = code + 1
        else:
            high = code - 1
    for code in (high, low):
        if 0 <= code <= 15 and code not in measured:
            measured[code] = frequency(corner, code, vctrl, initial=initial)
    best = min(measured, key=lambda code: abs(measured[code] - target))
    return best, measured


def control_for(corner, code, target=TARGET_HZ, first=(0.45, 0.65), limits=(0.2, 1.0), initial=()):
    """Control voltage that gives the target in band code (secant steps), and the local gain in Hz/V."""
    points = [(voltage, frequency(corner, code, voltage, initial=initial)) for voltage in first]
    for _ in range(2):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise MeasurementError(f"band {code} does not tune with vctrl")
        guess = min(max(v2 + (target - f2) * (v2 - v1) / (f2 - f1), limits[0]), limits[1])
        points.append((guess, frequency(corner, code, guess, initial=initial)))
    (v1, f1), (v2, f2) = points[-2], points[-1]
    if f2 == f1:
        raise MeasurementError(f"band {code} does not tune with vctrl")
    gain = (f2 - f1) / (v2 - v1)
    return v2 + (target - f2) / gain, gain


def subcircuit_nets(corner, cell):
    """Ports of a subcircuit in the corner's netlist, and for each net the kinds of device on it."""
    ports, kinds, inside = None, {}, False
    for line in corner.netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].lower() in "xrcm":
            plain = [word for word in words[1:] if "=" not in word]
            resistor = words[0][0].lower() == "r" or plain[-1].lower() in ("rppd", "rsil", "rhigh")
            for net in plain[:-1]:
                kinds.setdefault(net, set()).add("resistor" if resistor else "other")
    if ports is None:
        raise MeasurementError(f"no subcircuit {cell} in {corner.netlist}")
    return ports, kinds


SETTLING = 90e-9
BIAS_NETS = ("vbdeg", "vbv1", "vbv2", "vbv3", "vbv4", "vbv5", "vmid")


def settle(corner, code, vctrl, stop=SETTLING):
    """Bias and core node voltages once the amplitude loop has settled, as .ic lines for later runs.

    The bias holds the tank amplitude with a loop that takes about 70 ns from
    power-up, and the frequency moves by up to 2 % meanwhile, so short runs start
    from these levels instead of from rest.
    """
    # KLU cannot hold a net at an initial level when only kit resistors touch it,
    # so purely resistive nets are left to settle by themselves, which they do at once
    nodes, kinds = [], {}
    for cell, prefix in (("bias", "xpll.xbias."), ("vco_core", "xpll.xvco.xcore.")):
        ports, nets = subcircuit_nets(corner, cell)
        for net, found in nets.items():
            kinds.setdefault(net if net in ports else prefix + net, set()).update(found)
    for net, found in sorted(kinds.items()):
        if found == {"resistor"}:
            continue
        if net in BIAS_NETS:
            nodes.append(f"xpll.{net}")
        elif net.startswith("xpll."):
            nodes.append(net)
    body = top_level(corner, code) + forced(vctrl) + [f"vdivrst div_rst_n 0 0"] + kick(corner)
    vectors = {node: f"v({node})" for node in nodes}
    times, columns = corner.transient(f"settle_b{code}", f"amplitude loop settling, band {code}", body, VCO_STEP, stop,
                                      vectors, start=stop - 2e-9)
    # averages over the last cycles, since the gate nets of the core swing with the tank
    return [".ic " + " ".join(f"v({node})={sum(columns[node]) / len(columns[node]):.5f}" for node in nodes)]
