from pathlib import Path

import numpy as np
import pytest

import measure.__main__ as bench
from measure import supply
from measure.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"


def write_table(path: Path, names: list[str], columns: list[np.ndarray]) -> None:
    rows = np.column_stack(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


# supply rejection

def write_sweep(path: Path, frequency: np.ndarray, output: np.ndarray, ripple: np.ndarray) -> None:
    write_table(path, ["frequency", "output", "output", "supply", "supply"],
                [frequency, output.real, output.imag, ripple.real, ripple.imag])


def rejection_line(frequency, at_100k_db, slope_db_per_decade):
    """Output over supply falling from at_100k_db of rejection by slope per decade."""
    level_db = -(at_100k_db + slope_db_per_decade * np.log10(frequency / 1e5))
    return 10 ** (level_db / 20) * np.exp(1j * 0.7)


@pytest.mark.parametrize("slope, worst, lowest", [(-10.0, "psrr_10m_db", 20.0), (10.0, "psrr_100k_db", 40.0)])
def test_psrr_of_a_known_sweep_in_both_orders(tmp_path, slope, worst, lowest):
    frequency = np.logspace(4, 8, 41)
    ripple = np.full(frequency.shape, 0.5 + 0j)
    write_sweep(tmp_path / "psrr18.dat", frequency, 0.5 * rejection_line(frequency, 40.0, slope), ripple)
    figures = bench.psrr18(tmp_path)
    assert figures["psrr_100k_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["psrr_1m_db"] == pytest.approx(40.0 + slope, abs=0.01)
    assert figures["psrr_10m_db"] == pytest.approx(40.0 + 2 * slope, abs=0.01)
    assert figures["psrr_db"] == pytest.approx(lowest, abs=0.01)
    assert figures["psrr_db"] == figures[worst]


def test_psrr_between_sweep_points():
    frequency = np.array([0.5e5, 2e5, 0.5e6, 2e6, 0.5e7, 2e7])
    output = 10 ** (-(30 - 20 * np.log10(frequency / 1e6)) / 20)
    found = supply.rejection_db(frequency, output, np.ones_like(frequency), 1e6)
    assert found == pytest.approx(30.0, abs=0.01)


def test_psrr_of_a_gain_is_negative(tmp_path):
    frequency = np.logspace(4, 8, 41)
    write_sweep(tmp_path / "psrr18.dat", frequency, np.full(frequency.shape, 8.0 + 0j),
                np.ones(frequency.shape, dtype=complex))
    assert bench.psrr18(tmp_path)["psrr_db"] == pytest.approx(-18.06, abs=0.01)


def test_psrr_needs_the_whole_band(tmp_path):
    frequency = np.logspace(4, 6.5, 26)
    write_sweep(tmp_path / "psrr18.dat", frequency, np.full(frequency.shape, 0.01 + 0j),
                np.ones(frequency.shape, dtype=complex))
    with pytest.raises(BenchDataError):
        bench.psrr18(tmp_path)


def test_psrr_needs_the_supply_vector(tmp_path):
    frequency = np.logspace(4, 8, 41)
    write_table(tmp_path / "psrr18.dat", ["frequency", "output", "output"],
                [frequency, np.full(frequency.shape, 0.01), np.zeros(frequency.shape)])
    with pytest.raises(BenchDataError):
        bench.psrr18(tmp_path)


@pytest.mark.parametrize("name", ["garbled.dat", "absent.dat"])
def test_psrr_rejects_bad_files(tmp_path, name):
    source = CASES / name
    if source.exists():
        (tmp_path / "psrr18.dat").write_text(source.read_text())
    assert bench.main(["psrr18", "--dir", str(tmp_path)]) == 1


# overload

def overload_record(shift_v: float, echo_peak_v: float, before_v: float = -2e-3,
                    first_peak_v: float = 0.25) -> tuple[np.ndarray, np.ndarray]:
    """Differential output: echo from 1 us, clipped overload from 2.1 to 2.4 us, shifted baseline,
    echo from 4.9 us."""
    time = np.arange(0, 6e-6 + 0.5e-9, 1e-9)
    output = np.full_like(time, before_v)
    first = (time >= 1e-6) & (time < 2e-6)
    output[first] += first_peak_v * np.sin(2 * np.pi * 10e6 * (time[first] - 1e-6))
    burst = (time >= 2.1e-6) & (time < 2.4e-6)
    output[burst] += np.clip(3.0 * np.sin(2 * np.pi * 10e6 * (time[burst] - 2.1e-6)), -1.2, 1.5)
    after = time >= 2.4e-6
    output[after] += shift_v * (1 - 0.3 * np.exp(-(time[after] - 2.4e-6) / 0.2e-6))
    echo = (time >= 4.9e-6) & (time < 5.9e-6)
    output[echo] += echo_peak_v * np.sin(2 * np.pi * 10e6 * (time[echo] - 4.9e-6))
    return time, output


def write_overload(path: Path, time: np.ndarray, output: np.ndarray) -> None:
    write_table(path, ["time", "v(outp)", "v(outn)"], [time, 0.9 + output / 2, 0.9 - output / 2])


@pytest.mark.parametrize("shift_mv", [4.0, -7.0])
def test_overload_shift_and_gain(tmp_path, shift_mv):
    write_overload(tmp_path / "overload.dat", *overload_record(shift_mv * 1e-3, 0.125))
    figures = bench.overload(tmp_path)
    assert figures["baseline_shift_mv"] == pytest.approx(shift_mv, abs=0.02)
    assert figures["gain_error_db"] == pytest.approx(-6.02, abs=0.02)
    assert figures["gain_change_db"] == pytest.approx(-6.02, abs=0.02)


def test_overload_gain_change_in_both_orders(tmp_path):
    write_overload(tmp_path / "overload.dat", *overload_record(0.0, 0.25, first_peak_v=0.125))
    assert bench.overload(tmp_path)["gain_change_db"] == pytest.approx(6.02, abs=0.02)
    write_overload(tmp_path / "overload.dat", *overload_record(0.0, 0.125, first_peak_v=0.25))
    assert bench.overload(tmp_path)["gain_change_db"] == pytest.approx(-6.02, abs=0.02)


def test_overload_gain_at_design_transimpedance(tmp_path):
    write_overload(tmp_path / "overload.dat", *overload_record(0.0, 0.25))
    figures = bench.overload(tmp_path)
    assert figures["gain_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["baseline_shift_mv"] == pytest.approx(0.0, abs=0.01)


def test_overload_needs_the_echo_window(tmp_path):
    time, output = overload_record(1e-3, 0.25)
    keep = time <= 5.0e-6
    write_overload(tmp_path / "overload.dat", time[keep], output[keep])
    assert bench.main(["overload", "--dir", str(tmp_path)]) == 1


def test_overload_needs_both_outputs(tmp_path):
    time, output = overload_record(1e-3, 0.25)
    write_table(tmp_path / "overload.dat", ["time", "v(outp)"], [time, output])
    with pytest.raises(BenchDataError):
        bench.overload(tmp_path)


@pytest.mark.parametrize("name", ["garbled.dat", "absent.dat"])
def test_overload_rejects_bad_files(tmp_path, name):
    source = CASES / name
    if source.exists():
        (tmp_path / "overload.dat").write_text(source.read_text())
    assert bench.main(["overload", "--dir", str(tmp_path)]) == 1
