"""Largest first-edge error after a release that relocks in time at every corner."""

import argparse
import dataclasses
import math
import sys

from model.loop import TARGETS_HZ
from model.parameters import CharacterisationError, characterisation, read_json
from model.timing import relock, search_band

STARTS_S = tuple(value * 1e-12 for value in (50, 100, 150, 200, 250, 300, 400))
RELOCK_LIMIT_S = 0.45e-6
# offset bench without mismatch, ideal 50 ps edges
MEASURED_OFFSETS_S = {"tt": -1.4e-12, "ss_hot": 17.4e-12, "ff_cold": -12.1e-12}
OFFSET_LIMIT_S = 8e-12


def shift_offset(parameters, offset_s):
    """The same loop with its charge table moved along the edge offset, so that zero charge falls at offset_s."""
    if not math.isfinite(offset_s):
        raise CharacterisationError(f"offset is not a finite number: {offset_s!r}")
    shift = offset_s - parameters.table_offset_s()
    return dataclasses.replace(parameters, charge_error_s=parameters.charge_error_s + shift, offset_s=offset_s)


def signed_starts(magnitudes=None):
    magnitudes = STARTS_S if magnitudes is None else magnitudes
    return tuple(sign * magnitude for magnitude in magnitudes for sign in (1, -1))


def relock_times(parameters, tuning, starts, targets=TARGETS_HZ):
    """Worst relock time over the targets, each in the band its search keeps, by start."""
    codes = {target: search_band(parameters, tuning, target).code for target in targets}
    times = {}
    for case in relock(parameters, tuning, codes, targets=targets, starts=starts):
        times[case.phase_start_s] = max(times.get(case.phase_start_s, 0.0), case.relock_s)
    return times


def largest_start(runs, sign, limit_s=RELOCK_LIMIT_S):
    """Largest start magnitude of one sign up to which every start relocks within the limit in every run.

    runs holds one {start: relock time} table a corner or offset. The answer is
    0 when the smallest start of that sign already fails.
    """
    if sign not in (1, -1):
        raise ValueError(f"sign must be +1 or -1, not {sign!r}")
    if not runs:
        raise ValueError("no relock times to bound")
    magnitudes = sorted({abs(start) for times in runs for start in times if start * sign > 0})
    if not magnitudes:
        raise ValueError("no start of that sign")
    bound = 0.0
    for magnitude in magnitudes:
        for times in runs:
            if sign * magnitude not in times:
                raise ValueError(f"a run has no relock time from {sign * magnitude * 1e12:.0f} ps")
            value = times[sign * magnitude]
            if math.isnan(value) or value <= 0:
                raise ValueError(f"relock time {value!r} from {sign * magnitude * 1e12:.0f} ps is not a time")
        if any(times[sign * magnitude] > limit_s for times in runs):
            break
        bound = magnitude
    return bound


def worst_corner(runs_by_corner, limit_s=RELOCK_LIMIT_S):
    """The corner with the smallest bound of either sign, and of those the one with the longest relock."""
    def key(corner):
        tables = runs_by_corner[corner]
        bound = min(largest_start(tables, 1, limit_s), largest_start(tables, -1, limit_s))
        return bound, -max(max(times.values()) for times in tables)
    return min(runs_by_corner, key=key)


def corner_runs(record):
    """Relock times by start for (a) the measured offset and (b) the offset at its two limits."""
    parameters, tuning = characterisation(record)
    if parameters.corner not in MEASURED_OFFSETS_S:
        raise CharacterisationError(f"no measured offset for corner {parameters.corner}")
    starts = signed_starts()
    return parameters, {
        "measured": relock_times(shift_offset(parameters, MEASURED_OFFSETS_S[parameters.corner]), tuning, starts),
        "plus": relock_times(shift_offset(parameters, OFFSET_LIMIT_S), tuning, starts),
        "minus": relock_times(shift_offset(parameters, -OFFSET_LIMIT_S), tuning, starts),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bound", description=__doc__)
    parser.add_argument("files", nargs="+", help="characterisation.json of the loop bench, one a corner")
    paths = parser.parse_args(arguments).files

    results = {}
    for path in paths:
        parameters, runs = corner_runs(read_json(path))
        if parameters.corner in results:
            raise CharacterisationError(f"{path}: corner {parameters.corner} given twice")
        results[parameters.corner] = (parameters, runs)

    print("# relock from the wake command (us) by first-edge error, positive when fb lags")
    print("# corner start_ps measured_offset offset_+8ps offset_-8ps")
    for corner, (parameters, runs) in results.items():
        for start in sorted(runs["measured"]):
            values = " ".join(f"{runs[name][start] * 1e6:.3f}" for name in ("measured", "plus", "minus"))
            print(f"{corner} {start * 1e12:+.0f} {values}")
        print(f"# {corner}: offset {MEASURED_OFFSETS_S[corner] * 1e12:+.1f} ps measured, "
              f"table's own {parameters.table_offset_s() * 1e12:+.1f} ps, "
              f"release_latency {parameters.release_latency_s * 1e9:.2f} ns, vco_start {parameters.vco_start_s * 1e9:.2f} ns")

    for case, names in (("measured", ("measured",)), ("limit", ("plus", "minus"))):
        for corner, (_, runs) in results.items():
            tables = [runs[name] for name in names]
            for sign, side in ((1, "lag"), (-1, "lead")):
                print(f"bound_{case}_{side}_{corner}_ps = {largest_start(tables, sign) * 1e12:.0f}")
        tables = [runs[name] for _, runs in results.values() for name in names]
        for sign, side in ((1, "lag"), (-1, "lead")):
            print(f"bound_{case}_{side}_ps = {largest_start(tables, sign) * 1e12:.0f}")
        worst = worst_corner({corner: [runs[name] for name in names] for corner, (_, runs) in results.items()})
        print(f"# {case}: worst corner {worst}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacterisationError, ValueError, OSError) as error:
        sys.exit(f"bound: {error}")
