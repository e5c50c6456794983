import math

import pytest

from edges import MeasurementError, crossings
from isf import (BOLTZMANN, CHARGE, check_ratio, cycle_phase, differential_isf, fold, dbc_at, header_temperature, kick_plan, kick_sources,
                 loss_resistance, median, periodic_fit, periodic_mean, phase_steps, phase_track,
                 single_sideband, worst_share_pct)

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
