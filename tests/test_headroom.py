import importlib.util
from pathlib import Path

import numpy as np
import pytest

import measure.__main__ as bench
from measure.wrdata import BenchDataError

ROOT = Path(__file__).resolve().parents[1]


def write_margins(path: Path, margins: dict[str, float]) -> None:
    names = ["index"] + list(margins)
    values = [0.0] + list(margins.values())
    path.write_text(" ".join(names) + "\n" + " ".join(f"{value:.6e}" for value in values) + "\n")


def all_blocks(low: float, high: float) -> dict[str, float]:
    margins = {}
    for block in bench.HEADROOM_BLOCKS:
        margins[f"m_{block}_xa"] = high
        margins[f"m_{block}_xb"] = low
    return margins


@pytest.mark.parametrize("order", ["low first", "high first"])
def test_headroom_takes_the_smallest_margin_of_each_block(tmp_path, order):
    margins = all_blocks(-17.0, 120.0)
    if order == "low first":
        margins = dict(reversed(list(margins.items())))
    margins["m_pga_xc"] = 35.5
    margins["m_pga_xb"] = 80.0
    write_margins(tmp_path / "headroom.dat", margins)
    figures = bench.headroom(tmp_path)
    assert figures["margin_tia_mv"] == pytest.approx(-17.0)
    assert figures["margin_pga_mv"] == pytest.approx(35.5)
    assert set(figures) == {f"margin_{block}_mv" for block in bench.HEADROOM_BLOCKS}


def test_headroom_fails_when_a_block_is_missing(tmp_path):
    margins = {name: value for name, value in all_blocks(60.0, 90.0).items() if not name.startswith("m_s2d_")}
    write_margins(tmp_path / "headroom.dat", margins)
    with pytest.raises(BenchDataError):
        bench.headroom(tmp_path)


def test_headroom_fails_on_a_missing_file(tmp_path):
    with pytest.raises(BenchDataError):
        bench.headroom(tmp_path)


def load_generator():
    spec = importlib.util.spec_from_file_location("headroom_replicas", ROOT / "benches/headroom_replicas.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_replica_files_match_the_circuits():
    replicas, control = load_generator().render()
    assert (ROOT / "benches/headroom_replicas.spice").read_text() == replicas
    assert (ROOT / "benches/headroom.ctl").read_text() == control


def test_replica_copies_each_terminal_of_a_known_device():
    replicas, _ = load_generator().render()
    lines = [line for line in replicas.splitlines() if line and line.split()[0].endswith("_tia_xpin")]
    assert lines[:4] == [
        "ed_tia_xpin rd_tia_xpin 0 xboard.xchip.xcore.xtia.pdrain_in 0 1",
        "eg_tia_xpin rg_tia_xpin 0 in 0 1",
        "es_tia_xpin rs_tia_xpin 0 xboard.xchip.xcore.xtia.source_p 0 1",
        "eb_tia_xpin rb_tia_xpin 0 xboard.xchip.xcore.xtia.source_p 0 1",
    ]
    assert lines[4].startswith("xr_tia_xpin rd_tia_xpin rg_tia_xpin rs_tia_xpin rb_tia_xpin sky130_fd_pr__pfet_01v8_lvt ")


def test_replica_of_a_port_net_reaches_the_top_level():
    replicas, _ = load_generator().render()
    assert "es_tia_xtail rs_tia_xtail 0 vdd 0 1" in replicas.splitlines()
    assert "es_s2d_xnt rs_s2d_xnt 0 0 0 1" in replicas.splitlines()
