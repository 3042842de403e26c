import numpy as np
import pytest

from gielink import FigureError, worst

X = np.array([1.0, 2.0, 3.0, 4.0, 5.0])


@pytest.mark.parametrize("y", [[-20.0, -9.0, -15.0, -14.0, -16.0], [-16.0, -14.0, -15.0, -9.0, -20.0]])
def test_largest_either_order(y):
    assert worst.largest(X, y, 1.0, 5.0) == -9.0


@pytest.mark.parametrize("y", [[1.3, 1.1, 1.25, 1.4, 1.2], [1.2, 1.4, 1.25, 1.1, 1.3]])
def test_least_either_order(y):
    assert worst.least(X, y, 1.0, 5.0) == 1.1


def test_band_limits_the_pick():
    y = [0.0, -5.0, -6.0, -7.0, 3.0]
    assert worst.largest(X, y, 2.0, 4.0) == -5.0
    assert worst.least(X, y, 1.0, 3.0) == -6.0


def test_band_edges_are_interpolated():
    y = [0.0, 10.0, 0.0, 0.0, 0.0]
    assert worst.largest(X, y, 2.5, 4.0) == pytest.approx(5.0)
    assert worst.least(X, [10.0, 0.0, 10.0, 10.0, 10.0], 1.5, 1.8) == pytest.approx(2.0)


def test_band_outside_sweep_fails():
    with pytest.raises(FigureError, match="outside the sweep"):
        worst.largest(X, X, 0.5, 4.0)
    with pytest.raises(FigureError, match="outside the sweep"):
        worst.least(X, X, 2.0, 6.0)


@pytest.mark.parametrize("y, expected", [
    ([0.0, -1.0, -4.0, -1.0, -8.0], 2.0 + 2.0 / 3.0),
    ([0.0, -1.0, -2.0, -1.0, -5.0], 4.0 + 2.0 / 4.0),
])
def test_first_fall_takes_the_first_crossing(y, expected):
    assert worst.first_fall(X, y, -3.0, 1.0) == pytest.approx(expected)


def test_first_fall_starts_after_start():
    y = [0.0, -4.0, 0.0, -1.0, -5.0]
    assert worst.first_fall(X, y, -3.0, 3.0) == pytest.approx(4.5)


def test_first_fall_that_never_happens_fails():
    with pytest.raises(FigureError, match="never falls"):
        worst.first_fall(X, [0.0, -1.0, -2.0, -2.9, -2.5], -3.0, 1.0)


def test_unsorted_or_nan_sweep_fails():
    with pytest.raises(FigureError, match="increasing"):
        worst.largest(X[::-1], X, 1.0, 5.0)
    with pytest.raises(FigureError, match="NaN"):
        worst.least(X, [1.0, np.nan, 1.0, 1.0, 1.0], 1.0, 5.0)


def test_value_at():
    assert worst.value_at(X, [0.0, 10.0, 20.0, 30.0, 40.0], 2.25) == pytest.approx(12.5)
    with pytest.raises(FigureError):
        worst.value_at(X, X, 5.5)
