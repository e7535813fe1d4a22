import numpy as np
import pytest

from measure.wrdata import BenchDataError
from model import fit
from model import __main__ as bench


def band(rt=-320e3, f_low=2e3, f_high=58e6):
    frequency = np.logspace(2, np.log10(300e6), 131)
    s = 1j * frequency
    response = rt * (s / (s + f_low)) / (1 + s / f_high)
    return frequency, response


def test_passband_returns_the_gain_sign_and_both_corners():
    found = fit.passband(*band())
    assert found["rt_ohm"] == pytest.approx(-320e3, rel=0.01)
    assert found["f_low_hz"] == pytest.approx(2e3, rel=0.02)
    assert found["f_high_hz"] == pytest.approx(58e6, rel=0.02)


def test_passband_tells_half_the_bandwidth_apart():
    assert fit.passband(*band(f_high=29e6))["f_high_hz"] == pytest.approx(29e6, rel=0.02)


def test_white_noise_density_comes_back_from_its_integral():
    frequency = np.logspace(6, np.log10(20e6), 53)
    assert fit.noise_density(frequency, np.full_like(frequency, 1.27e-12)) == pytest.approx(1.27e-12, rel=0.01)


def test_test_resistance_is_transimpedance_over_test_gain():
    frequency, response = band()
    r_test = fit.test_resistance(frequency, response, 16.0 + 0j)
    assert r_test == pytest.approx(20e3, rel=0.01)


def test_silent_test_path_fails():
    with pytest.raises(BenchDataError, match="no signal"):
        fit.test_resistance(*band(), 0j)


def test_swing_reads_only_after_the_overload_starts():
    time = np.linspace(0, 1e-6, 1001)
    differential = np.where(time < 0.6e-6, 2.0, 1.6 * np.sin(2 * np.pi * 10e6 * time))
    assert fit.swing(time, differential, 0.6e-6) == pytest.approx(1.6, rel=0.01)
    with pytest.raises(BenchDataError, match="ends before"):
        fit.swing(time, differential, 2e-6)


def test_snr_of_a_full_scale_sine():
    time = np.linspace(0, 1.5e-6, 3001)
    differential = 0.5 * np.sin(2 * np.pi * 10e6 * time)
    snr = fit.snr_db(time, differential, 0.7e-6, 8, 10e6, 1.5e-3)
    assert snr == pytest.approx(20 * np.log10(0.5 / np.sqrt(2) / 1.5e-3), abs=0.05)


def test_missing_gain_fails():
    one = {"rt_ohm": -320e3, "f_low_hz": 2e3, "f_high_hz": 58e6}
    with pytest.raises(BenchDataError, match="12 dB"):
        fit.parameters({6: one, 18: one}, 1e-12, 20e3, 1.6, 0.9)


def test_model_card_names_every_parameter():
    card = fit.model_card({"rt18": -3.2e5, "f_high": 5.8e7})
    assert card == ".model jasecho_model jasecho rt18=-3.200000e+05 f_high=5.800000e+07\n"


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BenchDataError, match="SIGNOFF_HEADER"):
        bench.environment()


def test_garbled_result_fails(tmp_path):
    (tmp_path / "passband6.dat").write_text("frequency transimpedance transimpedance\n1e2 nonsense 1\n")
    with pytest.raises(BenchDataError, match="unreadable"):
        bench.transistor_fit(tmp_path)
