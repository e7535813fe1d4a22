"""Supply rejection from a small-signal sweep and baseline recovery after an overload."""

import numpy as np

from . import transient
from .wrdata import BenchDataError


def rejection_db(frequency: np.ndarray, output: np.ndarray, supply: np.ndarray, at_hz: float) -> float:
    """20 log10 of |supply| over |output| at at_hz, interpolated on a log frequency scale."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise BenchDataError("the sweep is not a rising list of frequencies")
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise BenchDataError(f"the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz misses {at_hz:g} Hz")
    ratio = np.abs(output) / np.abs(supply)
    if np.any(ratio <= 0):
        raise BenchDataError("the output or the supply is zero in the sweep")
    level = np.interp(np.log10(at_hz), np.log10(frequency), 20 * np.log10(ratio))
    return float(-level)


def baseline_shift(time: np.ndarray, output: np.ndarray, before: tuple[float, float],
                   after: tuple[float, float]) -> float:
    """Mean over the window `after` less the mean over the window `before`."""
    return transient.mean_over(time, output, *after) - transient.mean_over(time, output, *before)
