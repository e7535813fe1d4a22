"""Loop gain by Tian's double injection, and its phase margin."""

import numpy as np

from . import interpolate


def tian(v_voltage_run: np.ndarray, i_voltage_run: np.ndarray, v_current_run: np.ndarray,
         i_current_run: np.ndarray) -> np.ndarray:
    """Loop gain from a unit voltage injection and a unit current injection at one break.

    v is the break's driving-side node voltage, i the current through the 0 V break source,
    each taken in both runs.
    """
    cross = i_voltage_run * v_current_run - v_voltage_run * i_current_run
    return -1.0 / (1.0 - 1.0 / (2.0 * cross + v_voltage_run + i_current_run))


def phase_margin(frequency: np.ndarray, loop: np.ndarray) -> dict[str, float]:
    """Phase margin at the first unity crossing of a negative-feedback loop gain.

    The phase is unwrapped from the lowest frequency, where the loop gain of a negative
    feedback loop is positive. A loop that never reaches unity gain, never drops below it,
    or is positive feedback at the lowest frequency (phase nearer 180 than 0 degrees) has no
    margin to report: margin is then 0 and crossing_found 0.
    """
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    result = {"dc_gain_db": float(20 * np.log10(magnitude[0])), "crossing_found": 0.0,
              "margin_deg": 0.0, "unity_hz": 0.0, "positive_at_dc": float(abs(phase[0]) > 90.0)}
    below = np.nonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))[0]
    if magnitude[0] < 1.0 or len(below) == 0 or result["positive_at_dc"]:
        return result
    index = below[0]
    log_f = np.log10(frequency)
    log_f_unity = interpolate.crossing(log_f, np.log(magnitude), index, 0.0)
    crossing_phase = interpolate.value_at(log_f, phase, index, log_f_unity)
    result.update(crossing_found=1.0, margin_deg=float(180.0 + crossing_phase), unity_hz=float(10**log_f_unity))
    return result
