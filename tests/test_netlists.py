import re
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def subcircuit_names(path: Path) -> list[str]:
    return [match.group(1).lower() for match in re.finditer(r"^\.subckt\s+(\S+)", path.read_text(), re.M | re.I)]


def test_every_subcircuit_is_defined_once():
    # The sign-off run writes a shared child (bleed) into each parent that calls it, so ngspice
    # sees it twice; this holds the two copies to one source.
    files = sorted((ROOT / "circuits").glob("*.spice")) + sorted((ROOT / "benches").glob("*.spice"))
    counts = Counter(name for path in files for name in subcircuit_names(path))
    assert counts, "no subcircuits found"
    assert [name for name, count in counts.items() if count > 1] == []
