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


def start_record(release=10.9e-6, amplitude=0.25, swing=0.0, stop=None, common=0.9, drift=0.0):
    """A start-up record: reset rises with the supply and falls at `release`, the supply current
    drifts by `drift` a microsecond and swings by `swing` over the last 3 us of reset and spikes
    outside that window, and a 25-cycle 10 MHz echo starts 0.6 us after the release."""
    stop = release + 3.3e-6 if stop is None else stop
    time = np.arange(0, stop, 0.5e-9)
    reset = np.where(time < release, VDD, 0.0)
    current = 2e-3 + 0.5 * swing * np.sin(2 * np.pi * 4e6 * time) + drift * (time - release) / 1e-6
    current[(time > 2e-6) & (time < 2.1e-6)] += 5e-3
    current[(time > release) & (time < release + 5e-9)] += 5e-3
    output = np.zeros_like(time)
    echo = (time >= release + 0.6e-6) & (time < release + 3.1e-6)
    output[echo] = amplitude * np.sin(2 * np.pi * 10e6 * (time[echo] - release - 0.6e-6))
    return time, common + output / 2, common - output / 2, reset, current


def test_start_echo_known_figures_in_both_orders():
    low = powerup.start_echo(*start_record(amplitude=0.125, swing=0.3e-3), 0.25)
    assert low["gain_error_db"] == pytest.approx(-6.0206, abs=0.01)
    assert low["idd_swing_ua"] == pytest.approx(300, rel=0.1)
    assert low["idd_reset_ma"] == pytest.approx(2.0, abs=0.01)
    assert low["out_cm_v"] == pytest.approx(0.9, abs=1e-6)
    high = powerup.start_echo(*start_record(amplitude=0.5, swing=0.0, common=1.62), 0.25)
    assert high["gain_error_db"] == pytest.approx(6.0206, abs=0.01)
    assert high["idd_swing_ua"] == pytest.approx(0.0, abs=1e-6)
    assert high["out_cm_v"] == pytest.approx(1.62, abs=1e-6)


def test_start_echo_swing_leaves_out_a_steady_drift():
    drifting = powerup.start_echo(*start_record(drift=10e-6), 0.25)
    assert drifting["idd_swing_ua"] == pytest.approx(0.0, abs=0.01)
    both = powerup.start_echo(*start_record(drift=-10e-6, swing=50e-6), 0.25)
    assert both["idd_swing_ua"] == pytest.approx(50, rel=0.1)


def test_start_echo_from_result_file(tmp_path):
    time, outp, outn, reset, current = start_record(amplitude=0.25 * 10 ** (1.5 / 20), swing=40e-6)
    rows = np.column_stack([time, outp, outn, reset, current])
    text = "time v(outp) v(outn) v(reset) supply_current\n"
    (tmp_path / "startecho.dat").write_text(text + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")
    figures = bench.startecho(tmp_path)
    assert figures["gain_error_db"] == pytest.approx(1.5, abs=0.01)
    assert figures["idd_swing_ua"] == pytest.approx(40, rel=0.1)


def test_start_echo_fails_without_its_record(tmp_path):
    assert bench.main(["startecho", "--dir", str(tmp_path)]) == 1
    (tmp_path / "startecho.dat").write_text((CASES / "garbled.dat").read_text())
    assert bench.main(["startecho", "--dir", str(tmp_path)]) == 1


def test_start_echo_record_that_ends_early_fails():
    with pytest.raises(BenchDataError):
        powerup.start_echo(*start_record(stop=10.9e-6 + 2.5e-6), 0.25)


def test_start_echo_reset_held_too_briefly_fails():
    with pytest.raises(BenchDataError):
        powerup.start_echo(*start_record(release=2e-6), 0.25)
