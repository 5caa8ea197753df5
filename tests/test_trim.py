import math

import pytest

from isalna import trim


def reader(readings, calls=None):
    def read(code):
        if calls is not None:
            calls.append(code)
        return readings[code]
    return read


# SEARCH
@pytest.mark.parametrize("readings, expected", [
    ([1, 5, 2], 1),
    ([2, 5, 1], 1),
    ([1, 2, 5], 2),
    ([5, 2, 1], 0),
])
def test_search_keeps_highest(readings, expected):
    chosen, seen = trim.search(reader(readings), codes=range(len(readings)))
    assert chosen == expected
    assert seen == [float(value) for value in readings]


def test_search_tie_keeps_first():
    chosen, _ = trim.search(reader([3, 7, 7, 1]), codes=range(4))
    assert chosen == 1


def test_search_reads_each_code_once_in_order():
    calls = []
    readings = [0.1, 0.4, 0.9, 1.3, 1.1, 0.7, 0.3, 0.2]
    chosen, seen = trim.search(reader(readings, calls))
    assert calls == list(range(8))
    assert chosen == 3
    assert seen == readings


def test_search_returns_code_not_index():
    chosen, seen = trim.search(lambda code: -abs(code - 5), codes=[4, 5, 6])
    assert chosen == 5
    assert seen == [-1.0, 0.0, -1.0]


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_search_rejects_non_finite(bad):
    with pytest.raises(ValueError):
        trim.search(reader([1.0, bad, 0.5]), codes=range(3))


def test_search_rejects_no_codes():
    with pytest.raises(ValueError):
        trim.search(lambda code: 1.0, codes=[])


# CONTRAST
def test_contrast_known_answer():
    readings = [1, 2, 9, 8, 3, 4, 0, 1]
    assert trim.contrast(readings, 2) == pytest.approx(9 - 4)


def test_contrast_ignores_neighbours():
    assert trim.contrast([5, 9, 8.5, 2], 1) == pytest.approx(9 - 2)
    assert trim.contrast([2, 8.5, 9, 5], 2) == pytest.approx(9 - 2)


def test_contrast_without_distant_code_fails():
    with pytest.raises(ValueError):
        trim.contrast([1.0, 2.0], 1)


@pytest.mark.parametrize("chosen", [-1, 8, 2.0, None])
def test_contrast_rejects_bad_code(chosen):
    with pytest.raises(ValueError):
        trim.contrast([0.0] * 8, chosen)
