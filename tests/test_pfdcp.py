import math

import numpy
import pytest

from edges import MeasurementError
from pfdcp import NEAR_PS, SWEEP_PS, fit_line, pin_skew, pump_gains, spur_dbc, static_current, tone, worst_ripple

REFERENCE = 200e6


def control_voltage(amplitude, phase=0.3, drift=2e3, count=2000, cycles=4, harmonic=0.0):
    """vctrl near 0.58 V with a 200 MHz ripple, a 400 MHz part and a steady drift, on uneven steps."""
    stop = cycles / REFERENCE
    times = [stop * (index / count) ** 1.3 for index in range(count + 1)]
    values = [0.58 + drift * moment + amplitude * math.sin(2 * math.pi * REFERENCE * moment + phase)
              + harmonic * math.sin(4 * math.pi * REFERENCE * moment) for moment in times]
    return times, values


def test_tone_of_known_ripple():
    times, values = control_voltage(1e-3, harmonic=2e-3)
    assert tone(times, values, REFERENCE, 1 / REFERENCE, 3 / REFERENCE) == pytest.approx(1e-3, rel=0.01)


def test_tone_ignores_drift_and_mean():
    times, values = control_voltage(0.0, drift=5e4)
    assert tone(times, values, REFERENCE, 0, 2 / REFERENCE) < 1e-6


def test_tone_needs_whole_periods():
    times, values = control_voltage(1e-3)
    with pytest.raises(MeasurementError):
        tone(times, values, REFERENCE, 0, 1.5 / REFERENCE)


def test_tone_window_outside_run_fails():
    times, values = control_voltage(1e-3, cycles=2)
    with pytest.raises(MeasurementError):
        tone(times, values, REFERENCE, 1 / REFERENCE, 3 / REFERENCE)


def test_tone_of_garbled_samples_fails():
    times, values = control_voltage(1e-3)
    values[500] = float("nan")
    with pytest.raises(MeasurementError):
        tone(times, values, REFERENCE, 0, 4 / REFERENCE)


def charges_for(near, wide, zero=5e-12):
    """Charge per cycle with one slope within 20 ps of lock and another beyond it."""
    table = {}
    for offset in SWEEP_PS:
        moment = offset * 1e-12
        if abs(moment) <= 20e-12:
            table[moment] = near * (moment - zero)
        else:
            edge = math.copysign(20e-12, moment)
            table[moment] = near * (edge - zero) + wide * (moment - edge)
    return table


def test_gains_of_known_pump():
    near, wide, zero = pump_gains(charges_for(400e-6, 350e-6))
    assert near == pytest.approx(400e-6, rel=1e-9)
    assert wide == pytest.approx((400e-6 * 40e-12 + 350e-6 * 560e-12) / 600e-12, rel=1e-9)
    assert zero == pytest.approx(5e-12, abs=1e-15)


def test_zero_offset_keeps_its_sign():
    _, _, zero = pump_gains(charges_for(360e-6, 360e-6, zero=-7e-12))
    assert zero == pytest.approx(-7e-12, abs=1e-15)


def test_swapped_up_and_down_fail():
    with pytest.raises(MeasurementError):
        pump_gains(charges_for(-360e-6, -360e-6))


def test_missing_point_fails():
    table = charges_for(360e-6, 360e-6)
    del table[NEAR_PS[2] * 1e-12]
    with pytest.raises(MeasurementError):
        pump_gains(table)


def test_line_of_one_abscissa_fails():
    with pytest.raises(MeasurementError):
        fit_line([1.0, 1.0], [0.0, 2.0])


def test_worst_ripple_in_both_orders():
    assert worst_ripple([1e-6, 3e-6, 2e-6]) == 3e-6
    assert worst_ripple([3e-6, 2e-6, 1e-6]) == 3e-6
    assert worst_ripple([2e-6, 1e-6, 3e-6]) == 3e-6


def test_worst_ripple_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worst_ripple([])
    with pytest.raises(MeasurementError):
        worst_ripple([1e-6, float("nan")])


def test_spur_of_known_ripple():
    assert spur_dbc(400e6, 10e-3) == pytest.approx(-40.0, abs=1e-9)
    assert spur_dbc(400e6, 20e-3) == pytest.approx(-40.0 + 20 * math.log10(2), abs=1e-9)


def test_spur_without_gain_or_ripple_fails():
    with pytest.raises(MeasurementError):
        spur_dbc(0.0, 10e-6)
    with pytest.raises(MeasurementError):
        spur_dbc(400e6, float("nan"))


def test_static_current_is_the_mean_of_up_and_down():
    assert static_current(350e-6, 370e-6) == pytest.approx(360e-6)
    assert static_current(370e-6, 350e-6) == pytest.approx(360e-6)


def test_static_current_rejects_a_pump_that_does_not_flow():
    with pytest.raises(MeasurementError):
        static_current(360e-6, -360e-6)
    with pytest.raises(MeasurementError):
        static_current(0.0, 360e-6)
    with pytest.raises(MeasurementError):
        static_current(float("nan"), 360e-6)


def test_pin_skew_is_the_mean_difference():
    assert pin_skew([-20e-12, 0.0, 300e-12], [-19.5e-12, 0.5e-12, 300.5e-12]) == pytest.approx(0.5e-12)
    assert pin_skew([0.0, 10e-12], [-1e-12, 9e-12]) == pytest.approx(-1e-12)


def test_pin_skew_rejects_a_stray_or_garbled_pin():
    with pytest.raises(MeasurementError):
        pin_skew([0.0, 10e-12], [0.0, 13e-12])
    with pytest.raises(MeasurementError):
        pin_skew([0.0, 10e-12], [0.0, -10e-12])
    with pytest.raises(MeasurementError):
        pin_skew([0.0], [float("nan")])
    with pytest.raises(MeasurementError):
        pin_skew([0.0, 10e-12], [0.0])


class FakeCorner:
    """A corner whose runs give each sweep pump a steady current and write a given log for the held pumps.

    ref and fb ramp through vdd/2 once a period, fb later by its lag and the skew.
    """

    def __init__(self, folder, log_text="", skew=0.0, edges=True):
        self.folder, self.vdd, self.log_text, self.stops = folder, 1.2, log_text, []
        self.skew, self.edges = skew, edges

    def transient(self, name, title, body, step, stop, vectors, includes=()):
        from pfdcp import PERIOD, START

        self.stops.append(stop)
        times = numpy.arange(int(round(stop / step)) + 1) * step
        columns = {}
        for label in vectors:
            if label.startswith(("ref", "fb")):
                lag = 0.0 if label.startswith("ref") else float(label[2:]) * 1e-12 + self.skew
                phase = numpy.mod(times - START - lag + PERIOD / 4, PERIOD) - PERIOD / 4
                ramp = numpy.clip(phase / 50e-12 + 0.5, 0, 1) if self.edges else numpy.zeros(len(times))
                columns[label] = list(self.vdd * ramp * (phase < PERIOD / 4))
            else:
                columns[label] = [1e-6 * float(label)] * len(times)
        return list(times), columns

    def deck(self, title, body, control, includes=()):
        return "\n".join([title, *body, *control])

    def run(self, name, text):
        log = self.folder / f"{name}.log"
        log.write_text(self.log_text)
        return log


def test_sweep_integrates_one_cycle_and_ends_with_it(tmp_path):
    from pfdcp import PERIOD, START, STEP, sweep

    corner = FakeCorner(tmp_path, skew=0.7e-12)
    charges, skew = sweep(corner)
    assert sorted(charges) == sorted(offset * 1e-12 for offset in SWEEP_PS)
    assert charges[300e-12] == pytest.approx(300e-6 * PERIOD, rel=1e-6)
    assert charges[-20e-12] == pytest.approx(-20e-6 * PERIOD, rel=1e-6)
    assert skew == pytest.approx(0.7e-12, abs=0.01e-12)
    assert START + 1.9 * PERIOD <= corner.stops[0] <= START + 1.9 * PERIOD + STEP


def test_sweep_fails_without_pin_edges_or_with_a_stray_pin(tmp_path):
    from pfdcp import sweep

    with pytest.raises(MeasurementError):
        sweep(FakeCorner(tmp_path, edges=False))
    with pytest.raises(MeasurementError):
        sweep(FakeCorner(tmp_path, skew=-3e-12))


def test_held_pumps_from_their_operating_point(tmp_path):
    from pfdcp import held

    corner = FakeCorner(tmp_path, "held_up = 3.5e-04\nheld_down = 3.7e-04\n")
    assert held(corner) == pytest.approx(360e-6)
    for text in ("held_up = 3.6e-04\n", "held_up = 3.6e-04\nheld_down = -3.6e-04\n", ""):
        with pytest.raises(MeasurementError):
            held(FakeCorner(tmp_path, text))
