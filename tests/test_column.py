"""Column design value tests"""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import gdstk
import pytest
from signoffsim import signoff_sim

from vestile import cells
from vestile.cells import column
from vestile.cells.base import Built
from vestile.cli import main

ROOT = Path(__file__).parent.parent
RBL_NET = re.compile(r"RBL(__.*)?")


def stub_cell(name="stub", manifest=None):
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (0.5, 0.5), layer=68, datatype=20))
    spice = f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n"
    return Built(name=name, cell=cell, spice=spice, manifest=manifest or {"cell": name})


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"^\.param (\w+)=(\S+)$", text, re.M)}


def test_vref_leaves_offset_and_overdrive_below_the_high_level():
    print(f"H {column.RBL_HIGH_V} V, VREF {column.VREF_V} V, V_od {column.DECISION_OVERDRIVE_V} V")
    assert column.RBL_HIGH_V == pytest.approx(1.2 - 11.317e-3, abs=1e-12)
    assert column.RBL_HIGH_V - column.VREF_V == pytest.approx(column.OFFSET_LIMIT_V + column.DECISION_OVERDRIVE_V)


def test_offset_limit_is_the_locked_row():
    limits = tomllib.loads((ROOT / "signoff" / "col16.limits.toml").read_text())
    row = next(spec for spec in limits["spec"] if spec["name"] == "sense_offset")
    print(row)
    assert row["unit"] == "mV"
    assert row["max"] * 1e-3 == pytest.approx(column.OFFSET_LIMIT_V)
    assert row["min"] == -row["max"]


def test_spice_holds_every_value_once():
    text = column.spice()
    print(text)
    assert text.splitlines()[0] == column.HEADER
    assert "vestile build" in column.HEADER and "vestile/cells/column.py" in column.HEADER
    assert len(re.findall(r"^\.param ", text, re.M)) == 5
    assert parameters(text) == pytest.approx({
        "vref": column.VREF_V, "vod": column.DECISION_OVERDRIVE_V, "sense_offset_limit": column.OFFSET_LIMIT_V,
        "decision_window": column.DECISION_WINDOW_S, "rbl_cap": column.RBL_CAP_F}, rel=1e-9)


def test_build_writes_the_column_file(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", {"stub": stub_cell})
    monkeypatch.setattr(cells, "examples", lambda: {})
    root = tmp_path / "out"
    assert main(["build", "--root", str(root)]) == 0
    assert (root / "spice" / "column.spice").read_text() == column.spice()


def test_failed_build_writes_no_column_file(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(cells, "CELLS", {"stub": stub_cell,
                                         "unsaved": lambda: stub_cell("unsaved", manifest={"grid": object()})})
    monkeypatch.setattr(cells, "examples", lambda: {})
    root = tmp_path / "out"
    assert main(["build", "--root", str(root)]) != 0
    assert not root.exists() or not list(root.rglob("*"))


def test_benches_take_vref_from_the_generated_file():
    config = tomllib.loads((ROOT / "signoff" / "col16.toml").read_text())
    assert config["spice"]["include"] == ["build/spice/column.spice"]

    # check no deck keeps a second copy of a generated value
    names = set(parameters(column.spice()))
    for deck in sorted([*ROOT.glob("benches/*.sp"), *ROOT.glob("tests/cases/*.sp")]):
        defined = names & set(re.findall(r"^\.param (\w+)=", deck.read_text(), re.M | re.I))
        print(f"{deck.relative_to(ROOT)}: {sorted(defined) or 'none'}")
        assert not defined, f"{deck} defines {defined}"


def test_rbl_capacitance_is_that_of_the_extracted_cell():
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    assert (ROOT / "build" / "gds" / "bitcell8t.gds").is_file(), "run vestile build first"
    print("signoff extract signoff/col16.toml bitcell8t")
    result = subprocess.run([signoff, "extract", "signoff/col16.toml", "bitcell8t"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stderr

    # sum every capacitor with one terminal on a piece of RBL
    total, count = 0.0, 0
    for line in (ROOT / "build" / "extracted" / "bitcell8t.spice").read_text().splitlines():
        fields = line.split()
        if line[:1] in "Cc" and len(fields) == 4:
            if bool(RBL_NET.fullmatch(fields[1])) != bool(RBL_NET.fullmatch(fields[2])):
                total += float(fields[3])
                count += 1
    print(f"{count} capacitors, {total:.6g} F per cell, {column.ROWS * total:.6g} F on RBL")
    assert count > 0
    assert total == pytest.approx(column.RBL_CELL_CAP_F, rel=1e-4)
    assert column.RBL_CAP_F == pytest.approx(column.ROWS * total, rel=1e-4)


def test_high_level_is_that_of_the_droop_bench(tmp_path):
    runs = signoff_sim(tmp_path, "review_rbl_droop", "--corner", "ss_hot")
    found = runs["ss_hot"]

    # the precharged level is the corner's 1.2 V supply less its drop
    precharged = 1.2 - found["precharge_drop_mv"] * 1e-3
    high = precharged - max(found["droop_1ns_mv"], found["droop_2ns_mv"]) * 1e-3
    print(f"H {high} V from {found}")
    assert precharged == pytest.approx(column.PRECHARGE_V, abs=1e-6)
    assert high == pytest.approx(column.RBL_HIGH_V, abs=1e-6)
