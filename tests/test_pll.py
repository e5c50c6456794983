import math

import numpy
import pytest

from edges import MeasurementError
from pll import (chains, divider_jitter, fb_slope, first_comparison, fit_filter, in_band_density, pump_window, readings,
                 reference_source, release_figures, start_time, third_order, vmid_offset,
                 zero_charge_offset)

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


def test_reference_source_puts_each_rise_where_asked():
    line = reference_source(1.2, [1e-9, 6e-9])
    values = [float(word) for word in line[line.index("(") + 1:-1].split()]
    moments, levels = values[0::2], values[1::2]
    assert moments[1:3] == [1e-9, 1.05e-9] and levels[1:3] == [0.0, 1.2]
    assert moments[5:7] == [6e-9, 6.05e-9]
    assert moments[3] == pytest.approx(3.5e-9)


def test_reference_source_refuses_edges_closer_than_half_a_period():
    with pytest.raises(MeasurementError):
        reference_source(1.2, [1e-9, 2e-9])


def square(times, rises, width=1e-9, level=1.2):
    return [level if any(rise <= moment < rise + width for rise in rises) else 0.0 for moment in times]


def release_columns(clear_fall, reference_rises, feedback_rises):
    times = [index * 1e-12 for index in range(20000)]
    return times, {"clear": [1.2 if moment < clear_fall else 0.0 for moment in times],
                   "ref": square(times, reference_rises), "fb": square(times, feedback_rises)}


def test_first_comparison_pairs_the_first_fb_edge_with_the_edge_after_the_clear():
    times, columns = release_columns(6.3e-9, [1e-9, 6e-9, 11e-9], [11.15e-9])
    feedback, reference = first_comparison(times, columns, 1.3e-9, 0.6)
    assert feedback - reference == pytest.approx(150e-12, abs=2e-12)


def test_first_comparison_keeps_the_sign_of_a_leading_fb_edge():
    times, columns = release_columns(6.3e-9, [1e-9, 6e-9, 11e-9], [10.8e-9])
    feedback, reference = first_comparison(times, columns, 1.3e-9, 0.6)
    assert feedback - reference == pytest.approx(-200e-12, abs=2e-12)


def test_first_comparison_skips_the_fb_edges_checked_before_the_clear():
    times, columns = release_columns(8.5e-9, [1e-9, 6e-9, 11e-9], [5.7e-9, 11.1e-9])
    feedback, reference = first_comparison(times, columns, 1.3e-9, 0.6)
    assert (feedback, reference) == (pytest.approx(11.1e-9, abs=2e-12), pytest.approx(11e-9, abs=2e-12))


def test_first_comparison_fails_without_a_release_or_with_an_edge_far_away():
    times, columns = release_columns(30e-9, [1e-9, 6e-9, 11e-9], [11.15e-9])
    with pytest.raises(MeasurementError):
        first_comparison(times, columns, 1.3e-9, 0.6)
    times, columns = release_columns(6.3e-9, [1e-9, 6e-9, 11e-9], [8e-9])
    with pytest.raises(MeasurementError):
        first_comparison(times, columns, 1.3e-9, 0.6)


def test_release_figures_take_the_worst_in_either_order():
    for results in ([(120e-12, 10e-9), (-180e-12, 10.2e-9)], [(-180e-12, 10.2e-9), (120e-12, 10e-9)]):
        figures = release_figures(results)
        assert figures["first_edge_error_s"] == pytest.approx(180e-12)
        assert figures["first_edge_worst_s"] == pytest.approx(-180e-12)
        assert figures["first_edge_min_s"] == pytest.approx(-180e-12)
        assert figures["first_edge_max_s"] == pytest.approx(120e-12)
        assert figures["release_latency_s"] == pytest.approx(10.2e-9)
    with pytest.raises(MeasurementError):
        release_figures([])


def growing_sine(rise_time, stop=30e-9, frequency=6.4e9, step=2e-12):
    times = [index * step for index in range(int(stop / step))]
    values = [0.4 * (1 - math.exp(-max(moment - 1e-9, 0.0) / rise_time)) * math.sin(2 * math.pi * frequency * moment)
              for moment in times]
    return times, values


def test_start_time_of_a_known_envelope():
    # 1 - exp(-t/tau) reaches 0.9 at tau ln 10
    times, values = growing_sine(2e-9)
    assert start_time(times, values, 1e-9) == pytest.approx(2e-9 * math.log(10), abs=0.2e-9)
    times, values = growing_sine(4e-9)
    assert start_time(times, values, 1e-9) == pytest.approx(4e-9 * math.log(10), abs=0.2e-9)


def test_start_time_fails_for_a_dead_or_unsettled_tank():
    times = [index * 2e-12 for index in range(15000)]
    with pytest.raises(MeasurementError):
        start_time(times, [0.0] * len(times), 1e-9)
    times, values = growing_sine(20e-9)
    with pytest.raises(MeasurementError):
        start_time(times, values, 1e-9)


class ChargeCorner:
    """A corner whose pump run gives each cycle a current of 1 uA per ps of offset, an up pulse of 120 ps
    in the aligned cycle, and ref and fb ramping through vdd/2 at the PFD pins, fb later by the offset and the skew."""

    def __init__(self, skew=0.0):
        self.vdd, self.skew = 1.2, skew

    def transient(self, name, title, body, step, stop, vectors, includes=()):
        from pll import PERIOD, PUMP_OFFSETS

        start = 4e-9
        times = numpy.arange(int(round(stop / step)) + 1) * step
        cycle = numpy.clip(numpy.round((times - start) / PERIOD).astype(int), 0, len(PUMP_OFFSETS))
        offsets = numpy.array((0,) + PUMP_OFFSETS, dtype=float)[cycle] * 1e-12
        aligned = start + (1 + PUMP_OFFSETS.index(0)) * PERIOD

        def ramp(moment):
            phase = numpy.mod(times - moment + PERIOD / 4, PERIOD) - PERIOD / 4
            return list(self.vdd * numpy.clip(phase / 50e-12 + 0.5, 0, 1) * (phase < PERIOD / 4))

        reference = ramp(start + 30e-12)
        feedback = numpy.array(ramp(start + 30e-12 + self.skew))
        # each fb edge moved by its cycle's offset
        feedback = numpy.interp(times - offsets, times, feedback)
        up = numpy.where((times > aligned) & (times < aligned + 120e-12), self.vdd, 0.0)
        columns = {"current": list(offsets * 1e6), "up": list(up), "ref": reference, "fb": list(feedback)}
        return list(times), {label: columns[label] for label in vectors}


def test_pump_charge_takes_the_offsets_at_the_pins(monkeypatch):
    import pll

    monkeypatch.setattr(pll, "bias_instance", lambda corner: "xbias")
    table, on_time = pll.pump_charge(ChargeCorner(skew=0.4e-12), 0.55)
    errors = numpy.array(table["error_s"])
    assert errors == pytest.approx(numpy.array(pll.PUMP_OFFSETS) * 1e-12 + 0.4e-12, abs=0.02e-12)
    assert table["charge_c"][pll.PUMP_OFFSETS.index(40)] == pytest.approx(40e-6 * pll.PERIOD, rel=1e-3)
    assert table["charge_c"][pll.PUMP_OFFSETS.index(-150)] == pytest.approx(-150e-6 * pll.PERIOD, rel=1e-3)
    assert on_time == pytest.approx(120e-12, abs=5e-12)


def test_pump_charge_fails_when_the_pins_stray_from_the_sources(monkeypatch):
    import pll

    monkeypatch.setattr(pll, "bias_instance", lambda corner: "xbias")
    with pytest.raises(MeasurementError):
        pll.pump_charge(ChargeCorner(skew=3e-12), 0.55)
