"""Multi-finger MOSFET"""

import gdstk
import klayout.db as kdb
import pytest

from vestile.layout.mosfet import mosfet
from vestile.tech.sky130 import LAYERS, rule

SIZES = [("nfet", 0.42, 1), ("nfet", 2, 4), ("pfet", 0.84, 2), ("pfet", 1.5, 3)]


def written(device, folder):
    path = folder / f"{device.name}.gds"
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(device.cell())
    library.write_gds(str(path))
    (cell,) = gdstk.read_gds(str(path)).top_level()
    return cell


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]


def channels(cell):
    """Poly over diffusion, one box per gate, as (width along x, height along y)."""
    overlaps = gdstk.boolean(on_layer(cell, "poly"), on_layer(cell, "diff"), "and")
    boxes = [polygon.bounding_box() for polygon in overlaps]
    return [(round(x1 - x0, 6), round(y1 - y0, 6)) for (x0, y0), (x1, y1) in boxes]


def region(cell, layer):
    shapes = kdb.Region()
    for polygon in on_layer(cell, layer):
        shapes.insert(kdb.Polygon([kdb.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    return shapes.merged()


@pytest.mark.parametrize("kind, w, nf", SIZES)
@pytest.mark.parametrize("l", [0.15, 0.5])
def test_gate_width_per_finger_is_w_over_nf(tmp_path, kind, w, nf, l):
    name = f"{kind}_{nf}"
    cell = written(mosfet(kind, w, l, nf, name=name), tmp_path)

    # measure every channel from the written GDS
    gates = channels(cell)
    print(f"{name} w={w} l={l}: channels {gates}")
    assert gates
    for width, height in gates:
        assert width == pytest.approx(l, abs=1e-6)
        assert height == pytest.approx(w / nf, abs=1e-6)


@pytest.mark.parametrize("kind, w, nf", SIZES)
def test_gate_count_equals_nf(tmp_path, kind, w, nf):
    device = mosfet(kind, w, 0.15, nf, name=f"{kind}_{nf}")

    # count channels and gate terminals
    assert len(channels(written(device, tmp_path))) == nf
    assert len(device.terminals["G"]) == nf
    assert len(device.terminals["S"]) + len(device.terminals["D"]) == nf + 1


@pytest.mark.parametrize("w, nf", [(0.415, 1), (0.83, 2)])
def test_finger_under_difftap2_is_refused(w, nf):
    with pytest.raises(ValueError, match=r"0\.415.*difftap\.2"):
        mosfet("nfet", w, 0.15, nf)


@pytest.mark.parametrize("w, nf", [(0.42, 1), (0.84, 2)])
def test_finger_of_042_is_accepted(w, nf):
    assert mosfet("nfet", w, 0.15, nf).device.nf == nf


def test_length_under_poly1a_is_refused():
    with pytest.raises(ValueError, match=r"0\.145.*poly\.1a"):
        mosfet("pfet", 0.42, 0.145, 1)


def test_length_of_015_is_accepted():
    assert mosfet("pfet", 0.42, 0.15, 1).device.l == 0.15


def test_off_grid_width_is_refused():
    with pytest.raises(ValueError, match=r"0\.4221.*grid"):
        mosfet("nfet", 0.4221, 0.15, 1)


def test_nf_zero_is_refused():
    with pytest.raises(ValueError, match="nf=0"):
        mosfet("nfet", 0.42, 0.15, 0)


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        mosfet("nfet", 0.42, 0.15, 1, kit="nokit")


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="nmos"):
        mosfet("nmos", 0.42, 0.15, 1)


def test_device_line_carries_total_width_and_nf():
    line = mosfet("nfet", 2, 0.15, 4, name="MN", nets={"D": "OUT", "G": "IN", "S": "VSS", "B": "VSS"}).device.line()
    print(line)
    assert line.startswith("XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ")
    assert " w=2 " in line
    assert line.endswith(" nf=4")


@pytest.mark.parametrize("w, nf", [(0.42, 1), (1.5, 3)])
def test_pfet_nwell_encloses_diffusion_by_difftap8(tmp_path, w, nf):
    cell = written(mosfet("pfet", w, 0.15, nf, name=f"pfet_{nf}"), tmp_path)
    diffusion, nwell = region(cell, "diff"), region(cell, "nwell")
    enclosure = round(rule("difftap.8") * 1000)

    # check containment and the enclosure distance
    assert not diffusion.is_empty()
    assert (diffusion - nwell).is_empty()
    assert nwell.enclosing_check(diffusion, enclosure).is_empty()
    assert not nwell.sized(-5).enclosing_check(diffusion, enclosure).is_empty()
