"""Datasheet writer tests"""

import json
from pathlib import Path

import pytest

from vestile.views.datasheet import DatasheetError, read_run, render

ROOT = Path(__file__).parent.parent


def run_folder(tmp_path, values, report=None):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps(report or {"version": "1.6c", "name": "col16",
                                                                "verdict": "OPEN"}))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,layout" for row, where, value in values]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_figures_land_in_their_corner(tmp_path):
    folder = run_folder(tmp_path, [("hold_snm", "tt", 501.5), ("hold_snm", "fs_hot", 422.0),
                                   ("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    text = render(ROOT, folder)
    block = text.split("Hold static noise margin (mV)")[1].split("   * -")[0]
    cells = [line.strip()[2:] for line in block.splitlines() if line.strip().startswith("- ")]
    print(cells)
    assert cells == ["at least 200", "502", "not run", "not run", "422", "not run"]
    assert "signoff run signoff/col16.toml" in text
    assert "8.9000 um2" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        read_run(tmp_path)


def test_garbled_value_fails(tmp_path):
    folder = run_folder(tmp_path, [("hold_snm", "tt", "n/a")])
    with pytest.raises(DatasheetError, match="unreadable"):
        read_run(folder)


def test_report_without_verdict_fails(tmp_path):
    folder = run_folder(tmp_path, [("hold_snm", "tt", 500)], report={"version": "1.6c", "name": "col16"})
    with pytest.raises(DatasheetError, match="verdict"):
        read_run(folder)


def test_missing_area_fails(tmp_path):
    folder = run_folder(tmp_path, [("hold_snm", "tt", 500)])
    with pytest.raises(DatasheetError, match="bitcell_area"):
        render(ROOT, folder)


def test_leakage_of_every_corner_comes_from_its_own_run(tmp_path):
    from vestile.views.datasheet import characterisation

    missing = characterisation(tmp_path / "col16.sim.leakage", "col16")
    assert any("tt only" in line for line in missing)
    folder = tmp_path / "col16.sim.leakage" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nleakage,fs_hot,3544.6,pA,layout\n")
    lines = characterisation(tmp_path / "col16.sim.leakage", "col16")
    print("\n".join(lines))
    assert "     - 3.54e+03" in lines
    assert lines.count("     - not run") == 4
