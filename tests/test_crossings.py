"""Crossings page tests"""

import shutil
from pathlib import Path

import pytest

from vestile.cli import main
from vestile.views.crossings import CrossingsError, binding_corners, read_config, render

ROOT = Path(__file__).parent.parent
CASE = ROOT / "tests" / "cases" / "crossings_run"
CONFIG = ROOT / "signoff" / "crossings.toml"
TITLES = {"hold_snm": "Hold static noise margin (mV)", "write_trip": "Write trip, WWL voltage (V)",
          "write_trip_mismatch": "Write trip under mismatch, abs(mean) + 3 sigma of 40 samples (V)",
          "leakage": "Standby leakage (pA, stretch)", "retention": "Data retention voltage (V, stretch)",
          "sense_offset": "Sense amplifier input offset, abs(mean) + 3 sigma of 40 samples (mV)"}


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def values_path(folder):
    return folder / "spec" / "values.csv"


def set_value(folder, row, where, value):
    path = values_path(folder)
    lines = path.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split(",")
        if fields[:2] == [row, where]:
            fields[2] = str(value)
            lines[index] = ",".join(fields)
            break
    else:
        raise AssertionError(f"the case has no line for {row} at {where}")
    path.write_text("\n".join(lines) + "\n")


def table_of(text):
    """The list-table block of a rendered page."""
    start = text.index(".. list-table::")
    end = text.index("\n\n", text.index("   * -", start))
    return text[start:end + 1]


def figure_cells(text, title):
    block = text.split(f"   * - {title}\n")[1].split("   * -")[0]
    return [line.strip()[2:] for line in block.splitlines() if line.strip().startswith("- ")]


def test_case_run_gives_the_expected_table():
    text = render(ROOT, CASE, CONFIG)
    print(table_of(text))
    assert table_of(text) == (CASE / "table.rst").read_text()

    # check the run, the command and the corners that gate nothing are named
    assert "``vestile crossings``" in text
    assert "``make crossings``" in text
    assert "``signoff run signoff/crossings.toml`` (signoff 1.6c, verdict FAIL," in text
    assert "commit " in text
    assert "The corners ff_hot_1v08 and fs_hot_1v08 carry no binding row" in text
    assert "Standby leakage and data retention voltage are stretch rows" in text


def test_binding_corners_leave_out_the_low_supply():
    name, corners, rows = read_config(CONFIG)
    held = binding_corners(corners, rows)
    print(f"{name}: binding at {held}")
    assert held == ["ss_cold", "ff_hot_slow_wires", "ss_hot_fast_wires", "fs_cold", "sf_hot", "tt"]


@pytest.mark.parametrize("first, second, bold", [(300, 400, "ss_cold"), (400, 300, "sf_hot")])
def test_least_snm_is_marked_in_either_order(run, first, second, bold):
    set_value(run, "hold_snm", "ss_cold", first)
    set_value(run, "hold_snm", "sf_hot", second)
    cells = figure_cells(render(ROOT, run, CONFIG), TITLES["hold_snm"])
    print(cells)
    marked = {"ss_cold": cells[1], "sf_hot": cells[5]}
    assert marked[bold] == f"**{min(first, second)}**"
    assert [cell for cell in cells if cell.startswith("**")] == [marked[bold]]


@pytest.mark.parametrize("first, second, bold", [(0.93, 0.91, "ss_cold"), (0.91, 0.93, "tt")])
def test_greatest_trip_is_marked_in_either_order(run, first, second, bold):
    set_value(run, "write_trip", "fs_cold", 0.5)
    set_value(run, "write_trip", "ss_cold", first)
    set_value(run, "write_trip", "tt", second)
    cells = figure_cells(render(ROOT, run, CONFIG), TITLES["write_trip"])
    print(cells)
    marked = {"ss_cold": cells[1], "tt": cells[6]}
    assert marked[bold] == f"**{max(first, second)}**"
    assert [cell for cell in cells if cell.startswith("**")] == [marked[bold]]


def test_equal_worst_values_are_both_marked(run):
    set_value(run, "hold_snm", "ss_cold", 470.5)
    cells = figure_cells(render(ROOT, run, CONFIG), TITLES["hold_snm"])
    print(cells)
    assert cells[1] == cells[5] == "**470.5**"


def test_low_supply_corner_is_never_the_worst(run):
    set_value(run, "hold_snm_1v08", "fs_hot_1v08", 100)
    cells = figure_cells(render(ROOT, run, CONFIG), TITLES["hold_snm"])
    print(cells)
    assert cells[-1] == "100 (missed)"
    assert cells[5] == "**470.5**"


@pytest.mark.parametrize("row, value, missed", [
    ("hold_snm", 199.99, True),
    ("hold_snm", 200, False),
    ("write_trip", 0.9501, True),
    ("write_trip", 0.95, False),
    ("leakage", 100.01, True),
    ("leakage", 100, False),
    ("retention", 0.501, True),
    ("retention", 0.5, False),
])
def test_value_just_past_its_limit_is_missed(run, row, value, missed):
    set_value(run, row, "tt", value)
    cells = figure_cells(render(ROOT, run, CONFIG), TITLES[row])
    print(f"{row} at tt = {value}: {cells[6]}")
    assert cells[6].endswith("(missed)") is missed


def test_missing_report_fails(run):
    (run / "report.json").unlink()
    with pytest.raises(CrossingsError, match="cannot read the run .*report.json") as error:
        render(ROOT, run, CONFIG)
    print(error.value)


def test_missing_values_fail(run):
    values_path(run).unlink()
    with pytest.raises(CrossingsError, match="cannot read the run .*values.csv") as error:
        render(ROOT, run, CONFIG)
    print(error.value)


def test_garbled_report_fails(run):
    (run / "report.json").write_text('{"version": "1.6c", "name": "crossings", "verdict": ')
    with pytest.raises(CrossingsError, match="report.json is not JSON") as error:
        render(ROOT, run, CONFIG)
    print(error.value)


def test_report_without_verdict_fails(run):
    (run / "report.json").write_text('{"version": "1.6c", "name": "crossings"}')
    with pytest.raises(CrossingsError, match="no 'verdict'") as error:
        render(ROOT, run, CONFIG)
    print(error.value)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("hold_snm,tt,530,mV,layout", "hold_snm,tt"), r"values.csv:7: 2 fields, 5 expected"),
    (lambda text: text.replace("hold_snm,tt,530,", "hold_snm,tt,5 30,"), r"values.csv:7: '5 30' is not a number"),
    (lambda text: text.replace("hold_snm,tt,530,", "hold_snm,tt,,"), r"values.csv:7: '' is not a number"),
    (lambda text: text.replace("hold_snm,tt,530,", "hold_snm,tt,nan,"), r"values.csv:7: 'nan' is not a finite"),
    (lambda text: text + "hold_snm,tt,531,mV,layout\n", "2 values of hold_snm at tt, 1 expected"),
    (lambda text: text + 'write_trip_mismatch,"fs_cold, 3sigma of 40 samples",0.9,V,layout\n',
     "3 values of write_trip_mismatch at fs_cold, 3sigma of 40 samples, 2 expected"),
    (lambda text: text.replace("row,where,value", "row,corner,value"), "the header is"),
    (lambda text: "", "the header is empty"),
])
def test_garbled_values_fail(run, damage, message):
    path = values_path(run)
    path.write_text(damage(path.read_text()))
    with pytest.raises(CrossingsError, match=message) as error:
        render(ROOT, run, CONFIG)
    print(error.value)


@pytest.mark.parametrize("row, where", [("hold_snm", "fs_cold"), ("hold_snm_1v08", "fs_hot_1v08"),
                                        ("leakage", "ss_cold"), ("retention", "tt")])
def test_crossing_missing_from_the_run_fails(run, row, where):
    path = values_path(run)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith(f"{row},{where},")))
    with pytest.raises(CrossingsError, match=f"no value of {row} at {where}") as error:
        render(ROOT, run, CONFIG)
    print(error.value)


@pytest.mark.parametrize("low, high, shown", [(0.881, 0.949, "**0.949**"), (0.949, 0.881, "**0.949**"),
                                              (0.881, 0.9501, "**0.9501** (missed)"),
                                              (0.8791084277494627, 1.0429515722505374, "**1.04295** (missed)")])
def test_statistic_shows_the_bound_nearer_its_limit(run, low, high, shown):
    path = values_path(run)
    lines = [line for line in path.read_text().splitlines() if not line.startswith('write_trip_mismatch,"fs_cold')]
    lines += [f'write_trip_mismatch,"fs_cold, 3sigma of 40 samples",{value},V,layout' for value in (low, high)]
    path.write_text("\n".join(lines) + "\n")
    cells = figure_cells(render(ROOT, run, CONFIG), TITLES["write_trip_mismatch"])
    print(f"bounds {low} and {high}: {cells}")
    assert cells[4] == shown
    assert cells.count("not run") == 2


@pytest.mark.parametrize("trips", [(0.91, 0.93, 0.92), (0.93, 0.92, 0.91)])
def test_every_sample_row_shows_its_worst_sample(run, tmp_path, trips):
    config = tmp_path / "crossings.toml"
    text = CONFIG.read_text()
    assert 'samples = 40\nstatistic = "3sigma"\n' in text
    # narrow the mismatch row to fs_cold, the one crossing that the case gives samples
    head, row = text.split('name = "write_trip_mismatch"\n', 1)
    corners = row[row.index("corners = "):].split("\n", 1)[0]
    row = row.replace(corners, 'corners = ["fs_cold"]', 1)
    row, rest = row.split("[[spec]]", 1)
    row = row.replace('samples = 40\nstatistic = "3sigma"\n', "samples = 3\n")
    config.write_text(head + 'name = "write_trip_mismatch"\n' + row + "[[spec]]" + rest)
    path = values_path(run)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("write_trip_mismatch,")]
    lines += [f"write_trip_mismatch,fs_cold sample {index},{trip},V,layout" for index, trip in enumerate(trips, 1)]
    path.write_text("\n".join(lines) + "\n")
    cells = figure_cells(render(ROOT, run, config), TITLES["write_trip_mismatch"])
    print(f"samples {trips}: {cells}")
    assert cells[4] == "**0.93**"

    # check a missing sample is an error
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(CrossingsError, match="no value of write_trip_mismatch at fs_cold sample 3"):
        render(ROOT, run, config)


def test_missing_statistic_fails(run):
    path = values_path(run)
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith('write_trip_mismatch,"fs_cold')))
    with pytest.raises(CrossingsError, match="no value of write_trip_mismatch at fs_cold, 3sigma of 40") as error:
        render(ROOT, run, CONFIG)
    print(error.value)


def test_value_the_configuration_does_not_hold_fails(run):
    path = values_path(run)
    path.write_text(path.read_text() + "hold_snm,ff_hot_1v08,450,mV,layout\n")
    with pytest.raises(CrossingsError, match="hold_snm at ff_hot_1v08, which the configuration does not hold") as error:
        render(ROOT, run, CONFIG)
    print(error.value)


def test_run_of_another_configuration_fails(run):
    (run / "report.json").write_text('{"version": "1.6c", "name": "col16", "verdict": "OPEN"}')
    with pytest.raises(CrossingsError, match="run of col16, not of crossings") as error:
        render(ROOT, run, CONFIG)
    print(error.value)


def test_configuration_with_other_corners_fails(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG.read_text().replace('name = "sf_hot"', 'name = "sf_warm"'))
    with pytest.raises(CrossingsError, match="corners .*sf_warm.* but the page describes") as error:
        read_config(config)
    print(error.value)


def test_command_writes_the_page(kit, run, tmp_path, capsys):
    output = tmp_path / "crossings.rst"
    status = main(["crossings", "--run", str(run), "--config", str(CONFIG), "-o", str(output)])
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 0
    assert f"wrote {output}" in printed.out
    assert table_of(output.read_text()) == (CASE / "table.rst").read_text()


def test_command_on_a_missing_run_fails(kit, tmp_path, capsys):
    output = tmp_path / "crossings.rst"
    status = main(["crossings", "--run", str(tmp_path / "none"), "--config", str(CONFIG), "-o", str(output)])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "vestile: error: cannot read the run" in printed.err
    assert not output.exists()
