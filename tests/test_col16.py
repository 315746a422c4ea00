"""Column assembly and the array command"""

import re
from collections import Counter

import pytest

from vestile.cells.col16 import column, ports
from vestile.cli import main


@pytest.fixture(scope="module")
def col16():
    return column()


def instances(spice: str, top: str) -> list[list[str]]:
    """The instance lines of one subcircuit, as fields."""
    body = spice[spice.index(f".subckt {top} "):]
    body = body[:body.index(f".ends {top}")]
    return [line.split() for line in body.splitlines() if line.startswith("X")]


def test_netlist_holds_every_cell(col16):
    counts = Counter(fields[-1] for fields in instances(col16.spice, "col16"))
    print(dict(counts))
    assert counts == {"bitcell8t": 256, "precharge": 16, "write_driver": 16, "sense_latch": 16}
    assert "m=" not in col16.spice


def test_port_list_is_the_plan(col16):
    header = next(line for line in col16.spice.splitlines() if line.startswith(".subckt col16 "))
    names = header.split()[2:]
    expected = ([f"WWL{row}" for row in range(16)] + [f"RWL{row}" for row in range(16)]
                + [f"D{col}" for col in range(16)] + ["WE", "PCHB", "SAE", "VREF"]
                + [f"Q{col}" for col in range(16)] + ["VDD", "VSS"])
    print(" ".join(names))
    assert names == expected == ports(16, 16)


def reach(spice: str, top: str) -> dict:
    """For every net, how many instances of each cell it reaches."""
    nets = {}
    for fields in instances(spice, top):
        for net in fields[1:-1]:
            nets.setdefault(net, Counter())[fields[-1]] += 1
    return nets


def test_every_bitline_reaches_its_own_circuits(col16):
    nets = reach(col16.spice, "col16")
    for col in range(16):
        print(f"RBL{col}", dict(nets[f"RBL{col}"]), f"WBL{col}", dict(nets[f"WBL{col}"]),
              f"WBLB{col}", dict(nets[f"WBLB{col}"]))
        assert nets[f"RBL{col}"] == {"bitcell8t": 16, "precharge": 1, "sense_latch": 1}
        assert nets[f"WBL{col}"] == {"bitcell8t": 16, "write_driver": 1}
        assert nets[f"WBLB{col}"] == {"bitcell8t": 16, "write_driver": 1}


def test_every_top_port_is_labelled(col16):
    labels = {label.text for label in col16.cell.labels}
    missing = [port for port in ports(16, 16) + [f"RBL{col}" for col in range(16)] if port not in labels]
    print(f"{len(labels)} labels in the top cell")
    assert missing == []


def test_instance_manifests_are_placed(col16):
    manifest = col16.manifest
    amplifiers = [ring for ring in manifest["rings"] if ring["name"].startswith("SA")]
    groups = [group for group in manifest["groups"] if group["name"].startswith("SA")]
    print(f"{len(manifest['devices'])} devices, {len(amplifiers)} sense amplifier rings, {len(groups)} groups")
    assert len(amplifiers) == 16 * 12
    assert {group["name"].split("_")[0] for group in groups} == {f"SA{col}" for col in range(16)}
    assert sum(name.startswith("X") for name in manifest["devices"]) == 256 * 8


@pytest.mark.parametrize("rows, cols", [(2, 2), (4, 2), (3, 3), (1, 1)])
def test_small_arrays_come_from_the_same_code(rows, cols):
    built = column(rows=rows, cols=cols, name=f"col{rows}x{cols}")
    counts = Counter(fields[-1] for fields in instances(built.spice, built.name))
    nets = reach(built.spice, built.name)
    print(f"{rows} x {cols}: {dict(counts)}, {built.manifest['size_um']} um")
    assert counts == {"bitcell8t": rows * cols, "precharge": cols, "write_driver": cols, "sense_latch": cols}
    for col in range(cols):
        assert nets[f"RBL{col}"] == {"bitcell8t": rows, "precharge": 1, "sense_latch": 1}


def test_box_is_on_the_grid_and_starts_at_the_origin(col16):
    (x0, y0), (x1, y1) = col16.cell.bounding_box()
    width, height = col16.manifest["size_um"]
    print(f"col16 is {width} x {height} um")
    assert (round(x0, 6), round(y0, 6)) == (0, 0)
    assert (round(x1, 6), round(y1, 6)) == (width, height)
    assert all(abs(value * 200 - round(value * 200)) < 1e-6 for value in (width, height))


# The array command

BAD = [
    (["--rows", "0"], "rows must be a whole number from 1 to 16, not 0"),
    (["--rows", "17"], "rows must be a whole number from 1 to 16, not 17"),
    (["--cols", "0"], "columns must be a whole number from 1 to 16, not 0"),
    (["--cols", "17"], "columns must be a whole number from 1 to 16, not 17"),
    (["--sense", "strongarm"], "unknown sense amplifier kind 'strongarm' (known: latch)"),
    (["--rows", "four"], "argument --rows: invalid int value: 'four'"),
]


@pytest.mark.parametrize("extra, message", BAD)
def test_array_refuses_bad_input_and_writes_nothing(tmp_path, capsys, extra, message):
    output = tmp_path / "col.gds"
    status = main(["array", "bitcell8t", "-o", str(output), *extra])
    error = capsys.readouterr().err
    print(error.strip())
    assert status != 0
    assert error.startswith("vestile: error: ") and error.count("\n") == 1
    assert message in error
    assert list(tmp_path.iterdir()) == []


def test_array_refuses_an_unknown_cell(tmp_path, capsys):
    status = main(["array", "bitcell6t", "-o", str(tmp_path / "col.gds")])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1 and "unknown array cell 'bitcell6t' (known: bitcell8t)" in error
    assert list(tmp_path.iterdir()) == []


def test_array_refuses_an_output_that_is_not_gds(tmp_path, capsys):
    status = main(["array", "bitcell8t", "--rows", "2", "--cols", "2", "-o", str(tmp_path / "col.oas")])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1 and re.search(r"output .*col\.oas must end in \.gds", error)
    assert list(tmp_path.iterdir()) == []


def test_array_writes_gds_spice_and_manifest(tmp_path, capsys):
    output = tmp_path / "col4x2.gds"
    assert main(["array", "bitcell8t", "--rows", "4", "--cols", "2", "--sense", "latch", "-o", str(output)]) == 0
    print(capsys.readouterr().out.strip())
    assert sorted(path.name for path in tmp_path.iterdir()) == ["col4x2.gds", "col4x2.json", "col4x2.spice"]
    assert ".subckt col4x2 WWL0 WWL1 WWL2 WWL3 RWL0" in (tmp_path / "col4x2.spice").read_text()


# The layout check on the small array

def check_small_array(tmp_path, edit=None, rows=4, cols=2):
    from vestile.build import write_builds
    from vestile.check.layout import check, format_report

    name = f"col{rows}x{cols}"
    built = column(rows=rows, cols=cols, name=name)
    if edit is not None:
        edit(built.cell)
    write_builds([built], tmp_path)
    report = check(name, tmp_path)
    print("\n".join(line for line in format_report(report).splitlines() if not line.startswith("pass")))
    return report


def test_layout_check_proves_the_small_array(tmp_path):
    report = check_small_array(tmp_path)
    assert report.passed
    assert any("ring SA1_IN_ring" in line for line in report.lines)


@pytest.mark.parametrize("rows, cols", [(3, 3), (1, 1)])
def test_layout_check_proves_odd_arrays(tmp_path, rows, cols):
    assert check_small_array(tmp_path, rows=rows, cols=cols).passed


def test_layout_check_traces_the_odd_bitline_through_metal_4(tmp_path):
    from vestile.tech.sky130 import LAYERS

    # remove the via3 cuts from the top cell, which cuts the odd RBL off the
    # second amplifier's input
    def drop_via3(cell):
        layer, datatype = LAYERS["via3"]
        cell.filter([(layer, datatype)], remove=True)

    report = check_small_array(tmp_path, drop_via3)
    assert not report.passed
    assert any("belongs to no device" in failure for failure in report.failures)


def test_the_users_command_writes_col16(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    command = "array bitcell8t --rows 16 --cols 16 --sense latch -o build/col16.gds".split()
    assert main(command) == 0
    print(capsys.readouterr().out.strip())
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["col16.gds", "col16.json", "col16.spice"]
    counts = Counter(fields[-1] for fields in instances((tmp_path / "build" / "col16.spice").read_text(), "col16"))
    assert counts == {"bitcell8t": 256, "precharge": 16, "write_driver": 16, "sense_latch": 16}
