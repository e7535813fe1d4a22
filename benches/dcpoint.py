"""Write benches/dcpoint.spice, the starting guesses for the chain's DC points.

With reset low the chain's DC point hangs on the bleeds, and ngspice reaches it only by gmin
stepping, which costs 20 to 30 s of CPU a run; with reset high it costs about 8 s. Started from
a nearby solution, Newton converges in a few iterations. This script solves both DC points at
18 dB with `signoff sim`, with the TIA from its extracted layout as the benches see it, at one
corner per supply (ss_cold for 1.62 V, tt for 1.8 V and ff_hot for 1.98 V), and writes each
node's value as a .nodeset that picks its value by the deck's vdd and reset_on. Select levels
follow gain_db. Nodes that depend on test_en are left out, and so are the nodes inside leaf
cells (resistor bodies, extracted devices, bleed chains, logic cells), because every .nodeset
costs time in each Newton iteration that holds it and the block-level nets are enough. The
nets between the TIA's resistor segments, which only extraction names, stay: without them
noise18's DC point at sf_cold fell back to a transient one.

A guess only sets where Newton starts; the DC point is still solved to the simulator's
tolerances. After a circuit change, run `make dcpoint` so that the guesses stay close.

Usage: python3 benches/dcpoint.py [--out FILE] [--runs DIR] [--reuse]
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {"ss_cold": 1.62, "tt": 1.8, "ff_hot": 1.98}
BOARD = "xboard.xchip.xcore."

# Pin-driven and test-mode nodes: sources set the first, test_en the second
SKIP = re.compile(r"^(vdd|reset|tester|xboard\.(gain|test|want|reset|tester)|.*\.(test|test_b|test_far)$)")

# Nodes inside leaf cells: resistor bodies, extracted devices, bleed chains and logic cells
INTERNAL = re.compile(r"\.x\d|\.rb$|\.(xbf|xbl[abnp])\.|\.xctrl\.(?!gain_q_0$)|\.xrelease_\w+\.")

# Select levels by gain code, as benches/board.spice drives them. A gain_db of 0 is the loop
# bench's own setting, which runs the chain at 18 dB.
SELECT = {
    BOARD + "sel12": "(gain_db > 0) && (gain_db < 15) ? vdd : 0",
    BOARD + "sel12_b": "(gain_db > 0) && (gain_db < 15) ? 0 : vdd",
    BOARD + "sel6": "(gain_db > 0) && (gain_db < 9) ? vdd : 0",
    BOARD + "sel6_b": "(gain_db > 0) && (gain_db < 9) ? 0 : vdd",
    BOARD + "xctrl.gain_q_0": "(gain_db > 9) && (gain_db < 15) ? vdd : 0",
}


def read_dump(path: Path) -> dict[str, float]:
    """Node voltages from ngspice's `print all` of an operating point."""
    if not path.is_file():
        raise SystemExit(f"dcpoint: {path} is missing; the DC-point run did not finish")
    nodes = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, value = (part.strip() for part in line.split("=", 1))
        if name.startswith(("m.", "@", "v.", "i(")) or "#" in name or ":" in name:
            continue
        try:
            nodes[name] = float(value)
        except ValueError:
            raise SystemExit(f"dcpoint: unreadable line in {path}: {line!r}") from None
    if not nodes:
        raise SystemExit(f"dcpoint: no node voltages in {path}")
    return nodes


def by_supply(solutions: dict[str, dict[str, float]], name: str) -> str:
    low, typical, high = (solutions[corner][name] for corner in CORNERS)
    return f"vdd < 1.71 ? {low:.6e} : vdd < 1.89 ? {typical:.6e} : {high:.6e}"


def nodeset_lines(reset_low: dict[str, dict[str, float]],
                  reset_high: dict[str, dict[str, float]]) -> list[str]:
    lines = []
    for name in sorted(reset_low["tt"]):
        if SKIP.match(name) or INTERNAL.search(name):
            continue
        if any(name not in run for solutions in (reset_low, reset_high) for run in solutions.values()):
            continue
        if name in SELECT:
            value = SELECT[name]
        else:
            value = f"reset_on ? ({by_supply(reset_high, name)}) : ({by_supply(reset_low, name)})"
        lines.append(f".nodeset v({name})={{{value}}}")
    missing = set(SELECT) - {line.split("(")[1].split(")")[0] for line in lines}
    if missing:
        raise SystemExit(f"dcpoint: select nodes not found in the DC point: {sorted(missing)}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "benches" / "dcpoint.spice")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "dcpoint")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --runs")
    args = parser.parse_args(argv)

    if not args.reuse:
        command = ["signoff", "sim", "sweeps/dcpoint.toml", "dcpoint", "--samples", "0",
                   "--corner", ",".join(CORNERS), "-j", "3", "--out", str(args.runs)]
        subprocess.run(command, cwd=ROOT, check=True)

    runs = args.runs / "spec" / "dcpoint"
    reset_low = {corner: read_dump(runs / corner / "dcpoint_low.txt") for corner in CORNERS}
    reset_high = {corner: read_dump(runs / corner / "dcpoint_high.txt") for corner in CORNERS}
    lines = nodeset_lines(reset_low, reset_high)
    header = [
        "* Starting guesses for the chain's DC points, written by benches/dcpoint.py; do not edit.",
        "* Solved with the extracted TIA at " + ", ".join(f"{c} for {v} V" for c, v in CORNERS.items()) + ".",
        "* A deck that includes it sets reset_on to the reset level of its DC point.",
    ]
    args.out.write_text("\n".join(header + lines) + "\n")
    print(f"dcpoint: {len(lines)} nodes written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
