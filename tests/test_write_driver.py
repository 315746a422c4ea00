"""Write driver tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from periphery import assert_box_is_one_column

from vestile.build import write_build
from vestile.cells import build
from vestile.cells.bitcell8t import EDGE_KEEP
from vestile.cells.write_driver import PORTS, Sizes, write_driver
from vestile.cli import main
from vestile.tech.sky130 import NFET, PFET

VDD = 1.2


@pytest.fixture(scope="module")
def built():
    return write_driver()


def shapes(built):
    return [shape for shape in built.canvas.rects if shape.layer != "boundary"]


def test_box_equals_pitch(built):
    assert_box_is_one_column(built)


def test_every_shape_inside_the_box(built):
    width, height = built.manifest["pitch_um"]
    outside = [shape for shape in built.canvas.rects
               if shape.x0 < 0 or shape.y0 < 0 or shape.x1 > width or shape.y1 > height]
    print(f"{len(built.canvas.rects)} shapes, {len(outside)} outside the box")
    assert not outside


def test_ten_devices_with_their_terminals_and_sizes(built):
    found = {}
    for line in built.spice.splitlines():
        if line.startswith("X"):
            name, d, g, s, b, model, *values = line.split()
            sizes = dict(value.split("=") for value in values)
            found[name[1:]] = (d, g, s, b, model, float(sizes["w"]), float(sizes["l"]), int(sizes["nf"]))
    for name, device in sorted(found.items()):
        print(name, device)
    down, up = Sizes().pull_down, Sizes().pull_up
    assert found == {
        "PD_WBL_WE": ("WBL", "WE", "N1", "VSS", NFET, down, 0.15, 1),
        "PD_WBL_DB": ("N1", "DB", "VSS", "VSS", NFET, down, 0.15, 1),
        "PD_WBLB_WE": ("WBLB", "WE", "N2", "VSS", NFET, down, 0.15, 1),
        "PD_WBLB_D": ("N2", "D", "VSS", "VSS", NFET, down, 0.15, 1),
        "PU_WBL_WE": ("WBL", "WE", "VDD", "VDD", PFET, up, 0.15, 1),
        "PU_WBL_DB": ("WBL", "DB", "VDD", "VDD", PFET, up, 0.15, 1),
        "PU_WBLB_WE": ("WBLB", "WE", "VDD", "VDD", PFET, up, 0.15, 1),
        "PU_WBLB_D": ("WBLB", "D", "VDD", "VDD", PFET, up, 0.15, 1),
        "INV_N": ("DB", "D", "VSS", "VSS", NFET, 0.42, 0.15, 1),
        "INV_P": ("DB", "D", "VDD", "VDD", PFET, 0.84, 0.15, 1),
    }
    assert built.spice.splitlines()[0] == ".subckt write_driver " + " ".join(PORTS)
    assert " m=" not in built.spice
    assert set(built.manifest["devices"]) == set(found)
    assert built.manifest["internal"] == ["DB", "N1", "N2"]


def test_logic_at_tt(built, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert library.is_file(), f"no model library at {library}"

    # one driver for every combination of D and WE
    cases = [(d, we) for we in (0, 1) for d in (0, 1)]
    lines = ["* write_driver logic at tt", f".lib {library} tt", built.spice, f"VDD VDD 0 {VDD}"]
    for index, (d, we) in enumerate(cases):
        lines.append(f"VD{index} D{index} 0 {d * VDD}")
        lines.append(f"VWE{index} WE{index} 0 {we * VDD}")
        lines.append(f"X{index} D{index} WE{index} WBL{index} WBLB{index} VDD 0 write_driver")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"print v(wbl{index}) v(wblb{index})" for index in range(len(cases))]
    lines += [".endc", ".end"]
    (tmp_path / "logic.sp").write_text("\n".join(lines) + "\n")
    print(f"ngspice -b logic.sp in {tmp_path}")
    result = subprocess.run([ngspice, "-b", "logic.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    levels = {name: float(value) for name, value in re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", result.stdout, re.M)}

    # WBL = NAND(WE, not D) and WBLB = NAND(WE, D)
    for index, (d, we) in enumerate(cases):
        wbl, wblb = levels[f"wbl{index}"], levels[f"wblb{index}"]
        print(f"D={d} WE={we}: WBL {wbl:.4f} V, WBLB {wblb:.4f} V")
        want_wbl = VDD if not (we and not d) else 0.0
        want_wblb = VDD if not (we and d) else 0.0
        assert wbl == pytest.approx(want_wbl, abs=0.05 * VDD)
        assert wblb == pytest.approx(want_wblb, abs=0.05 * VDD)


def test_pins_where_the_interface_says(built):
    width, height = built.manifest["pitch_um"]
    pins = {name: (shape.layer, shape.x0, shape.y0, shape.x1, shape.y1) for name, shape in built.pins.items()}
    for name in PORTS:
        print(name, pins[name])
    assert list(built.pins) and set(built.pins) == set(PORTS)
    assert pins["WBL"][:3] == ("met2", 0.62, 0) and pins["WBL"][3] == 0.76
    assert pins["WBLB"][:3] == ("met2", 1.605, 0) and pins["WBLB"][3] == 1.745
    assert pins["D"][0] == "met2" and pins["D"][4] == height and round(pins["D"][3] - pins["D"][1], 6) == 0.14
    assert pins["WE"][0] == "met1" and (pins["WE"][1], pins["WE"][3]) == (0, width)
    for rail in ("VDD", "VSS"):
        assert pins[rail][0] == "met3" and (pins[rail][1], pins[rail][3]) == (0, width)

    # supply columns from the bottom edge to their rails, joined by via2
    for net, (x0, x1) in (("VSS", (1.05, 1.19)), ("VDD", (2.035, 2.175))):
        rail = built.pins[net]
        column = [s for s in built.canvas.rects if s.layer == "met2" and s.net == net and (s.x0, s.x1) == (x0, x1)]
        assert column and column[0].y0 == 0 and column[0].y1 >= rail.y1
        cuts = [s for s in built.canvas.rects if s.layer == "via2" and s.net == net
                and x0 <= s.cx <= x1 and rail.y0 <= s.cy <= rail.y1]
        print(f"{net} column {x0} to {x1} from 0 to {column[0].y1}, {len(cuts)} via2 on its rail")
        assert len(cuts) == 1


def test_nothing_but_the_array_columns_near_the_bottom_edge(built):
    listed = {(0.62, 0.76), (1.05, 1.19), (1.605, 1.745), (2.035, 2.175)}
    near = [shape for shape in shapes(built) if shape.y0 < EDGE_KEEP]
    for shape in near:
        print("near the bottom edge:", shape)
    assert near
    assert all(shape.layer in ("met2", "met2.pin") and (shape.x0, shape.x1) in listed and shape.y0 == 0
               for shape in near)
    assert {(shape.x0, shape.x1) for shape in near if shape.layer == "met2"} == listed


def test_nothing_but_d_near_the_top_edge(built):
    height = built.manifest["pitch_um"][1]
    near = [shape for shape in shapes(built) if shape.y1 > height - EDGE_KEEP]
    for shape in near:
        print("near the top edge:", shape)
    assert near and all(shape.layer in ("met2", "met2.pin") and shape.net == "D" for shape in near)


@pytest.mark.parametrize("field", ["pull_down", "pull_up", "inverter_n", "inverter_p"])
def test_finger_under_the_kit_minimum_is_refused(field):
    with pytest.raises(ValueError, match="under 0.42") as error:
        write_driver(Sizes(**{field: 0.4}))
    print(error.value)


def test_layout_check_passes_on_the_built_cell(tmp_path, kit, capsys):
    write_build(build("write_driver"), tmp_path)
    status = main(["check", "write_driver", "--root", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out, err)
    assert status == 0
    assert "10 gates belong to 10 devices of the manifest" in out
    assert out.strip().endswith("PASS")
