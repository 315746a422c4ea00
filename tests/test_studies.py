"""Scratch configurations of the size studies"""

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import sizes_study  # noqa: E402


def test_copy_judges_only_the_drawn_cells(tmp_path):
    path = sizes_study.scratch_config(tmp_path, "probe", ["sense_latch"], "sense_study", column=True)
    config = tomllib.loads(path.read_text())
    print(path.read_text()[:600])
    assert path.name == "sense_study_probe.toml"
    assert config["library"]["cells"] == ["sense_latch"]
    assert [cell["name"] for cell in config["cell"]] == ["sense_latch"]
    # benches on a cell of their own go with it; the amplifier's benches stay
    benches = {bench["name"] for bench in config["bench"]}
    assert "access" not in benches and {"offset", "decision", "input_load_ac"} <= benches
    assert config["library"]["layout"] == f"{tmp_path}/gds/{{cell}}.gds"
    assert config["spice"]["include"] == [f"{tmp_path}/spice/column.spice"]

    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    result = subprocess.run([signoff, "validate", str(path)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    assert result.returncode == 0


def test_copy_of_the_bitcell_study_keeps_its_three_cells(tmp_path):
    cells = ["bitcell8t", "bitcell8t_open", "bitcell8t_2x2"]
    config = tomllib.loads(sizes_study.scratch_config(tmp_path, "probe", cells).read_text())
    assert config["library"]["cells"] == cells
    assert sorted(cell["name"] for cell in config["cell"]) == sorted(cells)
    assert config["spice"]["include"] == ["build/spice/column.spice"]


def test_configuration_without_its_cell_list_is_refused(tmp_path, monkeypatch):
    fake = tmp_path / "root"
    (fake / "signoff").mkdir(parents=True)
    text = (ROOT / "signoff" / "col16.toml").read_text()
    (fake / "signoff" / "col16.toml").write_text(text.replace("cells = [", "kept = ["))
    monkeypatch.setattr(sizes_study, "ROOT", fake)
    with pytest.raises(SystemExit, match="no single line cells"):
        sizes_study.scratch_config(tmp_path, "probe", ["sense_latch"])
