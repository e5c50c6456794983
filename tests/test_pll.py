import math

import numpy
import pytest

from edges import MeasurementError
from pll import (PERIOD, chains, divider_jitter, fb_slope, fit_filter, in_band_density, pump_window, readings, reference_points,
                 third_order, vmid_offset, zero_charge_offset)

PLAN = {"r1_ohm": 8e3, "c1_f": 15e-12, "c2_f": 0.3e-12, "r3_ohm": 8e3, "c3_f": 0.2e-12}


def test_zero_charge_offset_of_a_known_line():
    errors = [-20e-12, -10e-12, 0.0, 10e-12, 20e-12]
    charge = {"error_s": errors, "charge_c": [360e-6 * (error - 3e-12) for error in errors]}
    assert zero_charge_offset(charge) == pytest.approx(3e-12, abs=1e-15)


def test_pump_of_the_wrong_sign_has_no_zero():
    errors = [-20e-12, -10e-12, 0.0, 10e-12, 20e-12]
    charge = {"error_s": errors, "charge_c": [-360e-6 * (error - 3e-12) for error in errors]}
    with pytest.raises(MeasurementError):
        zero_charge_offset(charge)


def response(values):
    frequency = numpy.logspace(4, 9, 101)
    z = third_order(frequency, *(values[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")))
    return {"frequency_hz": frequency.tolist(), "z_real_ohm": z.real.tolist(), "z_imag_ohm": z.imag.tolist()}


def test_filter_fit_recovers_the_zero_and_the_response():
    # up to 50 MHz R3 trades against C2 and C3, so the fit promises R1, C1 and the response there
    fitted = fit_filter(response(PLAN))
    for key in ("r1_ohm", "c1_f"):
        assert fitted[key] == pytest.approx(PLAN[key], rel=0.02), key
    frequency = numpy.logspace(4, math.log10(50e6), 40)
    ratio = third_order(frequency, *(fitted[key] for key in PLAN)) / third_order(frequency, *PLAN.values())
    assert numpy.max(numpy.abs(ratio - 1)) < 0.01


def test_filter_fit_sees_a_factor_of_two_in_c1():
    fitted = fit_filter(response(dict(PLAN, c1_f=30e-12)))
    assert fitted["c1_f"] == pytest.approx(30e-12, rel=0.02)


def test_third_order_starts_as_the_total_capacitance():
    z = third_order([1e3], *PLAN.values())[0]
    total = PLAN["c1_f"] + PLAN["c2_f"] + PLAN["c3_f"]
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 1e3 * total), rel=1e-3)
    assert numpy.angle(z, deg=True) == pytest.approx(-90, abs=1)


def test_filter_fit_rejects_a_response_it_cannot_follow():
    bad = response(PLAN)
    bad["z_imag_ohm"] = [-value for value in bad["z_imag_ohm"]]
    with pytest.raises(MeasurementError):
        fit_filter(bad)


def sweep(up_scale=1.0):
    voltage = numpy.linspace(0.15, 1.05, 91)
    up = 360e-6 * numpy.clip((1.0 - voltage) / 0.2, 0, 1) * up_scale
    down = 360e-6 * numpy.clip((voltage - 0.1) / 0.2, 0, 1)
    buffer_error = numpy.where(voltage > 0.95, 0.05, 0.0)
    return voltage, up, down, buffer_error


def test_pump_window_of_a_known_sweep():
    low, high = pump_window(*sweep(), vmid=0.58)
    assert low == pytest.approx(0.29, abs=0.011)
    assert high == pytest.approx(0.81, abs=0.011)


def test_pump_window_fails_when_the_currents_differ_at_mid_rail():
    with pytest.raises(MeasurementError):
        pump_window(*sweep(up_scale=1.2), vmid=0.58)


def test_pump_window_rejects_columns_of_unequal_length():
    voltage, up, down, buffer_error = sweep()
    with pytest.raises(MeasurementError):
        pump_window(voltage, up[:-1], down, buffer_error, vmid=0.58)


def test_divider_jitter_of_a_known_slew():
    # kT/C on 10 fF at 27 C is 0.643 mV, over 40 V/ns
    assert divider_jitter(type("Corner", (), {"temperature": 27.0})(), 40e9) == pytest.approx(16.1e-15, rel=0.01)


def test_in_band_density_of_a_flat_spectrum():
    frequency = numpy.geomspace(1e4, 1e8, 41)
    assert in_band_density(frequency, numpy.full(41, 14e-12)) == pytest.approx((14e-12) ** 2, rel=1e-3)


def test_in_band_density_weights_the_band_linearly():
    # 10 pA below 1 MHz and 20 pA above: the upper 9 MHz of the 10 MHz band dominate
    frequency = numpy.geomspace(1e4, 1e8, 401)
    current = numpy.where(frequency < 1e6, 10e-12, 20e-12)
    expected = ((1e6 - 1e4) * 100e-24 + 9e6 * 400e-24) / (1e7 - 1e4)
    assert in_band_density(frequency, current) == pytest.approx(expected, rel=0.01)
    assert in_band_density(frequency, current[::-1]) < 0.5 * expected


def test_in_band_density_refuses_a_short_or_garbled_spectrum():
    with pytest.raises(MeasurementError):
        in_band_density(numpy.geomspace(1e6, 1e8, 21), numpy.full(21, 1e-11))
    frequency = numpy.geomspace(1e4, 1e8, 21)
    current = numpy.full(21, 1e-11)
    current[3] = numpy.nan
    with pytest.raises(MeasurementError):
        in_band_density(frequency, current)


def test_vmid_offset_from_the_window_centre():
    assert vmid_offset(0.5674, (0.31, 0.82)) == pytest.approx(0.0024)
    assert vmid_offset(0.55, (0.31, 0.82)) == pytest.approx(-0.015)
    assert vmid_offset(0.60, (0.40, 0.70)) == pytest.approx(0.05)


def test_vmid_outside_the_window_fails():
    for window in ((0.60, 0.82), (0.31, 0.55), (0.31, 0.5674)):
        with pytest.raises(MeasurementError):
            vmid_offset(0.5674, window)


def test_chains_step_away_from_the_settled_band():
    assert chains(range(16)) == [tuple(range(8, 16)), tuple(range(7, -1, -1))]
    assert chains([12, 3, 9, 1]) == [(9, 12), (3, 1)]
    assert chains([5]) == [(5,)]
    assert chains([8]) == [(8,)]


def test_readings_gather_chains_by_band_and_voltage():
    results = [(0.31, (8, 9), [6.25e9, 6.21e9]), (0.82, (7,), [6.47e9]), (0.31, (7,), [6.30e9])]
    assert readings(results) == {8: {0.31: 6.25e9}, 9: {0.31: 6.21e9}, 7: {0.82: 6.47e9, 0.31: 6.30e9}}


def test_fb_slope_reads_the_last_rising_edge():
    times = [0.0, 1e-11, 2e-11, 3e-11, 4e-11]
    values = [0.0, 0.6, 1.2, 0.6, 0.0]
    assert fb_slope(times, values, [0.5e-11]) == pytest.approx(0.6 / 1e-11)
    ramp = [0.0, 0.3, 0.6, 0.9, 1.2]
    assert fb_slope(times, ramp, [0.5e-11, 3.5e-11]) == pytest.approx(0.3 / 1e-11)


def test_fb_slope_without_an_edge_fails():
    with pytest.raises(MeasurementError):
        fb_slope([0.0, 1e-11], [0.0, 0.0], [])


def test_reference_step_moves_only_the_later_cycles():
    points = reference_points(1.2, 2.7e-9, 18e-9, -0.4e-9, 8e-9)
    rises = [moment for (moment, level), (_, before) in zip(points[1:], points[:-1]) if level == 0.0 and before == 0.0]
    assert rises == pytest.approx([2.7e-9, 7.7e-9, 12.3e-9, 17.3e-9], abs=1e-15)
    assert all(later[0] > earlier[0] for earlier, later in zip(points[:-1], points[1:]))
    assert max(level for _, level in points) == 1.2


def test_reference_step_of_the_other_sign_moves_later():
    points = reference_points(1.2, 2.7e-9, 13e-9, 0.4e-9, 8e-9)
    rises = [moment for (moment, level), (_, before) in zip(points[1:], points[:-1]) if level == 0.0 and before == 0.0]
    assert rises == pytest.approx([2.7e-9, 7.7e-9, 13.1e-9], abs=1e-15)


def test_reference_step_into_the_cycle_before_fails():
    with pytest.raises(MeasurementError):
        reference_points(1.2, 2.7e-9, 18e-9, -0.5 * PERIOD, 8e-9)
