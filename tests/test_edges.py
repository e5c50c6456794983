import math

import pytest

from edges import MeasurementError, average, crossings, edge_offsets, read_table, worst_magnitude

PERIOD = 5e-9


def pulse_train(delay, duty, cycles=6, step=1e-12, edge=50e-12):
    """A 0 to 1.2 V pulse train with straight edges, sampled every step."""
    times, values = [], []
    count = int(cycles * PERIOD / step)
    for index in range(count):
        moment = index * step
        phase = (moment - delay) % PERIOD
        high = duty * PERIOD
        if phase < edge:
            value = phase / edge
        elif phase < high:
            value = 1.0
        elif phase < high + edge:
            value = 1.0 - (phase - high) / edge
        else:
            value = 0.0
        times.append(moment)
        values.append(1.2 * value)
    return times, values


def test_rising_edges_of_known_train():
    times, values = pulse_train(delay=1e-9, duty=0.3)
    rises = crossings(times, values, 0.6, "rise")
    assert rises[0] == pytest.approx(1e-9 + 25e-12, abs=0.5e-12)
    assert rises[1] - rises[0] == pytest.approx(PERIOD, abs=0.5e-12)


def test_falling_edges_are_not_rising_edges():
    times, values = pulse_train(delay=1e-9, duty=0.3)
    falls = crossings(times, values, 0.6, "fall")
    assert falls[0] == pytest.approx(1e-9 + 0.3 * PERIOD + 25e-12, abs=0.5e-12)


def test_offset_of_lagging_feedback_is_positive_and_exact():
    ref_times, ref_values = pulse_train(delay=1e-9, duty=0.5)
    fb_times, fb_values = pulse_train(delay=1e-9 + 123e-12, duty=0.3)
    offsets = edge_offsets(crossings(ref_times, ref_values, 0.6, "rise"), crossings(fb_times, fb_values, 0.6, "rise"), PERIOD)
    assert len(offsets) >= 5
    for offset in offsets:
        assert offset == pytest.approx(123e-12, abs=0.5e-12)


def test_offset_of_leading_feedback_is_negative():
    ref_times, ref_values = pulse_train(delay=1e-9, duty=0.5)
    fb_times, fb_values = pulse_train(delay=1e-9 - 77e-12, duty=0.5)
    offsets = edge_offsets(crossings(ref_times, ref_values, 0.6, "rise"), crossings(fb_times, fb_values, 0.6, "rise"), PERIOD)
    assert offsets[2] == pytest.approx(-77e-12, abs=0.5e-12)


def test_missing_feedback_edge_fails():
    with pytest.raises(MeasurementError):
        edge_offsets([1e-9, 6e-9, 11e-9], [1.1e-9, 6.1e-9], PERIOD)


def test_worst_in_both_orders():
    assert worst_magnitude([3e-12, -41e-12, 12e-12]) == -41e-12
    assert worst_magnitude([12e-12, -41e-12, 3e-12]) == -41e-12
    assert worst_magnitude([-5e-12, 40e-12]) == 40e-12
    assert worst_magnitude([40e-12, -5e-12]) == 40e-12
    with pytest.raises(MeasurementError):
        worst_magnitude([])


def test_average_of_known_wave():
    times = [index * 1e-12 for index in range(10001)]
    values = [1e-3 + 2e-3 * math.sin(2 * math.pi * moment / 1e-9) for moment in times]
    assert average(times, values, 0.0, 10e-9) == pytest.approx(1e-3, rel=1e-3)
    ramp = [moment / 10e-9 for moment in times]
    assert average(times, ramp, 0.0, 5e-9) == pytest.approx(0.25, rel=1e-6)
    with pytest.raises(MeasurementError):
        average(times, values, 5e-9, 20e-9)


def test_table_is_read_by_name(tmp_path):
    table = tmp_path / "run.dat"
    table.write_text(" 0 0.1 0 0.2\n 1e-12 0.3 1e-12 0.4\n")
    times, columns = read_table(table, ["ref", "fb"])
    assert times == [0.0, 1e-12]
    assert columns["fb"] == [0.2, 0.4]


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "absent.dat", ["ref"])


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "run.dat"
    table.write_text(" 0 0.1\n 1e-12 oops\n")
    with pytest.raises(MeasurementError):
        read_table(table, ["ref"])
    table.write_text(" 0 0.1 0\n")
    with pytest.raises(MeasurementError):
        read_table(table, ["ref"])
    table.write_text(" 0 0.1\n 1e-12 nan\n")
    with pytest.raises(MeasurementError):
        read_table(table, ["ref"])
    table.write_text(" 1e-12 0.1\n 0 0.2\n")
    with pytest.raises(MeasurementError):
        read_table(table, ["ref"])


def test_integral_of_a_known_ramp():
    from edges import integral
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 2.0, 3.0]
    assert integral(times, values, 1.0, 3.0) == pytest.approx(4.0)
    assert integral(times, [-value for value in values], 1.0, 3.0) == pytest.approx(-4.0)
    with pytest.raises(MeasurementError):
        integral(times, values, 2.0, 4.0)
