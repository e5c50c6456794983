"""Open and closed loop of the charge-pump PLL in the frequency domain."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from model.parameters import CharacterisationError

TARGETS_HZ = (6.24e9, 6.40e9, 6.56e9)


def open_loop(parameters, kvco_hz_per_v, frequency_hz, pump_a=None, delay=True):
    """G(jw) = Icp/(2 pi) Z Kvco/s / N exp(-s Tref/2), with Kvco in rad/s/V."""
    pump_a = parameters.pump_gain_a() if pump_a is None else pump_a
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    s = 2j * np.pi * frequency_hz
    gain = pump_a / (2 * np.pi) * parameters.impedance(frequency_hz) * 2 * np.pi * kvco_hz_per_v / s / parameters.divide
    if delay:
        gain = gain * np.exp(-s * parameters.period_s / 2)
    return gain


def open_loop_phase_deg(parameters, kvco_hz_per_v, frequency_hz, pump_a=None, delay=True):
    """Phase of G, unwrapped from -180 deg at low frequency for a positive loop gain.

    The phase of Z*s starts near zero below the zero, which fixes the branch. A
    negative loop gain (a pump or oscillator of the wrong sign) adds -180 deg.
    """
    pump_a = parameters.pump_gain_a() if pump_a is None else pump_a
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    scaled = parameters.impedance(frequency_hz) * 2j * np.pi * frequency_hz
    phase = np.unwrap(np.angle(scaled))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase = phase - np.pi
    if delay:
        phase = phase - np.pi * frequency_hz * parameters.period_s
    if pump_a * kvco_hz_per_v < 0:
        phase = phase - np.pi
    return np.degrees(phase)


@dataclass
class LoopFigures:
    crossover_hz: float
    phase_margin_deg: float
    bandwidth_hz: float
    peaking_db: float


def _grid(parameters):
    low, high = 1e4, 1e9
    if parameters.filter_ac is not None:
        low = max(low, parameters.filter_ac[0][0])
        high = min(high, parameters.filter_ac[0][-1])
    return np.geomspace(low, high, 1200)


def loop_figures(parameters, kvco_hz_per_v, pump_a=None, delay=True):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of ref-to-output phase."""
    pump_a = parameters.pump_gain_a() if pump_a is None else pump_a
    grid = _grid(parameters)

    def magnitude(frequency):
        return np.abs(open_loop(parameters, kvco_hz_per_v, frequency, pump_a, delay))

    def closed(frequency):
        gain = open_loop(parameters, kvco_hz_per_v, frequency, pump_a, delay)
        return np.abs(gain / (1 + gain))

    # crossover: last fall of |G| through one
    above = magnitude(grid) >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise CharacterisationError("open-loop gain never falls through one inside the frequency range")
    index = falls[-1]
    crossover = brentq(lambda f: magnitude(f) - 1, grid[index], grid[index + 1], xtol=1e-3, rtol=1e-10)
    phase = open_loop_phase_deg(parameters, kvco_hz_per_v, np.concatenate((grid[grid < crossover], [crossover])), pump_a, delay)[-1]
    margin = 180.0 + phase

    # bandwidth: last fall of |H| through -3 dB
    response = closed(grid)
    level = 1 / np.sqrt(2)
    passing = response >= level
    falls = np.nonzero(passing[:-1] & ~passing[1:])[0]
    if len(falls) == 0 or response[0] < level:
        raise CharacterisationError("closed-loop response has no -3 dB point inside the frequency range")
    index = falls[-1]
    bandwidth = brentq(lambda f: closed(f) - level, grid[index], grid[index + 1], xtol=1e-3, rtol=1e-10)
    peaking = 20 * np.log10(np.max(response))
    return LoopFigures(crossover, float(margin), bandwidth, float(peaking))


@dataclass
class BandPoint:
    code: int
    vctrl_v: float
    kvco_hz_per_v: float
    figures: LoopFigures


def serving_bands(tuning, window, targets=TARGETS_HZ):
    """Codes that reach each target inside the window."""
    return {target: [code for code in tuning.codes if tuning.serves(code, target, window)] for target in targets}


def band_sweep(parameters, tuning, targets=TARGETS_HZ):
    """Loop figures in every serving band at every window voltage."""
    serving = serving_bands(tuning, parameters.window_v, targets)
    for target, codes in serving.items():
        if not codes:
            raise CharacterisationError(f"no band reaches {target / 1e9:.2f} GHz inside the window")
    codes = sorted({code for codes in serving.values() for code in codes})
    pump_a = parameters.pump_gain_a()
    points = []
    for code in codes:
        for vctrl in tuning.voltages(code, parameters.window_v):
            kvco = tuning.gain(code, vctrl)
            points.append(BandPoint(code, float(vctrl), kvco, loop_figures(parameters, kvco, pump_a)))
    return serving, points
