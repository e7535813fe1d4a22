"""Closed-loop response of the TIA alone."""

from pathlib import Path

import numpy as np

from .bandwidth import crossing
from .wrdata import read, vector

REFERENCE_HZ = 1e6


def upper_corner(frequency: np.ndarray, response: np.ndarray, reference_hz: float = REFERENCE_HZ) -> dict[str, float]:
    """Transimpedance at reference_hz and the first frequency above it where it is 3 dB lower."""
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise through at least three points")
    if not frequency[0] <= reference_hz <= frequency[-1]:
        raise ValueError(f"the sweep does not reach {reference_hz:g} Hz")
    level_db = 20 * np.log10(np.abs(response))
    start = int(np.searchsorted(frequency, reference_hz))
    reference_db = float(np.interp(np.log10(reference_hz), np.log10(frequency), level_db))
    found = crossing(frequency, level_db, reference_db - 3.0103, start, +1)
    if found is None:
        raise ValueError("the response never falls 3 dB inside the sweep")
    return {"f_high_hz": found, "reference_ohm": 10 ** (reference_db / 20)}


def tia_bw(folder: Path) -> dict[str, float]:
    frequency, vectors = read(folder / "tia_bw.dat")
    found = upper_corner(frequency, vector(vectors, "transimpedance", "tia_bw.dat"))
    return {"f_high_mhz": found["f_high_hz"] / 1e6, "transimpedance_kohm": found["reference_ohm"] / 1e3}
