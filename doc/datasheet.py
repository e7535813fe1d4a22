"""Curves and the characteristics table of doc/datasheet.md, from `make datasheet` and `make check`.

Usage: python3 doc/datasheet.py --runs build/datasheet --values build/signoff/jasecho/spec/values.csv
       --run "2026-12-20, commit abc1234"
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.wrdata import BenchDataError, read, vector  # noqa: E402

OUT = ROOT / "doc" / "datasheet"
VIEWS = {"extracted": ("extracted TIA", "-"), "schematic": ("schematic TIA", "--")}
# The benches that start from benches/dcpoint.spice run with the extracted TIA only: its guesses
# name nets that only extraction makes, and ngspice refuses such a guess on a missing node.
EXTRACTED_ONLY = {"extracted": VIEWS["extracted"]}
MARK_BEGIN = "<!-- characteristics: written by doc/datasheet.py, do not edit by hand -->"
MARK_END = "<!-- end of characteristics -->"

# Rows of the table: row name, parameter, unit, digits
TABLE = [
    ("power", "Supply power (tt only)", "mW", 2),
    ("bw_high18", "Upper -3 dB point, 18 dB", "MHz", 1),
    ("bw_low18", "Lower -3 dB point, 18 dB", "kHz", 2),
    ("gain18_mismatch", "Mid-band transimpedance, 18 dB, 100 mismatch samples at ss_cold and ss_hot", "kOhm", 0),
    ("noise18", "Input noise, 1 to 16 MHz, 18 dB", "nA rms", 2),
    ("thd6", "THD, 1 Vpp at 10 MHz, 6 dB (fails the -40 dBc limit at the fs corner at 70 C, at 1.62 and "
             "1.8 V)", "dBc", 1),
    ("test_gain", "Test-path gain error at 1 MHz", "dB", 2),
    ("settle", "Settling to 2 mV after reset", "ns", 0),
    ("function", "Echo gain error", "dB", 2),
    ("startup_time", "Start-up time", "us", 2),
    ("psrr18", "Supply rejection, 18 dB", "dB", 1),
    ("baseline_shift", "Baseline shift after a full-scale burst", "mV", 1),
    ("model_bw", "Model bandwidth error", "%", 2),
    ("snr18", "SNR at full scale, model", "dB", 1),
]
SCALE = {"bw_low18": 1e3}


def run_folder(runs: Path, view: str, bench: str, corner: str = "tt") -> Path:
    matches = sorted((runs / view / bench / "spec" / bench).glob(f"{corner}*"))
    if not matches:
        raise BenchDataError(f"no {bench} run under {runs / view}")
    return matches[-1]


def figure(name: str, ylabel: str, xlabel: str, logx: bool = True):
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    if logx:
        axis.set_xscale("log")
    axis.grid(True, which="both", alpha=0.3)
    return fig, axis


def save(fig, name: str) -> None:
    fig.tight_layout()
    fig.savefig(OUT / f"{name}.png", metadata={"Software": "doc/datasheet.py"})
    plt.close(fig)


def transimpedance(runs: Path) -> None:
    fig, axis = figure("transimpedance", "transimpedance (dBOhm)", "frequency (Hz)")
    for view, (label, style) in EXTRACTED_ONLY.items():
        folder = run_folder(runs, view, "model")
        for gain in (6, 12, 18):
            frequency, vectors = read(folder / f"passband{gain}.dat")
            level = 20 * np.log10(np.abs(vector(vectors, "transimpedance")))
            axis.plot(frequency, level, style, label=f"{gain} dB, {label}")
    axis.set_ylim(60, 115)
    axis.legend(fontsize=7, ncol=2)
    save(fig, "transimpedance")


def noise(runs: Path) -> None:
    fig, axis = figure("noise", "input noise (pA/rtHz)", "frequency (Hz)")
    for view, (label, style) in EXTRACTED_ONLY.items():
        frequency, vectors = read(run_folder(runs, view, "noise18") / "noise18.dat")
        axis.plot(frequency, vector(vectors, "inoise_spectrum") * 1e12, style, label=label)
    axis.legend(fontsize=8)
    save(fig, "noise")


def thd(runs: Path) -> None:
    fig, axis = figure("thd", "output (dBV)", "frequency (MHz)", logx=False)
    for view, (label, style) in EXTRACTED_ONLY.items():
        time, vectors = read(run_folder(runs, view, "thd6") / "thd6.dat")
        differential = vector(vectors, "v(outp)") - vector(vectors, "v(outn)")
        grid = np.linspace(1.5e-6, 2.5e-6, 2000, endpoint=False)
        samples = np.interp(grid, time, differential)
        spectrum = np.abs(np.fft.rfft((samples - samples.mean()) * np.hanning(len(grid)))) * 4 / len(grid)
        frequency = np.fft.rfftfreq(len(grid), grid[1] - grid[0])
        keep = frequency <= 60e6
        axis.plot(frequency[keep] / 1e6, 20 * np.log10(spectrum[keep] + 1e-9), style, label=label)
    axis.set_ylim(-120, 0)
    axis.legend(fontsize=8)
    save(fig, "thd")


def settling(runs: Path) -> None:
    fig, axis = figure("settle", "outp - outn against its value 2 us after release (mV)",
                       "time after reset falls (ns)", logx=False)
    for view, (label, style) in VIEWS.items():
        time, vectors = read(run_folder(runs, view, "settle") / "settle.dat")
        differential = vector(vectors, "v(outp)") - vector(vectors, "v(outn)")
        start = time[np.argmax(vector(vectors, "v(reset)") < 0.5 * vector(vectors, "v(reset)")[0])]
        final = np.interp(start + 2e-6, time, differential)
        axis.plot((time - start) * 1e9, (differential - final) * 1e3, style, label=label)
    axis.axhspan(-2, 2, color="0.85")
    axis.set_xlim(0, 600)
    axis.set_ylim(-20, 20)
    axis.legend(fontsize=8)
    save(fig, "settle")


def supply_rejection(runs: Path) -> None:
    fig, axis = figure("psrr", "supply to output (dB)", "frequency (Hz)")
    for view, (label, style) in EXTRACTED_ONLY.items():
        frequency, vectors = read(run_folder(runs, view, "psrr18") / "psrr18.dat")
        ratio = np.abs(vector(vectors, "output")) / np.abs(vector(vectors, "supply"))
        axis.plot(frequency, 20 * np.log10(ratio), style, label=label)
    axis.axhline(-26, color="0.5", linewidth=0.8)
    axis.legend(fontsize=8)
    save(fig, "psrr")


def characteristics(values_csv: Path, run: str) -> str:
    if not values_csv.is_file():
        raise BenchDataError(f"{values_csv} is missing; run make check first")
    found: dict[str, list[tuple[str, float]]] = {}
    for row in csv.reader(values_csv.open()):
        if len(row) >= 3 and row[0] != "row":
            try:
                found.setdefault(row[0], []).append((row[1], float(row[2])))
            except ValueError:
                raise BenchDataError(f"{values_csv}: unreadable value in {row}") from None
    lines = [MARK_BEGIN, "",
             "Over the five corners of the specification unless noted: tt (typical transistors, resistors",
             "and capacitors, 1.8 V, 27 C), ss_cold and ss_hot (slow transistors, high resistors and",
             "capacitors, 1.62 V, 0 and 70 C), sf_cold (fast NMOS and slow PMOS, high resistors and",
             "capacitors, 1.62 V, 0 C) and ff_hot (fast transistors, low resistors and capacitors, 1.98 V,",
             f"70 C). The figures come from the sign-off run of {run}.",
             "The TIA is simulated from its extracted layout and every other block from its schematic,",
             "and the last two rows come from the model fitted at each corner.", "",
             "| Parameter | Min | Typ (tt) | Max | Unit |", "|---|---|---|---|---|"]
    for name, label, unit, digits in TABLE:
        if name not in found:
            raise BenchDataError(f"{values_csv}: no row {name}")
        scale = SCALE.get(name, 1.0)
        numbers = [value * scale for _, value in found[name]]
        typical = [value * scale for where, value in found[name] if where.startswith("tt")]
        typ = f"{typical[0]:.{digits}f}" if len(typical) == 1 else \
            (f"{min(typical):.{digits}f} to {max(typical):.{digits}f}" if typical else "")
        lines.append(f"| {label} | {min(numbers):.{digits}f} | {typ} | {max(numbers):.{digits}f} | {unit} |")
    lines += ["", MARK_END]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "datasheet")
    parser.add_argument("--values", type=Path, default=ROOT / "build" / "signoff" / "jasecho" / "spec" / "values.csv")
    parser.add_argument("--run", required=True, help="date and commit of the sign-off run")
    args = parser.parse_args(argv)

    OUT.mkdir(exist_ok=True)
    for draw in (transimpedance, noise, thd, settling, supply_rejection):
        draw(args.runs)
    sheet = ROOT / "doc" / "datasheet.md"
    text = sheet.read_text()
    if MARK_BEGIN not in text or MARK_END not in text:
        raise BenchDataError(f"{sheet} has no characteristics markers")
    head, rest = text.split(MARK_BEGIN, 1)
    tail = rest.split(MARK_END, 1)[1]
    sheet.write_text(head + characteristics(args.values, args.run) + tail)
    for png in sorted(OUT.glob("*.png")):
        print(f"{png.relative_to(ROOT)}: {png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchDataError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
