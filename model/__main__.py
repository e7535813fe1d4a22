"""Model bench: fit model/jasecho.va at signoff's corner, then run it.

A command bench of signoff: reads $SIGNOFF_HEADER, $SIGNOFF_NETLIST and $SIGNOFF_DIR, runs the
transistor decks and the model deck there, and prints 'name = value' lines.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from measure import spectrum, transient
from measure.wrdata import BenchDataError, read, vector

from . import fit

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "jasecho.osdi"
GAINS = (6, 12, 18)


def environment() -> tuple[Path, Path, Path]:
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchDataError(f"{', '.join(missing)} not set; run this through signoff")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchDataError(f"{path} is missing")
    if not OSDI.is_file():
        raise BenchDataError(f"{OSDI} is missing; run make model")
    return header, netlist, folder


def write_deck(name: str, folder: Path, header: Path, netlist: Path, gain: int | None = None) -> Path:
    text = (ROOT / "model" / f"{name}.sp").read_text()
    for token, value in (("@HEADER@", header), ("@NETLIST@", netlist), ("@ROOT@", ROOT), ("@OSDI@", OSDI),
                         ("@GAIN@", gain)):
        text = text.replace(token, str(value))
    deck = folder / f"{name}{'' if gain is None else gain}.sp"
    deck.write_text(text)
    return deck


def simulate(deck: Path) -> None:
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchDataError(f"ngspice failed on {deck.name} (see {log})")
    if "transient op" in log.read_text().lower():
        raise BenchDataError(f"{deck.name}: the DC point fell back to a transient one (see {log})")


def transistor_fit(folder: Path) -> dict[str, float]:
    passbands = {}
    for gain in (6, 12, 18):
        frequency, vectors = read(folder / f"passband{gain}.dat")
        passbands[gain] = fit.passband(frequency, vector(vectors, "transimpedance", f"passband{gain}.dat"))
    frequency, vectors = read(folder / "passband18.dat")
    transimpedance18 = vector(vectors, "transimpedance", "passband18.dat")
    _, vectors = read(folder / "test_path.dat")
    r_test = fit.test_resistance(frequency, transimpedance18, vector(vectors, "test_gain", "test_path.dat")[0])
    frequency, vectors = read(folder / "input_noise.dat")
    density = fit.noise_density(frequency, vector(vectors, "inoise_spectrum", "input_noise.dat"))
    time, vectors = read(folder / "swing.dat")
    v_swing = fit.swing(time, vector(vectors, "differential", "swing.dat"), 600e-9)
    v_out_cm = transient.mean_over(time, vector(vectors, "common_mode", "swing.dat"), 400e-9, 590e-9)
    values = fit.parameters(passbands, density, r_test, v_swing, v_out_cm)
    values["transistor_f_high"] = passbands[18]["f_high_hz"]
    return values


def main() -> int:
    header, netlist, folder = environment()
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "spinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    with (folder / ".spiceinit").open("a") as init:
        init.write("set num_threads=1\n")

    for gain in GAINS:
        simulate(write_deck("chain", folder, header, netlist, gain))
    for name in ("noise", "swing"):
        simulate(write_deck(name, folder, header, netlist))
    values = transistor_fit(folder)
    transistor_f_high = values.pop("transistor_f_high")
    (folder / "model_params.spice").write_text(fit.model_card(values))

    simulate(write_deck("model", folder, header, netlist))
    frequency, vectors = read(folder / "model_passband.dat")
    model = fit.passband(frequency, vector(vectors, "transimpedance", "model_passband.dat"))
    frequency, vectors = read(folder / "model_noise.dat")
    noise_rms = spectrum.integrated_rms(frequency, vector(vectors, "onoise_spectrum", "model_noise.dat"),
                                            *fit.NOISE_BAND_HZ)
    time, vectors = read(folder / "model_sine.dat")
    snr = fit.snr_db(time, vector(vectors, "differential", "model_sine.dat"), 0.7e-6, 8, 10e6, noise_rms)

    figures = {
        "bw_error_pct": 100 * (model["f_high_hz"] - transistor_f_high) / transistor_f_high,
        "snr18_db": snr,
        "f_high_mhz": model["f_high_hz"] / 1e6,
        "transistor_f_high_mhz": transistor_f_high / 1e6,
        "rt18_kohm": abs(values["rt18"]) / 1e3,
        "rt12_kohm": abs(values["rt12"]) / 1e3,
        "rt6_kohm": abs(values["rt6"]) / 1e3,
        "f_low_khz": values["f_low"] / 1e3,
        "swing_v": values["v_swing"],
        "out_cm_v": values["v_out_cm"],
        "r_test_kohm": values["r_test"] / 1e3,
        "noise_pa_rthz": values["i_noise"] * 1e12,
        "output_noise_mv": noise_rms * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchDataError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
