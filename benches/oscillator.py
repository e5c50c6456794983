"""Oscillator runs on the whole transistor top level with vctrl forced."""

from edges import MeasurementError, crossings
from spicerun import band_sources

TARGET_HZ = 6.4e9
VCO_STEP = 1 / TARGET_HZ / 50
SETTLED = 14e-9
STOP = 20e-9
LOAD = "xload clk_out 0 cap_cmim w=11.55u l=11.55u m=1"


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


def frequency(corner, code, vctrl, settled=SETTLED, stop=STOP, divider_running=False):
    """Tank frequency in band code at a forced control voltage."""
    name = f"osc_b{code}_v{int(round(vctrl * 1000))}"
    reset = f"vdivrst div_rst_n 0 {corner.vdd if divider_running else 0}"
    body = top_level(corner, code) + forced(vctrl) + [reset] + kick(corner)
    times, columns = corner.transient(name, f"oscillator, band {code}, vctrl {vctrl}", body, VCO_STEP, stop,
                                      {"tank": "v(xpll.outp)-v(xpll.outn)"})
    edges = [moment for moment in crossings(times, columns["tank"], 0.0, "rise") if moment > settled]
    if len(edges) < 10:
        raise MeasurementError(f"band {code} at {vctrl} V does not oscillate ({len(edges)} edges after {settled * 1e9:.0f} ns)")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def find_band(corner, vctrl, target=TARGET_HZ):
    """Band whose frequency at vctrl lies nearest the target; a higher code is slower."""
    measured = {}
    low, high = 0, 15
    while low <= high:
        code = (low + high) // 2
        measured[code] = frequency(corner, code, vctrl)
        if measured[code] > target:
            low = code + 1
        else:
            high = code - 1
    for code in (high, low):
        if 0 <= code <= 15 and code not in measured:
            measured[code] = frequency(corner, code, vctrl)
    best = min(measured, key=lambda code: abs(measured[code] - target))
    return best, measured


def control_for(corner, code, target=TARGET_HZ, first=(0.45, 0.65), limits=(0.2, 1.0)):
    """Control voltage that gives the target in band code (secant steps), and the local gain in Hz/V."""
    points = [(voltage, frequency(corner, code, voltage)) for voltage in first]
    for _ in range(2):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            raise MeasurementError(f"band {code} does not tune with vctrl")
        guess = min(max(v2 + (target - f2) * (v2 - v1) / (f2 - f1), limits[0]), limits[1])
        points.append((guess, frequency(corner, code, guess)))
    (v1, f1), (v2, f2) = points[-2], points[-1]
    if f2 == f1:
        raise MeasurementError(f"band {code} does not tune with vctrl")
    gain = (f2 - f1) / (v2 - v1)
    return v2 + (target - f2) / gain, gain
