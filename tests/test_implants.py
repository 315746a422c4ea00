"""Implant enclosure of diffusion and tap"""

import gdstk
import pytest

from vestile.cells import CELLS
from vestile.cells.base import Built
from vestile.cells.bitcell8t import PORTS, bitcell8t, end_implant
from vestile.cells.col16 import _end_fill
from vestile.cells.precharge import precharge
from vestile.cells.write_driver import write_driver
from vestile.check.implants import enclosure_faults
from vestile.check.layout import CheckError
from vestile.layout.shapes import Canvas, Rect
from vestile.layout.tile import end_rows, tile
from vestile.tech import sky130


def write(path, shapes):
    """A one-cell GDS of (layer name, x0, y0, x1, y1) rectangles in um."""
    cell = gdstk.Cell("case")
    for name, x0, y0, x1, y1 in shapes:
        layer, datatype = sky130.LAYERS[name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(str(path))
    return path


def tap_in(implant, margin):
    """A 0.5 um square tap whose implant reaches `margin` past its left edge and 0.2 um past the others."""
    return [("tap", 0, 0, 0.5, 0.5), (implant, -margin, -0.2, 0.7, 0.7)]


@pytest.mark.parametrize("implant, rule", [("psdm", "psd.5a"), ("nsdm", "nsd.5a")])
def test_an_enclosure_just_under_the_rule_fails(tmp_path, implant, rule):
    print(f"checking {implant} at 0.120 and 0.125 um")
    short = enclosure_faults(write(tmp_path / "short.gds", tap_in(implant, 0.12)))
    met = enclosure_faults(write(tmp_path / "met.gds", tap_in(implant, 0.125)))
    print(short, met)
    assert short == [(rule, (0.0, 0.0, 0.0, 0.5))]
    assert met == []


def test_diffusion_is_checked_as_well_as_tap(tmp_path):
    shapes = [("diff", 0, 0, 1, 0.5), ("psdm", -0.125, -0.125, 1.125, 0.5)]
    faults = enclosure_faults(write(tmp_path / "diff.gds", shapes))
    print(faults)
    assert faults == [("psd.5a", (0.0, 0.5, 1.0, 0.5))]


def test_an_implant_that_stops_at_the_edge_of_its_tap_fails(tmp_path):
    faults = enclosure_faults(write(tmp_path / "edge.gds", [("tap", 0, 0, 0.5, 0.5), ("psdm", -0.2, 0, 0.7, 0.7)]))
    print(faults)
    assert faults == [("psd.5a", (0.5, 0.0, 0.0, 0.0))]


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="no such file"):
        enclosure_faults(tmp_path / "absent.gds")


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(CheckError, match="cannot read"):
        enclosure_faults(path)


def test_a_layout_with_nothing_to_check_fails(tmp_path):
    with pytest.raises(CheckError, match="no diffusion or tap"):
        enclosure_faults(write(tmp_path / "bare.gds", [("psdm", 0, 0, 1, 1)]))


def test_end_rows_are_the_rows_whose_tap_edge_is_an_edge_of_the_array():
    print(end_rows(1, 2.0), end_rows(2, 2.0, 10.0), end_rows(3, 2.0))
    assert end_rows(1, 2.0) == [(0.0, False)]
    assert end_rows(2, 2.0, 10.0) == [(10.0, False), (14.0, True)]
    assert end_rows(3, 2.0) == [(0.0, False)]


def test_the_end_implant_is_bridged_to_the_precharge_and_not_to_the_write_driver():
    end = end_implant()
    fills = _end_fill(end, precharge(), above=False)
    print(end, fills)
    assert len(fills) == 1
    x0, x1, depth0, depth1 = fills[0]
    assert depth0 == pytest.approx(sky130.rule("psd.5a"))
    assert depth1 - depth0 < sky130.rule("psd.2")
    assert end.x0 <= x0 < x1 <= end.x1
    assert _end_fill(end, write_driver(), above=True) == []


def test_an_array_without_its_end_implants_shows_the_faults_of_the_report(tmp_path):
    print("tiling 2 x 2 bitcells without end implants")
    cell = bitcell8t()
    width, height = cell.manifest["pitch_um"]
    bare = tile(cell.cell, cell.spice, PORTS, cell.pins, width, height, 2, 2, name="bare_2x2",
                row_ports=["WWL", "RWL"], column_ports=["WBL", "WBLB", "RBL"], node_ports=["Q", "QB"],
                manifest=cell.manifest)
    path = tmp_path / "bare_2x2.gds"
    bare.library().write_gds(str(path))
    faults = enclosure_faults(path)

    # the four places that the KLayout report on 791f47e gave for bitcell8t_2x2
    centres = sorted((round((x0 + x1) / 2, 4), y0) for _, (x0, y0, x1, y1) in faults)
    print(faults)
    assert {rule for rule, _ in faults} == {"psd.5a"}
    assert centres == [(1.1825, 0.0), (1.1825, 7.56), (3.5575, 0.0), (3.5575, 7.56)]


@pytest.mark.parametrize("gap, filled", [(0.375, True), (0.38, False)])
def test_an_end_implant_is_bridged_only_closer_than_the_spacing_rule(gap, filled):
    end = Rect("psdm", 0.5, -0.125, 1.5, 0.4)
    canvas = Canvas("below")
    canvas.add("psdm", 0, 0, 1.0, 2.0 - 0.125 - gap)
    below = Built("below", gdstk.Cell("below"), "", manifest={"pitch_um": [2.0, 2.0]}, canvas=canvas)
    fills = _end_fill(end, below, above=False)
    print(f"gap {gap} um: {fills}")
    assert fills == ([(0.5, 1.0, 0.125, pytest.approx(0.125 + gap))] if filled else [])


# The lone bitcell keeps its tap implant inside its tiling pitch, which is the
# known issue col16:drc:bitcell8t/psd.5a in the README
LONE_CELL = pytest.mark.xfail(strict=True, reason="col16:drc:bitcell8t/psd.5a: the lone cell's tap implant stops at "
                                                  "its bottom edge, so that the cell keeps to 9 um2")


@pytest.mark.parametrize("name", [pytest.param(name, marks=LONE_CELL) if name == "bitcell8t" else name
                                  for name in CELLS])
def test_every_cell_encloses_its_diffusion_and_taps(tmp_path, name):
    print(f"building {name}")
    path = tmp_path / f"{name}.gds"
    CELLS[name]().library().write_gds(str(path))
    faults = enclosure_faults(path)
    print(f"{name}: {len(faults)} faults", faults[:4])
    assert faults == []
