from pathlib import Path

import numpy as np
import pytest

import measure.__main__ as bench
from measure import bandwidth, loopgain, spectrum, transient
from measure.wrdata import BenchDataError, read

CASES = Path(__file__).parent / "cases"


def write_table(path: Path, names: list[str], columns: list[np.ndarray]) -> None:
    header = " ".join(names)
    rows = np.column_stack(columns)
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def write_complex(path: Path, scale: str, x: np.ndarray, vectors: dict[str, np.ndarray]) -> None:
    names, columns = [scale], [x]
    for name, values in vectors.items():
        names += [name, name]
        columns += [np.real(values), np.imag(values)]
    write_table(path, names, columns)


# result files

def test_read_complex_and_real_vectors():
    scale, vectors = read(CASES / "complex_ac.dat")
    assert scale[0] == 1e3
    assert vectors["h"][0] == pytest.approx(0.999960523 - 0.00628293727j)
    assert np.isrealobj(vectors["v(a)"])


@pytest.mark.parametrize("name", ["garbled.dat", "short_row.dat", "absent.dat"])
def test_read_rejects_bad_files(name):
    with pytest.raises(BenchDataError):
        read(CASES / name)


# bandwidth

def band_pass(frequency, low, high):
    s = 1j * frequency
    return 320e3 * (s / low) / (1 + s / low) / (1 + s / high)


def exact_corners(low, high):
    dense = np.logspace(4, 9, 2_000_001)
    level = np.abs(band_pass(dense, low, high))
    inside = dense[level >= level.max() / np.sqrt(2)]
    return inside[0], inside[-1]


def test_corners_of_a_known_band_pass():
    frequency = np.logspace(4, 9, 201)
    found = bandwidth.corners(frequency, band_pass(frequency, 0.5e6, 20e6))
    f_low, f_high = exact_corners(0.5e6, 20e6)
    assert found["f_low_hz"] == pytest.approx(f_low, rel=0.005)
    assert found["f_high_hz"] == pytest.approx(f_high, rel=0.005)
    assert f_low == pytest.approx(0.5e6, rel=0.06) and f_high == pytest.approx(20e6, rel=0.06)
    assert found["peak_db"] == pytest.approx(20 * np.log10(320e3), abs=0.3)


def test_corners_report_the_sweep_end_when_no_drop():
    frequency = np.logspace(6, 7, 21)
    found = bandwidth.corners(frequency, band_pass(frequency, 1e3, 1e9))
    assert found["found_low"] == 0 and found["f_low_hz"] == 1e6
    assert found["found_high"] == 0 and found["f_high_hz"] == 1e7


def test_ac18_figures_from_a_result_file(tmp_path):
    frequency = np.logspace(4, 9, 101)
    write_complex(tmp_path / "ac18.dat", "frequency", frequency,
                  {"transimpedance": band_pass(frequency, 0.2e6, 24e6)})
    figures = bench.ac18(tmp_path)
    assert figures["f_high_mhz"] == pytest.approx(24, rel=0.02)
    assert figures["bw_ok"] == 1.0
    write_complex(tmp_path / "ac18.dat", "frequency", frequency,
                  {"transimpedance": band_pass(frequency, 0.2e6, 12e6)})
    assert bench.ac18(tmp_path)["bw_ok"] == 0.0


# distortion and noise

def test_thd_of_a_known_second_harmonic():
    time = np.linspace(0, 2e-6, 20001)
    tone = np.sin(2 * np.pi * 10e6 * time)
    signal = 0.5 * tone + 0.005 * np.sin(2 * np.pi * 20e6 * time) + 0.3
    assert spectrum.thd_dbc(time, signal, 10e6, cycles=10, end=2e-6) == pytest.approx(-40.0, abs=0.05)
    signal = 0.5 * tone + 0.05 * np.sin(2 * np.pi * 30e6 * time)
    assert spectrum.thd_dbc(time, signal, 10e6, cycles=10, end=2e-6) == pytest.approx(-20.0, abs=0.05)


def test_thd_needs_the_whole_window():
    time = np.linspace(0, 0.5e-6, 1001)
    with pytest.raises(ValueError):
        spectrum.thd_dbc(time, np.sin(2 * np.pi * 10e6 * time), 10e6, cycles=10, end=0.5e-6)


def test_integrated_noise_of_a_flat_density():
    frequency = np.logspace(6, np.log10(16e6), 49)
    rms = spectrum.integrated_rms(frequency, np.full_like(frequency, 1e-12), 1e6, 16e6)
    assert rms == pytest.approx(1e-12 * np.sqrt(15e6), rel=1e-6)


def test_integrated_noise_needs_the_band():
    frequency = np.logspace(6, 7, 11)
    with pytest.raises(ValueError):
        spectrum.integrated_rms(frequency, np.ones_like(frequency), 1e6, 16e6)


# time domain

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    time = np.linspace(0, 3e-6, 30001)
    edge, tau = 0.1e-6, 50e-9
    signal = 0.2 + sign * 10e-3 * np.exp(-(time - edge) / tau) * (time >= edge)
    found = transient.settle_time(time, signal, edge, 2e-6, 2e-3)
    assert found == pytest.approx(tau * np.log(5), rel=0.01)


def test_settle_time_needs_the_reference_time():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        transient.settle_time(time, np.zeros_like(time), 0.1e-6, 2e-6, 2e-3)


def test_tone_amplitude_ignores_offset_and_slope():
    time = np.linspace(0, 2e-6, 8001)
    signal = 0.25 * np.sin(2 * np.pi * 10e6 * time + 0.3) + 0.1 + 2e3 * time
    assert transient.tone_amplitude(time, signal, 10e6, 0.8e-6, 1.5e-6) == pytest.approx(0.25, rel=1e-3)


def test_mean_and_ready_time_of_a_start_up():
    time = np.linspace(0, 20e-6, 20001)
    supply = np.minimum(time / 1e-6, 1.0) * 1.8
    current = 2.5e-3 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 1e-6))
    final, ready = transient.ready_time(time, current, supply, final_window=1e-6)
    assert final == pytest.approx(2.5e-3, rel=1e-4)
    # 90% of the supply at 0.9 us, current within 2% from 1 us + ln(50) us
    assert ready == pytest.approx(0.1e-6 + 1e-6 * np.log(50), rel=0.01)


# loop gain

def break_runs(gain, source_impedance, load_impedance):
    """Node voltage and break current of both injection runs for a driver -gain*v(y) behind
    source_impedance feeding load_impedance, which is also the feedback path."""
    conductance = 1 / load_impedance + (gain + 1) / source_impedance
    v_y1 = -(1 / source_impedance) / conductance
    v_y2 = 1 / conductance
    return v_y1 + 1, v_y1 / load_impedance, v_y2, v_y2 / load_impedance


def test_tian_recovers_a_known_loop_gain():
    s = 2j * np.pi * np.logspace(3, 9, 61)
    gain = 1e3 / (1 + s / 2e5) / (1 + s / 2e8)
    source, load = 2e3 + 0 * s, 1 / (s * 1e-12) + 5e3
    loop = loopgain.tian(*break_runs(gain, source, load))
    assert np.allclose(loop, gain * load / (source + load), rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 2001)
    s = 2j * np.pi * frequency
    loop = 1e4 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 1e8))
    found = loopgain.phase_margin(frequency, loop)
    unity = found["unity_hz"]
    expected = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 1e8))
    assert found["margin_deg"] == pytest.approx(expected, abs=0.2)
    assert 40 < found["margin_deg"] < 60


def test_phase_margin_without_a_crossing():
    frequency = np.logspace(3, 6, 31)
    found = loopgain.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))
    assert found["crossing_found"] == 0 and found["margin_deg"] == 0


@pytest.mark.parametrize("worse", ["run", "reset"])
def test_loops_reports_the_lower_margin(monkeypatch, worse):
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency

    def fake_runs(folder, loop, mode):
        second = 3e7 if mode == worse else 3e9
        return frequency, 1e4 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * second))

    monkeypatch.delenv("SIGNOFF_GAIN_DB", raising=False)
    monkeypatch.setattr(bench, "loop_runs", fake_runs)
    figures = bench.loops(Path("."))
    assert figures["pm_tia_deg"] == figures[f"pm_tia_{worse}_deg"]
    assert figures["pm_tia_deg"] < 60 < figures[f"pm_tia_{'reset' if worse == 'run' else 'run'}_deg"]


# whole runs through the command line

def test_test1m_against_the_design_gain(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_GAIN_DB", "12")
    write_complex(tmp_path / "test1m.dat", "frequency", np.array([1e6]), {"test_gain": np.array([8.0 * 1.0593])})
    assert bench.test1m(tmp_path)["gain_error_db"] == pytest.approx(0.5, abs=0.001)
    write_complex(tmp_path / "test1m.dat", "frequency", np.array([1e6]), {"test_gain": np.array([-8.0])})
    assert bench.test1m(tmp_path)["gain_error_db"] == 99.0


def test_cli_fails_on_garbled_or_missing_input(tmp_path, capsys):
    (tmp_path / "settle.dat").write_text((CASES / "garbled.dat").read_text())
    assert bench.main(["settle", "--dir", str(tmp_path)]) == 1
    assert bench.main(["power", "--dir", str(tmp_path)]) == 1
    assert bench.main(["power", "--dir", str(tmp_path / "absent")]) == 1
    assert "measure" in capsys.readouterr().err


def test_cli_needs_the_gain_setting(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_GAIN_DB", raising=False)
    write_complex(tmp_path / "test1m.dat", "frequency", np.array([1e6]), {"test_gain": np.array([8.0])})
    assert bench.main(["test1m", "--dir", str(tmp_path)]) == 1


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(3, 9, 61)
    found = loopgain.phase_margin(frequency, -100 / (1 + 1j * frequency / 1e5))
    assert found["positive_at_dc"] == 1 and found["margin_deg"] == 0


@pytest.mark.parametrize("shift", [-6e-3, 4e-3])
def test_burst_baseline_shift_of_a_known_step(tmp_path, shift):
    time = np.linspace(0, 7.5e-6, 30001)
    burst_on = (time >= 1e-6) & (time < 6e-6)
    output = 0.45 * np.sin(2 * np.pi * 10e6 * time) * burst_on + shift * (time >= 6e-6)
    write_table(tmp_path / "burst.dat", ["time", "v(outp)", "v(outn)"], [time, 0.9 + output / 2, 0.9 - output / 2])
    figures = bench.burst(tmp_path)
    assert figures["baseline_shift_mv"] == pytest.approx(shift * 1e3, abs=0.05)
    assert figures["burst_vpp_diff"] == pytest.approx(0.9, rel=0.01)


# coarse sweeps

def test_corners_from_twenty_points_a_decade():
    frequency = np.logspace(2, np.log10(300e6), 131)
    found = bandwidth.corners(frequency, band_pass(frequency, 5e3, 40e6))
    dense = np.logspace(3, 9, 3_000_001)
    level = np.abs(band_pass(dense, 5e3, 40e6))
    inside = dense[level >= level.max() / np.sqrt(2)]
    assert found["f_low_hz"] == pytest.approx(inside[0], rel=2e-4)
    assert found["f_high_hz"] == pytest.approx(inside[-1], rel=2e-4)


def test_phase_margin_from_twenty_points_a_decade():
    fine = np.logspace(3, np.log10(2e9), 8001)
    coarse = np.logspace(3, np.log10(2e9), 127)

    def loop(frequency):
        s = 2j * np.pi * frequency
        return 3e3 / (1 + s / (2 * np.pi * 3e4)) / (1 + s / (2 * np.pi * 1.2e8)) / (1 + s / (2 * np.pi * 6e8))

    exact = loopgain.phase_margin(fine, loop(fine))
    found = loopgain.phase_margin(coarse, loop(coarse))
    assert found["margin_deg"] == pytest.approx(exact["margin_deg"], abs=0.05)
    assert found["unity_hz"] == pytest.approx(exact["unity_hz"], rel=1e-3)
    assert 40 < exact["margin_deg"] < 70


@pytest.mark.parametrize("gain, expected", [("6", {"pga"}), ("18", {"pga"}),
                                            (None, {"tia", "fvf", "s2d", "cmfb"})])
def test_loops_reads_the_loops_of_its_run(monkeypatch, gain, expected):
    frequency = np.logspace(3, 10, 71)
    s = 2j * np.pi * frequency
    asked = []

    def fake_runs(folder, loop, mode):
        asked.append(loop)
        return frequency, 1e4 / (1 + s / (2 * np.pi * 1e4)) / (1 + s / (2 * np.pi * 3e8))

    if gain is None:
        monkeypatch.delenv("SIGNOFF_GAIN_DB", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN_DB", gain)
    monkeypatch.setattr(bench, "loop_runs", fake_runs)
    figures = bench.loops(Path("."))
    found = {name[3:-4] for name in figures if name.startswith("pm_") and name.count("_") == 2}
    assert found == expected
    assert set(asked) == ({"pga"} if gain else {"tia", "fvf", "s2d", "s2dcm"})


@pytest.mark.parametrize("gain", ["12", None])
def test_loops_fails_without_a_result_file(tmp_path, monkeypatch, gain):
    if gain is None:
        monkeypatch.delenv("SIGNOFF_GAIN_DB", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN_DB", gain)
    with pytest.raises(BenchDataError):
        bench.loops(tmp_path)


def test_mean_over_reads_only_its_window():
    time = np.linspace(0, 1e-6, 1001)
    common = np.where(time < 0.3e-6, 1.8, 0.9) + np.where(time > 0.6e-6, 0.4, 0.0)
    assert transient.mean_over(time, common, 0.4e-6, 0.59e-6) == pytest.approx(0.9, abs=1e-9)
    assert transient.mean_over(time, 2.0 - common, 0.4e-6, 0.59e-6) == pytest.approx(1.1, abs=1e-9)
    with pytest.raises(ValueError):
        transient.mean_over(time, common, 0.5e-6, 2e-6)
