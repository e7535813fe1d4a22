"""Crossings and values between the points of a coarse sweep, by a local cubic."""

import numpy as np


def local_cubic(x: np.ndarray, y: np.ndarray, index: int) -> np.ndarray:
    """Cubic through the four points around the interval [index, index + 1], fewer at an end."""
    first = max(0, min(index - 1, len(x) - 4))
    window = slice(first, first + 4)
    degree = min(3, len(x[window]) - 1)
    centre = x[index]
    return np.polynomial.polynomial.polyfit(x[window] - centre, y[window], degree)


def value_at(x: np.ndarray, y: np.ndarray, index: int, where: float) -> float:
    coefficients = local_cubic(x, y, index)
    return float(np.polynomial.polynomial.polyval(where - x[index], coefficients))


def crossing(x: np.ndarray, y: np.ndarray, index: int, target: float) -> float:
    """The x in [x[index], x[index + 1]] where the local cubic meets target.

    y[index] - target and y[index + 1] - target must differ in sign. Bisection keeps the root
    inside the interval even where the cubic has others nearby.
    """
    coefficients = local_cubic(x, y, index)
    low, high = 0.0, x[index + 1] - x[index]
    value_low = np.polynomial.polynomial.polyval(low, coefficients) - target
    if value_low * (np.polynomial.polynomial.polyval(high, coefficients) - target) > 0:
        # the cubic left the bracket's sign change; fall back to the straight line
        share = (y[index] - target) / (y[index] - y[index + 1])
        return float(x[index] + share * (x[index + 1] - x[index]))
    for _ in range(60):
        middle = 0.5 * (low + high)
        value = np.polynomial.polynomial.polyval(middle, coefficients) - target
        if (value > 0) == (value_low > 0):
            low, value_low = middle, value
        else:
            high = middle
    return float(x[index] + 0.5 * (low + high))
