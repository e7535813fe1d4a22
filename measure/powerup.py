"""Output baseline and echo gain after the release of one reset pulse."""

import numpy as np

from . import transient
from .wrdata import BenchDataError

BASELINE_START_S = 2.0e-6
BASELINE_STOP_S = 2.2e-6
ECHO_FREQUENCY_HZ = 10e6
ECHO_FIT_START_S = 2.5e-6
ECHO_FIT_STOP_S = 3.2e-6


def release_edge(time: np.ndarray, reset: np.ndarray) -> float:
    """Instant of the one falling edge of the reset pin, interpolated at half its swing."""
    half = 0.5 * (reset.max() + reset.min())
    if reset.max() - reset.min() < 0.5:
        raise BenchDataError("the reset pin never swings")
    index = np.nonzero((reset[:-1] >= half) & (reset[1:] < half))[0]
    if len(index) != 1:
        raise BenchDataError(f"the reset pin falls {len(index)} times, not once")
    k = index[0]
    return float(time[k] + (reset[k] - half) / (reset[k] - reset[k + 1]) * (time[k + 1] - time[k]))


def after_release(time: np.ndarray, output: np.ndarray, reset: np.ndarray) -> tuple[float, float]:
    """Mean output over the baseline window and peak echo amplitude, both timed from the release."""
    edge = release_edge(time, reset)
    if edge + ECHO_FIT_STOP_S > time[-1]:
        raise BenchDataError("the record ends before the echo does")
    baseline = transient.mean_over(time, output, edge + BASELINE_START_S, edge + BASELINE_STOP_S)
    amplitude = transient.tone_amplitude(time, output, ECHO_FREQUENCY_HZ,
                                         edge + ECHO_FIT_START_S, edge + ECHO_FIT_STOP_S)
    return baseline, amplitude


def figures(main: tuple[float, float], reference: tuple[float, float], expected_amplitude: float) -> dict[str, float]:
    """Figures of the power-up run against the run that started in reset."""
    main_baseline, main_amplitude = main
    reference_baseline, reference_amplitude = reference
    if main_amplitude <= 0 or reference_amplitude <= 0:
        raise BenchDataError("an echo amplitude is zero")
    return {
        "gain_change_db": float(20 * np.log10(main_amplitude / reference_amplitude)),
        "gain_error_db": float(20 * np.log10(main_amplitude / expected_amplitude)),
        "baseline_error_mv": (main_baseline - reference_baseline) * 1e3,
        "baseline_mv": main_baseline * 1e3,
        "reference_gain_error_db": float(20 * np.log10(reference_amplitude / expected_amplitude)),
    }


# start-up with reset high, then one echo
RESET_WINDOW_S = 3e-6
START_ECHO_DELAY_S = 0.6e-6
START_ECHO_FIT = (0.5e-6, 2.4e-6)
START_CM_WINDOW = (0.1e-6, 0.55e-6)


def start_echo(time: np.ndarray, outp: np.ndarray, outn: np.ndarray, reset: np.ndarray,
               current: np.ndarray, expected_amplitude: float) -> dict[str, float]:
    """Supply current over the last microseconds of reset, output common mode after the release,
    and the gain of the echo that starts 0.6 us after it."""
    edge = release_edge(time, reset)
    if edge < RESET_WINDOW_S:
        raise BenchDataError("reset is held for less than the current window")
    echo = edge + START_ECHO_DELAY_S
    if echo + START_ECHO_FIT[1] > time[-1]:
        raise BenchDataError("the record ends before the echo does")

    # supply current, stopping short of the edge's switch charge
    # The swing is taken about a straight-line fit, so that the bias filters' slow settling at
    # the slow corners does not count as the oscillation that this figure is for.
    held = (time >= edge - RESET_WINDOW_S) & (time <= edge - 10e-9)
    if np.count_nonzero(held) < 8:
        raise BenchDataError("too few points in the reset window")
    offset = time[held] - time[held].mean()
    residual = current[held] - np.polyval(np.polyfit(offset, current[held], 1), offset)
    swing = float(residual.max() - residual.min())
    mean = transient.mean_over(time, current, edge - RESET_WINDOW_S, edge - 10e-9)

    output = outp - outn
    amplitude = transient.tone_amplitude(time, output, ECHO_FREQUENCY_HZ, echo + START_ECHO_FIT[0],
                                         echo + START_ECHO_FIT[1])
    if amplitude <= 0:
        raise BenchDataError("the echo amplitude is zero")
    common = transient.mean_over(time, 0.5 * (outp + outn), edge + START_CM_WINDOW[0], edge + START_CM_WINDOW[1])
    return {
        "gain_error_db": float(20 * np.log10(amplitude / expected_amplitude)),
        "idd_swing_ua": swing * 1e6,
        "idd_reset_ma": mean * 1e3,
        "out_cm_v": common,
    }
