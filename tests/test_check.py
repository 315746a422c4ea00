"""Layout check tests"""

import importlib.util
import json
import re
from pathlib import Path

import klayout.db as db
import pytest
from rowgeometry import gate_centres

from vestile import primitives
from vestile.build import write_build, write_builds
from vestile.cells.bitcell8t import bitcell8t, bitcell8t_array
from vestile.cli import main
from vestile.check import layout
from vestile.check.layout import centroid, check, format_report
from vestile.primitives.examples import EXAMPLES

spec = importlib.util.spec_from_file_location("check_cases", Path(__file__).parent / "cases" / "check_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run(root, name, layer_map=None):
    cases.write(root, name)
    report = check(name, root, layer_map)
    print(format_report(report))
    return report


def failed(report, text):
    assert not report.passed
    assert any(text in failure for failure in report.failures), report.failures


def line_with(report, text):
    return next(line for line in report.lines if text in line)


def drain_figures(report):
    line = line_with(report, "drains of matched")
    return {name: float(area) for name, area in re.findall(r"(\w+) ([\d.]+) um2", line)}


def assigned_gates(monkeypatch):
    """Gates that the check assigned to each device, caught on their way to the centroid step."""
    seen = {}
    original = layout._centroids

    def spy(report, group, assigned):
        seen.update(assigned)
        return original(report, group, assigned)

    monkeypatch.setattr(layout, "_centroids", spy)
    return seen


def gate_centroid(gates):
    return centroid([(x0, y0, x1, y1) for _, x0, y0, x1, y1, _ in gates])


def reported_centroids(report):
    line = line_with(report, "centroids of")
    return {name: (float(x), float(y)) for name, x, y in re.findall(r"(\w+) \(([\d.-]+), ([\d.-]+)\)", line)}


def test_common_centroid_pair_passes(tmp_path):
    assert run(tmp_path, "pair").passed


# centroids

@pytest.mark.parametrize("case, spread", [("offset_x_one_step", "(5.0, 0.0)"),
                                          ("offset_y_one_step", "(0.0, 5.0)")])
def test_centroids_one_step_apart_pass(tmp_path, case, spread):
    report = run(tmp_path, case)
    assert report.passed
    assert f"spread {spread} nm" in line_with(report, "centroids of")


@pytest.mark.parametrize("case, spread", [("offset_x_two_steps", "(10.0, 0.0)"),
                                          ("offset_y_two_steps", "(0.0, 10.0)")])
def test_centroids_two_steps_apart_fail(tmp_path, case, spread):
    failed(run(tmp_path, case), f"spread {spread} nm, more than 5 nm")


# drains

def test_larger_drain_of_a_fails(tmp_path):
    report = run(tmp_path, "drain_a_wider")
    failed(report, "not equal")
    figures = drain_figures(report)
    assert figures["A"] > figures["B"]


def test_larger_drain_of_b_fails(tmp_path):
    report = run(tmp_path, "drain_b_wider")
    failed(report, "not equal")
    figures = drain_figures(report)
    assert figures["B"] > figures["A"]


# rings

def test_ring_with_one_step_gap_fails(tmp_path):
    failed(run(tmp_path, "ring_gap"), "ring ring: no closed loop of tap")


def test_ring_closed_only_at_corners_fails(tmp_path):
    failed(run(tmp_path, "ring_corner"), "ring ring: no closed loop of tap")


def test_ring_without_implant_fails(tmp_path):
    failed(run(tmp_path, "ring_bare"), "psdm missing")


def test_ring_missing_one_of_its_devices_fails(tmp_path):
    failed(run(tmp_path, "ring_misses"), "(C outside)")


def test_unmatched_device_outside_ring_passes(tmp_path):
    report = run(tmp_path, "ring_outside")
    assert report.passed
    assert "encloses 2 devices" in line_with(report, "ring ring")


def test_unknown_ring_kind_fails(tmp_path):
    cases.write(tmp_path, "pair")
    path = tmp_path / "manifest" / "pair.json"
    data = json.loads(path.read_text())
    data["rings"][0]["kind"] = "pring"
    path.write_text(json.dumps(data))
    report = check("pair", tmp_path)
    print(format_report(report))
    failed(report, "has kind 'pring', not ptap or ntap")


def test_group_of_devices_on_the_same_nets_fails(tmp_path):
    report = run(tmp_path, "pair_alike")
    failed(report, "group matched: devices A, B have the same terminals, so their gates cannot be told apart")
    assert "8 gates belong to 2 devices" in line_with(report, "gates belong")
    assert not any("centroids of" in line for line in report.lines)


# dummies and extra gates

@pytest.mark.parametrize("case", ["two_pairs", "two_pairs_right_first"])
def test_tied_dummies_stay_in_the_ring_of_their_pair(tmp_path, case):
    report = run(tmp_path, case)
    assert report.passed
    assert "20 gates belong to 8 devices" in line_with(report, "gates belong")
    for side in "LR":
        assert "encloses 4 devices" in line_with(report, f"ring {side}_ring")

def test_listed_dummies_pass(tmp_path):
    assert run(tmp_path, "dummies").passed


def test_unlisted_dummy_gates_fail(tmp_path):
    report = run(tmp_path, "dummies_unlisted")
    failed(report, "with gate VSS and diffusions S, S belongs to no device of the manifest")
    assert len(report.failures) == 2


def test_device_without_gates_fails_in_the_report(tmp_path):
    report = run(tmp_path, "gate_renamed")
    failed(report, "device B of the manifest has no gate")
    failed(report, "drains of matched: device B has no gate")


# unreadable inputs

def test_missing_manifest_fails(tmp_path):
    failed(run(tmp_path, "missing_manifest"), "cannot read manifest")


@pytest.mark.parametrize("name, text", [("empty_gds", "cannot read"), ("no_cells", "has no cell 'no_cells'")])
def test_empty_gds_fails(tmp_path, name, text):
    failed(run(tmp_path, name), text)


def test_complete_layer_map_passes(tmp_path):
    assert run(tmp_path, "pair", cases.write_layer_map(tmp_path / "layers.map")).passed


def test_layer_map_with_non_numeric_line_fails(tmp_path):
    layer_map = cases.write_layer_map(tmp_path / "layers.map", bad_line="li sixtyseven/20")
    failed(run(tmp_path, "pair", layer_map), "layer 'sixtyseven/20' is not two numbers")


def test_layer_map_without_tap_fails(tmp_path):
    layer_map = cases.write_layer_map(tmp_path / "layers.map", omit=["tap"])
    failed(run(tmp_path, "pair", layer_map), "no tap layer")


def test_gds_without_diffusion_fails(tmp_path):
    failed(run(tmp_path, "no_diffusion"), "has no diff layer (65/20)")


def test_manifest_naming_missing_cell_fails(tmp_path):
    failed(run(tmp_path, "wrong_cell"), "has no cell 'pair_other' that the manifest names")


def test_manifest_without_devices_fails(tmp_path):
    report = run(tmp_path, "no_devices")
    failed(report, "lists no devices, so the check has nothing to prove")
    assert len(report.failures) == 1


def test_device_without_terminals_fails(tmp_path):
    failed(run(tmp_path, "no_terminals"), "device B has no d, g and s terminals")


def test_layer_map_without_metal_3_fails(tmp_path):
    layer_map = cases.write_layer_map(tmp_path / "layers.map", omit=["met3"])
    failed(run(tmp_path, "pair", layer_map), "the layer map has no 'met3'")


# instances and internal nets

def test_instances_with_their_own_internal_nets_pass(tmp_path):
    report = run(tmp_path, "units_apart")
    assert report.passed
    assert "2 gates belong to 2 devices" in line_with(report, "gates belong")


def test_internal_nets_of_two_instances_joined_fail(tmp_path):
    report = run(tmp_path, "units_joined")
    failed(report, "with gate G1 and diffusions")
    failed(report, "device X1_A of the manifest has no gate")


def test_instances_on_one_gate_net_pass(tmp_path):
    report = run(tmp_path, "units_one_gate")
    assert report.passed
    assert "2 gates belong to 2 devices" in line_with(report, "gates belong")


def test_instances_on_one_gate_net_with_joined_drains_fail(tmp_path):
    report = run(tmp_path, "units_one_gate_joined")
    failed(report, "device X0_A has 2 gates, the manifest says nf=1")
    failed(report, "device X1_A of the manifest has no gate")


def test_internal_net_on_a_labelled_net_fails(tmp_path):
    cases.write(tmp_path, "pair")
    path = tmp_path / "manifest" / "pair.json"
    data = json.loads(path.read_text())
    data["internal"] = ["S"]
    path.write_text(json.dumps(data))
    report = check("pair", tmp_path)
    print(format_report(report))
    failed(report, "with gate GA and diffusions DA, S belongs to no device of the manifest")


def test_manifest_with_a_garbled_internal_list_fails(tmp_path):
    cases.write(tmp_path, "pair")
    path = tmp_path / "manifest" / "pair.json"
    data = json.loads(path.read_text())
    data["internal"] = "S"
    path.write_text(json.dumps(data))
    failed(check("pair", tmp_path), "'internal' is not a list of nets")


@pytest.mark.parametrize("make", [lambda: bitcell8t(), lambda: bitcell8t(open_loop=True)])
def test_bitcell_with_vss_labelled_on_metal_3_passes(tmp_path, make):
    built = make()
    write_build(built, tmp_path)
    report = check(built.name, tmp_path)
    print(format_report(report))
    assert report.passed
    assert "10 gates belong to 8 devices" in line_with(report, "gates belong")


def test_tile_proves_every_placed_device(tmp_path):
    built = bitcell8t_array(2, 2)
    write_build(built, tmp_path)
    report = check(built.name, tmp_path)
    print(format_report(report))
    assert report.passed
    assert "40 gates belong to 32 devices of the manifest" in line_with(report, "gates belong")


def test_check_all_takes_every_manifest(tmp_path, kit, capsys):
    for name in ("pair", "units_apart", "no_devices"):
        cases.write(tmp_path, name)
    status = main(["check", "--all", "--root", str(tmp_path)])
    out, err = capsys.readouterr()
    print(out, err)
    assert status == 1
    assert [line for line in out.splitlines() if line.startswith("vestile check")] == [
        "vestile check no_devices", "vestile check pair", "vestile check units_apart"]
    assert "layout check failed for no_devices" in err


def test_check_all_without_manifests_fails(tmp_path, kit, capsys):
    (tmp_path / "manifest").mkdir()
    assert main(["check", "--all", "--root", str(tmp_path)]) == 1
    assert "no manifests in" in capsys.readouterr().err


# drawn centroids against the check

@pytest.fixture(scope="module")
def examples(tmp_path_factory):
    root = tmp_path_factory.mktemp("examples")
    builts = {name: make() for name, make in EXAMPLES.items()}
    write_builds(builts.values(), root)
    return root, builts


@pytest.mark.parametrize("name", sorted(EXAMPLES))
def test_check_centroids_equal_drawn_centroids(examples, name, monkeypatch):
    root, builts = examples
    seen = assigned_gates(monkeypatch)
    report = check(name, root)
    print(format_report(report))
    assert report.passed
    printed = reported_centroids(report)
    for device, drawn in builts[name].centroids.items():
        found = gate_centroid(seen[device])
        print(f"{name} {device}: check ({found[0]:.6f}, {found[1]:.6f}), drawn {drawn}")
        assert found == pytest.approx(drawn, abs=1e-6)
        assert printed[device] == pytest.approx(found, abs=5e-5 + 1e-9)


def test_abba_centroid_equals_hand_calculation(tmp_path, monkeypatch):
    length = 0.5
    built = primitives.diff_pair(w=2, l=length, nf=4, pattern="ABBA", dummies=1)
    write_build(built, tmp_path)
    seen = assigned_gates(monkeypatch)
    report = check(built.name, tmp_path)
    print(format_report(report))
    assert report.passed

    # read the one diffusion row from the GDS
    drawn = db.Layout()
    drawn.read(str(tmp_path / "gds" / f"{built.name}.gds"))
    index = drawn.find_layer(65, 20)
    row = db.Region(drawn.cell(built.name).begin_shapes_rec(index)).merged()
    assert row.count() == 1
    box = row.bbox()
    left, bottom, right, top = (value * drawn.dbu for value in (box.left, box.bottom, box.right, box.top))

    # dummy, then A A B B B B A A, then dummy; shared sources take two columns
    gates = gate_centres([1, 1, 1, 2, 1, 2, 1, 2, 1, 1, 1], length, left)
    a = (gates[1] + gates[2] + gates[7] + gates[8]) / 4
    b = sum(gates[3:7]) / 4
    middle = (bottom + top) / 2
    centre = (left + right) / 2
    print(f"hand calculation A ({a:.6f}, {middle:.6f}) B ({b:.6f}, {middle:.6f}), row centre {centre:.6f}")
    assert a == pytest.approx(centre, abs=1e-9)
    assert b == pytest.approx(centre, abs=1e-9)
    assert gate_centroid(seen["A"]) == pytest.approx((a, middle), abs=1e-6)
    assert gate_centroid(seen["B"]) == pytest.approx((b, middle), abs=1e-6)


def test_ring_on_another_net_fails(tmp_path):
    cases.write(tmp_path, "pair")
    path = tmp_path / "manifest" / "pair.json"
    manifest = json.loads(path.read_text())
    manifest["rings"][0]["net"] = "VDD"
    path.write_text(json.dumps(manifest))
    report = check("pair", tmp_path)
    print(format_report(report))
    failed(report, "on net VSS, not VDD")
