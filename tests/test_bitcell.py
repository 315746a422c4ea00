"""Bitcell and tile tests"""

import re

import gdstk
import pytest
from klayout import db

from vestile.cells import build
from vestile.cells.bitcell8t import Sizes, bitcell8t, end_implant
from vestile.netlist import Device, check
from vestile.tech.sky130 import LAYERS, NFET


def gates(cell: gdstk.Cell):
    """Poly over diffusion boxes of a flattened cell, in um."""
    regions = {}
    for name in ("poly", "diff"):
        layer, datatype = LAYERS[name]
        region = db.Region()
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            region.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
        regions[name] = region.merged()
    return [(box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)
            for box in (regions["poly"] & regions["diff"]).each() for box in [box.bbox()]]


def test_bounding_box_equals_pitch():
    built = bitcell8t()
    width, height = built.manifest["pitch_um"]
    (x0, y0), (x1, y1) = built.cell.bounding_box()
    print(f"box ({x0}, {y0}) ({x1}, {y1}), pitch {width} x {height}")
    assert (round(x0, 4), round(y0, 4)) == (0, 0)
    assert (round(x1, 4), round(y1, 4)) == (width, height)


def test_area_within_limit():
    width, height = bitcell8t().manifest["pitch_um"]
    print(f"bitcell area {width * height:.4f} um2")
    assert width * height <= 9


def test_eight_devices_with_total_width():
    spice = bitcell8t().spice
    lines = [line for line in spice.splitlines() if line.startswith("X")]
    assert len(lines) == 8
    read = {line.split()[0]: line for line in lines if line.split()[0] in ("XRA", "XRD")}
    for line in read.values():
        assert "w=0.84" in line and "nf=2" in line
    assert " m=" not in spice


def test_gate_count_and_finger_width():
    found = gates(bitcell8t().cell)
    widths = sorted(round(y1 - y0, 3) for x0, y0, x1, y1 in found)
    lengths = sorted(round(x1 - x0, 3) for x0, y0, x1, y1 in found)
    print("gate widths", widths, "lengths", lengths)
    sizes = Sizes()
    assert len(found) == 10
    assert widths == sorted([sizes.pull_up] * 2 + [sizes.storage] * 4 + [sizes.read] * 4)
    assert lengths == sorted([sizes.length] * 8 + [sizes.pull_up_length] * 2)


def test_pull_up_length_follows_netlist():
    built = bitcell8t(Sizes(pull_up_length=0.2))
    assert "XPU_L Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 nf=1" in built.spice
    lengths = sorted(round(x1 - x0, 3) for x0, y0, x1, y1 in gates(built.cell))
    assert lengths.count(0.2) == 2


@pytest.mark.parametrize("length", [0.145, 0.1825])
def test_pull_up_length_off_rule_refused(length):
    with pytest.raises(ValueError, match="pull-up length"):
        bitcell8t(Sizes(pull_up_length=length))


def test_open_cell_brings_gates_out():
    built = bitcell8t(open_loop=True)
    lines = {line.split()[0]: line.split() for line in built.spice.splitlines() if line.startswith("X")}
    print(built.spice)
    assert built.spice.startswith(".subckt bitcell8t_open WWL WBL WBLB RWL RBL Q QB QG QBG VDD VSS")
    assert lines["XPU_R"][2] == lines["XPD_R"][2] == "QG"
    assert lines["XPU_L"][2] == lines["XPD_L"][2] == lines["XRD"][2] == "QBG"
    assert set(built.pins) >= {"Q", "QB", "QG", "QBG"}
    assert built.manifest["pitch_um"] == bitcell8t().manifest["pitch_um"]


def test_wider_read_row_follows_netlist():
    built = bitcell8t(Sizes(read=0.5))
    assert "XRD N1 QB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2" in built.spice
    widths = sorted(round(y1 - y0, 3) for x0, y0, x1, y1 in gates(built.cell))
    assert widths.count(0.5) == 4


@pytest.mark.parametrize("field", ["pull_up", "storage", "read"])
def test_narrow_row_refused(field):
    with pytest.raises(ValueError, match="0.415"):
        bitcell8t(Sizes(**{field: 0.415}))


def test_finger_under_model_refused():
    with pytest.raises(ValueError, match="0.415"):
        check(Device("RD", NFET, "N1", "QB", "VSS", "VSS", 0.83, 0.15, nf=2))
    check(Device("RD", NFET, "N1", "QB", "VSS", "VSS", 0.84, 0.15, nf=2))


def test_tile_mirrors_alternate_rows():
    built = build("bitcell8t_2x2")
    references = built.cell.references
    mirrored = sorted((round(ref.origin[1], 3), ref.x_reflection) for ref in references)
    width, height = bitcell8t().manifest["pitch_um"]
    print("placements", mirrored)
    assert len(references) == 4
    assert mirrored == [(0, False), (0, False), (2 * height, True), (2 * height, True)]
    instances = re.findall(r"^X\d+_\d+ .* bitcell8t$", built.spice, flags=re.M)
    assert len(instances) == 4
    (x0, y0), (x1, y1) = built.cell.bounding_box()
    reach = -end_implant().y0
    print("bounding box", (x0, y0), (x1, y1), "end implant reach", reach)
    assert (round(x1 - x0, 4), round(y0, 4), round(y1, 4)) == (2 * width, -reach, round(2 * height + reach, 4))
