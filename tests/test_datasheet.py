"""Datasheet writer tests"""

import json
import shutil
from pathlib import Path

import numpy
import pytest

from vestile.views.datasheet import CORNERS, SAMPLES, DatasheetError, read_run, render

ROOT = Path(__file__).parent.parent
NOMINALS = {
    "writetrip": {"trip_v": 0.90, "trip_1to0_v": 0.90, "trip_0to1_v": 0.86},
    "read_current": {"read_ua": 36.0, "leak_selected_one_fa": 1000.0, "leak_unselected_zero_fa": 600.0},
}


def run_folder(tmp_path, values, report=None):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps(report or {"version": "1.6c", "name": "col16",
                                                                "verdict": "OPEN"}))
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},mV,layout" for row, where, value in values]
    (tmp_path / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return tmp_path


def spread(bench, figure, corner, number):
    """Value of one sample, the nominal of its corner moved by an uneven step.

    The step rises with the sample number at every other corner and falls at
    the rest, so the least and greatest samples lie at either end of the run.
    """
    index = CORNERS.index(corner)
    scale = NOMINALS[bench][figure] * (1 + 0.05 * index)
    step = (number % 7 - 3) * 0.01 + (0.002 * number if index % 2 else -0.002 * number)
    return round(scale * (1 + step), 6)


def characterised(root, samples=SAMPLES):
    """Folders as make characterise leaves them, with every figure of both benches in each post.log."""
    for bench, nominals in NOMINALS.items():
        for corner in CORNERS:
            folder = root / bench / "nominal" / "spec" / bench / corner
            folder.mkdir(parents=True)
            index = CORNERS.index(corner)
            folder.joinpath("post.log").write_text(
                "".join(f"{figure} = {value * (1 + 0.05 * index):.6g}\n" for figure, value in nominals.items()))
            for number in range(1, samples + 1):
                folder = root / bench / corner / "spec" / bench / f"{corner}_sample_{number}"
                folder.mkdir(parents=True)
                folder.joinpath("post.log").write_text(
                    "".join(f"{figure} = {spread(bench, figure, corner, number)}\n" for figure in nominals))
    return root


def table_row(text, section, first):
    """Cells of the row of a list-table in one section that begins with `first`."""
    block = text.split(section)[1]
    rows = block.split("   * - ")[1:]
    for row in rows:
        lines = row.splitlines()
        cells = [lines[0].strip()] + [line.strip()[2:] for line in lines[1:] if line.strip().startswith("- ")]
        if cells[0] == first:
            return cells
    raise AssertionError(f"no row {first} in {section}")


def test_figures_land_in_their_corner(tmp_path):
    folder = run_folder(tmp_path, [("hold_snm", "tt", 501.5), ("hold_snm", "fs_hot", 422.0),
                                   ("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    text = render(ROOT, folder, characterised(tmp_path / "characterise"))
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
        render(ROOT, folder, characterised(tmp_path / "characterise"))


def test_leakage_of_every_corner_comes_from_its_own_run(tmp_path):
    from vestile.views.datasheet import characterisation

    missing = characterisation(tmp_path / "leakage" / "nominal", "col16")
    assert any("tt only" in line for line in missing)
    folder = tmp_path / "leakage" / "nominal" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nleakage,fs_hot,3544.6,pA,layout\n")
    lines = characterisation(tmp_path / "leakage" / "nominal", "col16")
    print("\n".join(lines))
    assert "     - 3.54e+03" in lines
    assert lines.count("     - not run") == 4


def test_mismatch_tables_hold_the_statistics_of_every_corner(tmp_path):
    folder = run_folder(tmp_path, [("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    text = render(ROOT, folder, characterised(tmp_path / "characterise"))
    print(text.split("Write trip under mismatch")[1].split("Butterfly curves")[0])
    assert "make characterise" in text
    assert f"signoff sim signoff/col16.toml writetrip --corner C --samples {SAMPLES}" in text
    assert f"signoff sim signoff/col16.toml read_current --corner C --samples {SAMPLES}" in text
    assert "Leakage at every corner" in text and "Butterfly curves" in text

    # check each corner against numpy on the same values
    low = {}
    for corner in CORNERS:
        index = CORNERS.index(corner)
        trips = [spread("writetrip", "trip_v", corner, number) for number in range(1, SAMPLES + 1)]
        mean, sigma = numpy.mean(trips), numpy.std(trips, ddof=1)
        row = table_row(text, "Write trip under mismatch", corner)
        print(row)
        assert row == [corner, f"{0.90 * (1 + 0.05 * index):.4f}", f"{mean:.4f}", f"{sigma * 1000:.1f}",
                       f"{mean + 3 * sigma:.4f}", f"{max(trips):.4f}"]

        currents = [spread("read_current", "read_ua", corner, number) for number in range(1, SAMPLES + 1)]
        mean, sigma = numpy.mean(currents), numpy.std(currents, ddof=1)
        row = table_row(text, "Read current under mismatch", corner)
        print(row)
        assert row == [corner, f"{36.0 * (1 + 0.05 * index):.2f}", f"{mean:.2f}", f"{sigma:.2f}",
                       f"{mean - 6 * sigma:.2f}", f"{min(currents):.2f}"]
        low[corner] = mean - 6 * sigma

    # check the sentence names the corner with the lowest six-sigma current
    lowest = min(low, key=low.get)
    print(f"lowest six-sigma current at {lowest}, {low[lowest]:.1f} uA")
    assert f"lowest at {lowest} ({low[lowest]:.1f} uA)" in text


def test_each_direction_has_its_own_row(tmp_path):
    folder = run_folder(tmp_path, [("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    text = render(ROOT, folder, characterised(tmp_path / "characterise"))
    block = text.split("Each direction on its own")[1].split("Read current under mismatch")[0]
    trips = [spread("writetrip", "trip_0to1_v", "fs_hot", number) for number in range(1, SAMPLES + 1)]
    print(block)
    assert f"     - 0 to 1\n     - {0.86 * 1.15:.4f}\n     - {numpy.mean(trips):.4f}" in block
    assert block.count("     - 1 to 0") == len(CORNERS)


@pytest.mark.parametrize("removed", ["writetrip/nominal", "read_current/ss_hot", "read_current", ""])
def test_missing_characterisation_names_the_make_target(tmp_path, removed):
    folder = run_folder(tmp_path, [("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    root = characterised(tmp_path / "characterise")
    shutil.rmtree(root / removed)
    with pytest.raises(DatasheetError, match="make characterise") as error:
        render(ROOT, folder, root)
    print(error.value)


def test_short_characterisation_fails(tmp_path):
    folder = run_folder(tmp_path, [("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    root = characterised(tmp_path / "characterise")
    last = root / "writetrip" / "sf_cold" / "spec" / "writetrip" / f"sf_cold_sample_{SAMPLES}"
    for path in last.iterdir():
        path.unlink()
    last.rmdir()
    with pytest.raises(DatasheetError, match=f"{SAMPLES - 1} samples at sf_cold where {SAMPLES} were asked") as error:
        render(ROOT, folder, root)
    print(error.value)


@pytest.mark.parametrize("log", ["read_ua = 35.1x\nleak_selected_one_fa = 1000\nleak_unselected_zero_fa = 600\n",
                                 "leak_selected_one_fa = 1000\nleak_unselected_zero_fa = 600\n"])
def test_garbled_or_missing_sample_figure_fails(tmp_path, log):
    folder = run_folder(tmp_path, [("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    root = characterised(tmp_path / "characterise")
    (root / "read_current" / "fs_hot" / "spec" / "read_current" / "fs_hot_sample_17" / "post.log").write_text(log)
    with pytest.raises(DatasheetError, match="fs_hot_sample_17") as error:
        render(ROOT, folder, root)
    print(error.value)


def crossings_run(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"version": "1.6c", "name": "crossings", "verdict": "PASS"}))
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return folder


def test_low_supply_figures_come_from_the_crossings_run(tmp_path):
    from vestile.views.datasheet import low_supply_section

    # a missing run gives a plain note, not figures
    missing = low_supply_section(tmp_path / "none")
    print("\n".join(missing))
    assert any("not given" in line for line in missing)

    # each corner's figure lands in its own column
    folder = crossings_run(tmp_path / "crossings", [
        "hold_snm_1v08,ff_hot_1v08,451.7,mV,layout", "hold_snm_1v08,fs_hot_1v08,425.7,mV,layout",
        "write_trip_1v08,ff_hot_1v08,0.7384,V,layout", "write_trip_1v08,fs_hot_1v08,0.8323,V,layout"])
    lines = low_supply_section(folder)
    print("\n".join(lines))
    assert table_row("\n".join(lines), "Low supply", "Hold static noise margin (mV)")[1:] == ["452", "426"]
    assert table_row("\n".join(lines), "Low supply", "Write trip, WWL voltage (V)")[1:] == ["0.738", "0.832"]


@pytest.mark.parametrize("lines, message", [
    (["hold_snm_1v08,ff_hot_1v08,451.7,mV,layout"], "values of"),
    (["hold_snm_1v08,ff_hot_1v08,n/a,mV,layout"], "not a number"),
])
def test_low_supply_run_without_a_figure_fails(tmp_path, lines, message):
    from vestile.views.datasheet import low_supply_section

    folder = crossings_run(tmp_path / "crossings", lines)
    with pytest.raises(DatasheetError, match=message):
        low_supply_section(folder)
