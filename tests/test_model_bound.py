import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.bound import largest_start, main, relock_times, shift_offset, signed_starts, worst_corner
from model.parameters import CharacterisationError, characterisation

CASES = ROOT / "tests/cases"
PS = 1e-12


@pytest.fixture(scope="module")
def loop():
    return characterisation(json.loads((CASES / "characterisation_tt.json").read_text()))


@pytest.mark.parametrize("offset", [8 * PS, 16 * PS, -8 * PS, 17.4 * PS])
def test_shift_moves_zero_charge_to_the_offset(loop, offset):
    parameters, _ = loop
    shifted = shift_offset(parameters, offset)
    assert shifted.table_offset_s() == pytest.approx(offset, abs=0.01 * PS)
    assert shifted.offset_s == offset
    assert shifted.pump_gain_a() == pytest.approx(parameters.pump_gain_a(), rel=0.01)
    # the case's table crosses at +3 ps
    assert parameters.table_offset_s() == pytest.approx(3 * PS, abs=0.05 * PS)
    assert shifted.charge_error_s[0] - parameters.charge_error_s[0] == pytest.approx(offset - 3 * PS, abs=0.05 * PS)


def test_shift_fails_without_a_number(loop):
    with pytest.raises(CharacterisationError):
        shift_offset(loop[0], float("nan"))


def test_offset_beyond_the_limit_never_relocks(loop):
    # the loop settles at its offset, so 25 ps stays outside 20 ps and 12 ps does not
    parameters, tuning = loop
    starts = (200 * PS, -200 * PS)
    for offset in (25 * PS, -25 * PS):
        times = relock_times(shift_offset(parameters, offset), tuning, starts, targets=(6.4e9,))
        assert all(math.isinf(value) for value in times.values())
    for offset in (12 * PS, -12 * PS):
        times = relock_times(shift_offset(parameters, offset), tuning, starts, targets=(6.4e9,))
        assert all(0.2e-6 < value < 0.6e-6 for value in times.values())


def test_signed_starts_hold_both_signs():
    assert signed_starts((50 * PS, 100 * PS)) == (50 * PS, -50 * PS, 100 * PS, -100 * PS)


def table(times_us):
    return {start * PS: value * 1e-6 for start, value in times_us.items()}


FAST = table({50: 0.30, -50: 0.31, 100: 0.35, -100: 0.40, 200: 0.44, -200: 0.46})
SLOW = table({50: 0.32, -50: 0.33, 100: 0.46, -100: 0.41, 200: 0.47, -200: 0.44})


@pytest.mark.parametrize("runs", [[FAST, SLOW], [SLOW, FAST]])
def test_largest_start_in_both_orders(runs):
    assert largest_start(runs, 1) == pytest.approx(50 * PS)
    assert largest_start(runs, -1) == pytest.approx(100 * PS)


def test_largest_start_of_one_run_and_the_limit():
    assert largest_start([FAST], 1) == pytest.approx(200 * PS)
    assert largest_start([FAST], -1) == pytest.approx(100 * PS)
    assert largest_start([FAST], 1, limit_s=0.2e-6) == 0.0


def test_a_failed_start_ends_the_bound_even_if_a_larger_one_passes():
    runs = [table({50: 0.30, -50: 0.30, 100: math.inf, -100: 0.30, 200: 0.30, -200: 0.30})]
    assert largest_start(runs, 1) == pytest.approx(50 * PS)


@pytest.mark.parametrize("runs", [
    [],
    [table({50: 0.30, -50: 0.31}), FAST],
    [FAST, table({50: 0.30, -50: 0.31})],
    [table({50: float("nan"), -50: 0.31})],
    [table({50: -0.1, -50: 0.31})],
    [table({-50: 0.31})],
])
def test_largest_start_fails_on_missing_or_garbled_times(runs):
    with pytest.raises(ValueError):
        largest_start(runs, 1)


def test_largest_start_needs_a_sign():
    with pytest.raises(ValueError):
        largest_start([FAST], 0)


def test_script_refuses_garbled_and_unknown_corner(tmp_path):
    with pytest.raises(CharacterisationError, match=r"tuning\[3\]"):
        main([str(CASES / "characterisation_garbled.json")])
    case = json.loads((CASES / "characterisation_tt.json").read_text())
    case["corner"] = "nokit"
    unknown = tmp_path / "unknown.json"
    unknown.write_text(json.dumps(case))
    with pytest.raises(CharacterisationError, match="nokit"):
        main([str(unknown)])
    del case["release_latency_s"]
    case["corner"] = "tt"
    unknown.write_text(json.dumps(case))
    with pytest.raises(CharacterisationError, match="release_latency_s"):
        main([str(unknown)])
    with pytest.raises(OSError):
        main([str(tmp_path / "absent.json")])


def test_worst_corner_in_both_orders():
    assert worst_corner({"tt": [FAST], "ss_hot": [SLOW]}) == "ss_hot"
    assert worst_corner({"ss_hot": [SLOW], "tt": [FAST]}) == "ss_hot"
    # equal bounds fall to the longer relock
    longer = {start: value + 0.01e-6 for start, value in FAST.items()}
    assert worst_corner({"tt": [FAST], "ff_cold": [longer]}) == "ff_cold"
    assert worst_corner({"ff_cold": [longer], "tt": [FAST]}) == "ff_cold"


def test_script_prints_the_table_and_the_bound(monkeypatch, capsys):
    import model.bound

    monkeypatch.setattr(model.bound, "STARTS_S", (100 * PS,))
    assert main([str(CASES / "characterisation_tt.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = [line.split() for line in lines if line.startswith("tt ")]
    assert [row[1] for row in rows] == ["-100", "+100"]
    assert all(0.2 < float(value) < 0.45 for row in rows for value in row[2:])
    assert "bound_measured_lag_ps = 100" in lines
    assert "bound_limit_lead_ps = 100" in lines
    assert "# limit: worst corner tt" in lines
