#!/usr/bin/env python3
"""Loop characterisation, the phase-domain model, and the closed transistor loop.

Run as `pll.py loop` for the model's figures at the corner, or `pll.py lock`
to go on to the whole transistor deck and its comparison with the model.
"""

import bisect
import json
import math
import sys
from pathlib import Path

import numpy
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from edges import MeasurementError, average, crossings, edge_offsets, integral, worst_magnitude
from oscillator import (HALVES, INCLUDES, LOAD, TANK, TOP_INSTANCE, VCO_STEP, chain, find_band, initial_lines, nearest, net,
                        settle, subcircuit_nets)
import isf
from spicerun import Corner, band_sources, main_guard, read_table

import model
from model.parameters import LoopParameters, Tuning
from model.phase import PhaseModel

TARGETS = (6.24e9, 6.4e9, 6.56e9)
TARGET_HZ = 6.4e9
REFERENCE_HZ = 200e6
PERIOD = 1 / REFERENCE_HZ
DIVIDE = 32
FREQUENCY_OFFSET = -0.002
START_LEAD = 300e-12
# the standby runs' release of div_rst_n
RESET_RELEASE = 3e-9
# the phase error stays within 25 ps of its end value from about cycle 30 at every corner
CYCLES = 60
SETTLED_CYCLES = 20
PUMP_OFFSETS = (-300, -150, -80, -40, -20, -10, -5, 0, 5, 10, 20, 40, 80, 150, 300)
SETTLED_BAND = 8
SERVING_REACH = 0.015
PUMP_MATCH = 0.05
BUFFER_ERROR = 0.02
# the first fb rise comes 3 to 4 ns after the divider's release at 2 ns
FEEDBACK_HOLD = 3e-9
# pll_ctrl moves div_rst_n and pfd_clr 0.3 ns after a reference edge, 4.7 ns before the edge that the
# release flop takes; the runs give the flop 2 ns of set-up instead and start the reference at that edge
RELEASE_REQUEST = 0.5e-9
RELEASE_EDGE = 2.5e-9
LOGIC_LEAD = 0.3e-9
# div_release aligns fb on up to four reference edges after the releasing one before it frees the PFD,
# so a run holds the releasing edge, the checks, the compared edge and one edge spare
RELEASE_EDGES = 7
TANK_PHASES = 4
# the tank starts from the bias's standby levels, as on a wake; the amplitude loop rings for some 50 ns at
# ss_hot, and 24 steps a cycle read the envelope within 1 %
START_RUN = 80e-9
START_STEP = 1 / TARGET_HZ / 24
START_SETTLED = 2e-9
START_WITHIN = 0.1
START_DRIFT = 0.03
BOLTZMANN = 1.380649e-23
SENSE_OHM = 1e3
PUMP_BAND_HZ = (1e4, 1e7)


def bias_instance(corner, name="xbias", tank="vdd", enable="vdd", rename=None):
    """The bias cell with its ports on nets of the same name; the tank sense at vdd when nothing oscillates."""
    nets = {"vco_en": enable, "en": enable, "outp": tank, "outn": tank, "vss": "0"}
    nets.update(rename or {})
    ports, _ = subcircuit_nets(corner, "bias")
    return f"{name} {' '.join(nets.get(port, port) for port in ports)} bias"


def pump_static(corner):
    """Up and down currents over the pump's output range, and the window where they match within 5 %."""
    vdd = corner.vdd
    body = [f"vdd vdd 0 {vdd}", "vlow low 0 0", "vsweep sweep 0 0.6"]
    for name, (up, upb, dn, dnb) in {"up": ("vdd", "low", "low", "vdd"), "dn": ("low", "vdd", "vdd", "low"),
                                     "idle": ("low", "vdd", "low", "vdd")}.items():
        body += [
            bias_instance(corner, f"xbias_{name}", rename={"ib_cp": f"ib_{name}", "ib_ota": f"ibota_{name}", "vmid": f"vmid_{name}"}),
            f"x{name} {up} {upb} {dn} {dnb} vdd low vmid_{name} ib_{name} dum_{name} out_{name} vdd 0 cp",
            f"vout_{name} sweep out_{name} 0",
        ]
    body += ["xota out_idle dum_idle ibota_idle vdd 0 cp_ota", "vdum_up sweep dum_up 0", "vdum_dn sweep dum_dn 0"]
    control = ["dc vsweep 0.15 1.05 0.01", "wrdata pump_static.dat -i(vout_up) i(vout_dn) v(dum_idle)-v(sweep) v(vmid_up)"]
    corner.run("pump_static", corner.deck("pump currents over the output range", body, control, includes=()))
    sweep, columns = read_table(corner.folder / "pump_static.dat", ["up", "down", "buffer", "vmid"])
    vmid = columns["vmid"][0]
    window = pump_window(sweep, columns["up"], columns["down"], columns["buffer"], vmid)
    up, down, voltage = numpy.array(columns["up"]), numpy.array(columns["down"]), numpy.array(sweep)
    return {"vctrl_v": voltage.tolist(), "up_a": up.tolist(), "down_a": down.tolist()}, window, vmid


def pump_window(voltage, up, down, buffer_error, vmid):
    """The contiguous range around vmid where up and down match within 5 % and the buffer holds within 20 mV."""
    voltage, up, down, buffer_error = (numpy.asarray(values, dtype=float) for values in (voltage, up, down, buffer_error))
    if not len(voltage) == len(up) == len(down) == len(buffer_error) or len(voltage) < 3:
        raise MeasurementError("pump sweep columns of unequal length or too short")
    flowing = (up > 0) & (down > 0)
    mean = numpy.where(flowing, 0.5 * (up + down), 1.0)
    usable = flowing & (numpy.abs(up - down) / mean <= PUMP_MATCH) & (numpy.abs(buffer_error) <= BUFFER_ERROR)
    middle = int(numpy.argmin(numpy.abs(voltage - vmid)))
    if not usable[middle]:
        raise MeasurementError("the pump's currents or its buffer miss at mid-rail")
    low = high = middle
    while low > 0 and usable[low - 1]:
        low -= 1
    while high < len(voltage) - 1 and usable[high + 1]:
        high += 1
    return float(voltage[low]), float(voltage[high])


def pump_charge(corner, hold):
    """Net charge a reference cycle against the fb-minus-ref offset at the PFD pins, output held at hold.

    Both inputs come from the lock deck's 50 ohm source and load through a
    ref_buf, the copy of div16's output stage, so each has the edge that it
    has in the chip. The sources step the offset, and the table takes it
    between the vdd/2 crossings at the PFD pins. The output is held by a
    source, because the bias cell's vmid is a resistive node that the pump
    would move.
    """
    vdd = corner.vdd
    edge = 50e-12
    start = 4e-9
    reference = [0.0, 0.0]
    feedback = [0.0, 0.0]
    for cycle, offset_ps in enumerate((0,) + PUMP_OFFSETS):
        rise = start + cycle * PERIOD
        for points, moment in ((reference, rise), (feedback, rise + offset_ps * 1e-12)):
            points += [moment, 0.0, moment + edge, vdd, moment + PERIOD / 2, vdd, moment + PERIOD / 2 + edge, 0.0]
    # 5 ps moves the table by under 0.05 fC and the offset by 0.01 ps against 2 ps, at 0.4 times the run time
    step = 5e-12
    stop = start + (len(PUMP_OFFSETS) + 0.5) * PERIOD + step

    def pwl(points):
        return " ".join(f"{value:.6e}" for value in points)

    body = [
        f"vdd vdd 0 {vdd}",
        bias_instance(corner),
        f"vref ref_src 0 pwl({pwl(reference)})",
        f"vfb fb_src 0 pwl({pwl(feedback)})",
        "rref ref_src ref_in 50",
        "rfb fb_src fb_in 50",
        "xref_load ref_in 0 cap_cmim w=2.58u l=2.58u m=1",
        "xfb_load fb_in 0 cap_cmim w=2.58u l=2.58u m=1",
        "xrefbuf ref_in ref vdd 0 ref_buf",
        "xfbbuf fb_in fb vdd 0 ref_buf",
        f"vclr clr 0 pwl(0 {vdd} {start - PERIOD / 2:.6e} {vdd} {start - PERIOD / 2 + 50e-12:.6e} 0)",
        "xpfd ref fb clr up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb vdd 0 vmid ib_cp cpdum out vdd 0 cp",
        "xota out cpdum ib_ota vdd 0 cp_ota",
        "vsense out hold 0",
        f"vhold hold 0 {hold:.5f}",
    ]
    times, columns = corner.transient("pump_charge", "pump charge against phase offset", body, step, stop,
                                      {"current": "i(vsense)", "up": "v(up)", "ref": "v(ref)", "fb": "v(fb)"}, includes=())
    times = numpy.array(times)
    current = numpy.array(columns["current"])
    charges = []
    for cycle in range(1, len(PUMP_OFFSETS) + 1):
        rise = start + cycle * PERIOD
        charges.append(integral(list(times), list(current), rise - PERIOD / 2, rise + PERIOD / 2))

    # offsets at the pins, one for each reference edge after the first
    reference_edges = [moment for moment in crossings(times, columns["ref"], vdd / 2, "rise") if moment > start + PERIOD / 2]
    pins = edge_offsets(reference_edges, crossings(times, columns["fb"], vdd / 2, "rise"), PERIOD)
    if len(pins) != len(PUMP_OFFSETS):
        raise MeasurementError(f"{len(pins)} reference edges at the PFD pin for {len(PUMP_OFFSETS)} offsets")
    if any(abs(pin - offset * 1e-12) > 2e-12 for pin, offset in zip(pins, PUMP_OFFSETS)):
        raise MeasurementError("the offsets at the PFD pins stray over 2 ps from those of the sources")

    aligned = start + (1 + PUMP_OFFSETS.index(0)) * PERIOD
    on = [moment for moment in crossings(times, columns["up"], vdd / 2, "rise") if aligned - 1e-9 < moment < aligned + 1e-9]
    off = [moment for moment in crossings(times, columns["up"], vdd / 2, "fall") if on and on[0] < moment < aligned + 2e-9]
    if not on or not off:
        raise MeasurementError("no up pulse in the aligned cycle")
    return {"error_s": pins, "charge_c": charges}, off[0] - on[0]


def zero_charge_offset(charge):
    """Offset at which the net charge crosses zero, by linear interpolation."""
    errors, charges = charge["error_s"], charge["charge_c"]
    for index in range(1, len(errors)):
        if charges[index - 1] <= 0 <= charges[index] and charges[index] != charges[index - 1]:
            share = -charges[index - 1] / (charges[index] - charges[index - 1])
            return errors[index - 1] + share * (errors[index] - errors[index - 1])
    raise MeasurementError("the net charge does not cross zero between -300 and 300 ps")


def filter_response(corner, code, vctrl):
    """Filter transimpedance from the pump output to vctrl, loaded by the pump and the oscillator's varactors."""
    vdd = corner.vdd
    body = [
        f"vdd vdd 0 {vdd}",
        *band_sources(code, vdd),
        bias_instance(corner),
        "vlow low 0 0",
        "xcp low vdd low vdd vdd low vmid ib_cp cpdum cpout vdd 0 cp",
        "xota cpout cpdum ib_ota vdd 0 cp_ota",
        "xlpf cpout vctrl 0 lpf",
        "xvco outp outn vctrl vdd b0 b1 b2 b3 vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd 0 vco",
        f"vset set 0 {vctrl}",
        "rset set cpout 1e9",
        "iac 0 cpout dc 0 ac 1",
    ]
    control = ["ac dec 20 10k 2g", "wrdata filter_ac.dat real(v(vctrl)) imag(v(vctrl))"]
    corner.run("filter_ac", corner.deck("loaded filter transimpedance", body, control, options=("method=trap",)))
    frequency, columns = read_table(corner.folder / "filter_ac.dat", ["real", "imaginary"])
    return {"frequency_hz": frequency, "z_real_ohm": columns["real"], "z_imag_ohm": columns["imaginary"]}


def third_order(frequency, r1, c1, c2, r3, c3):
    s = 2j * math.pi * numpy.asarray(frequency)
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3))
    return (1 / admittance) / (1 + s * r3 * c3)


def fit_filter(response):
    """R1, C1, C2, R3, C3 that reproduce the measured transimpedance."""
    frequency = numpy.array(response["frequency_hz"])
    measured = numpy.array(response["z_real_ohm"]) + 1j * numpy.array(response["z_imag_ohm"])
    # five times the widest crossover; above it the varactor slices' bias networks add poles that the
    # phase model, one step a reference cycle, does not need
    keep = frequency <= 50e6
    frequency, measured = frequency[keep], measured[keep]

    def residual(logs):
        ratio = third_order(frequency, *numpy.exp(logs)) / measured
        return numpy.concatenate([numpy.log(numpy.abs(ratio)), numpy.angle(ratio)])

    # the third pole trades R3 against C2 and C3, so start from a few splits and keep the closest
    # bounds keep every part physical, so the model's resistor noise stays that of real resistors
    bounds = numpy.log([[1e3, 1e-12, 1e-15, 100.0, 1e-16], [1e5, 1e-10, 1e-11, 1e5, 1e-11]])
    fits = [least_squares(residual, numpy.log([8e3, 15e-12, c2, r3, 0.2e-12]), bounds=bounds)
            for r3 in (2e3, 8e3, 16e3) for c2 in (0.1e-12, 0.3e-12, 0.6e-12)]
    fit = min(fits, key=lambda candidate: candidate.cost)
    worst = numpy.max(numpy.abs(residual(fit.x)))
    if worst > 0.05:
        raise MeasurementError(f"the filter fit misses the AC response by {100 * worst:.1f} %")
    r1, c1, c2, r3, c3 = numpy.exp(fit.x)
    return {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "r3_ohm": r3, "c3_f": c3}


def chains(codes, settled=SETTLED_BAND):
    """codes as one chain up from the settled band and one down from below it, each in stepping order."""
    up = sorted(code for code in codes if code >= settled)
    down = sorted((code for code in codes if code < settled), reverse=True)
    return [tuple(group) for group in (up, down) if group]


def chain_jobs(levels, codes, voltage, prefix):
    return {f"{prefix}_v{round(voltage * 1000)}_b{group[0]}_{group[-1]}":
            (lambda worker, group=group: (voltage, group, chain(worker, f"{prefix}_v{round(voltage * 1000)}_b{group[0]}_{group[-1]}",
                                                               list(group), voltage, levels)[0]))
            for group in chains(codes)}


def readings(results):
    """{code: {vctrl: frequency}} from chain jobs' results."""
    found = {}
    for voltage, group, frequencies in results:
        for code, value in zip(group, frequencies):
            found.setdefault(code, {})[voltage] = value
    return found


def vmid_offset(vmid, window):
    """vmid less the centre of the pump window, in V; a window that does not hold vmid fails."""
    low, high = window
    if not low < vmid < high:
        raise MeasurementError(f"vmid {vmid:.3f} V lies outside the pump window {low:.3f} to {high:.3f} V")
    return vmid - (low + high) / 2


def characterise(corner, full=True):
    """Every parameter of the model from block runs at this corner; without full, only what the lock run needs.

    Runs that do not need each other's results go side by side in one wave
    at a time, each in its own folder.
    """
    pump, window, vmid = pump_static(corner)
    levels = corner.side_by_side({"settle": lambda worker: settle(worker, SETTLED_BAND, vmid)})["settle"]

    # bands at mid-rail: every band for the search, or those next to the target for the lock run
    if full:
        middle = {code: points[vmid] for code, points in readings(corner.side_by_side(chain_jobs(levels, range(16), vmid, "mid")).values()).items()}
    else:
        _, middle = find_band(corner, vmid, levels, TARGET_HZ)
    lock_band = nearest(middle, TARGET_HZ)
    if full:
        serving = sorted({code for target in TARGETS for code in middle if abs(target / middle[code] - 1) <= SERVING_REACH})
    else:
        serving = [lock_band]
    if not serving:
        raise MeasurementError("no band lies near a target at mid-rail")

    # the serving bands at the window's ends, beside the short runs
    jobs = {"filter": lambda worker: filter_response(worker, lock_band, vmid)}
    for voltage in window:
        jobs.update(chain_jobs(levels, serving, voltage, "ends"))
    if full:
        jobs["pump_noise"] = pump_noise_density
        jobs["feedback"] = lambda worker: chain(worker, "feedback", [lock_band], vmid, levels, hold=FEEDBACK_HOLD,
                                                vectors={"fb": "v(fb)"}, with_feedback=True, corrected=False)
        noise_jobs, noise_finish = isf.phase_noise_jobs(corner, lock_band, vmid, levels, middle[lock_band])
        jobs.update(noise_jobs)
        jobs.update(release_jobs(lock_band, vmid, levels))
        jobs["oscillator_start"] = lambda worker: oscillator_start(worker, lock_band, vmid)
    results = corner.side_by_side(jobs)
    ends = readings(result for name, result in results.items() if name.startswith("ends_"))
    tuning = []
    for code in sorted(middle):
        samples = {vmid: middle[code], **ends.get(code, {})}
        voltages = sorted(samples)
        tuning.append({"code": code, "vctrl_v": voltages, "frequency_hz": [samples[v] for v in voltages]})

    # the pump's table at the lock voltage of the lock band
    vlock = Tuning.from_records(tuning).control_for(lock_band, TARGET_HZ)
    charge, on_time = corner.side_by_side({"pump_charge": lambda worker: pump_charge(worker, vlock)})["pump_charge"]
    offset = zero_charge_offset(charge)

    response = results["filter"]
    noise = phase = None
    release = {}
    if full:
        release = release_figures([result for name, result in results.items() if name.startswith("release_")])
        release["vco_start_s"] = results["oscillator_start"]
        _, times, columns = results["feedback"]
        fb_slew = fb_slope(times, columns["fb"], crossings(times, columns["fb"], corner.vdd / 2, "rise"))
        phase = noise_finish(results)
        noise = {"pump_a2_per_hz": results["pump_noise"], "pump_on_s": on_time, "filter_v2_per_hz": None,
                 "vco_dbc_1mhz": phase["pn_1mhz_dbc"],
                 "vco_spectrum": {"offset_hz": phase["spectrum"]["offset_hz"], "dbc": phase["spectrum"]["dbc"]["total"]},
                 "divider_s_rms": divider_jitter(corner, fb_slew), "reference_dbc_floor": -150.0}
    characterisation = {
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temperature,
        "reference_hz": REFERENCE_HZ, "divide": DIVIDE,
        "window_v": [float(window[0]), float(window[1])], "vmid_v": vmid,
        "tuning": tuning, "pump": pump, "pump_charge": charge, "offset_s": offset,
        "filter": fit_filter(response), "filter_ac": response,
        "noise": noise,
        **release,
    }
    return characterisation, levels, phase


def fb_slope(times, values, edges):
    """Slew of fb at its last rising edge, from the two samples about it."""
    if not edges:
        raise MeasurementError("no fb edge in the oscillator run")
    moment = edges[-1]
    index = numpy.searchsorted(times, moment)
    return (values[index] - values[index - 1]) / (times[index] - times[index - 1])


def divider_jitter(corner, slew):
    """Edge jitter of fb from the kT/C noise of its 10 fF wire load over the measured slew (an estimate)."""
    kelvin = corner.temperature + 273.15
    return math.sqrt(BOLTZMANN * kelvin / 10e-15) / abs(slew)


def pump_noise_density(corner):
    """Output current noise of the pump with both sources on, as in the reset overlap (.noise, default solver).

    The noise is read across a noiseless 1 kohm sense resistor, so the bias cell's vmid, which
    holds the far end, does not enter as pump current.
    """
    vdd = corner.vdd
    body = [
        f"vdd vdd 0 {vdd}",
        bias_instance(corner),
        "vlow low 0 0",
        "xcp vdd low vdd low vdd low vmid ib_cp cpdum out vdd 0 cp",
        "xota out cpdum ib_ota vdd 0 cp_ota",
        f"rsense out hold {SENSE_OHM:g} noisy=0",
        "vhold hold vmid 0 ac 0",
        "vstim stim 0 dc 0 ac 1",
        "rstim stim out 1e12",
    ]
    control = ["noise v(out,hold) vstim dec 10 10k 100meg", "setplot noise1", "wrdata pump_noise.dat onoise_spectrum"]
    corner.run("pump_noise", corner.deck("pump current noise with both sources on", body, control, includes=(), options=()))
    frequency, columns = read_table(corner.folder / "pump_noise.dat", ["onoise"])
    return in_band_density(frequency, numpy.array(columns["onoise"]) / SENSE_OHM)


def in_band_density(frequency, current):
    """Mean current noise power in A^2/Hz from 10 kHz to 10 MHz, where the loop passes pump noise."""
    frequency, current = numpy.asarray(frequency, dtype=float), numpy.asarray(current, dtype=float)
    if frequency.shape != current.shape or frequency[0] > PUMP_BAND_HZ[0] or frequency[-1] < PUMP_BAND_HZ[1]:
        raise MeasurementError("the pump noise spectrum does not cover 10 kHz to 10 MHz")
    if not numpy.all(numpy.isfinite(current)) or numpy.any(numpy.diff(frequency) <= 0):
        raise MeasurementError("the pump noise spectrum is not a finite table in rising frequency")
    low, high = PUMP_BAND_HZ
    grid = numpy.geomspace(low, high, 400)
    power = numpy.interp(grid, frequency, current**2)
    return float(numpy.trapezoid(power, grid) / (high - low))


def tank_start(vdd):
    """Start-up kick of the whole deck: tank and divide-by-2 latches set apart at the operating point."""
    return [f".ic v({net(TANK[0], TOP_INSTANCE)})={vdd + 0.05} v({net(TANK[1], TOP_INSTANCE)})={vdd - 0.05} "
            f"v({net(HALVES[0], TOP_INSTANCE)})={vdd} v({net(HALVES[1], TOP_INSTANCE)})={vdd - 0.3}"]


def top_deck(vdd, code, source, clear_until, release, vstart, levels):
    """The whole transistor deck, pump on, filter preset to vstart, from the oscillator deck's settled levels when given."""
    return [
        "xpll ref_in clk_out clk_ctl fb vctrl b0 b1 b2 b3 vco_en cp_en preset pfd_clr div_rst_n rst_n vdd 0 pll_top",
        LOAD,
        f"vdd vdd 0 {vdd}",
        *band_sources(code, vdd),
        f"vco_en vco_en 0 {vdd}",
        f"vcp_en cp_en 0 {vdd}",
        "vpreset preset 0 0",
        source,
        "rref ref_src ref_in 50",
        "xref_load ref_in 0 cap_cmim w=2.58u l=2.58u m=1",
        f"vclr pfd_clr 0 pwl(0 {vdd} {clear_until:.6e} {vdd} {clear_until + 50e-12:.6e} 0)",
        f"vdivrst div_rst_n 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})",
        "vrst_n rst_n div_rst_n 0",
        f".ic v(vctrl)={vstart} v(xpll.cpout)={vstart} v(xpll.xlpf.zero)={vstart}",
        *tank_start(vdd),
        *initial_lines(levels, TOP_INSTANCE),
    ]


def loop_run(corner, name, code, vstart, levels, reference_delay, clear_until, stop, reference_on):
    """The whole deck with the reference as a pulse source and div_rst_n released at RESET_RELEASE."""
    vdd = corner.vdd
    half = PERIOD / 2
    if reference_on:
        source = f"vref ref_src 0 pulse(0 {vdd} {reference_delay:.6e} 50p 50p {half - 50e-12:.6e} {PERIOD:.6e})"
    else:
        source = "vref ref_src 0 0"
    body = top_deck(vdd, code, source, clear_until, RESET_RELEASE, vstart, levels)
    vectors = {"ref": "v(ref_in)", "fb": "v(fb)", "vctrl": "v(vctrl)", "supply": "i(vdd)", "clk_out": "v(clk_out)"}
    return corner.transient(name, f"closed loop, band {code}", body, VCO_STEP, stop, vectors)


def reference_source(vdd, rises, edge=50e-12):
    """The reference as a source of given rising edges, high for half a period after each."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + edge, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise MeasurementError("reference edges closer than half a period")
    return "vref ref_src 0 pwl(" + " ".join(f"{moment:.6e} {value:g}" for moment, value in points) + ")"


def release_run(corner, name, code, vstart, levels, rises, request, stop):
    """The whole deck with the oscillator running and the logic releasing div_rst_n and pfd_clr together at request."""
    body = top_deck(corner.vdd, code, reference_source(corner.vdd, rises), request, request, vstart, levels)
    vectors = {"ref": "v(xpll.ref)", "fb": "v(fb)", "clear": "v(xpll.pfd_clear)", "vctrl": "v(vctrl)", "supply": "i(vdd)",
               "clk_out": "v(clk_out)"}
    return corner.transient(name, f"divider release, band {code}", body, VCO_STEP, stop, vectors)


def first_comparison(times, columns, request, threshold):
    """The first fb rise after the PFD's release and the reference edge that the PFD compares it with.

    fb runs while div_release aligns it, and pfd_clear falls only after the
    last checked pair of edges, so the first reference and fb edges after
    pfd_clear falls are the first pair that the PFD compares.
    """
    clear = [moment for moment in crossings(times, columns["clear"], threshold, "fall") if moment > request]
    if not clear:
        raise MeasurementError("the PFD is never released")
    reference = [moment for moment in crossings(times, columns["ref"], threshold, "rise") if moment > clear[0]]
    feedback = [moment for moment in crossings(times, columns["fb"], threshold, "rise") if moment > clear[0]]
    if not reference or not feedback:
        raise MeasurementError("no reference or fb edge after the PFD's release")
    if abs(feedback[0] - reference[0]) > PERIOD / 2:
        raise MeasurementError(f"the first fb edge lies {1e9 * (feedback[0] - reference[0]):.2f} ns from its reference edge")
    return feedback[0], reference[0]


def release_jobs(code, vmid, levels, phases=TANK_PHASES):
    """One release run a tank phase, the reference moved by a quarter clk_half period each time."""
    shift = PERIOD / DIVIDE / 2

    def job(worker, phase):
        rises = [RELEASE_EDGE + phase * shift + index * PERIOD for index in range(RELEASE_EDGES)]
        times, columns = release_run(worker, f"release_{phase}", code, vmid, levels, rises, RELEASE_REQUEST,
                                     rises[-1] + PERIOD / 4)
        feedback, reference = first_comparison(times, columns, RELEASE_REQUEST, worker.vdd / 2)
        return feedback - reference, feedback - rises[0] + PERIOD - LOGIC_LEAD

    return {f"release_{phase}": (lambda worker, phase=phase: job(worker, phase)) for phase in range(phases)}


def release_figures(results):
    """Worst first-edge error (signed) and latency over the tank phases."""
    errors = [error for error, _ in results]
    if not errors:
        raise MeasurementError("no release runs")
    return {"first_edge_error_s": abs(worst_magnitude(errors)), "first_edge_worst_s": worst_magnitude(errors),
            "first_edge_min_s": min(errors), "first_edge_max_s": max(errors),
            "release_latency_s": max(latency for _, latency in results)}


def envelope(times, values):
    """Peak of |values| over each cycle, at the cycle's start."""
    rises = crossings(times, values, 0.0, "rise")
    if len(rises) < 3:
        raise MeasurementError("the tank does not oscillate")
    peaks = []
    index = bisect.bisect_left(times, rises[0])
    for start, stop in zip(rises, rises[1:]):
        end = bisect.bisect_left(times, stop, index)
        peaks.append(max(abs(value) for value in values[index:end + 1]))
        index = end
    return rises[:-1], peaks


def start_time(times, values, enable, settled=START_SETTLED, within=START_WITHIN):
    """From enable until the tank's envelope stays within a share of its mean over the run's last cycles."""
    moments, peaks = envelope(times, values)
    last = [peak for moment, peak in zip(moments, peaks) if moment >= times[-1] - settled]
    before = [peak for moment, peak in zip(moments, peaks) if times[-1] - 2 * settled <= moment < times[-1] - settled]
    if len(last) < 3 or len(before) < 3:
        raise MeasurementError("too few tank cycles at the end of the start run")
    final = sum(last) / len(last)
    if abs(sum(before) / len(before) / final - 1) > START_DRIFT:
        raise MeasurementError("the tank's amplitude still moves at the end of the start run")
    outside = [moment for moment, peak in zip(moments, peaks) if abs(peak / final - 1) > within]
    if not outside:
        raise MeasurementError("the tank swings at its final amplitude from the start")
    if outside[-1] >= times[-1] - settled:
        raise MeasurementError("the tank has not settled by the end of the start run")
    later = [moment for moment in moments if moment > outside[-1]]
    return later[0] - enable


def oscillator_start(corner, code, vmid):
    """The oscillator from standby levels with vco_en rising and the filter preset, as the wake does it.

    The PFD and the reference path are left out, since in standby they load
    neither the tank nor clk_half.
    """
    vdd = corner.vdd
    enable = 1e-9
    body = [
        f"{TOP_INSTANCE} clk_out clk_half vctrl b0 b1 b2 b3 vco_en cp_en preset vdd 0 oscillator_wake",
        LOAD,
        f"vdd vdd 0 {vdd}",
        *band_sources(code, vdd),
        f"vco_en vco_en 0 pwl(0 0 {enable:.6e} 0 {enable + 50e-12:.6e} {vdd})",
        "vcp_en cp_en 0 0",
        f"vpreset preset 0 {vdd}",
        # a few hundred microvolts on the tank, about its thermal noise, so the stopped oscillator can start
        f"ikick 0 {net(TANK[0], TOP_INSTANCE)} pulse(0 3u {enable + 20e-12:.6e} 10p 10p 10p 1)",
    ]
    vectors = {"tank": f"v({net(TANK[0], TOP_INSTANCE)})-v({net(TANK[1], TOP_INSTANCE)})"}
    times, columns = corner.transient("oscillator_start", f"oscillator start from standby, band {code}", body, START_STEP,
                                      START_RUN, vectors, includes=INCLUDES)
    return start_time(times, columns["tank"], enable)


def closed_loop(corner, tuning, loop, levels):
    """Lock from preset codes and voltages, started off in phase and frequency, and the model from the same start."""
    vmid = loop.vmid
    code = min(tuning.codes, key=lambda band: abs(tuning.frequency(band, vmid) - TARGET_HZ))
    vlock = tuning.control_for(code, TARGET_HZ)
    vstart = vlock + TARGET_HZ * FREQUENCY_OFFSET / tuning.gain(code, vlock)

    # the release as in the chip, then the compared reference edge and all after it moved to START_LEAD ahead of fb
    threshold = corner.vdd / 2
    rises = [RELEASE_EDGE + index * PERIOD for index in range(RELEASE_EDGES)]
    request = RELEASE_REQUEST
    times, columns = release_run(corner, "first_edge", code, vstart, levels, rises, request, rises[-1] + PERIOD / 4)
    feedback, compared = first_comparison(times, columns, request, threshold)
    passed = [moment for moment in crossings(times, columns["ref"], threshold, "rise") if moment < compared]
    kept = [rise for rise in rises if rise < compared - PERIOD / 2]
    if len(passed) != len(kept):
        raise MeasurementError("the reference edges at the PFD do not follow the source's")
    delay = passed[-1] - kept[-1]
    first = feedback - START_LEAD - delay
    rises = kept + [first + index * PERIOD for index in range(CYCLES + 1)]
    clear_until = kept[-1] + PERIOD / 4
    stop = first + CYCLES * PERIOD + PERIOD / 4

    times, columns = release_run(corner, "loop", code, vstart, levels, rises, request, stop)
    threshold = corner.vdd / 2
    reference_edges = [moment for moment in crossings(times, columns["ref"], threshold, "rise") if moment > clear_until]
    offsets = edge_offsets(reference_edges, crossings(times, columns["fb"], threshold, "rise"), PERIOD)
    if len(offsets) < CYCLES - 2:
        raise MeasurementError(f"only {len(offsets)} reference cycles in the run")
    settled_from = reference_edges[-SETTLED_CYCLES]
    supply = average(times, columns["supply"], settled_from, times[-1])
    output_edges = [moment for moment in crossings(times, columns["clk_out"], threshold, "rise") if moment >= settled_from]
    if len(output_edges) < 2:
        raise MeasurementError("clk_out does not toggle in lock")
    output_rate = (len(output_edges) - 1) / (output_edges[-1] - output_edges[0])

    # the model from the transistor run's first edge
    index = int(numpy.searchsorted(times, reference_edges[0]))
    trajectory = PhaseModel(loop, tuning).run(code, REFERENCE_HZ, len(offsets), columns["vctrl"][index], offsets[0])
    error = model.model_error_pct(trajectory.phase_error_s, offsets)

    with open(corner.folder / "offsets.txt", "w") as output:
        output.write("# reference edge (s), transistor offset (s), model offset (s)\n")
        for moment, measured, modelled in zip(reference_edges, offsets, trajectory.phase_error_s):
            output.write(f"{moment:.6e} {measured:.6e} {modelled:.6e}\n")
    return {
        "band": code,
        "vctrl_lock_v": vlock,
        "vctrl_start_v": vstart,
        "vctrl_end_v": columns["vctrl"][-1],
        "start_error_ps": abs(offsets[0]) * 1e12,
        "phase_error_ps": abs(worst_magnitude(offsets[-SETTLED_CYCLES:])) * 1e12,
        "power_mw": -supply * corner.vdd * 1e3,
        "clk_out_ghz": output_rate / 1e9,
        "model_error_pct": error,
    }


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("loop", "lock"):
        sys.exit("usage: pll.py loop|lock")
    bench = sys.argv[1]
    corner = Corner(bench)
    characterisation, levels, phase = characterise(corner, full=bench == "loop")
    (corner.folder / "characterisation.json").write_text(json.dumps(characterisation, indent=1))
    if bench == "loop":
        figures = model.figures(characterisation)
        figures["vmid_offset_mv"] = 1e3 * vmid_offset(characterisation["vmid_v"], characterisation["window_v"])
        figures["first_edge_error_ps"] = 1e12 * characterisation["first_edge_worst_s"]
        figures["first_edge_min_ps"] = 1e12 * characterisation["first_edge_min_s"]
        figures["first_edge_max_ps"] = 1e12 * characterisation["first_edge_max_s"]
        figures["release_latency_ns"] = 1e9 * characterisation["release_latency_s"]
        figures["vco_start_ns"] = 1e9 * characterisation["vco_start_s"]
        for name in ("pn_1mhz_dbc", "fom_db", "core_power_mw"):
            figures[f"vco_{name}"] = phase[name]
        print("# jitter and phase-noise figures are estimates from .noise and simulated sensitivities")
    else:
        loop = LoopParameters.from_dict(characterisation)
        tuning = Tuning.from_dict(characterisation)
        figures = closed_loop(corner, tuning, loop, levels)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"ngspice_runs = {corner.runs}")


if __name__ == "__main__":
    main_guard("pll", main)
