from pathlib import Path

import numpy as np
import pytest

import measure.__main__ as bench
from measure import powerup
from measure.wrdata import BenchDataError

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def record(release, baseline, amplitude, stop=None, pulse=100e-9, settle_step=0.0):
    """A power-up record: the reset pulse ends at `release`, then the baseline and a
    ten-cycle 10 MHz echo at 2.3 us. Before release + 1.5 us the output sits
    `settle_step` away from its baseline, so a window taken from the wrong edge misreads it."""
    stop = release + 3.5e-6 if stop is None else stop
    time = np.arange(0, stop, 0.5e-9)
    reset = np.where((time >= release - pulse) & (time < release), VDD, 0.0)
    output = np.full_like(time, baseline)
    output[time < release + 1.5e-6] += settle_step
    burst = (time >= release + 2.3e-6) & (time < release + 3.3e-6)
    output[burst] += amplitude * np.sin(2 * np.pi * 10e6 * (time[burst] - release - 2.3e-6))
    return time, output, reset


def write_run(path, time, output, reset):
    rows = np.column_stack([time, VDD / 2 + output / 2, VDD / 2 - output / 2, reset])
    text = "time v(outp) v(outn) v(reset)\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows)
    path.write_text(text + "\n")


def test_known_baseline_and_gain():
    baseline, amplitude = powerup.after_release(*record(6.1e-6, 0.004, 0.2, settle_step=0.3))
    assert baseline == pytest.approx(0.004, abs=1e-6)
    assert amplitude == pytest.approx(0.2, rel=1e-3)


def test_window_follows_the_falling_edge_not_the_rising_one():
    # a 1 us pulse: a window timed from the rising edge would still sit on the 0.3 V step
    baseline, _ = powerup.after_release(*record(6.1e-6, -0.002, 0.25, pulse=1e-6, settle_step=0.3))
    assert baseline == pytest.approx(-0.002, abs=1e-6)


def test_figures_against_the_reference_in_both_orders():
    expected = 0.25
    up = powerup.figures((0.007, 0.125), (0.002, 0.25), expected)
    assert up["gain_error_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert up["baseline_error_mv"] == pytest.approx(5.0)
    assert up["reference_gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert up["gain_change_db"] == pytest.approx(-6.0206, abs=1e-3)
    down = powerup.figures((0.002, 0.25), (0.007, 0.125), expected)
    assert down["gain_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert down["gain_change_db"] == pytest.approx(6.0206, abs=1e-3)
    assert down["baseline_error_mv"] == pytest.approx(-5.0)


def test_bench_figures_from_result_files(tmp_path):
    write_run(tmp_path / "powerup_main.dat", *record(6.1e-6, 0.012, 0.25 * 10 ** (-0.5 / 20), settle_step=0.3))
    write_run(tmp_path / "powerup_reference.dat", *record(0.3e-6, 0.004, 0.25))
    figures = bench.powerup(tmp_path)
    assert figures["gain_error_db"] == pytest.approx(-0.5, abs=0.01)
    assert figures["gain_change_db"] == pytest.approx(-0.5, abs=0.01)
    assert figures["baseline_error_mv"] == pytest.approx(8.0, abs=0.01)


def test_a_missing_reference_fails(tmp_path):
    write_run(tmp_path / "powerup_main.dat", *record(6.1e-6, 0.0, 0.25))
    with pytest.raises(BenchDataError):
        bench.powerup(tmp_path)
    assert bench.main(["powerup", "--dir", str(tmp_path)]) == 1


def test_a_garbled_record_fails(tmp_path):
    (tmp_path / "powerup_main.dat").write_text((CASES / "garbled.dat").read_text())
    write_run(tmp_path / "powerup_reference.dat", *record(0.3e-6, 0.0, 0.25))
    assert bench.main(["powerup", "--dir", str(tmp_path)]) == 1


def test_a_reset_that_never_falls_fails():
    time, output, _ = record(6.1e-6, 0.0, 0.25)
    with pytest.raises(BenchDataError):
        powerup.after_release(time, output, np.zeros_like(time))


def test_two_reset_pulses_fail():
    time, output, reset = record(6.1e-6, 0.0, 0.25)
    reset[(time >= 1e-6) & (time < 1.1e-6)] = VDD
    with pytest.raises(BenchDataError):
        powerup.after_release(time, output, reset)


def test_a_record_that_ends_early_fails():
    with pytest.raises(BenchDataError):
        powerup.after_release(*record(6.1e-6, 0.0, 0.25, stop=6.1e-6 + 3.0e-6))
