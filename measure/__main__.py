"""Figures of one bench run: python3 -m measure BENCH [--dir DIR].

Reads the files that the bench's deck wrote in DIR (default $SIGNOFF_DIR) and prints
'name = value' lines. Any missing or unreadable input ends the run with exit code 1.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import bandwidth, loopgain, spectrum, supply, tia, transient
from .powerup import after_release, figures as powerup_figures, start_echo
from .wrdata import BenchDataError, read, vector

RF_OHM = 20e3
FULL_SCALE_PEAK_V = 0.5


def pga_ratio(gain_db: float) -> float:
    """Cin/Cf of the PGA: 2, 4 and 8 at 6, 12 and 18 dB."""
    ratios = {6: 2.0, 12: 4.0, 18: 8.0}
    if gain_db not in ratios:
        raise BenchDataError(f"gain_db {gain_db} is not one of 6, 12, 18")
    return ratios[gain_db]


def gain_setting(folder: Path) -> float:
    text = os.environ.get("SIGNOFF_GAIN_DB")
    if text is None:
        raise BenchDataError("SIGNOFF_GAIN_DB is not set")
    try:
        return float(text)
    except ValueError:
        raise BenchDataError(f"SIGNOFF_GAIN_DB is not a number: {text!r}") from None


def ac18(folder: Path) -> dict[str, float]:
    frequency, vectors = read(folder / "ac18.dat")
    found = bandwidth.corners(frequency, vector(vectors, "transimpedance", "ac18.dat"))
    f_low, f_high = found["f_low_hz"] / 1e6, found["f_high_hz"] / 1e6
    return {
        "f_low_mhz": f_low,
        "f_high_mhz": f_high,
        "bw_ok": float(f_low <= 1.0 and f_high >= 16.0),
        "peak_kohm": 10 ** (found["peak_db"] / 20) / 1e3,
    }


def noise18(folder: Path) -> dict[str, float]:
    frequency, vectors = read(folder / "noise18.dat")
    density = vector(vectors, "inoise_spectrum", "noise18.dat")
    return {"in_rms_na": spectrum.integrated_rms(frequency, density, 1e6, 16e6) * 1e9}


def differential(folder: Path, name: str) -> tuple[np.ndarray, np.ndarray]:
    time, vectors = read(folder / name)
    return time, vector(vectors, "v(outp)", name) - vector(vectors, "v(outn)", name)


def thd6(folder: Path) -> dict[str, float]:
    time, output = differential(folder, "thd6.dat")
    end = time[-1]
    amplitude = transient.tone_amplitude(time, output, 10e6, end - 1e-6, end)
    return {
        "thd_dbc": spectrum.thd_dbc(time, output, 10e6, cycles=10, end=end),
        "out_vpp_diff": 2 * amplitude,
    }


def power(folder: Path) -> dict[str, float]:
    time, vectors = read(folder / "power.dat")
    current = vector(vectors, "supply_current", "power.dat")
    supply = vector(vectors, "v(vdd)", "power.dat")
    watts = transient.mean_over(time, current * supply, 1e-6, 2e-6)
    return {"power_mw": watts * 1e3}


def test1m(folder: Path) -> dict[str, float]:
    gain_db = gain_setting(folder)
    _, vectors = read(folder / "test1m.dat")
    measured = complex(vector(vectors, "test_gain", "test1m.dat")[0])
    design = 2.0 * pga_ratio(gain_db)
    error_db = 20 * np.log10(abs(measured) / design)
    if measured.real <= 0:
        print("test path gain has the wrong sign", file=sys.stderr)
        error_db = 99.0
    return {"gain_error_db": float(error_db), "test_gain_vv": float(np.sign(measured.real) * abs(measured))}


def crossing_time(time: np.ndarray, signal: np.ndarray, level: float, rising: bool) -> float:
    """First time the signal crosses level in the given direction, interpolated."""
    if rising:
        index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    else:
        index = np.nonzero((signal[:-1] >= level) & (signal[1:] < level))[0]
    if len(index) == 0:
        raise BenchDataError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")
    k = index[0]
    return float(time[k] + (level - signal[k]) / (signal[k + 1] - signal[k]) * (time[k + 1] - time[k]))


def falling_edge(time: np.ndarray, signal: np.ndarray) -> float:
    return crossing_time(time, signal, 0.5 * (signal.max() + signal.min()), rising=False)


def settle(folder: Path) -> dict[str, float]:
    time, vectors = read(folder / "settle.dat")
    output = vector(vectors, "v(outp)", "settle.dat") - vector(vectors, "v(outn)", "settle.dat")
    edge = falling_edge(time, vector(vectors, "v(reset)", "settle.dat"))
    return {"settle_ns": transient.settle_time(time, output, edge, 2e-6, 2e-3) * 1e9}


def release(folder: Path) -> dict[str, float]:
    """Gaps between the PGA, TIA and S2D releases, and the skew of each N and P drive."""
    time, vectors = read(folder / "release.dat")
    half = 0.5 * float(np.max(vector(vectors, "v(reset)", "release.dat")))
    edges = {}
    figures = {}
    for switch in ("pga", "tia", "s2d"):
        path = f"v(xboard.xchip.xcore.{switch}_rst"
        fall = crossing_time(time, vector(vectors, path + ")", "release.dat"), half, rising=False)
        rise = crossing_time(time, vector(vectors, path + "_b)", "release.dat"), half, rising=True)
        edges[switch] = 0.5 * (fall + rise)
        figures[f"skew_{switch}_ns"] = (rise - fall) * 1e9
    figures["gap_pga_tia_ns"] = (edges["tia"] - edges["pga"]) * 1e9
    figures["gap_tia_s2d_ns"] = (edges["s2d"] - edges["tia"]) * 1e9
    figures["gap_ns"] = min(figures["gap_pga_tia_ns"], figures["gap_tia_s2d_ns"])
    figures["skew_ns"] = max(abs(figures[f"skew_{switch}_ns"]) for switch in ("pga", "tia", "s2d"))
    return figures


def echo(folder: Path) -> dict[str, float]:
    gain_db = gain_setting(folder)
    time, output = differential(folder, "echo.dat")
    amplitude = transient.tone_amplitude(time, output, 10e6, 0.8e-6, 1.5e-6)
    expected = FULL_SCALE_PEAK_V / 2
    return {
        "gain_error_db": float(20 * np.log10(amplitude / expected)),
        "transimpedance_kohm": amplitude / (expected / (RF_OHM * pga_ratio(gain_db) * 2)) / 1e3,
    }


def burst(folder: Path) -> dict[str, float]:
    time, output = differential(folder, "burst.dat")
    before = transient.mean_over(time, output, 0.6e-6, 0.95e-6)
    after = transient.mean_over(time, output, 7.0e-6, 7.5e-6)
    amplitude = transient.tone_amplitude(time, output, 10e6, 5.0e-6, 5.9e-6)
    return {"baseline_shift_mv": (after - before) * 1e3, "burst_vpp_diff": 2 * amplitude}


def loop_runs(folder: Path, loop: str, mode: str) -> tuple[np.ndarray, np.ndarray]:
    runs = []
    for kind in ("v", "i"):
        name = f"{loop}_{mode}_{kind}.dat"
        frequency, vectors = read(folder / name)
        columns = list(vectors.values())
        if loop in ("s2d", "s2dcm"):
            if len(columns) != 4:
                raise BenchDataError(f"{name}: expected two voltages and two currents")
            sign = -1 if loop == "s2d" else 1
            runs.append(((columns[0] + sign * columns[1]) / 2, (columns[2] + sign * columns[3]) / 2))
        else:
            if len(columns) != 2:
                raise BenchDataError(f"{name}: expected a voltage and a current")
            runs.append((columns[0], columns[1]))
    (v1, i1), (v2, i2) = runs
    return frequency, loopgain.tian(v1, i1, v2, i2)


def loops(folder: Path) -> dict[str, float]:
    """Phase margins with reset low and high.

    A run at a set gain holds the PGA loop alone; the deck's own run holds every other loop.
    """
    figures = {}
    ota = {"tia": "a_ota1_db", "pga": "a_ota2_db", "s2d": "a_ota3_db"}
    if "SIGNOFF_GAIN_DB" in os.environ:
        gain_setting(folder)
        names = {"pga": "pga"}
    else:
        names = {"tia": "tia", "fvf": "fvf", "s2d": "s2d", "s2dcm": "cmfb"}
    for loop, figure in names.items():
        margins = []
        for mode in ("run", "reset"):
            frequency, gain = loop_runs(folder, loop, mode)
            found = loopgain.phase_margin(frequency, gain)
            figures[f"pm_{figure}_{mode}_deg"] = found["margin_deg"]
            figures[f"unity_{figure}_{mode}_mhz"] = found["unity_hz"] / 1e6
            margins.append(found["margin_deg"])
            if mode == "reset" and loop in ota:
                figures[ota[loop]] = found["dc_gain_db"]
        figures[f"pm_{figure}_deg"] = min(margins)
    return figures


def startup(folder: Path) -> dict[str, float]:
    time, vectors = read(folder / "startup.dat")
    current = vector(vectors, "supply_current", "startup.dat")
    supply = vector(vectors, "v(vdd)", "startup.dat")
    final, ready = transient.ready_time(time, current, supply, final_window=1e-6)
    return {"idd_ma": final * 1e3, "ready_us": ready * 1e6}


def psrr18(folder: Path) -> dict[str, float]:
    frequency, vectors = read(folder / "psrr18.dat")
    output = vector(vectors, "output", "psrr18.dat")
    ripple = vector(vectors, "supply", "psrr18.dat")
    figures = {f"psrr_{name}_db": supply.rejection_db(frequency, output, ripple, hz)
               for name, hz in (("100k", 1e5), ("1m", 1e6), ("10m", 1e7))}
    return {"psrr_db": min(figures.values()), **figures}


def overload(folder: Path) -> dict[str, float]:
    """Baseline from 2 us after the overload against before it, and the echo after it against the one before."""
    time, output = differential(folder, "overload.dat")
    shift = supply.baseline_shift(time, output, before=(0.6e-6, 0.95e-6), after=(4.4e-6, 4.85e-6))
    before = transient.tone_amplitude(time, output, 10e6, 1.2e-6, 1.9e-6)
    after = transient.tone_amplitude(time, output, 10e6, 5.1e-6, 5.8e-6)
    peak = transient.tone_amplitude(time, output, 10e6, 2.15e-6, 2.35e-6)
    return {
        "baseline_shift_mv": shift * 1e3,
        "gain_change_db": float(20 * np.log10(after / before)),
        "gain_error_db": float(20 * np.log10(after / (FULL_SCALE_PEAK_V / 2))),
        "overload_vpp_diff": 2 * peak,
    }


def powerup(folder: Path) -> dict[str, float]:
    runs = []
    for name in ("powerup_main.dat", "powerup_reference.dat"):
        time, vectors = read(folder / name)
        output = vector(vectors, "v(outp)", name) - vector(vectors, "v(outn)", name)
        runs.append(after_release(time, output, vector(vectors, "v(reset)", name)))
    return powerup_figures(runs[0], runs[1], FULL_SCALE_PEAK_V / 2)


def startecho(folder: Path) -> dict[str, float]:
    time, vectors = read(folder / "startecho.dat")
    columns = [vector(vectors, name, "startecho.dat") for name in ("v(outp)", "v(outn)", "v(reset)", "supply_current")]
    return start_echo(time, *columns, FULL_SCALE_PEAK_V / 2)


HEADROOM_BLOCKS = ("tia", "fvf", "pga", "s2d")


def headroom(folder: Path) -> dict[str, float]:
    """Smallest |Vds| - |Vdsat| of each block, from the replica margins m_BLOCK_DEVICE in mV."""
    _, vectors = read(folder / "headroom.dat")
    figures = {}
    for block in HEADROOM_BLOCKS:
        margins = {name: float(values[0]) for name, values in vectors.items() if name.startswith(f"m_{block}_")}
        if not margins:
            raise BenchDataError(f"headroom.dat: no margins for {block}")
        worst = min(margins, key=margins.get)
        print(f"headroom {block}: tightest {worst[len(block) + 3:]}", file=sys.stderr)
        figures[f"margin_{block}_mv"] = margins[worst]
    return figures


BENCHES = {f.__name__: f for f in (ac18, noise18, thd6, power, test1m, settle, echo, burst, loops, startup,
                                   psrr18, overload, powerup, startecho, headroom, release, tia.tia_bw)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m measure", description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, default=None)
    args = parser.parse_args(argv)
    folder = args.dir or Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print("measure: no run folder (give --dir or set SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figures = BENCHES[args.bench](folder)
    except (BenchDataError, ValueError) as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"measure {args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
