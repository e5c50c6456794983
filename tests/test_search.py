import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.search import band_search, target_count


def table(counts):
    return lambda code: counts[code]


def falling(top, step):
    return [top - step * code for code in range(16)]


def test_target_count():
    assert target_count(6.4e9) == 512
    assert target_count(6.24e9, reference_hz=195e6) == 512
    assert target_count(6.56e9) == 525
    assert target_count(3.2e9, divide=16) == 512


def test_exact_band():
    counts = falling(576, 8)
    result = band_search(table(counts), 512)
    assert (result.code, result.count, result.windows) == (8, 512, 4)
    assert [code for code, _ in result.visited] == [8, 4, 6, 7]


def test_nearest_is_not_the_last():
    # band 8 on target and band 7 one step fast: the last code judged fast is 7
    counts = falling(576, 8)
    counts[7] = 516
    result = band_search(table(counts), 512)
    assert result.visited[-1] == (7, 516)
    assert (result.code, result.count) == (8, 512)


@pytest.mark.parametrize("fast, slow, expected", [(3, 5, 5), (5, 3, 6)])
def test_unequal_distances(fast, slow, expected):
    counts = falling(567, 10)
    counts[5] = 512 + fast
    counts[6] = 512 - slow
    result = band_search(table(counts), 512)
    assert result.code == expected
    assert abs(result.count - 512) == min(fast, slow)


def test_tie_keeps_earlier():
    counts = falling(567, 10)
    counts[5] = 516
    counts[6] = 508
    result = band_search(table(counts), 512)
    assert [code for code, _ in result.visited] == [8, 4, 6, 5]
    assert result.code == 6


def test_code_zero_gets_fifth_window():
    counts = falling(515, 8)
    counts[0] = 515
    result = band_search(table(counts), 516)
    assert result.windows == 5
    assert result.visited[-1] == (0, 515)
    assert result.code == 0


def test_code_zero_far_keeps_nearer():
    counts = [540, 511] + falling(505, 5)[:14]
    result = band_search(table(counts), 520)
    assert result.windows == 5
    assert result.code == 1


def test_code_fifteen():
    counts = falling(700, 10)
    result = band_search(table(counts), 512)
    assert (result.code, result.count, result.windows) == (15, 550, 4)


def test_stopped_oscillator_counts_zero():
    result = band_search(lambda code: 0, 512)
    assert result.windows == 5
    assert (result.code, result.count) == (8, 0)


@pytest.mark.parametrize("bad", [None, 512.5, -1, "512", 5000, True])
def test_garbled_count_fails(bad):
    counts = falling(576, 8)
    with pytest.raises(ValueError):
        band_search(lambda code: bad if code == 4 else counts[code], 512)


@pytest.mark.parametrize("bad", [0, -512, 512.0, None, True])
def test_garbled_target_fails(bad):
    with pytest.raises(ValueError):
        band_search(table(falling(576, 8)), bad)


@pytest.mark.parametrize("bad", [0, -6.4e9, float("nan"), None, "6.4e9"])
def test_garbled_frequency_fails(bad):
    with pytest.raises(ValueError):
        target_count(bad)
