"""Band search of pll_ctrl, step for step, for the loop model's cold start."""

import math
import operator
from dataclasses import dataclass

BITS = 4
WINDOW_CYCLES = 256
COUNT_LIMIT = 2046


@dataclass(frozen=True)
class SearchResult:
    code: int
    count: int
    windows: int
    visited: tuple


def target_count(target_hz, reference_hz=200e6, divide=32):
    for name, value in (("target_hz", target_hz), ("reference_hz", reference_hz), ("divide", divide)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    return round(2 * WINDOW_CYCLES * target_hz / divide / reference_hz)


def _window(count_of_code, code):
    count = count_of_code(code)
    if isinstance(count, bool):
        raise ValueError(f"count of code {code} is not an integer: {count!r}")
    try:
        count = operator.index(count)
    except TypeError:
        raise ValueError(f"count of code {code} is not an integer: {count!r}") from None
    if not 0 <= count <= COUNT_LIMIT:
        raise ValueError(f"count of code {code} is outside 0 to {COUNT_LIMIT}: {count!r}")
    return count


def band_search(count_of_code, target_count):
    if isinstance(target_count, bool) or not isinstance(target_count, int) or not 0 < target_count <= COUNT_LIMIT:
        raise ValueError(f"target count must be an integer from 1 to {COUNT_LIMIT}, not {target_count!r}")

    prefix = 0
    best = None
    visited = []

    def judge(code):
        nonlocal best
        count = _window(count_of_code, code)
        visited.append((code, count))
        # ties keep the earlier candidate, as the RTL does
        if best is None or abs(count - target_count) < abs(best[1] - target_count):
            best = (code, count)
        return count

    # a count above the target means the VCO is fast, so the bit stays set
    for bit in reversed(range(BITS)):
        candidate = prefix | (1 << bit)
        if judge(candidate) > target_count:
            prefix = candidate

    if prefix == 0:
        judge(0)

    return SearchResult(code=best[0], count=best[1], windows=len(visited), visited=tuple(visited))
