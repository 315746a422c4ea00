"""Precharge cell tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest
from periphery import assert_box_is_one_column

from vestile.build import write_build
from vestile.cells import build
from vestile.cells.precharge import PORTS, Sizes, precharge
from vestile.tech.sky130 import LABELS, LAYERS, PFET, PINS

ROOT = Path(__file__).resolve().parent.parent
CLEAR = 0.4
COLUMNS = {"RBL": (0.19, 0.33), "VDD": (2.035, 2.175)}


@pytest.fixture(scope="module")
def built():
    return precharge()


def polygons(built):
    """Every drawn polygon of the cell with its layer name, in um."""
    names = {number: name for name, number in LAYERS.items()}
    for polygon in built.cell.get_polygons():
        name = names.get((polygon.layer, polygon.datatype), f"{polygon.layer}/{polygon.datatype}")
        (x0, y0), (x1, y1) = polygon.bounding_box()
        yield name, round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)


def test_box_equals_pitch(built):
    assert_box_is_one_column(built)


def test_every_shape_inside_box(built):
    width, height = built.manifest["pitch_um"]
    shapes = list(polygons(built))
    outside = [shape for shape in shapes
               if shape[1] < 0 or shape[2] < 0 or shape[3] > width or shape[4] > height]
    print(f"{len(shapes)} shapes, {len(outside)} outside the box")
    assert not outside
    for label in built.cell.labels:
        x, y = label.origin
        assert 0 <= x <= width and 0 <= y <= height, label.text


def test_netlist_has_one_device(built):
    lines = [line for line in built.spice.splitlines() if line.startswith("X")]
    print(built.spice)
    assert built.spice.startswith(f".subckt precharge {' '.join(PORTS)}\n")
    assert PORTS == ["RBL", "PCHB", "VDD"]
    assert lines == [f"XMP RBL PCHB VDD VDD {PFET} w=1.68 l=0.15 nf=2"]
    assert " m=" not in built.spice
    device = built.manifest["devices"]["MP"]
    assert device == {"class": "unmatched", "model": PFET, "w": 1.68, "l": 0.15, "nf": 2,
                      "terminals": {"d": "RBL", "g": "PCHB", "s": "VDD", "b": "VDD"}}
    assert (built.manifest["ports"], built.manifest["internal"]) == (PORTS, [])


def test_pins_follow_interface(built):
    width, height = built.manifest["pitch_um"]
    pins = built.pins
    for name in PORTS:
        shape = pins[name]
        print(f"{name}: {shape.layer} ({shape.x0}, {shape.y0}) ({shape.x1}, {shape.y1})")
    assert set(pins) == set(PORTS)
    rbl, gate, supply = pins["RBL"], pins["PCHB"], pins["VDD"]
    assert (rbl.layer, rbl.x0, rbl.x1, rbl.y0, rbl.y1) == ("met2", *COLUMNS["RBL"], 0, height)
    assert (gate.layer, gate.x0, gate.x1) == ("met1", 0, width)
    assert (supply.layer, supply.x0, supply.x1) == ("met3", 0, width)

    # the supply column runs from the top edge down to the rail
    column = [r for r in built.canvas.on("met2") if r.net == "VDD" and (r.x0, r.x1) == COLUMNS["VDD"]]
    print("VDD column", column)
    assert len(column) == 1 and column[0].y1 == height
    assert column[0].y0 <= supply.y0 and any(r.net == "VDD" for r in built.canvas.on("via2"))


@pytest.mark.parametrize("edge", ["bottom", "top"])
def test_only_columns_near_edges(built, edge):
    width, height = built.manifest["pitch_um"]
    allowed = {("met2", *COLUMNS["RBL"])} | ({("met2", *COLUMNS["VDD"])} if edge == "top" else set())
    near = set()
    for name, x0, y0, x1, y1 in polygons(built):
        if name == "boundary" or "/" in name:
            continue
        if (y0 < CLEAR - 1e-6) if edge == "bottom" else (y1 > height - CLEAR + 1e-6):
            near.add((name, x0, x1))
    print(f"within {CLEAR} um of the {edge} edge: {sorted(near)}")
    assert near == allowed


def test_labels_and_pin_shapes(built):
    labels = {label.text: (label.layer, label.texttype) for label in built.cell.labels}
    print("labels", labels)
    assert labels == {"RBL": LABELS["met2"], "PCHB": LABELS["met1"], "VDD": LABELS["met3"]}
    drawn = {(p.layer, p.datatype, *[round(v, 4) for corner in p.bounding_box() for v in corner])
             for p in built.cell.get_polygons()}
    for shape in built.pins.values():
        assert (*PINS[shape.layer], shape.x0, shape.y0, shape.x1, shape.y1) in drawn, shape.layer


@pytest.mark.parametrize("sizes, message", [
    (Sizes(w=0.8, nf=2), "under 0.42"),
    (Sizes(w=1.682, nf=2), "off the 5 nm grid"),
    (Sizes(w=1.685, nf=2), "off the 5 nm grid"),
    (Sizes(w=1.26, nf=3), "does not fit"),
])
def test_bad_sizes_refused(sizes, message):
    with pytest.raises(ValueError, match=message) as error:
        precharge(sizes)
    print(error.value)


def test_registered_cell():
    assert build("precharge").name == "precharge"


def test_layout_check_runs(tmp_path):
    write_build(precharge(), tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "vestile.cli", "check", "precharge", "--root", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "pass  2 gates belong to 1 devices of the manifest" in result.stdout
