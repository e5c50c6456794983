"""Edge times, phase error and average power from ngspice wrdata tables."""

import math
from pathlib import Path


class MeasurementError(Exception):
    pass


def read_table(path, names):
    """Read a wrdata file written as `wrdata FILE v(a) v(b) ...`.

    ngspice writes a time column before every vector, so a file of n vectors
    has 2 n columns. Returns the time list and one list for each name.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no table at {path}")
    times = []
    columns = [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, expected {2 * len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line!r}") from None
        if any(math.isnan(value) for value in values):
            raise MeasurementError(f"{path}:{number}: nan")
        times.append(values[0])
        for index in range(len(names)):
            columns[index].append(values[2 * index + 1])
    if len(times) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path}: time runs backwards")
    return times, dict(zip(names, columns))


def crossings(times, values, level, edge):
    """Times at which values cross level, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if edge == "rise" and before < 0 <= after or edge == "fall" and before > 0 >= after:
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def edge_offsets(reference_edges, feedback_edges, period):
    """Feedback edge minus the nearest reference edge, for each reference edge.

    Positive means the feedback lags. A reference edge with no feedback edge
    within half a period is an error: the loop has slipped or stopped.
    """
    if not reference_edges or not feedback_edges:
        raise MeasurementError("no edges to pair")
    offsets = []
    start = 0
    for reference in reference_edges:
        while start + 1 < len(feedback_edges) and abs(feedback_edges[start + 1] - reference) <= abs(feedback_edges[start] - reference):
            start += 1
        offset = feedback_edges[start] - reference
        if abs(offset) > period / 2:
            raise MeasurementError(f"no feedback edge within half a period of the reference edge at {reference:.4e} s")
        offsets.append(offset)
    return offsets


def worst_magnitude(values):
    """The largest magnitude, keeping its sign."""
    if not values:
        raise MeasurementError("no values")
    return max(values, key=abs)


def integral(times, values, start, stop):
    """Integral of values between start and stop (trapezoids)."""
    return average(times, values, start, stop) * (stop - start)


def average(times, values, start, stop):
    """Time average of values between start and stop (trapezoids)."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"window {start:.4e} to {stop:.4e} s lies outside the run")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]

        def at(moment):
            return values[index - 1] + (values[index] - values[index - 1]) * (moment - times[index - 1]) / span
        total += 0.5 * (at(left) + at(right)) * (right - left)
    return total / (stop - start)
