"""Closed-loop phase noise and integrated jitter by source.

Every figure here is an estimate: the sources come from .noise and simulated
sensitivities at fixed bias points, not from a noisy transient.
"""

import numpy as np
from scipy.integrate import trapezoid

from model.loop import open_loop
from model.parameters import CharacterisationError

BAND_LOW_HZ = 1e4
BAND_HIGH_HZ = 1e8
POINTS = 2000
SOURCES = ("reference", "pump", "filter", "vco", "divider")


def oscillator_noise(noise, frequency_hz):
    """The free-running oscillator's S_phi (rad^2/Hz, single sided) at each offset, an estimate.

    The oscillator's table of L(f) is interpolated in log-log and must cover
    every offset asked for. Without a table, vco_dbc_1mhz falls as 1/f^2.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if noise.vco_offset_hz is None and noise.vco_dbc is None:
        return 2 * 10 ** (noise.vco_dbc_1mhz / 10) * (1e6 / frequency_hz) ** 2
    offsets = np.asarray(noise.vco_offset_hz, dtype=float)
    levels = np.asarray(noise.vco_dbc, dtype=float)
    if offsets.ndim != 1 or offsets.shape != levels.shape or len(offsets) < 2:
        raise CharacterisationError("the oscillator's noise table needs one level an offset, at least two")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(levels)) or offsets[0] <= 0 or np.any(np.diff(offsets) <= 0):
        raise CharacterisationError("the oscillator's noise table needs finite levels at positive, rising offsets")
    if np.min(frequency_hz) < offsets[0] * (1 - 1e-9) or np.max(frequency_hz) > offsets[-1] * (1 + 1e-9):
        raise CharacterisationError("the oscillator's noise table does not cover the offsets asked for")
    level = np.interp(np.log(frequency_hz), np.log(offsets), levels)
    return 2 * 10 ** (level / 10)


def phase_noise(parameters, kvco_hz_per_v, frequency_hz, output_hz, delay=True):
    """Output phase noise S_phi (rad^2/Hz, single sided) of each source, an estimate."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    noise = parameters.noise
    if noise is None:
        raise CharacterisationError("the characterisation holds no noise figures")
    divide = parameters.divide
    reference_hz = output_hz / divide
    pump_a = parameters.pump_gain_a()

    gain = open_loop(parameters, kvco_hz_per_v, frequency_hz, pump_a, delay)
    tracking = np.abs(divide * gain / (1 + gain)) ** 2
    rejection = np.abs(1 / (1 + gain)) ** 2

    # input-referred sources, seen at the PFD
    reference = 2 * 10 ** (noise.reference_dbc_floor / 10) * np.ones_like(frequency_hz)
    pump = noise.pump_a2_per_hz * noise.pump_on_s * reference_hz / (pump_a / (2 * np.pi)) ** 2 * np.ones_like(frequency_hz)
    divider = 8 * np.pi**2 * noise.divider_s_rms**2 * reference_hz * np.ones_like(frequency_hz)

    # sources at the oscillator
    filter_noise = parameters.filter_noise(frequency_hz) * (kvco_hz_per_v / frequency_hz) ** 2
    vco = oscillator_noise(noise, frequency_hz)

    return {
        "reference": reference * tracking,
        "pump": pump * tracking,
        "filter": filter_noise * rejection,
        "vco": vco * rejection,
        "divider": divider * tracking,
    }


def phase_noise_dbc(parameters, kvco_hz_per_v, frequency_hz, output_hz, delay=True):
    """L(f) in dBc/Hz of each source and their sum, for a plot (estimates)."""
    spectra = phase_noise(parameters, kvco_hz_per_v, frequency_hz, output_hz, delay)
    spectra["total"] = sum(spectra.values())
    return {name: 10 * np.log10(values / 2) for name, values in spectra.items()}


def jitter(parameters, kvco_hz_per_v, output_hz, delay=True):
    """Estimated rms jitter in seconds from 10 kHz to 100 MHz, total and by source."""
    frequency = np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, POINTS)
    spectra = phase_noise(parameters, kvco_hz_per_v, frequency, output_hz, delay)
    variance = {name: trapezoid(values, frequency) for name, values in spectra.items()}
    total = sum(variance.values())
    seconds = np.sqrt(total) / (2 * np.pi * output_hz)
    shares = {name: value / total for name, value in variance.items()}
    return seconds, shares
