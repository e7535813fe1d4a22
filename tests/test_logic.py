import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(script: Path, out: Path, **env: str) -> subprocess.CompletedProcess:
    environment = dict(os.environ, SIGNOFF_DIR=str(out), **env)
    return subprocess.run(["bash", str(script)], env=environment, capture_output=True, text=True,
                          check=False)


def figures(stdout: str) -> dict[str, str]:
    return dict(line.split(" = ", 1) for line in stdout.splitlines() if " = " in line)


def test_logic_bench_passes_on_the_design(tmp_path):
    result = run(ROOT / "benches/logic.sh", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": "0", "unknown_outputs": "0"}


def test_logic_bench_reports_rtl_that_does_not_compile(tmp_path):
    project = tmp_path / "project"
    shutil.copytree(ROOT / "rtl", project / "rtl")
    (project / "benches").mkdir()
    shutil.copy(ROOT / "benches/logic.sh", project / "benches")
    source = project / "rtl/jasecho_ctrl.sv"
    text = source.read_text()
    source.write_text(text[: len(text) // 2])
    result = run(project / "benches/logic.sh", tmp_path / "out")
    assert result.returncode != 0
    assert figures(result.stdout) == {"failures": "1", "unknown_outputs": "12"}


def test_logic_bench_without_cell_models_fails(tmp_path):
    result = run(ROOT / "benches/logic.sh", tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert figures(result.stdout) == {"failures": "1", "unknown_outputs": "12"}


def test_flow_without_flow_scripts_fails(tmp_path):
    result = run(ROOT / "benches/flow.sh", tmp_path, FLOW_HOME=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert figures(result.stdout) == {}
