import math

import pytest

from rx import offset


def test_rising_offset_finds_nearest_code():
    calls = []

    def measure(code):
        calls.append(code)
        return 2.0 * code - 150.6

    code, seen = offset.search(measure)
    assert code == 75
    assert len(calls) == len(set(calls)) <= 9
    assert seen[75] == pytest.approx(-0.6)


def test_falling_offset_and_the_other_neighbour():
    code, _ = offset.search(lambda code: 90.7 - code)
    assert code == 91
    code, _ = offset.search(lambda code: 90.3 - code)
    assert code == 90


def test_ends_of_range():
    assert offset.search(lambda code: code - 0.2)[0] == 0
    assert offset.search(lambda code: code - 126.9)[0] == 127
    assert offset.search(lambda code: code - 12.0, bits=4)[0] == 12


def test_one_sign_over_the_range_fails():
    with pytest.raises(offset.SearchError):
        offset.search(lambda code: code + 5.0)
    with pytest.raises(offset.SearchError):
        offset.search(lambda code: -1.0 - code)


def test_garbled_measure_fails():
    with pytest.raises(offset.SearchError):
        offset.search(lambda code: math.nan)
    with pytest.raises(offset.SearchError):
        offset.search(lambda code: "n/a")
    with pytest.raises(offset.SearchError):
        offset.search(lambda code: None)


def test_range_ends_of_a_tanh_curve():
    voltages = [0.2 + 0.001 * n for n in range(501)]
    offsets = [-10.0 * math.tanh((v - 0.45) / 0.05) for v in voltages]
    low, high = offset.range_ends(voltages, offsets)
    # tanh reaches 0.9 of its swing at 1.472 x its scale
    assert low == pytest.approx(0.45 - 0.0736, abs=1e-3)
    assert high == pytest.approx(0.45 + 0.0736, abs=1e-3)


def test_range_ends_asymmetric_curve():
    voltages = [0.001 * n for n in range(701)]
    offsets = [min(max((v - 0.3) * 100.0, -5.0), 15.0) for v in voltages]
    low, high = offset.range_ends(voltages, offsets)
    assert low == pytest.approx(0.25 + 0.01, abs=1e-6)
    assert high == pytest.approx(0.45 - 0.01, abs=1e-6)
    assert low < high


def test_range_ends_bad_sweeps_fail():
    with pytest.raises(offset.SearchError):
        offset.range_ends([0.1, 0.2], [1.0, 2.0])
    with pytest.raises(offset.SearchError):
        offset.range_ends([0.3, 0.2, 0.1], [1.0, 2.0, 3.0])
    with pytest.raises(offset.SearchError):
        offset.range_ends([0.1, 0.2, 0.3], [1.0, 1.0, 1.0])
    with pytest.raises(offset.SearchError):
        offset.range_ends([0.1, 0.2, 0.3], [1.0, math.nan, 3.0])
