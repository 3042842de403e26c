"""Worst-case picks over a swept figure.

Every pick takes a strictly increasing sweep ``x`` and the figure ``y`` at
those points, and interpolates ``y`` linearly in ``x``.  A band that the
sweep does not cover is an error, never a pick over the part that is there.
"""
import numpy as np

from . import FigureError

# relative slack on band edges, for sweep ends printed with 9 digits
EDGE_TOLERANCE = 1e-6


def _checked(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FigureError(f"sweep and figure differ in shape ({x.shape}, {y.shape})")
    if len(x) < 2:
        raise FigureError("a sweep needs at least two points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FigureError("sweep or figure holds NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise FigureError("sweep is not strictly increasing")
    return x, y


def _inside(x, point, what):
    slack = EDGE_TOLERANCE * max(abs(point), abs(x[-1] - x[0]))
    if point < x[0] - slack or point > x[-1] + slack:
        raise FigureError(f"{what} {point:g} is outside the sweep {x[0]:g} to {x[-1]:g}")
    return min(max(point, x[0]), x[-1])


def value_at(x, y, point):
    """y interpolated at ``point``, which must lie within the sweep."""
    x, y = _checked(x, y)
    point = _inside(x, point, "point")
    return float(np.interp(point, x, y))


def _band(x, y, low, high):
    x, y = _checked(x, y)
    if not low < high:
        raise FigureError(f"empty band {low:g} to {high:g}")
    low = _inside(x, low, "band edge")
    high = _inside(x, high, "band edge")
    inside = (x > low) & (x < high)
    return np.concatenate(([np.interp(low, x, y)], y[inside], [np.interp(high, x, y)]))


def largest(x, y, low, high):
    """Greatest y from ``low`` to ``high``, band edges included."""
    return float(np.max(_band(x, y, low, high)))


def least(x, y, low, high):
    """Least y from ``low`` to ``high``, band edges included."""
    return float(np.min(_band(x, y, low, high)))


def first_fall(x, y, level, start):
    """Lowest x above ``start`` where y falls to ``level``.

    The crossing is interpolated between the two points that bracket it.
    y must be above ``level`` at ``start``, and a sweep that never falls to
    ``level`` is an error.
    """
    x, y = _checked(x, y)
    start = _inside(x, start, "start")
    from_start = float(np.interp(start, x, y))
    if from_start <= level:
        raise FigureError(f"figure is already at or below {level:g} at the start {start:g}")

    after = x > start
    xs = np.concatenate(([start], x[after]))
    ys = np.concatenate(([from_start], y[after]))
    below = np.nonzero(ys <= level)[0]
    if len(below) == 0:
        raise FigureError(f"figure never falls to {level:g} between {start:g} and {x[-1]:g}")
    index = below[0]
    x0, x1 = xs[index - 1], xs[index]
    y0, y1 = ys[index - 1], ys[index]
    return float(x0 + (level - y0) * (x1 - x0) / (y1 - y0))
