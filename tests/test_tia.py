from pathlib import Path

import numpy as np
import pytest

import measure.__main__ as bench
from measure import tia
from measure.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"


def single_pole(frequency, corner_hz, gain_ohm=20e3):
    return -gain_ohm / (1 + 1j * frequency / corner_hz)


def write_response(path: Path, frequency, response):
    rows = "\n".join(f"{f:.10e} {z.real:.10e} {z.imag:.10e}" for f, z in zip(frequency, response))
    path.write_text("frequency transimpedance transimpedance\n" + rows + "\n")


SWEEP = np.logspace(5, 9, 161)


# known answers

def test_single_pole_corner_and_gain():
    found = tia.upper_corner(SWEEP, single_pole(SWEEP, 60e6))
    assert found["f_high_hz"] == pytest.approx(60e6, rel=0.01)
    assert found["reference_ohm"] == pytest.approx(20e3, rel=0.001)


def test_two_poles_meet_lower():
    response = single_pole(SWEEP, 80e6) / (1 + 1j * SWEEP / 80e6)
    assert tia.upper_corner(SWEEP, response)["f_high_hz"] == pytest.approx(80e6 * 0.6436, rel=0.01)


def test_peak_above_reference_is_not_the_reference():
    # a 3 dB peak at 30 MHz must not move the reference level taken at 1 MHz
    peak = 1 + 0.41 * np.exp(-((np.log10(SWEEP) - np.log10(30e6)) / 0.05) ** 2)
    found = tia.upper_corner(SWEEP, single_pole(SWEEP, 100e6) * peak)
    assert found["reference_ohm"] == pytest.approx(20e3, rel=0.001)
    assert found["f_high_hz"] > 60e6


def test_low_frequency_roll_off_is_ignored():
    high_pass = (1j * SWEEP / 10e3) / (1 + 1j * SWEEP / 10e3)
    found = tia.upper_corner(SWEEP, single_pole(SWEEP, 40e6) * high_pass)
    assert found["f_high_hz"] == pytest.approx(40e6, rel=0.01)


# failures

def test_flat_response_fails():
    with pytest.raises(ValueError):
        tia.upper_corner(SWEEP, np.full(len(SWEEP), 20e3 + 0j))


def test_sweep_must_reach_reference():
    frequency = np.logspace(6.5, 9, 50)
    with pytest.raises(ValueError):
        tia.upper_corner(frequency, single_pole(frequency, 60e6))


def test_falling_frequency_fails():
    with pytest.raises(ValueError):
        tia.upper_corner(SWEEP[::-1], single_pole(SWEEP[::-1], 60e6))


def test_bench_reads_its_file(tmp_path):
    write_response(tmp_path / "tia_bw.dat", SWEEP, single_pole(SWEEP, 72e6))
    figures = bench.BENCHES["tia_bw"](tmp_path)
    assert figures["f_high_mhz"] == pytest.approx(72, rel=0.01)
    assert figures["transimpedance_kohm"] == pytest.approx(20, rel=0.001)


def test_bench_without_file_fails(tmp_path):
    with pytest.raises(BenchDataError):
        bench.BENCHES["tia_bw"](tmp_path)


def test_bench_with_garbled_file_fails(tmp_path):
    (tmp_path / "tia_bw.dat").write_text((CASES / "garbled.dat").read_text())
    with pytest.raises(BenchDataError):
        bench.BENCHES["tia_bw"](tmp_path)


def test_main_exits_nonzero_on_missing_file(tmp_path, capsys):
    assert bench.main(["tia_bw", "--dir", str(tmp_path)]) == 1
