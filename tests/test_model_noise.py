import math
import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent))
sys.path.insert(0, str(TESTS))

from model.noise import BAND_HIGH_HZ, BAND_LOW_HZ, POINTS, SOURCES, jitter, oscillator_noise, phase_noise_dbc
from model.parameters import BOLTZMANN, CharacterisationError, Filter, Noise, Tuning, nominal
from model.summary import jitter_point, noise_figures
from test_model_second_order import DIVIDE, KVCO, PUMP_A, R1, natural, second_order

OUTPUT_HZ = 6.4e9
REFERENCE_HZ = OUTPUT_HZ / DIVIDE
LOW, HIGH = 1e4, 1e8


def tracking_bandwidth():
    """Integral of |H|^2 from 10 kHz to 100 MHz of the type-II loop, from its closed form."""
    omega, damping = natural()
    whole = omega / 2 * (damping + 1 / (4 * damping))
    tail = (2 * damping * omega) ** 2 / (4 * math.pi**2 * HIGH)
    return whole - LOW - tail


def rejection_integral():
    """Integral of |1 - H|^2 / f^2 from 10 kHz to 100 MHz, from its closed form."""
    omega, damping = natural()
    return math.pi**2 / (2 * damping * omega) - 1 / HIGH


def loop_with(**noise):
    parameters = second_order()
    values = dict(pump_a2_per_hz=0.0, pump_on_s=0.0, filter_frequency_hz=None, filter_psd=None,
                  vco_dbc_1mhz=-400.0, divider_s_rms=0.0, reference_dbc_floor=-400.0)
    values.update(noise)
    parameters.noise = Noise(**values)
    parameters.filter = Filter(R1, parameters.filter.c1, 0.0, 0.0, 0.0)
    parameters.temp_c = -273.15
    return parameters


def estimate(parameters):
    seconds, shares = jitter(parameters, KVCO, OUTPUT_HZ, delay=False)
    return seconds, shares


def to_seconds(variance):
    return math.sqrt(variance) / (2 * math.pi * OUTPUT_HZ)


def test_reference_floor_through_the_loop():
    seconds, shares = estimate(loop_with(reference_dbc_floor=-150.0))
    expected = to_seconds(2 * 1e-15 * DIVIDE**2 * tracking_bandwidth())
    assert seconds == pytest.approx(expected, rel=0.005)
    assert shares["reference"] == pytest.approx(1.0)


def test_pump_noise_weighted_by_its_on_time():
    seconds, _ = estimate(loop_with(pump_a2_per_hz=1e-22, pump_on_s=150e-12))
    density = 1e-22 * 150e-12 * REFERENCE_HZ / (PUMP_A / (2 * math.pi)) ** 2
    assert seconds == pytest.approx(to_seconds(density * DIVIDE**2 * tracking_bandwidth()), rel=0.005)


def test_divider_edge_jitter():
    seconds, _ = estimate(loop_with(divider_s_rms=1e-12))
    density = 8 * math.pi**2 * 1e-24 * REFERENCE_HZ
    assert seconds == pytest.approx(to_seconds(density * DIVIDE**2 * tracking_bandwidth()), rel=0.005)


def test_vco_noise_high_passed():
    seconds, _ = estimate(loop_with(vco_dbc_1mhz=-100.0))
    expected = to_seconds(2 * 1e-10 * 1e12 * rejection_integral())
    assert seconds == pytest.approx(expected, rel=0.005)


def test_vco_table_on_one_over_f_squared_matches_the_figure():
    table = loop_with(vco_dbc_1mhz=-400.0, vco_offset_hz=np.array([1e4, 1e8]), vco_dbc=np.array([-60.0, -140.0]))
    seconds, _ = estimate(table)
    assert seconds == pytest.approx(to_seconds(2 * 1e-10 * 1e12 * rejection_integral()), rel=0.005)


def test_vco_table_known_levels():
    noise = Noise(0.0, 0.0, None, None, -400.0, 0.0, -400.0, np.array([1e4, 1e6, 1e8]), np.array([-50.0, -110.0, -150.0]))
    density = oscillator_noise(noise, [1e4, 1e5, 1e6, 1e7])
    # 30 dB a decade below 1 MHz (flicker), 20 above
    assert 10 * np.log10(density / 2) == pytest.approx([-50.0, -80.0, -110.0, -130.0])


def test_vco_flicker_raises_the_jitter():
    white = estimate(loop_with(vco_offset_hz=np.array([1e4, 1e6, 1e8]), vco_dbc=np.array([-70.0, -110.0, -150.0])))[0]
    flicker = estimate(loop_with(vco_offset_hz=np.array([1e4, 1e6, 1e8]), vco_dbc=np.array([-50.0, -110.0, -150.0])))[0]
    assert flicker > white


@pytest.mark.parametrize("offsets, levels", [
    (np.array([1e5, 1e8]), np.array([-90.0, -150.0])),
    (np.array([1e4, 1e7]), np.array([-70.0, -130.0])),
    (np.array([1e8, 1e4]), np.array([-150.0, -70.0])),
    (np.array([1e4, 1e8]), np.array([-70.0, np.nan])),
    (np.array([1e4, 1e6, 1e8]), np.array([-70.0, -150.0])),
    (None, np.array([-70.0, -150.0])),
])
def test_vco_table_short_or_garbled_fails(offsets, levels):
    with pytest.raises(CharacterisationError):
        estimate(loop_with(vco_offset_hz=offsets, vco_dbc=levels))


def test_resistor_noise_of_r1_alone():
    parameters = loop_with()
    parameters.temp_c = 27.0
    seconds, shares = estimate(parameters)
    four_kt_r = 4 * BOLTZMANN * 300.15 * R1
    assert seconds == pytest.approx(to_seconds(four_kt_r * KVCO**2 * rejection_integral()), rel=0.005)
    assert shares["filter"] == pytest.approx(1.0)


def test_third_order_resistor_noise_against_nodal_solution():
    loop = Filter(8e3, 15e-12, 0.3e-12, 8e3, 0.15e-12)
    frequencies = np.array([1e5, 1e6, 3e6, 1e7, 1e8])
    four_kt = 4 * BOLTZMANN * 300.15
    expected = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        y1 = 1 / (loop.r1 + 1 / (s * loop.c1))
        y3 = 1 / loop.r3
        # nodes A and out, a unit series source in R1, then in R3
        matrix = np.array([[y1 + s * loop.c2 + y3, -y3], [-y3, y3 + s * loop.c3]])
        from_r1 = np.linalg.solve(matrix, [y1, 0.0])[1]
        from_r3 = np.linalg.solve(matrix, [-y3, y3])[1]
        expected.append(four_kt * (loop.r1 * abs(from_r1) ** 2 + loop.r3 * abs(from_r3) ** 2))
    assert loop.resistor_noise(frequencies, 27.0) == pytest.approx(np.array(expected), rel=1e-9)


def test_plan_budget_and_plot_spectra():
    tuning = Tuning({0: ([0.3, 0.58, 0.8], [6.4e9 - 0.28 * 351e6, 6.4e9, 6.4e9 + 0.22 * 351e6])})
    parameters = nominal(tuning)
    seconds, shares = jitter(parameters, 351e6, OUTPUT_HZ)
    assert 0.1e-12 < seconds < 0.32e-12
    assert sum(shares.values()) == pytest.approx(1.0)
    frequencies = np.geomspace(1e4, 1e8, 50)
    spectra = phase_noise_dbc(parameters, 351e6, frequencies, OUTPUT_HZ)
    assert set(spectra) == set(SOURCES) | {"total"}
    for source in SOURCES:
        assert np.all(spectra[source] <= spectra["total"] + 1e-9)
    # the reference floor sits at -150 + 20 log 32 inside the loop bandwidth
    assert spectra["reference"][0] == pytest.approx(-150 + 20 * math.log10(32), abs=0.1)


def searched_bands():
    """Sixteen straight bands 0.8 % apart, each with its own Kvco; band 5 gives 6.4 GHz + 0.2 % at vmid."""
    voltages = [0.2, 0.35, 0.58, 0.75, 1.0]
    bands = {}
    for code in range(16):
        centre = OUTPUT_HZ * 1.002 * 1.008 ** (5 - code)
        gain = 250e6 + 10e6 * code
        bands[code] = (voltages, [centre + gain * (v - 0.58) for v in voltages])
    return Tuning(bands)


class EndsAt:
    """A band search that ends at a fixed code after one window."""

    def __init__(self, code):
        self.code = code

    def band_search(self, count_of_code, target_count):
        return type("Result", (), {"code": self.code, "count": count_of_code(self.code), "windows": 1})()

    @staticmethod
    def target_count(target_hz, reference_hz=200e6, divide=32):
        return round(2 * 256 * target_hz / (divide * reference_hz))


def test_jitter_point_is_the_searched_band_at_6g4():
    tuning = searched_bands()
    code, vctrl, kvco = jitter_point(nominal(tuning), tuning)
    assert code == 5
    assert vctrl == pytest.approx(0.58 - 0.002 * OUTPUT_HZ / 300e6, abs=1e-9)
    assert kvco == pytest.approx(300e6, rel=1e-9)


def test_jitter_point_follows_the_search_either_way():
    tuning = searched_bands()
    parameters = nominal(tuning)
    for code, gain in ((6, 310e6), (4, 290e6)):
        found, vctrl, kvco = jitter_point(parameters, tuning, EndsAt(code))
        assert found == code
        assert kvco == pytest.approx(gain, rel=1e-9)
        assert tuning.frequency(code, vctrl) == pytest.approx(OUTPUT_HZ, rel=1e-9)


def test_jitter_point_fails_when_the_searched_band_misses_6g4():
    tuning = searched_bands()
    with pytest.raises(CharacterisationError, match="does not reach"):
        jitter_point(nominal(tuning), tuning, EndsAt(0))


def test_jitter_row_is_judged_at_the_jitter_point():
    tuning = searched_bands()
    parameters = nominal(tuning)
    figures = noise_figures(parameters, tuning)
    seconds, shares = jitter(parameters, 300e6, OUTPUT_HZ)
    assert figures["jitter_code"] == 5
    assert figures["jitter_vctrl_v"] == pytest.approx(0.58 - 0.002 * OUTPUT_HZ / 300e6, abs=1e-9)
    assert figures["jitter_rms_ps"] == pytest.approx(seconds * 1e12, rel=1e-12)
    for source in SOURCES:
        assert figures[f"jitter_share_{source}_pct"] == pytest.approx(shares[source] * 100, rel=1e-12)


def test_plotted_spectrum_integrates_to_the_jitter():
    # L(f) is half the single-sided S_phi, so the rms phase is sqrt(2 x integral of L)
    tuning = searched_bands()
    parameters = nominal(tuning)
    frequencies = np.geomspace(BAND_LOW_HZ, BAND_HIGH_HZ, POINTS)
    total = 10 ** (phase_noise_dbc(parameters, 300e6, frequencies, OUTPUT_HZ)["total"] / 10)
    seconds, _ = jitter(parameters, 300e6, OUTPUT_HZ)
    assert to_seconds(2 * np.trapezoid(total, frequencies)) == pytest.approx(seconds, rel=1e-9)


def test_noise_without_noise_figures_fails():
    tuning = searched_bands()
    parameters = nominal(tuning)
    parameters.noise = None
    with pytest.raises(CharacterisationError, match="no noise"):
        jitter(parameters, 300e6, OUTPUT_HZ)
    with pytest.raises(CharacterisationError, match="no noise"):
        noise_figures(parameters, tuning)
