import math
import re

import pytest

from edges import MeasurementError, crossings
from isf import (BIAS_SOURCES, BOLTZMANN, CHARGE, STEP_SKIP, at_offset, by_source, check_ratio, cycle_phase, dbc_at,
                 device_totals, differential_isf, fit_sensitivities, flicker_sideband, fm_sideband, fold, group_spectra,
                 header_temperature, kick_plan, kick_sources, loss_resistance, median, node_weights, noise_groups,
                 periodic_fit, periodic_mean, phase_steps, phase_track, read_raw, single_sideband, step_schedule,
                 worst_share_pct)

FREQUENCY = 6.4e9
PERIOD = 1 / FREQUENCY
STEP = PERIOD / 200


def sine(shifts, cycles=40, amplitude=0.6):
    """Sampled sine whose phase jumps by shift (rad) at each moment in shifts."""
    times, values = [], []
    for index in range(int(cycles * 200)):
        moment = index * STEP
        phase = 2 * math.pi * FREQUENCY * moment + 0.3
        phase += sum(shift for when, shift in shifts if moment >= when)
        times.append(moment)
        values.append(amplitude * math.sin(phase))
    return times, values


def all_crossings(times, values):
    return sorted(crossings(times, values, 0.0, "rise") + crossings(times, values, 0.0, "fall"))


# phase shift from crossings

def test_known_phase_steps_with_their_signs():
    kicks = [(10.2 * PERIOD, 0.012), (20.7 * PERIOD, -0.005)]
    reference = all_crossings(*sine([]))
    kicked = all_crossings(*sine(kicks))
    track = phase_track(reference, kicked, PERIOD)
    steps, drifts = phase_steps(track, [when for when, _ in kicks], 39 * PERIOD)
    assert steps[0] == pytest.approx(0.012, abs=2e-5)
    assert steps[1] == pytest.approx(-0.005, abs=2e-5)
    assert max(abs(drift) for drift in drifts) < 2e-5


def test_lead_is_positive():
    reference = all_crossings(*sine([]))
    kicked = all_crossings(*sine([(0.0, 0.02)]))
    track = phase_track(reference, kicked, PERIOD)
    assert all(phase == pytest.approx(0.02, abs=2e-5) for _, phase in track)


def test_unequal_crossing_counts_fail():
    reference = all_crossings(*sine([]))
    with pytest.raises(MeasurementError):
        phase_track(reference, reference[:-1], PERIOD)


def test_slipped_crossing_fails():
    reference = all_crossings(*sine([]))
    kicked = list(reference)
    kicked[5] += PERIOD / 3
    with pytest.raises(MeasurementError):
        phase_track(reference, kicked, PERIOD)


def test_kicks_out_of_order_fail():
    track = phase_track(*[all_crossings(*sine([]))] * 2, PERIOD)
    with pytest.raises(MeasurementError):
        phase_steps(track, [20 * PERIOD, 10 * PERIOD], 39 * PERIOD)
    with pytest.raises(MeasurementError):
        phase_steps(track, [0.5 * PERIOD], 39 * PERIOD)


def test_cycle_phase_quarter_cycle():
    rises = [0.0, PERIOD, 2 * PERIOD]
    assert cycle_phase(rises, 1.25 * PERIOD) == pytest.approx(math.pi / 2)
    with pytest.raises(MeasurementError):
        cycle_phase(rises, 3 * PERIOD)


# ISF normalisation

def test_cosine_isf_rms_is_one_over_root_two():
    phases = [2 * math.pi * index / 12 + 0.05 * (index % 3) for index in range(12)]
    squares = [math.cos(phase) ** 2 for phase in phases]
    assert math.sqrt(periodic_mean(phases, squares)) == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_ideal_tank_isf_across_the_tank():
    q_max = 0.2e-12
    phases = [2 * math.pi * index / 12 + 0.1 for index in range(12)]
    node = [math.cos(phase) / (2 * q_max) for phase in phases]
    grid = [2 * math.pi * index / 72 for index in range(72)]
    isf = differential_isf(phases, node, q_max, grid)
    assert isf[0] == pytest.approx(1.0, abs=1e-6)
    assert isf[36] == pytest.approx(-1.0, abs=1e-6)
    assert math.sqrt(periodic_mean(grid, [value * value for value in isf])) == pytest.approx(1 / math.sqrt(2), rel=0.01)


def test_periodic_mean_of_offset_sine():
    phases = [2 * math.pi * index / 16 for index in range(16)]
    assert periodic_mean(phases, [2 + math.sin(phase) for phase in phases]) == pytest.approx(2.0, abs=1e-9)


def test_periodic_fit_wraps_and_keeps_harmonics():
    phases = [2 * math.pi * index / 12 + 0.03 * (index % 2) for index in range(12)]
    fit = periodic_fit(phases, [math.cos(phase) + 0.3 * math.sin(2 * phase) for phase in phases])
    assert fit(2 * math.pi - 0.01) == pytest.approx(math.cos(0.01) - 0.3 * math.sin(0.02), abs=1e-9)
    assert fit(3 * math.pi + 0.4) == pytest.approx(-math.cos(0.4) + 0.3 * math.sin(0.8), abs=1e-9)


def test_periodic_fit_refuses_garbage():
    with pytest.raises(MeasurementError):
        periodic_fit([0.0, 1.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        periodic_fit([0.0, 2.0, 4.0], [1.0, float("nan"), 2.0])
    with pytest.raises(MeasurementError):
        periodic_fit([1.0, 1.0, 1.0, 1.0, 1.0], [1.0, 2.0, 3.0, 4.0, 5.0])


def test_gap_in_the_cycle_fails():
    with pytest.raises(MeasurementError):
        periodic_mean([0.0, 0.5, 1.0, 1.5], [1.0] * 4)


def test_repeated_phase_fails():
    phases = [2 * math.pi * index / 8 for index in range(8)] + [0.0]
    with pytest.raises(MeasurementError):
        periodic_mean(phases, [1.0] * 9)


# L(f)

def test_ideal_tank_matches_leeson():
    resistance, capacitance, amplitude, offset = 800.0, 0.3e-12, 0.6, 1e6
    q_max = capacitance * amplitude
    density = 4 * BOLTZMANN * 300 / resistance
    phases = [2 * math.pi * index / 32 for index in range(32)]
    weighted = periodic_mean(phases, [(math.cos(phase) / q_max) ** 2 * density for phase in phases])
    expected = BOLTZMANN * 300 / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * math.pi * offset) ** 2)
    assert single_sideband(weighted, offset) == pytest.approx(expected, rel=1e-6)


def test_twenty_db_a_decade():
    assert dbc_at(1e6, -112.0) == pytest.approx(-112.0)
    assert dbc_at(10e6, -112.0) == pytest.approx(-132.0)
    assert dbc_at(100e3, -112.0) == pytest.approx(-92.0)
    with pytest.raises(ValueError):
        dbc_at(0.0, -112.0)


def test_negative_or_undefined_power_fails():
    with pytest.raises(MeasurementError):
        single_sideband(-1e-30, 1e6)
    with pytest.raises(MeasurementError):
        single_sideband(float("nan"), 1e6)


# worst and middle values

def test_worst_share_in_both_orders():
    assert worst_share_pct([0.1, -0.3], [1.0, -2.0]) == pytest.approx(15.0)
    assert worst_share_pct([-0.3, 0.1], [-2.0, 1.0]) == pytest.approx(15.0)
    with pytest.raises(MeasurementError):
        worst_share_pct([0.1], [0.0])


def test_median_in_both_orders():
    assert median([3.0, 1.0, 2.0]) == 2.0
    assert median([1.0, 3.0, 2.0]) == 2.0
    assert median([4.0, 1.0]) == 2.5
    with pytest.raises(MeasurementError):
        median([])


def test_check_ratio_takes_the_largest_partner_in_both_orders():
    assert check_ratio([(0.001, 0.0004), (-0.004, -0.002)]) == pytest.approx(0.5)
    assert check_ratio([(-0.004, -0.002), (0.001, 0.0004)]) == pytest.approx(0.5)
    with pytest.raises(MeasurementError):
        check_ratio([])
    with pytest.raises(MeasurementError):
        check_ratio([(0.0, 0.001)])


# noise densities over the cycle

def test_fold_recovers_a_cyclostationary_density():
    times, values = sine([], cycles=6)
    densities = [1e-22 * (1 + value) for value in values]
    rises = crossings(times, values, 0.0, "rise")
    phases = [math.pi / 2, math.pi, 3 * math.pi / 2]
    folded = fold(times, densities, rises, phases)
    assert folded == pytest.approx([1.6e-22, 1e-22, 0.4e-22], rel=1e-3)
    with pytest.raises(MeasurementError):
        fold(times, densities, rises[:1], phases)


# coil loss and header

def test_branch_resistance():
    current = [1e-3 * math.sin(index / 5) for index in range(100)]
    voltage = [2.5 * value for value in current]
    assert loss_resistance(voltage, current) == pytest.approx(2.5)
    with pytest.raises(MeasurementError):
        loss_resistance([0.0] * 10, [0.0] * 10)


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ss_hot\n.lib nokit.lib mos_ss\n.temp 125\n.param vdd=1.14\n")
    assert header_temperature(header) == 125.0
    header.write_text("* ss_hot\n.temp hot\n")
    with pytest.raises(MeasurementError):
        header_temperature(header)
    header.write_text("* no temperature\n")
    with pytest.raises(MeasurementError):
        header_temperature(header)
    with pytest.raises(MeasurementError):
        header_temperature(tmp_path / "missing.spice")


# kick plan

def test_plan_balances_charge_and_keeps_order():
    plan = kick_plan(PERIOD, 10e-9)
    times = [moment for *_, moment in plan]
    assert times == sorted(times)
    grid = [charge for node, charge, _, _ in plan if node in CHARGE and abs(charge) == CHARGE[node]]
    assert sum(1 for charge in grid if charge > 0) == sum(1 for charge in grid if charge < 0)
    assert 20 <= len(plan) <= 50


def test_reference_keeps_the_kicked_breakpoints():
    plan = kick_plan(PERIOD, 10e-9)
    kicked, reference = kick_sources(plan, 1.0), kick_sources(plan, 0.0)

    def breakpoints(line):
        return line.split("pwl(")[1].split()[::2]
    assert [breakpoints(line) for line in kicked] == [breakpoints(line) for line in reference]
    assert all(float(value) == 0.0 for line in reference for value in line.rstrip(")").split("pwl(")[1].split()[1::2])


# flicker through the cycle mean

def test_flicker_of_a_constant_sensitivity():
    grid = [2 * math.pi * index / 36 for index in range(36)]
    power = flicker_sideband(grid, [2e12] * 36, [4e-16] * 36, 1e6)
    expected = (2e12 * 2e-8) ** 2 / 1e6 / (2 * (2 * math.pi * 1e6) ** 2)
    assert power == pytest.approx(expected, rel=1e-9)
    assert flicker_sideband(grid, [2e12] * 36, [4e-16] * 36, 1e5) == pytest.approx(1000 * expected, rel=1e-9)


def test_flicker_cancels_over_an_odd_sensitivity():
    grid = [2 * math.pi * index / 36 for index in range(36)]
    assert flicker_sideband(grid, [math.cos(phase) for phase in grid], [1e-15] * 36, 1e6) == pytest.approx(0.0, abs=1e-40)


def test_flicker_follows_the_modulation():
    grid = [2 * math.pi * index / 36 for index in range(36)]
    gated = [1e-15 if math.cos(phase) > 0 else 0.0 for phase in grid]
    assert flicker_sideband(grid, [math.cos(phase) for phase in grid], gated, 1e6) > 0


def test_negative_flicker_density_fails():
    grid = [2 * math.pi * index / 36 for index in range(36)]
    with pytest.raises(MeasurementError):
        flicker_sideband(grid, [1.0] * 36, [1e-15] * 35 + [-1e-15], 1e6)


# bias node sensitivities

def test_schedule_pushes_one_group_at_a_time():
    spans, windows, stop = step_schedule(3, lead=5e-9, dwell=2e-9)
    assert spans == [pytest.approx((5e-9, 7e-9)), pytest.approx((9e-9, 11e-9)), pytest.approx((13e-9, 15e-9))]
    assert [pushed for *_, pushed in windows] == [None, 0, None, 1, None, 2, None]
    assert stop == pytest.approx(17e-9)
    assert all(end - start == pytest.approx(2e-9 - STEP_SKIP) for start, end, _ in windows)


def synthetic_rows(gains, steps, drift=0.3e6):
    """Readings of a schedule where each push moves its own level by steps[name] and the frequency by gain x step."""
    spans, windows, _ = step_schedule(len(gains))
    names = list(gains)
    rows = []
    for start, end, pushed in windows:
        middle = 0.5 * (start + end)
        levels = {name: 0.5 + 0.01 * index + (steps[name] if pushed == index else 0.0) + 2e6 * (middle - 5e-9) ** 2
                  for index, name in enumerate(names)}
        value = 6.4e9 + drift * middle * 1e9 + (gains[names[pushed]] * steps[names[pushed]] if pushed is not None else 0.0)
        rows.append((middle, value, levels, None if pushed is None else names[pushed]))
    return rows


def test_sensitivities_with_drift_in_both_orders():
    steps = {"a": 0.02, "b": 0.01, "c": -0.03, "d": 0.005}
    for gains in ({"a": -150e6, "b": -5e6, "c": 40e6, "d": 1e6}, {"a": 40e6, "b": -5e6, "c": -150e6, "d": 1e6}):
        found, residual = fit_sensitivities(synthetic_rows(gains, steps), list(gains))
        for name, gain in gains.items():
            assert found[name] == pytest.approx(gain, rel=1e-6)
        assert residual < 1.0


def test_group_that_barely_moves_fails():
    with pytest.raises(MeasurementError):
        fit_sensitivities(synthetic_rows({"a": 1e8, "b": 1e7, "c": 1e7, "d": 1e7}, {"a": 0.02, "b": 0.0002, "c": 0.02, "d": 0.02}),
                          ["a", "b", "c", "d"])


def test_group_never_pushed_fails():
    rows = [(moment, value, levels, None if pushed == "b" else pushed)
            for moment, value, levels, pushed in synthetic_rows(dict.fromkeys("abcd", 1e7), dict.fromkeys("abcd", 0.02))]
    with pytest.raises(MeasurementError):
        fit_sensitivities(rows, list("abcd"))


def test_too_few_readings_fail():
    with pytest.raises(MeasurementError):
        fit_sensitivities(synthetic_rows({"a": 1e8}, {"a": 0.02})[:2], ["a"])


def test_weights_share_a_group():
    weights = node_weights({"pair": 2e8}, groups=(("pair", ("x.p", "x.n"), 1e-6),))
    assert weights == {"x.p": 1e8, "x.n": 1e8}


# noise tables

RAW = """Title: test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 2
Variables:
{variables}
Values:
{values}
"""


def raw_text(vectors):
    names = list(vectors)
    variables = "\n".join(f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names))
    rows = []
    for point in range(2):
        for index, name in enumerate(names):
            rows.append(f"{point if index == 0 else ''}\t{vectors[name][point]:.6e}")
    return RAW.format(count=len(names), variables=variables, values="\n".join(rows))


GROUPS = [("core", r"\.x\.xm1\."), ("ladder", r"\.x\.xr4\."), ("bias_currents", r".")]


def test_raw_and_groups(tmp_path):
    vectors = {"frequency": [1e4, 1e6], "onoise_spectrum": [5.0, 0.5], "onoise_n.x.xm1.nmos": [3.0, 0.3],
               "onoise_n.x.xm1.nmos_flicker": [2.9, 0.1], "onoise_n.x.xr4.nr1_body thermal": [4.0, 0.4],
               "onoise_n.x.xr4.nr1": [4.0, 0.4], "onoise_n.x.xm9.nmos": [0.0, 0.0]}
    path = tmp_path / "noise.raw"
    path.write_text(raw_text(vectors))
    read = read_raw(path)
    assert read["onoise_n.x.xr4.nr1_body thermal"] == pytest.approx([4.0, 0.4])
    frequency, powers = group_spectra(read, GROUPS, scale=2.0)
    assert list(frequency) == [1e4, 1e6]
    assert powers["core"] == pytest.approx([36.0, 0.36])
    assert powers["ladder"] == pytest.approx([64.0, 0.64])
    assert powers["bias_currents"] == pytest.approx([0.0, 0.0])


def test_parts_that_miss_the_whole_fail(tmp_path):
    vectors = {"frequency": [1e4, 1e6], "onoise_spectrum": [5.0, 0.5], "onoise_n.x.xm1.nmos": [3.0, 0.3]}
    with pytest.raises(MeasurementError):
        group_spectra(vectors, GROUPS)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(raw_text({"frequency": [1e4, 1e6], "onoise_spectrum": [1.0, 2.0]}).replace("Values:", "Numbers:"))
    with pytest.raises(MeasurementError):
        read_raw(path)
    path.write_text(raw_text({"frequency": [1e4, 1e6], "onoise_spectrum": [1.0, 2.0]})[:-30])
    with pytest.raises(MeasurementError):
        read_raw(path)
    with pytest.raises(MeasurementError):
        read_raw(tmp_path / "missing.raw")


def test_device_totals_drop_the_listed_parts():
    totals = device_totals({"onoise_spectrum": [1], "onoise_a.b": [1], "onoise_a.b_flicker": [1], "onoise_a.bc": [1]})
    assert sorted(totals) == ["onoise_a.b", "onoise_a.bc"]


class Netlist:
    def __init__(self, path):
        self.netlist = path


def test_groups_by_nets_of_an_extracted_core(tmp_path):
    lines = [".subckt vco_core outp outn ct vctrl en vbdeg vbv1 vbv2 vbv3 vbv4 vbv5 vdd vss",
             "X1 outp outn sp vss sg13_lv_nmos w=64u l=0.13u", "X2 sp gp vss vss sg13_lv_nmos w=8u",
             "X5 gp vbdeg vss rppd l=60u w=0.5u", "X6 gn vbdeg vss rppd l=60u w=0.5u",
             "XMH ct en_n vdd vdd sg13_lv_pmos w=64u"]
    lines += [f"X{10 + index} vbv{line} {side}{line} vss rppd l=19.56u w=0.5u"
              for index, (side, line) in enumerate((side, line) for side in ("vp", "vn") for line in range(1, 6))]
    lines += [".ends", ".subckt bias vbv1 vbv5 vdd vss", "XM15 vbv5 en_n vdd vdd sg13_lv_pmos w=40u",
              "XR9 ladder_low vss vss rppd w=2u l=15.23u", "XM3 pbias pbias vdd vdd sg13_lv_pmos w=20u", ".ends"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    groups = noise_groups(Netlist(path))

    def placed(name):
        return next(group for group, pattern in groups if re.search(pattern, name))

    assert placed("onoise_n.xosc.xvco.xcore.x5.nr1") == "degeneration_gates"
    assert placed("onoise_n.xosc.xvco.xcore.x12.nr1") == "slice_gates"
    assert placed("onoise_n.xosc.xvco.xcore.x1.nsg13_lv_nmos") == "core"
    assert placed("onoise_n.xosc.xvco.xcore.x2.nsg13_lv_nmos") == "core"
    assert placed("onoise_n.xosc.xvco.xcore.xmh.nsg13_lv_pmos") == "header"
    assert placed("onoise_n.xosc.xbias.xr9.nr1") == "ladder"
    assert placed("onoise_n.xosc.xbias.xm15.nsg13_lv_pmos") == "ladder"
    assert placed("onoise_n.xosc.xbias.xm3.nsg13_lv_pmos") == "bias_currents"
    assert placed("onoise_r.xosc.xvco.xcoil.rp") == "core"


def test_netlist_without_slice_resistors_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt vco_core outp outn ct\nX1 outp outn sp vss sg13_lv_nmos w=1u\n.ends\n"
                    ".subckt bias vbv1\nXR9 vbv1 vss vss rppd w=2u\n.ends\n")
    with pytest.raises(MeasurementError):
        noise_groups(Netlist(path))


# frequency noise and the sum by source

def test_fm_sideband_known_answer():
    # 100 MHz/V on 1e-16 V^2/Hz is 1 Hz^2/Hz, so L(1 MHz) = 1 / (2e12)
    assert fm_sideband([1e6], [(1e8) ** 2 * 1e-16])[0] == pytest.approx(5e-13, rel=1e-12)
    assert fm_sideband([1e5], [1.0])[0] == pytest.approx(5e-11, rel=1e-12)


def test_fm_sideband_refuses_garbage():
    with pytest.raises(MeasurementError):
        fm_sideband([1e6, 1e7], [1.0])
    with pytest.raises(MeasurementError):
        fm_sideband([1e6], [float("nan")])
    with pytest.raises(MeasurementError):
        fm_sideband([0.0], [1.0])


def test_sources_add_with_their_slopes():
    frequency = [1e5, 1e6, 1e7]
    groups = {name: [2e12 * 1e-13] * 3 for name in BIAS_SOURCES}
    spectra = by_source({"pair": (1e-12, 2), "pair_flicker": (1e-13, 3)}, frequency, groups)
    assert spectra["pair"] == pytest.approx([1e-10, 1e-12, 1e-14])
    assert spectra["pair_flicker"] == pytest.approx([1e-10, 1e-13, 1e-16])
    assert spectra["ladder"][1] == pytest.approx(1e-13)
    assert spectra["total"][1] == pytest.approx(1e-12 + 1e-13 + len(BIAS_SOURCES) * 1e-13)
    assert 10 * math.log10(at_offset(frequency, spectra["pair"], 3e5)) == pytest.approx(-120 - 20 * math.log10(0.3), abs=1e-9)


def test_missing_group_fails():
    with pytest.raises(MeasurementError):
        by_source({"pair": (1e-12, 2)}, [1e6], {"ladder": [1.0]})


def test_offset_outside_the_table_fails():
    with pytest.raises(MeasurementError):
        at_offset([1e4, 1e8], [1.0, 1.0], 2e8)


def test_induced_sensitivity_carries_what_the_push_moves():
    names = list("abcd")
    spans, windows, _ = step_schedule(4)
    rows = []
    for start, end, pushed in windows:
        levels = dict.fromkeys(names, 0.5)
        if pushed is not None:
            levels[names[pushed]] += 0.02
        if pushed == 3:
            # pushing d also lifts a by a quarter of its own step
            levels["a"] += 0.005
        value = 6.4e9 + 1e8 * (levels["a"] - 0.5) + 1e7 * (levels["d"] - 0.5) + 3e6 * (levels["b"] - 0.5)
        rows.append((0.5 * (start + end), value, levels, None if pushed is None else names[pushed]))
    direct, _ = fit_sensitivities(rows, names)
    carried, _ = fit_sensitivities(rows, names, induced=("d",))
    assert direct["d"] == pytest.approx(1e7, rel=1e-6)
    assert carried["d"] == pytest.approx(1e7 + 1e8 / 4, rel=1e-6)
    assert carried["a"] == pytest.approx(1e8, rel=1e-6) and carried["b"] == pytest.approx(3e6, rel=1e-6)
