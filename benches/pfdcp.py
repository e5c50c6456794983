#!/usr/bin/env python3
"""PFD and pump slope, ripple in lock and the reference spur, on the corner signoff gives."""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from edges import MeasurementError, crossings, integral  # noqa: E402
from oscillator import control_for, find_band, settle  # noqa: E402
from spicerun import Corner, figures, main_guard  # noqa: E402

REFERENCE_HZ = 200e6
PERIOD = 1 / REFERENCE_HZ
EDGE = 50e-12
START = 1e-9
MID_RAIL = 0.58
NEAR_PS = (-20, -10, -5, 0, 5, 10, 20)
WIDE_PS = 300
# only the offsets that pump_gains reads; each is a pump of its own in the sweep deck
SWEEP_PS = (-WIDE_PS,) + NEAR_PS + (WIDE_PS,)
# one cycle, since the first alone gives the near slope within 0.06 % of the mean over two at tt
SWEEP_CYCLES = (1, 2)
LOCK_CYCLES = 14
RIPPLE_WINDOWS = ((6, 8), (8, 10), (10, 12), (12, 14))
STEP = 5e-12
HARMONICS = 8

# varactor share of C3 in the filter's design
VARACTOR_LOAD = "xvar vctrl 0 cap_cmim w=5.77u l=5.77u m=1"


def tone(times, values, frequency, start, stop):
    """Amplitude of the component at frequency between start and stop.

    The sine is fitted together with a straight line and the harmonics, so
    that neither the mean, a steady drift of vctrl nor the pulse shape reads
    as ripple at the fundamental. The window must hold a whole number of
    periods.
    """
    periods = (stop - start) * frequency
    if stop <= start or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s is not a whole number of periods")
    if not len(times) or times[0] > start or times[-1] < stop:
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    moments = numpy.asarray(times, dtype=float)
    samples = numpy.asarray(values, dtype=float)
    inside = (moments >= start) & (moments <= stop)
    moments, samples = moments[inside], samples[inside]
    if len(moments) < 4 * HARMONICS * round(periods):
        raise MeasurementError("too few samples in the window")
    if not numpy.all(numpy.isfinite(samples)):
        raise MeasurementError("a sample in the window is not finite")

    # trapezoid weights, because ngspice steps are uneven
    weights = numpy.zeros(len(moments))
    weights[1:] += numpy.diff(moments) / 2
    weights[:-1] += numpy.diff(moments) / 2
    phase = 2 * math.pi * frequency * moments
    columns = [numpy.ones(len(moments)), moments - (start + stop) / 2]
    for harmonic in range(1, HARMONICS + 1):
        columns += [numpy.cos(harmonic * phase), numpy.sin(harmonic * phase)]
    basis = numpy.column_stack(columns)
    root = numpy.sqrt(weights)
    solution, _, rank, _ = numpy.linalg.lstsq(basis * root[:, None], samples * root, rcond=None)
    if rank < len(columns):
        raise MeasurementError("the window does not resolve the tone")
    return float(math.hypot(solution[2], solution[3]))


def fit_line(abscissae, ordinates):
    """Least-squares intercept and slope."""
    if len(abscissae) != len(ordinates) or len(abscissae) < 2:
        raise MeasurementError("a line needs two points or more")
    if any(not math.isfinite(value) for value in list(abscissae) + list(ordinates)):
        raise MeasurementError("a point of the line is not finite")
    count = len(abscissae)
    mean_x = sum(abscissae) / count
    mean_y = sum(ordinates) / count
    spread = sum((x - mean_x) ** 2 for x in abscissae)
    if spread == 0:
        raise MeasurementError("the points of the line share one abscissa")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(abscissae, ordinates)) / spread
    return mean_y - slope * mean_x, slope


def pump_gains(charges):
    """Slope near lock, chord slope over +-300 ps and the offset of zero net charge.

    charges maps the fb-minus-ref offset (s) to the net charge per reference
    cycle (C); the slopes come out in A.
    """
    near = [offset * 1e-12 for offset in NEAR_PS]
    for offset in near + [-WIDE_PS * 1e-12, WIDE_PS * 1e-12]:
        if not any(math.isclose(offset, known, abs_tol=1e-15) for known in charges):
            raise MeasurementError(f"no charge at {offset * 1e12:.0f} ps")

    def at(offset):
        return next(charge for known, charge in charges.items() if math.isclose(offset, known, abs_tol=1e-15))

    intercept, gain_near = fit_line(near, [at(offset) for offset in near])
    if gain_near <= 0:
        raise MeasurementError("net charge falls as fb lags: up and down are swapped")
    gain_wide = (at(WIDE_PS * 1e-12) - at(-WIDE_PS * 1e-12)) / (2 * WIDE_PS * 1e-12)
    return gain_near, gain_wide, -intercept / gain_near


def worst_ripple(amplitudes):
    """The largest of the window amplitudes."""
    if not amplitudes:
        raise MeasurementError("no ripple windows")
    if any(not math.isfinite(value) or value < 0 for value in amplitudes):
        raise MeasurementError("a ripple amplitude is negative or not finite")
    return max(amplitudes)


def spur_dbc(kvco, ripple, reference=REFERENCE_HZ):
    """Narrow-band FM sideband of a control ripple of amplitude ripple (V) at the reference frequency."""
    if not kvco > 0 or not ripple > 0:
        raise MeasurementError(f"no spur from gain {kvco} Hz/V and ripple {ripple} V")
    return 20 * math.log10(kvco * ripple / (2 * reference))


def sources(corner, offset):
    """ref and fb from 50 ohm with 50 ps edges and the lock deck's load, each through a copy of div16's output stage."""
    high = PERIOD / 2 - EDGE
    return [
        f"vref ref_source 0 pulse(0 {corner.vdd} {START:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        f"vfb fb_source 0 pulse(0 {corner.vdd} {START + offset:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})",
        *input_stages("0"),
    ]


def input_stages(ground):
    return [
        "rref ref_source ref_in 50",
        "rfb fb_source fb_in 50",
        f"xref_load ref_in {ground} cap_cmim w=2.58u l=2.58u m=1",
        f"xfb_load fb_in {ground} cap_cmim w=2.58u l=2.58u m=1",
        f"xrefbuf ref_in ref vdd {ground} ref_buf",
        f"xfbbuf fb_in fb vdd {ground} ref_buf",
    ]


def pin_skew(lags, pins):
    """Mean of the offsets at the PFD pins less those set at the sources; the two must agree within 2 ps."""
    if len(lags) != len(pins) or not lags:
        raise MeasurementError("pin offsets and source lags do not pair")
    skews = [pin - lag for lag, pin in zip(lags, pins)]
    if any(not math.isfinite(skew) or abs(skew) > 2e-12 for skew in skews):
        raise MeasurementError(f"the offsets at the PFD pins stray up to {max(map(abs, skews)) * 1e12:.2f} ps from the sources")
    return sum(skews) / len(skews)


def common(corner):
    return [
        f"vdd vdd 0 {corner.vdd}",
        f"ven en 0 {corner.vdd}",
        f"vmid vmid 0 {MID_RAIL}",
        f"vclr clr 0 pwl(0 {corner.vdd} 0.5n {corner.vdd} 0.55n 0)",
    ]


def sweep(corner):
    """Net charge per cycle against offset, one pump a point, output held at mid-rail, and the skew at the PFD pins."""
    body = common(corner) + [
        f"vhold hold 0 {MID_RAIL}",
        f"vref ref_source 0 pulse(0 {corner.vdd} {START:.6e} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        ".subckt chain ref_source clr hold en vmid vdd vss lag=0",
        f"vfb fb_source vss pulse(0 {{vdd}} {{{START:.6e}+lag}} {EDGE:.3e} {EDGE:.3e} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})",
        *input_stages("vss"),
        "xbias en vdd vdd ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid_bias vdd vss bias",
        "xpfd ref fb clr up upb dn dnb vdd vss pfd",
        "xcp up upb dn dnb en vss vmid ib_cp cpdum probe vdd vss cp",
        "xota probe cpdum ib_ota vdd vss cp_ota",
        "vsense probe hold 0",
        ".ends",
    ]
    vectors = {}
    for offset in SWEEP_PS:
        label = f"lead{-offset}" if offset < 0 else f"lag{offset}"
        body.append(f"x{label} ref_source clr hold en vmid vdd 0 chain lag={offset}p")
        vectors[str(offset)] = f"i(v.x{label}.vsense)"
        vectors[f"ref{offset}"] = f"v(x{label}.ref)"
        vectors[f"fb{offset}"] = f"v(x{label}.fb)"
    begin = START + (SWEEP_CYCLES[0] - 0.1) * PERIOD
    end = START + (SWEEP_CYCLES[1] - 0.1) * PERIOD
    times, columns = corner.transient("sweep", "pfd and pump charge against offset", body, STEP, end + STEP,
                                      vectors, includes=())
    cycles = SWEEP_CYCLES[1] - SWEEP_CYCLES[0]
    charges = {offset * 1e-12: integral(times, columns[str(offset)], begin, end) / cycles for offset in SWEEP_PS}

    # the measured cycle's rising edges at the pins
    pins = []
    for offset in SWEEP_PS:
        edges = {}
        for name in ("ref", "fb"):
            found = [moment for moment in crossings(times, columns[f"{name}{offset}"], corner.vdd / 2, "rise")
                     if begin < moment < end]
            if len(found) != 1:
                raise MeasurementError(f"{len(found)} rising edges of {name} in the measured cycle at {offset} ps")
            edges[name] = found[0]
        pins.append(edges["fb"] - edges["ref"])
    return charges, pin_skew([offset * 1e-12 for offset in SWEEP_PS], pins)


def held(corner):
    """Static current of two pumps held on, one up and one down, for the slopes to be judged against.

    Nothing in these pumps moves, so their operating point gives the current
    that a transient would hold.
    """
    body = common(corner) + [
        f"vhold hold 0 {MID_RAIL}",
        ".subckt held hold en vmid vdd vss up upb dn dnb",
        "xbias en vdd vdd ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid_bias vdd vss bias",
        "xcp up upb dn dnb en vss vmid ib_cp cpdum probe vdd vss cp",
        "xota probe cpdum ib_ota vdd vss cp_ota",
        "vsense probe hold 0",
        ".ends",
        "xheld_up hold en vmid vdd 0 vdd 0 0 vdd held",
        "xheld_down hold en vmid vdd 0 0 vdd vdd 0 held",
    ]
    control = ["op", "set numdgt=10", "let held_up = i(v.xheld_up.vsense)", "let held_down = -i(v.xheld_down.vsense)",
               "print held_up", "print held_down"]
    found = figures(corner.run("held", corner.deck("pumps held on", body, control, includes=())), ["held_up", "held_down"])
    return static_current(found["held_up"], found["held_down"])


def static_current(up, down):
    """Mean of the up and down currents of the pumps held on, both given as positive."""
    if not (math.isfinite(up) and math.isfinite(down)) or up <= 0 or down <= 0:
        raise MeasurementError(f"held pumps give {up:.3e} A up and {down:.3e} A down")
    return (up + down) / 2


def ripple(corner, offset):
    """vctrl in lock, the filter loaded by the varactor input, fb at the offset of zero net charge."""
    body = common(corner) + sources(corner, offset) + [
        "xbias en vdd vdd ib_cp ib_ota ib_div ib_conv ib_out vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vmid_bias vdd 0 bias",
        "xpfd ref fb clr up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb en 0 vmid ib_cp cpdum cpout vdd 0 cp",
        "xota cpout cpdum ib_ota vdd 0 cp_ota",
        "xlpf cpout vctrl 0 lpf",
        VARACTOR_LOAD,
        f".ic v(cpout)={MID_RAIL} v(xlpf.zero)={MID_RAIL} v(vctrl)={MID_RAIL} v(cpdum)={MID_RAIL}",
    ]
    stop = START + LOCK_CYCLES * PERIOD
    times, columns = corner.transient("ripple", "pfd, pump and filter in lock", body, STEP, stop,
                                      {"vctrl": "v(vctrl)"}, includes=())
    amplitudes = [tone(times, columns["vctrl"], REFERENCE_HZ, START + first * PERIOD, START + last * PERIOD)
                  for first, last in RIPPLE_WINDOWS]
    return worst_ripple(amplitudes), columns["vctrl"][-1]


def main():
    corner = Corner("pfdcp")

    # the pump's charge and ripple, and the oscillator's gain, side by side
    def pump(worker):
        charges, skew = sweep(worker)
        gain_near, gain_wide, zero = pump_gains(charges)
        return (gain_near, gain_wide, zero + skew), held(worker), ripple(worker, zero)

    def oscillator(worker):
        levels = settle(worker, 8, MID_RAIL)
        code, _ = find_band(worker, MID_RAIL, levels)
        return code, control_for(worker, code, levels)[1]

    results = corner.side_by_side({"pump": pump, "oscillator": oscillator})
    (gain_near, gain_wide, zero), icp, (amplitude, vctrl_end) = results["pump"]
    code, kvco = results["oscillator"]

    print(f"gain_near_a = {gain_near:.6e}")
    print(f"gain_wide_a = {gain_wide:.6e}")
    print(f"icp_ua = {icp * 1e6:.2f}")
    print(f"gain_near_pct = {100 * gain_near / icp:.2f}")
    print(f"gain_wide_pct = {100 * gain_wide / icp:.2f}")
    print(f"zero_charge_ps = {zero * 1e12:.2f}")
    print(f"ripple_200mhz_uv = {amplitude * 1e6:.3f}")
    print(f"vctrl_end_v = {vctrl_end:.4f}")
    print(f"band = {code}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"spur_dbc = {spur_dbc(kvco, amplitude):.2f}")


if __name__ == "__main__":
    main_guard("pfdcp", main)
