"""-3 dB points of a band-pass response."""

import numpy as np

from .interpolate import crossing as cubic_crossing


def crossing(frequency: np.ndarray, level_db: np.ndarray, target_db: float, start: int, step: int) -> float | None:
    """Walk from index start in direction step to the first point under target_db.

    The crossing itself comes from a cubic in log frequency through the points around it. A
    straight line between points twenty a decade apart read 0.3% low at the upper corner.
    """
    index = start
    log_f = np.log10(frequency)
    while 0 <= index + step < len(frequency):
        here, there = level_db[index], level_db[index + step]
        if there < target_db <= here:
            left = min(index, index + step)
            return float(10 ** cubic_crossing(log_f, level_db, left, target_db))
        index += step
    return None


def corners(frequency: np.ndarray, response: np.ndarray) -> dict[str, float]:
    """Peak gain and the -3 dB points below and above it.

    A side that never drops 3 dB inside the sweep reports the sweep's end, with
    found_low or found_high set to 0.
    """
    frequency = np.asarray(frequency, dtype=float)
    level_db = 20 * np.log10(np.abs(response))
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise through at least three points")
    peak = int(np.argmax(level_db))
    target = level_db[peak] - 3.0103
    low = crossing(frequency, level_db, target, peak, -1)
    high = crossing(frequency, level_db, target, peak, +1)
    return {
        "peak_db": float(level_db[peak]),
        "peak_hz": float(frequency[peak]),
        "f_low_hz": float(frequency[0]) if low is None else low,
        "f_high_hz": float(frequency[-1]) if high is None else high,
        "found_low": 0.0 if low is None else 1.0,
        "found_high": 0.0 if high is None else 1.0,
    }
