from pathlib import Path

import numpy as np
import pytest

import measure.__main__ as bench
from measure.wrdata import BenchDataError

NAMES = ["time", "v(reset)"] + [f"v(xboard.xchip.xcore.{switch}_rst{side})"
                                for switch in ("pga", "tia", "s2d") for side in ("", "_b")]


def ramp(time, start, rising, supply=1.8, width=0.2e-9):
    level = np.clip((time - start) / width, 0, 1)
    return supply * (level if rising else 1 - level)


def write_release(path: Path, releases: dict[str, tuple[float, float]]) -> None:
    time = np.linspace(0, 200e-9, 20001)
    columns = [time, ramp(time, 50e-9, rising=False)]
    for switch in ("pga", "tia", "s2d"):
        fall, rise = releases[switch]
        columns += [ramp(time, fall, rising=False), ramp(time, rise, rising=True)]
    rows = np.column_stack(columns)
    path.write_text(" ".join(NAMES) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")


def test_release_gaps_and_skews_of_known_edges(tmp_path):
    write_release(tmp_path / "release.dat", {"pga": (60e-9, 60.3e-9), "tia": (90e-9, 89.9e-9),
                                             "s2d": (130e-9, 130e-9)})
    figures = bench.release(tmp_path)
    assert figures["skew_pga_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["skew_tia_ns"] == pytest.approx(-0.1, abs=0.01)
    assert figures["skew_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["gap_pga_tia_ns"] == pytest.approx(29.8, abs=0.01)
    assert figures["gap_tia_s2d_ns"] == pytest.approx(40.05, abs=0.01)
    assert figures["gap_ns"] == pytest.approx(29.8, abs=0.01)


def test_release_in_the_wrong_order_gives_a_negative_gap(tmp_path):
    write_release(tmp_path / "release.dat", {"pga": (90e-9, 90e-9), "tia": (60e-9, 60e-9),
                                             "s2d": (130e-9, 130.5e-9)})
    figures = bench.release(tmp_path)
    assert figures["gap_pga_tia_ns"] == pytest.approx(-30.0, abs=0.01)
    assert figures["gap_ns"] < 0
    assert figures["skew_ns"] == pytest.approx(0.5, abs=0.01)


def test_release_without_an_edge_fails(tmp_path):
    write_release(tmp_path / "release.dat", {"pga": (60e-9, 60e-9), "tia": (90e-9, 250e-9),
                                             "s2d": (130e-9, 130e-9)})
    with pytest.raises(BenchDataError):
        bench.release(tmp_path)
    with pytest.raises(BenchDataError):
        bench.release(tmp_path / "absent")
