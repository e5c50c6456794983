import math

import numpy
import pytest

from edges import MeasurementError
from pll import divider_jitter, fit_filter, pump_window, third_order, zero_charge_offset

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


def test_filter_fit_recovers_the_components():
    fitted = fit_filter(response(PLAN))
    for key, value in PLAN.items():
        assert fitted[key] == pytest.approx(value, rel=0.02), key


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
