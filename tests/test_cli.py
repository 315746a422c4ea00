"""vestile command line"""

import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from vestile import cells
from vestile.cells.base import Built
from vestile.cli import main


def stub_cell(name="stub", manifest=None):
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (0.5, 0.5), layer=68, datatype=20))
    spice = f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n"
    if manifest is None:
        manifest = {"cell": name, "grid": 0.005}
    return Built(name=name, cell=cell, spice=spice, pins={"a": (0, 0)}, manifest=manifest)


def broken_cell():
    stub_cell("broken")
    raise RuntimeError("contact off the grid")


def files_under(folder: Path) -> list[Path]:
    return sorted(path for path in folder.rglob("*"))


@pytest.fixture
def stubs(monkeypatch):
    monkeypatch.setattr(cells, "CELLS", {
        "stub": stub_cell,
        "other": lambda: stub_cell("other"),
        "broken": broken_cell,
        "unsaved": lambda: stub_cell("unsaved", manifest={"grid": object()}),
    })


def test_cell_bitcell8t_writes_gds_spice_and_manifest(tmp_path):
    output = tmp_path / "bc8t.gds"
    assert main(["cell", "bitcell8t", "-o", str(output)]) == 0

    assert sorted(path.name for path in tmp_path.iterdir()) == ["bc8t.gds", "bc8t.json", "bc8t.spice"]
    library = gdstk.read_gds(str(output))
    assert "bitcell8t" in [cell.name for cell in library.top_level()]
    assert ".subckt bitcell8t" in (tmp_path / "bc8t.spice").read_text().lower()
    assert isinstance(json.loads((tmp_path / "bc8t.json").read_text()), dict)


def test_cell_without_output_writes_build_folders(kit, stubs, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["cell", "stub"]) == 0

    expected = [Path("build/gds/stub.gds"), Path("build/spice/stub.spice"), Path("build/manifest/stub.json")]
    for path in expected:
        assert path.is_file()
    assert capsys.readouterr().out.splitlines() == [f"wrote {path}" for path in expected]
    assert not list(tmp_path.rglob("*.part"))


def test_build_writes_every_cell(kit, stubs, tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", {"stub": stub_cell, "other": lambda: stub_cell("other")})
    root = tmp_path / "out"
    assert main(["build", "--root", str(root)]) == 0

    for name in ("stub", "other"):
        assert (root / "gds" / f"{name}.gds").is_file()
        assert (root / "spice" / f"{name}.spice").is_file()
        assert json.loads((root / "manifest" / f"{name}.json").read_text())["cell"] == name


def test_unknown_cell_fails_and_writes_nothing(kit, tmp_path, capsys):
    assert main(["cell", "nocell", "-o", str(tmp_path / "nocell.gds")]) != 0

    assert capsys.readouterr().err.startswith("vestile: error: unknown cell 'nocell'")
    assert files_under(tmp_path) == []


def test_missing_folder_fails_and_writes_nothing(kit, stubs, tmp_path, capsys):
    output = tmp_path / "missing" / "stub.gds"
    assert main(["cell", "stub", "-o", str(output)]) != 0

    error = capsys.readouterr().err
    assert error.startswith("vestile: error: cannot write") and "does not exist" in error
    assert files_under(tmp_path) == []


def test_missing_pdk_root_fails_and_writes_nothing(tmp_path):
    script = Path(sys.executable).parent / "vestile"
    assert script.is_file(), f"no vestile script beside {sys.executable}; install the package first"
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}

    result = subprocess.run(
        [str(script), "cell", "bitcell8t", "-o", str(tmp_path / "bc8t.gds")],
        env=environment, capture_output=True, text=True, timeout=60,
    )

    assert result.returncode == 2
    assert result.stderr.startswith("vestile: error: PDK_ROOT is not set")
    assert result.stdout == ""
    assert files_under(tmp_path) == []


def test_pdk_root_without_sky130a_fails(stubs, tmp_path, monkeypatch, capsys):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    output = tmp_path / "out"
    output.mkdir()

    assert main(["cell", "stub", "-o", str(output / "stub.gds")]) == 2
    assert "no sky130A" in capsys.readouterr().err
    assert files_under(output) == []


def test_failing_builder_leaves_no_file(kit, stubs, tmp_path, capsys):
    assert main(["cell", "broken", "-o", str(tmp_path / "broken.gds")]) != 0

    error = capsys.readouterr().err
    assert error == "vestile: error: cell broken failed: RuntimeError: contact off the grid\n"
    assert files_under(tmp_path) == []


def test_failure_while_writing_leaves_no_file(kit, stubs, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert main(["cell", "unsaved"]) != 0
    assert "cannot write output: TypeError" in capsys.readouterr().err
    assert files_under(tmp_path) == []

    monkeypatch.setattr(cells, "CELLS", {"stub": stub_cell, "unsaved": cells.CELLS["unsaved"]})
    assert main(["build"]) != 0
    assert files_under(tmp_path) == []
