import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("dcpoint", ROOT / "benches" / "dcpoint.py")
dcpoint = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dcpoint)

BOARD = dcpoint.BOARD


def dump(path: Path, nodes: dict[str, float]) -> Path:
    lines = [f"{name} = {value:.10e}" for name, value in nodes.items()]
    lines += ["m.xboard.xchip.xcore.xpga.xns.msky130_fd_pr__nfet_01v8_lvt#body = 1.0", "vdd#branch = -1e-3"]
    path.write_text("\n".join(lines) + "\n")
    return path


def solutions(scale: dict[str, float]) -> dict[str, dict[str, float]]:
    selects = {name: 0.0 for name in dcpoint.SELECT}
    return {corner: {"vdd": vdd, "xboard.test_in": 1.1, BOARD + "vcm_ref": 0.45 * vdd * scale.get(corner, 1.0),
                     BOARD + "test": 0.0, **selects}
            for corner, vdd in dcpoint.CORNERS.items()}


def values(line: str) -> list[float]:
    return [float(text) for text in re.findall(r"([0-9]\.[0-9]+e[+-][0-9]+)", line)]


def test_each_supply_and_reset_level_gets_its_own_value():
    lines = dcpoint.nodeset_lines(solutions({}), solutions({"ss_cold": 2.0, "tt": 2.0, "ff_hot": 2.0}))
    line = next(line for line in lines if "vcm_ref" in line)
    assert values(line) == pytest.approx([1.458, 1.62, 1.782, 0.729, 0.81, 0.891], abs=1e-6)
    assert line.startswith(f".nodeset v({BOARD}vcm_ref)={{reset_on ? (vdd < 1.71 ? ")


def test_corners_in_the_other_order_still_map_by_supply():
    # A bigger value at ff_hot than at ss_cold must stay on the 1.98 V branch
    run = solutions({"ff_hot": 2.0, "ss_cold": 0.5})
    line = next(line for line in dcpoint.nodeset_lines(run, run) if "vcm_ref" in line)
    low, typical, high = values(line)[3:]
    assert low == pytest.approx(0.3645) and high == pytest.approx(1.782) and typical == pytest.approx(0.81)


def test_nodes_inside_leaf_cells_are_left_out():
    run = solutions({})
    for nodes in run.values():
        nodes.update({BOARD + "xtia.x6.x0.rb": 0.5, BOARD + "xpga.xbf.c3": 0.8, BOARD + "xctrl.net12": 1.8,
                      BOARD + "xs2d.xota.tc1": 0.4, BOARD + "xpga.sum": 0.8,
                      BOARD + "xtia.net_144_4_n25_49": 0.81})
    text = "\n".join(dcpoint.nodeset_lines(run, run))
    assert "xtia.x6" not in text and "xbf." not in text and "xctrl.net12" not in text
    assert "xs2d.xota.tc1" in text and "xpga.sum" in text and "xctrl.gain_q_0" in text
    assert "xtia.net_144_4_n25_49" in text


def test_a_node_missing_from_one_run_is_left_out():
    high = solutions({})
    del high["tt"][BOARD + "vcm_ref"]
    text = "\n".join(dcpoint.nodeset_lines(solutions({}), high))
    assert "vcm_ref" not in text


def test_pins_test_nodes_and_supply_are_left_out():
    text = "\n".join(dcpoint.nodeset_lines(solutions({}), solutions({})))
    assert "xboard.test_in" not in text
    assert f"v({BOARD}test)" not in text
    assert "v(vdd)" not in text


def test_select_levels_follow_the_gain_code():
    lines = dcpoint.nodeset_lines(solutions({}), solutions({}))
    sel12 = next(line for line in lines if line.startswith(f".nodeset v({BOARD}sel12)"))
    assert "(gain_db > 0) && (gain_db < 15) ? vdd : 0" in sel12


def test_read_dump_keeps_node_voltages_only(tmp_path):
    nodes = dcpoint.read_dump(dump(tmp_path / "dcpoint.txt", {"in": 0.81, BOARD + "vcm_ref": 0.81}))
    assert nodes == {"in": 0.81, BOARD + "vcm_ref": 0.81}


def test_missing_dump_fails(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        dcpoint.read_dump(tmp_path / "dcpoint.txt")


def test_garbled_dump_fails(tmp_path):
    path = tmp_path / "dcpoint.txt"
    path.write_text("in = 0.81\nvcm_ref = nan-ish\n")
    with pytest.raises(SystemExit, match="unreadable"):
        dcpoint.read_dump(path)


def test_empty_dump_fails(tmp_path):
    path = tmp_path / "dcpoint.txt"
    path.write_text("no values here\n")
    with pytest.raises(SystemExit, match="no node voltages"):
        dcpoint.read_dump(path)


def test_missing_select_node_fails():
    found = solutions({})
    for nodes in found.values():
        del nodes[BOARD + "sel6"]
    with pytest.raises(SystemExit, match="select nodes"):
        dcpoint.nodeset_lines(found, found)


def test_committed_guesses_name_their_generator():
    text = (ROOT / "benches" / "dcpoint.spice").read_text()
    assert text.startswith("* Starting guesses for the chain's DC points, written by benches/dcpoint.py")
    assert text.count(".nodeset") > 100
