"""Parameters of model/jasecho.va from the transistor benches, and the figures of the model bench."""

import numpy as np

from measure import bandwidth, spectrum
from measure.wrdata import BenchDataError

NOISE_BAND_HZ = (1e6, 16e6)
FULL_SCALE_PEAK_V = 0.5


def value_at(frequency: np.ndarray, response: np.ndarray, where_hz: float) -> complex:
    """Response at one frequency, interpolated in log frequency."""
    if not frequency[0] <= where_hz <= frequency[-1]:
        raise BenchDataError(f"{where_hz:g} Hz is outside the sweep")
    log_f = np.log10(frequency)
    return complex(np.interp(np.log10(where_hz), log_f, response.real),
                   np.interp(np.log10(where_hz), log_f, response.imag))


def passband(frequency: np.ndarray, transimpedance: np.ndarray) -> dict[str, float]:
    """Signed mid-band transimpedance and the two -3 dB points of one gain."""
    found = bandwidth.corners(frequency, transimpedance)
    peak = np.argmax(np.abs(transimpedance))
    sign = 1.0 if transimpedance[peak].real >= 0 else -1.0
    return {"rt_ohm": sign * 10 ** (found["peak_db"] / 20),
            "f_low_hz": found["f_low_hz"], "f_high_hz": found["f_high_hz"]}


def noise_density(frequency: np.ndarray, input_noise: np.ndarray) -> float:
    """White input current noise with the same integral over the band (A/rtHz)."""
    low, high = NOISE_BAND_HZ
    return spectrum.integrated_rms(frequency, input_noise, low, high) / np.sqrt(high - low)


def test_resistance(frequency: np.ndarray, transimpedance18: np.ndarray, test_gain: complex) -> float:
    """Rtest from the test path's voltage gain and the transimpedance at 1 MHz."""
    if abs(test_gain) == 0:
        raise BenchDataError("the test path gives no signal")
    return abs(value_at(frequency, transimpedance18, 1e6)) / abs(test_gain)


def swing(time: np.ndarray, differential: np.ndarray, start_s: float) -> float:
    """Largest differential output once the overload has started (V peak)."""
    late = time >= start_s
    if not np.any(late):
        raise BenchDataError(f"the run ends before {start_s:g} s")
    return float(np.max(np.abs(differential[late])))


def parameters(passbands: dict[int, dict[str, float]], density: float, r_test: float,
               v_swing: float, v_out_cm: float) -> dict[str, float]:
    """Model parameters; the poles are those at 18 dB."""
    for gain in (6, 12, 18):
        if gain not in passbands:
            raise BenchDataError(f"no passband at {gain} dB")
    return {
        "rt6": passbands[6]["rt_ohm"], "rt12": passbands[12]["rt_ohm"], "rt18": passbands[18]["rt_ohm"],
        "f_low": passbands[18]["f_low_hz"], "f_high": passbands[18]["f_high_hz"],
        "v_swing": v_swing, "v_out_cm": v_out_cm, "r_test": r_test, "i_noise": density,
    }


def model_card(values: dict[str, float]) -> str:
    fields = " ".join(f"{name}={value:.6e}" for name, value in values.items())
    return f".model jasecho_model jasecho {fields}\n"


def snr_db(time: np.ndarray, differential: np.ndarray, start_s: float, cycles: int, frequency_hz: float,
           output_noise_rms: float) -> float:
    """Signal over integrated output noise, the signal's rms over whole cycles."""
    end = start_s + cycles / frequency_hz
    if time[-1] < end:
        raise BenchDataError(f"the sine run ends before {end:g} s")
    grid = np.linspace(start_s, end, 200 * cycles, endpoint=False)
    signal = np.interp(grid, time, differential)
    signal_rms = np.sqrt(np.mean((signal - signal.mean()) ** 2))
    if output_noise_rms <= 0:
        raise BenchDataError("the model gives no output noise")
    return 20 * np.log10(signal_rms / output_noise_rms)
