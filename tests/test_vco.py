import math

import pytest

from edges import MeasurementError
from vco import (Band, add_directions, band_dwell, band_ranges, collect_bands, device_stress, divider_chain, divides_exactly,
                 hold_margins, hold_reach, largest_margin, lock_point, mos_devices, oscillator_devices, pump_window, reach_end,
                 read_cells, schedule, stress_of, swing_and_duty)

def test_band_reads_between_its_points():
    band = Band(4, [0.3, 0.55, 0.8], [6.30e9, 6.39e9, 6.465e9])
    assert band.at(0.3) == (pytest.approx(6.30e9), pytest.approx(360e6))
    assert band.at(0.425)[0] == pytest.approx(6.345e9)
    frequency, slope = band.at(0.7)
    assert frequency == pytest.approx(6.435e9)
    assert slope == pytest.approx(300e6)
    assert band.slopes() == [pytest.approx(360e6), pytest.approx(300e6)]
    assert band.reach() == (6.30e9, 6.465e9)
    assert band.solve(6.4e9, 0.3, 0.8) == pytest.approx(0.55 + 0.01e9 / 300e6)
    assert band.solve(6.32e9, 0.35, 0.8) == pytest.approx(0.3 + 0.02e9 / 360e6)
    assert band.solve(6.5e9, 0.3, 0.8) is None
    assert band.solve(6.31e9, 0.35, 0.8) is None


def test_band_that_does_not_rise_fails():
    with pytest.raises(MeasurementError):
        Band(4, [0.3, 0.55, 0.8], [6.30e9, 6.29e9, 6.465e9])
    with pytest.raises(MeasurementError):
        Band(4, [0.3, 0.55, 0.8], [6.30e9, 6.39e9, 6.38e9])
    with pytest.raises(MeasurementError):
        Band(4, [0.3, 0.55, 0.8], [6.465e9, 6.39e9, 6.30e9])
    with pytest.raises(MeasurementError):
        Band(4, [0.8, 0.55, 0.3], [6.30e9, 6.39e9, 6.465e9])
    with pytest.raises(MeasurementError):
        Band(4, [0.3, 0.55], [6.30e9, 6.39e9, 6.465e9])
    with pytest.raises(MeasurementError):
        Band(4, [0.3, 0.55, 0.8], [6.30e9, float("nan"), 6.465e9])
    with pytest.raises(MeasurementError):
        Band(4, [0.3, 0.55, 0.8], [6.30e9, 6.39e9, 6.465e9]).at(0.9)


def test_bands_gather_from_chains_in_any_order():
    results = [(0.8, (8, 9), ([6.42e9, 6.38e9], None, None)), (0.3, (9, 8), ([6.21e9, 6.25e9], None, None)),
               (0.55, (8, 9), ([6.34e9, 6.30e9], None, None))]
    for order in (results, results[::-1]):
        bands = collect_bands(order)
        assert sorted(bands) == [8, 9]
        assert bands[8].voltages == [0.3, 0.55, 0.8]
        assert bands[8].frequencies == [6.25e9, 6.34e9, 6.42e9]
        assert bands[9].frequencies == [6.21e9, 6.30e9, 6.38e9]
    with pytest.raises(MeasurementError):
        collect_bands([(0.3, (8,), ([6.4e9], None, None)), (0.8, (8,), ([6.3e9], None, None))])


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


def test_steps_that_switch_bit_1_or_2_on_dwell_longer():
    assert [band_dwell(code) for code in range(8, 16)] == [4e-9, 4e-9, 5e-9, 4e-9, 5e-9, 4e-9, 5e-9, 4e-9]
    assert {band_dwell(code) for code in range(8)} == {4e-9}


def test_hold_reach_follows_the_drift():
    assert reach_end(6.36e9, 0.3, 0.8) == 0.8
    assert reach_end(6.44e9, 0.3, 0.8) == 0.3
    assert reach_end(6.44e9, 0.8, 0.3) == 0.8
    assert hold_reach(6.36e9, 6.48e9) == pytest.approx(100 * 0.08 / 6.4)
    assert hold_reach(6.44e9, 6.37e9) == pytest.approx(100 * 0.03 / 6.4)
    assert hold_reach(6.30e9, 6.38e9) == pytest.approx(-100 * 0.02 / 6.4)
    assert hold_reach(6.50e9, 6.42e9) == pytest.approx(-100 * 0.02 / 6.4)


def test_hold_margins_take_each_band_at_the_other_extreme():
    # band 7 chosen cold runs slow when hot, band 6 chosen hot runs fast when cold
    found = {"cold": (None, None, 7, {7: 6.42e9, 6: 6.46e9}, 0.57), "hot": (None, None, 6, {6: 6.43e9, 7: 6.37e9}, 0.56)}
    readings = {"reach_hot_b7_v300": 6.31e9, "reach_hot_b7_v800": 6.45e9, "reach_cold_b6_v300": 6.36e9, "reach_cold_b6_v800": 6.53e9}
    margins = hold_margins(found, readings, 0.3, 0.8)
    assert margins["cold"] == pytest.approx(100 * 0.05 / 6.4)
    assert margins["hot"] == pytest.approx(100 * 0.04 / 6.4)
    found["hot"] = (None, None, 6, {6: 6.43e9}, 0.56)
    with pytest.raises(KeyError):
        hold_margins(found, readings, 0.3, 0.8)
    readings["reach_hot_b7_v560"] = 6.38e9
    assert hold_margins(found, readings, 0.3, 0.8)["cold"] == pytest.approx(100 * 0.05 / 6.4)


def ringing(amplitudes, step=1e-12, frequency=6.4e9, span=1e-9):
    """Tank whose peak is amplitudes[k] over the k-th span, and device nodes that follow it."""
    times, tank = [], []
    for index in range(int(len(amplitudes) * span / step)):
        moment = index * step
        times.append(moment)
        tank.append(amplitudes[int(moment / span)] * math.sin(2 * math.pi * frequency * moment))
    return times, {"tank": tank, "d": [1.2 + value / 2 for value in tank], "g": [0.6 - value / 2 for value in tank]}


def test_stress_waits_for_the_amplitude():
    times, columns = ringing([0.64] * 8)
    (stress, device, pair), amplitude = stress_of([("m1", "d", "g", "0")], ["d", "g"], times, columns, times[-1])
    assert stress == pytest.approx(1.52, abs=2e-3)
    assert (device, pair) == ("m1", "vds")
    assert amplitude == pytest.approx(0.32, abs=1e-3)
    for moving in ([0.70] * 4 + [0.66] * 4, [0.62] * 4 + [0.66] * 4):
        times, columns = ringing(moving)
        with pytest.raises(MeasurementError):
            stress_of([("m1", "d", "g", "0")], ["d", "g"], times, columns, times[-1])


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


def search(limit):
    calls = []

    def divides(margin):
        calls.append(margin)
        return margin <= limit

    return largest_margin(divides), calls


def test_margin_search_brackets_the_limit():
    assert search(0.17) == ((0.1, 0.2), [0.05, 0.4, 0.2, 0.1])
    assert search(0.25) == ((0.2, 0.4), [0.05, 0.4, 0.2])
    assert search(0.07) == ((0.05, 0.1), [0.05, 0.4, 0.2, 0.1])
    assert search(0.45) == ((0.4, None), [0.05, 0.4])
    assert search(-0.02) == ((-0.1, 0.05), [0.05, -0.1])
    assert search(-0.2) == ((None, 0.05), [0.05, -0.1])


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
    assert oscillator_devices(cells, body, "pll_top", "xpll") == [("xpll.xvco.xcore.xm1", "xpll.tankp", "xpll.tankn", "xpll.xvco.xcore.s")]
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
