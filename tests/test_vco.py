import math

import pytest

from edges import MeasurementError
from vco import (Curve, add_directions, band_ranges, cycle_points, device_stress, divider_chain, divides_exactly, hold_reach,
                 largest_margin, local_fit, lock_point, mos_devices, nearest, next_candidate, oscillator_devices, pump_window,
                 read_cells, schedule, swing_and_duty)

STEP = 2e-12


def ramped_tank(f0, gain, v0, rate, duration, lag=0.0):
    """Tank whose frequency is f0 + gain (v - v0 - lag) while v ramps at rate from v0."""
    times, tank, control = [], [], []
    phase = 0.0
    for index in range(int(duration / STEP)):
        moment = index * STEP
        voltage = v0 + rate * moment
        times.append(moment)
        control.append(voltage)
        tank.append(0.4 * math.sin(phase))
        phase += 2 * math.pi * (f0 + gain * (voltage - v0 - lag)) * STEP
    return times, tank, control


def test_cycle_frequency_follows_the_ramp():
    times, tank, control = ramped_tank(6.4e9, 350e6, 0.4, 0.5 / 40e-9, 40e-9)
    points = cycle_points(times, tank, control, 1e-9, 39e-9)
    frequency, slope = local_fit(points, 0.6)
    assert frequency == pytest.approx(6.4e9 + 350e6 * 0.2, abs=0.2e6)
    assert slope == pytest.approx(350e6, rel=0.01)


def test_falling_gain_gives_a_negative_slope():
    times, tank, control = ramped_tank(6.4e9, -300e6, 0.4, 0.5 / 40e-9, 40e-9)
    frequency, slope = local_fit(cycle_points(times, tank, control, 1e-9, 39e-9), 0.5)
    assert frequency == pytest.approx(6.4e9 - 30e6, abs=0.2e6)
    assert slope == pytest.approx(-300e6, rel=0.01)


def test_rising_and_falling_ramps_cancel_a_lag():
    rise = ramped_tank(6.4e9, 350e6, 0.4, 0.5 / 40e-9, 40e-9, lag=0.01)
    fall = ramped_tank(6.4e9 + 350e6 * 0.5, 350e6, 0.9, -0.5 / 40e-9, 40e-9, lag=-0.01)
    up = cycle_points(*rise, 1e-9, 39e-9)
    down = cycle_points(*fall, 1e-9, 39e-9)
    assert local_fit(up, 0.6)[0] == pytest.approx(6.47e9 - 3.5e6, abs=0.2e6)
    curve = Curve([up, down])
    assert curve.at(0.6)[0] == pytest.approx(6.47e9, abs=0.2e6)
    f_min, f_max, slope_min, slope_max = curve.reach(0.45, 0.85)
    assert f_min == pytest.approx(6.4175e9, abs=0.3e6)
    assert f_max == pytest.approx(6.5575e9, abs=0.3e6)
    assert slope_min == pytest.approx(350e6, rel=0.02)
    assert curve.solve(6.5e9, 0.45, 0.85) == pytest.approx(0.4 + 0.1e9 / 350e6, abs=1e-3)
    assert curve.solve(6.6e9, 0.45, 0.85) is None


def test_fit_outside_the_ramp_fails():
    times, tank, control = ramped_tank(6.4e9, 350e6, 0.4, 0.5 / 40e-9, 20e-9)
    points = cycle_points(times, tank, control, 1e-9, 19e-9)
    with pytest.raises(MeasurementError):
        local_fit(points, 0.9)
    with pytest.raises(MeasurementError):
        cycle_points(times, [0.1] * len(times), control, 0, 19e-9)
    with pytest.raises(MeasurementError):
        Curve([])


def test_band_range_and_overlap():
    reaches = {0: (6.60e9, 6.80e9), 1: (6.55e9, 6.62e9), 2: (6.40e9, 6.56e9)}
    low, high, overlap, pair = band_ranges(reaches)
    assert (low, high) == (6.40e9, 6.80e9)
    assert overlap == pytest.approx(10e6)
    assert pair == (1, 2)
    reaches = {0: (6.60e9, 6.80e9), 1: (6.55e9, 6.61e9), 2: (6.40e9, 6.58e9)}
    assert band_ranges(reaches)[2:] == (pytest.approx(10e6), (0, 1))


def test_gap_between_bands_is_negative():
    reaches = {5: (6.50e9, 6.60e9), 6: (6.30e9, 6.48e9), 7: (6.20e9, 6.35e9)}
    assert band_ranges(reaches)[2:] == (pytest.approx(-20e6), (5, 6))
    with pytest.raises(MeasurementError):
        band_ranges({3: (6.5e9, 6.6e9)})
    with pytest.raises(MeasurementError):
        band_ranges({3: (6.5e9, 6.6e9), 4: (6.4e9, 6.3e9)})


class Line:
    def __init__(self, f0, gain):
        self.f0, self.gain = f0, gain

    def solve(self, target, low, high):
        voltage = (target - self.f0) / self.gain
        return voltage if low <= voltage <= high else None


def test_lock_point_prefers_the_solution_nearest_mid_rail():
    curves = {3: Line(6.2e9, 350e6), 4: Line(6.15e9, 350e6), 5: Line(6.25e9, 350e6)}
    code, voltage = lock_point(curves, 0.6, 0.35, 0.75)
    assert code == 3
    assert voltage == pytest.approx(0.2e9 / 350e6)
    with pytest.raises(MeasurementError):
        lock_point({3: Line(5.0e9, 350e6)}, 0.6, 0.35, 0.75)


def sweep():
    voltages = [0.2 + 0.005 * index for index in range(161)]
    up = [100e-6 - 1e-3 * max(0.0, v - 0.7) for v in voltages]
    down = [100e-6 - 1e-3 * max(0.0, 0.4 - v) for v in voltages]
    return voltages, up, down


def test_pump_window_edges():
    voltages, up, down = sweep()
    quiet = [(0.0, 0.0, 0.0)] * len(voltages)
    low, high, mean = pump_window(voltages, up, down, quiet, 0.55)
    assert low == pytest.approx(0.395, abs=1e-4)
    assert high == pytest.approx(0.705, abs=1e-4)
    assert mean == pytest.approx(100e-6)
    low, high, _ = pump_window(voltages, down, up, quiet, 0.55)
    assert (low, high) == (pytest.approx(0.395, abs=1e-4), pytest.approx(0.705, abs=1e-4))


def test_pump_window_ends_where_the_buffer_lets_go():
    voltages, up, down = sweep()
    errors = [(0.0, -max(0.0, v - 0.68), 0.0) for v in voltages]
    low, high, _ = pump_window(voltages, up, down, errors, 0.55)
    assert high == pytest.approx(0.70, abs=1e-4)
    assert low == pytest.approx(0.395, abs=1e-4)


def test_pump_window_without_an_end_or_middle_fails():
    voltages, up, down = sweep()
    quiet = [(0.0, 0.0, 0.0)] * len(voltages)
    with pytest.raises(MeasurementError):
        pump_window(voltages, [100e-6] * len(voltages), down, quiet, 0.55)
    with pytest.raises(MeasurementError):
        pump_window(voltages, up, down, quiet, 1.2)
    with pytest.raises(MeasurementError):
        pump_window(voltages, up[:-1], down, quiet, 0.55)
    with pytest.raises(MeasurementError):
        pump_window(voltages, [0.0] * len(voltages), [0.0] * len(voltages), quiet, 0.55)


def test_stress_picks_the_worst_pair_in_either_order():
    columns = {"d1": [1.2, 1.9, 1.2], "g1": [0.5, 0.3, 0.5], "s1": [0.0, 0.0, 0.0],
               "d2": [1.2, 1.4, 1.0], "g2": [-0.5, 0.0, 0.0], "s2": [0.1, 0.1, 0.1]}
    first = ("m1", "d1", "g1", "0")
    second = ("m2", "d2", "g2", "s2")
    assert device_stress([first, second], columns) == (pytest.approx(1.9), "m1", "vds")
    assert device_stress([second, first], columns) == (pytest.approx(1.9), "m1", "vds")
    columns["g2"] = [-0.5, -0.6, 3.1]
    assert device_stress([first, second], columns) == (pytest.approx(3.0), "m2", "vgs")
    assert device_stress([second, first], columns) == (pytest.approx(3.0), "m2", "vgs")
    columns["g2"] = [-2.0, 0.0, 0.0]
    assert device_stress([first, second], columns) == (pytest.approx(3.2), "m2", "vgd")


def test_stress_without_a_waveform_fails():
    with pytest.raises(MeasurementError):
        device_stress([("m1", "d1", "g1", "0")], {"d1": [1.0, 1.2]})
    with pytest.raises(MeasurementError):
        device_stress([("m1", "d1", "g1", "0")], {"d1": [1.0, 1.2], "g1": [0.0]})
    with pytest.raises(MeasurementError):
        device_stress([], {})


def clock(cycles, period, duty, highs, lows, edge=10e-12, step=1e-12):
    times, values = [], []
    for index in range(int(cycles * period / step)):
        moment = index * step
        cycle = int(moment / period)
        phase = moment - cycle * period
        high, low = highs[cycle % len(highs)], lows[cycle % len(lows)]
        if phase < edge:
            value = low + (high - low) * phase / edge
        elif phase < duty * period:
            value = high
        elif phase < duty * period + edge:
            value = high - (high - low) * (phase - duty * period) / edge
        else:
            value = low
        times.append(moment)
        values.append(value)
    return times, values


def test_swing_and_duty_of_a_known_clock():
    times, values = clock(44, 156.25e-12, 0.4, [1.15, 1.10], [0.05, 0.10])
    swing, duty = swing_and_duty(times, values, 1.2, start=20e-12)
    assert swing == pytest.approx(100 * 1.0 / 1.2, abs=0.05)
    assert duty == pytest.approx(40.0, abs=0.2)
    times, values = clock(44, 156.25e-12, 0.6, [1.10, 1.15], [0.10, 0.05])
    swing, duty = swing_and_duty(times, values, 1.2, start=20e-12)
    assert swing == pytest.approx(100 * 1.0 / 1.2, abs=0.05)
    assert duty == pytest.approx(60.0, abs=0.2)


def test_short_or_flat_clock_fails():
    times, values = clock(30, 156.25e-12, 0.5, [1.2], [0.0])
    with pytest.raises(MeasurementError):
        swing_and_duty(times, values, 1.2)
    with pytest.raises(MeasurementError):
        swing_and_duty(times, [0.3] * len(times), 1.2)


def test_hold_reach_follows_the_drift():
    assert hold_reach(6.36e9, 6.30e9, 6.48e9) == pytest.approx(100 * 0.08 / 6.4)
    assert hold_reach(6.36e9, 6.48e9, 6.30e9) == pytest.approx(100 * 0.08 / 6.4)
    assert hold_reach(6.44e9, 6.37e9, 6.52e9) == pytest.approx(100 * 0.03 / 6.4)
    assert hold_reach(6.30e9, 6.22e9, 6.38e9) == pytest.approx(-100 * 0.02 / 6.4)
    assert hold_reach(6.50e9, 6.42e9, 6.58e9) == pytest.approx(-100 * 0.02 / 6.4)


def test_band_walk_brackets_the_target_from_either_side():
    table = {code: 6.62e9 - 0.05e9 * code for code in range(16)}
    measured = {3: table[3], 2: table[2]}
    assert next_candidate(measured) == 4
    measured[4] = table[4]
    measured[5] = table[5]
    assert next_candidate(measured) is None
    assert nearest(measured) == 4
    measured = {9: table[9], 10: table[10], 8: table[8]}
    assert next_candidate(measured) == 7
    measured = {7: 6.38e9, 6: 6.43e9}
    assert next_candidate(measured) is None
    assert nearest(measured) == 7
    assert nearest({6: 6.43e9, 7: 6.38e9}) == 7
    assert next_candidate({0: 6.3e9}) is None
    assert next_candidate({15: 6.5e9}) is None
    with pytest.raises(MeasurementError):
        next_candidate({})


def test_division_by_exactly_32():
    frequency = 6.8e9
    rises = [1e-9 + index * 32 / frequency for index in range(6)]
    falls = [moment + 16 / frequency for moment in rises]
    assert divides_exactly(rises, falls, frequency)
    assert not divides_exactly([1e-9 + index * 31 / frequency for index in range(6)], falls, frequency)
    assert not divides_exactly([1e-9 + index * 16 / frequency for index in range(6)], falls, frequency)
    assert not divides_exactly(rises, rises[:3], frequency)
    uneven = [moment + (index % 2) * 2 / frequency for index, moment in enumerate(falls)]
    assert not divides_exactly(rises, uneven, frequency)


def test_margin_search_brackets_the_limit():
    calls = []

    def divides(margin):
        calls.append(margin)
        return margin <= 0.17

    passed, failed = largest_margin(divides)
    assert passed <= 0.17 < failed
    assert failed - passed < 0.03
    assert len(calls) == 6
    passed, failed = largest_margin(lambda margin: margin <= -0.02)
    assert passed <= -0.02 < failed
    assert largest_margin(lambda margin: False)[0] is None
    assert largest_margin(lambda margin: True)[1] is None


NETLIST = """* cells
.subckt core outp outn vdd vss
*.PININFO outp:B outn:B vdd:B vss:B
XM1 outp outn s vss sg13_lv_nmos w=1u l=0.13u
XC1 s vss cap_cmim w=1u l=1u
.ends
.subckt half in rst out vdd vss
*.PININFO in:I rst:I out:O vdd:B vss:B
XM1 out in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
.subckt conv inp inn out vdd vss
*.PININFO inp:I inn:I out:O vdd:B vss:B
XM1 out inp vss vss sg13_lv_nmos w=1u
+ l=0.13u
.ends
.subckt pd ref fb up vdd vss
*.PININFO ref:I fb:I up:O vdd:B vss:B
.ends
"""

UPPER = """.subckt vco outp outn vdd vss
xcore outp outn vdd vss core
.ends
.subckt pll_top ref fb rst vdd vss
xvco tankp tankn vdd vss vco
xconv tankn tankp clk vdd vss conv
xhalf clk rst fb vdd vss half
xpd ref fb up vdd vss pd
.ends
"""


def netlist(tmp_path, cells=NETLIST):
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "all.spice").write_text(".include cells.spice\n")
    (tmp_path / "upper.spice").write_text(UPPER)
    return read_cells([tmp_path / "all.spice", tmp_path / "upper.spice"])


def test_devices_take_top_level_names(tmp_path):
    cells = netlist(tmp_path)
    assert cells["conv"].instances[0].nodes == ["out", "inp", "vss", "vss"]
    body = ["xpll ref_in fb rst_n vdd 0 pll_top"]
    assert oscillator_devices(cells, body) == [("xpll.xvco.xcore.xm1", "xpll.tankp", "xpll.tankn", "xpll.xvco.xcore.s")]
    assert mos_devices(cells, "core", "x1", ["a", "b", "vdd", "0"]) == [("x1.xm1", "a", "b", "x1.s")]


def test_divider_chain_runs_from_fb_to_the_tank(tmp_path):
    cells = netlist(tmp_path)
    chain, loads, nets = divider_chain(cells)
    assert [instance.name for instance in chain] == ["xhalf", "xconv"]
    assert [instance.name for instance in loads] == ["xpd"]
    assert nets == ["fb", "clk"]


def test_directions_come_from_the_schematic_netlists(tmp_path):
    bare = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("*.PININFO"))
    cells = netlist(tmp_path, bare)
    with pytest.raises(MeasurementError):
        divider_chain(cells)
    schematics = tmp_path / "schematics"
    schematics.mkdir()
    for name in ("half", "conv", "pd"):
        start = NETLIST.index(f".subckt {name} ")
        (schematics / f"{name}.spice").write_text(NETLIST[start:NETLIST.index(".ends", start) + 5] + "\n")
    add_directions(cells, schematics)
    assert cells["conv"].direction("inn") == "i"
    assert cells["conv"].direction("vdd") == "b"
    assert [instance.name for instance in divider_chain(cells)[0]] == ["xhalf", "xconv"]


def test_broken_netlists_fail(tmp_path):
    with pytest.raises(MeasurementError):
        netlist(tmp_path, NETLIST.replace(".ends\n.subckt half", ".subckt half", 1))
    with pytest.raises(MeasurementError):
        read_cells([tmp_path / "absent.spice"])
    cells = netlist(tmp_path, NETLIST.replace("*.PININFO in:I rst:I out:O vdd:B vss:B\n", ""))
    with pytest.raises(MeasurementError):
        divider_chain(cells)
    cells = netlist(tmp_path)
    with pytest.raises(MeasurementError):
        mos_devices(cells, "core", "x1", ["a", "b"])


def test_schedule_switches_bands_and_ramps():
    lines, spans = schedule(1.2, [(8, 0.3, 10e-9), (8, (0.3, 0.8), 20e-9), (9, 0.3, 5e-9)])
    assert [moment for span in spans for moment in span] == pytest.approx([0.0, 10e-9, 10e-9, 30e-9, 30e-9, 35e-9])
    assert lines[0] == "vb0 b0 0 pwl(0.000000e+00 0 3.000000e-08 0 3.002000e-08 1.2)"
    assert lines[3] == "vb3 b3 0 1.2"
    assert lines[4] == ("vforce vforce 0 pwl(0.000000e+00 0.3 1.000000e-08 0.3 3.000000e-08 0.8 "
                        "3.000000e-08 0.8 3.002000e-08 0.3 3.500000e-08 0.3)")
