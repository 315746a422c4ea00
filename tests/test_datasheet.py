"""Datasheet writer tests"""

import json
import shutil
from pathlib import Path

import numpy
import pytest

from vestile.views.datasheet import CORNERS, SAMPLES, DatasheetError, read_run, render

ROOT = Path(__file__).parent.parent
ACCESS_RUN = ROOT / "tests" / "cases" / "access_run"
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
    shutil.copytree(ACCESS_RUN / "spec" / "access", tmp_path / "spec" / "access")
    shutil.copytree(ACCESS_RUN / "spec" / "read_after_read", tmp_path / "spec" / "read_after_read")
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


# Sense amplifier

def offsets(corner, worst_at="ss_hot"):
    """Uneven offsets of one corner in mV, widest at `worst_at`, all on the bench's 0.25 mV grid."""
    index = CORNERS.index(corner)
    width = 3.0 if corner == worst_at else 1.0 + 0.25 * index
    return [round(((number * 7) % 11 - 5) * width + 0.25 * index, 2) for number in range(1, SAMPLES + 1)]


def offset_run(folder, values):
    """Offset sample folders as a sign-off run leaves them, from {corner: [offset_mv, ...]}."""
    for corner, found in values.items():
        for number, value in enumerate(found, 1):
            sample = folder / "spec" / "offset" / f"{corner}_sample_{number}"
            sample.mkdir(parents=True)
            sample.joinpath("run.log").write_text(f"hysteresis_mv = 0.25\noffset_mv = {value}\nsteps = 20\n"
                                                  "transients = 24\nundecided = 0\n")
    return folder


DECISION = {"delay_rise_ps": 1900.0, "delay_fall_ps": 2200.0, "vod_rise_mv": 60.5, "vod_fall_mv": 45.0,
            "inp_cap_ff": 5.4, "inp_cap_reset_ff": 30.9}


def decision_run(folder, changed=None, bracket="256m"):
    """A nominal decision run at every corner, each figure moved by the corner, some set by {(corner, figure): value}."""
    for index, corner in enumerate(CORNERS):
        spec = folder / "spec" / "decision" / corner
        spec.mkdir(parents=True)
        values = {figure: round(value * (1 + 0.1 * index), 3) for figure, value in DECISION.items()}
        values.update({figure: value for (where, figure), value in (changed or {}).items() if where == corner})
        spec.joinpath("run.log").write_text("".join(f"{figure} = {value}\n" for figure, value in values.items()))
        spec.joinpath("run.sp").write_text(f"* decision\n.param vod_bracket={bracket}\n.csparam vod_bracket={{vod_bracket}}\n")
    return folder


def sense_text(tmp_path, offset_values=None, decision=True, changed=None):
    (tmp_path / "run").mkdir()
    folder = run_folder(tmp_path / "run", [("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    if offset_values is not None:
        offset_run(folder, offset_values)
    root = characterised(tmp_path / "characterise")
    if decision:
        decision_run(root / "decision" / "nominal", changed)
    return render(ROOT, folder, root).split("Sense amplifier\n---------------")[1]


def test_offset_summary_follows_numpy(tmp_path):
    from vestile.measure.offset import offset_summary

    values = offsets("tt")
    summary = offset_summary(offset_run(tmp_path, {"tt": values}), "tt", SAMPLES)
    print(summary)
    assert summary.samples == SAMPLES
    assert summary.mean == pytest.approx(numpy.mean(values), abs=1e-12)
    assert summary.sigma == pytest.approx(numpy.std(values, ddof=1), abs=1e-12)
    assert summary.bound == pytest.approx(abs(numpy.mean(values)) + 3 * numpy.std(values, ddof=1), abs=1e-12)


@pytest.mark.parametrize("values, worst", [([-9.0, 8.75, 1.0], -9.0), ([9.0, -8.75, 1.0], 9.0),
                                           ([1.0, 8.75, -9.0], -9.0), ([1.0, -8.75, 9.0], 9.0)])
def test_worst_sample_is_the_greatest_in_size_with_its_sign(tmp_path, values, worst):
    from vestile.measure.offset import offset_summary

    summary = offset_summary(offset_run(tmp_path, {"tt": values}), "tt", len(values))
    print(values, summary.worst)
    assert summary.worst == worst


@pytest.mark.parametrize("order", [["tt", "ss_hot"], ["ss_hot", "tt"]])
def test_worst_corner_has_the_largest_bound(order):
    from vestile.measure.offset import OffsetSummary, worst_corner

    # tt has the larger mean and ss_hot the larger bound
    summaries = {"tt": OffsetSummary("tt", (-5.0, -5.0), mean=-5.0, sigma=1.0),
                 "ss_hot": OffsetSummary("ss_hot", (1.0, 1.0), mean=1.0, sigma=3.0)}
    worst = worst_corner(summaries[corner] for corner in order)
    print(order, worst.corner, worst.bound)
    assert worst.corner == "ss_hot" and worst.bound == 10.0


def test_offset_summary_needs_two_samples(tmp_path):
    from vestile.measure import MeasureError
    from vestile.measure.offset import offset_summary, worst_corner

    with pytest.raises(MeasureError, match="at least 2 samples"):
        offset_summary(offset_run(tmp_path, {"tt": [1.0]}), "tt", 1)
    with pytest.raises(MeasureError, match="no corner"):
        worst_corner([])


@pytest.mark.parametrize("worst_at", ["tt", "sf_cold"])
def test_offset_table_holds_every_corner(tmp_path, worst_at):
    values = {corner: offsets(corner, worst_at) for corner in CORNERS}
    text = sense_text(tmp_path, values)
    print(text.split("Decision\n")[0])
    bounds = {}
    for corner in CORNERS:
        mean, sigma = numpy.mean(values[corner]), numpy.std(values[corner], ddof=1)
        bounds[corner] = abs(mean) + 3 * sigma
        worst = max(values[corner], key=abs)
        assert table_row(text, "Input offset", corner) == [corner, str(SAMPLES), f"{mean:.2f}", f"{sigma:.2f}",
                                                           f"{bounds[corner]:.2f}", f"{worst:+.2f}", "at most 30"]
    assert max(bounds, key=bounds.get) == worst_at
    assert f"largest at {worst_at} ({bounds[worst_at]:.2f} mV)" in text
    assert ".. image:: sense_offset.png" in text
    assert "signoff run signoff/col16.toml`` (signoff 1.6c, verdict OPEN" in text
    assert "missed the search bracket" not in text


def test_missed_bracket_is_counted_and_named(tmp_path):
    values = {corner: offsets(corner) for corner in CORNERS}
    values["fs_hot"][3] = -1000
    text = sense_text(tmp_path, values)
    print(text.split("Decision\n")[0])
    assert "At fs_hot, 1 of the samples missed the search bracket" in text
    assert table_row(text, "Input offset", "fs_hot")[5] == "-1000.00"


def test_run_without_offset_bench_says_so(tmp_path):
    text = sense_text(tmp_path)
    block = text.split("Decision\n")[0]
    print(block)
    assert "has no offset bench" in block and "``signoff run signoff/col16.toml`` (``make signoff``)" in block
    assert "sense_offset.png" not in block


def test_missing_offset_sample_fails(tmp_path):
    values = {corner: offsets(corner) for corner in CORNERS}
    values["fs_hot"] = values["fs_hot"][:-1]
    with pytest.raises(DatasheetError, match=f"{SAMPLES - 1} samples at fs_hot where {SAMPLES} were asked") as error:
        sense_text(tmp_path, values)
    print(error.value)


@pytest.mark.parametrize("log", ["offset_mv = 8.7x\nsteps = 20\n", "steps = 20\n", ""])
def test_garbled_or_missing_offset_fails(tmp_path, log):
    (tmp_path / "run").mkdir()
    folder = run_folder(tmp_path / "run", [("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    offset_run(folder, {corner: offsets(corner) for corner in CORNERS})
    (folder / "spec" / "offset" / "ss_hot_sample_12" / "run.log").write_text(log)
    with pytest.raises(DatasheetError, match="ss_hot_sample_12") as error:
        render(ROOT, folder, characterised(tmp_path / "characterise"))
    print(error.value)


def test_decision_figures_land_in_their_corner(tmp_path):
    from vestile.cells import column

    text = sense_text(tmp_path, changed={("sf_cold", "vod_fall_mv"): 1000, ("ff_cold", "vod_rise_mv"): 255.5})
    print(text.split("Decision\n")[1])
    assert table_row(text, "Decision\n", "tt") == ["tt", "1900", "2200", "60.5", "45.0"]
    assert table_row(text, "Decision\n", "sf_cold")[3:] == [f"{60.5 * 1.4:.1f}",
                                                             "not resolved within the 256 mV bracket"]
    assert table_row(text, "Decision\n", "ff_cold")[3] == "255.5"
    assert text.count("not resolved") == 1
    assert table_row(text, "Input capacitance", "fs_hot") == ["fs_hot", f"{5.4 * 1.3:.2f}", f"{30.9 * 1.3:.2f}"]
    assert f"{column.VREF_V:.4f} V" in text and "``VREF_V`` in ``vestile/cells/column.py``" in text
    assert f"{column.DECISION_WINDOW_S * 1e9:g} ns" in text
    assert f"{column.DECISION_OVERDRIVE_V * 1000:g} mV" in text
    assert "decision --corner tt,ss_hot,ff_cold,fs_hot,sf_cold --out" in text and "make characterise" in text


def test_unresolved_vod_follows_the_run_bracket(tmp_path):
    from vestile.views.datasheet import decision_section

    folder = decision_run(tmp_path / "decision", {("tt", "vod_rise_mv"): 1000}, bracket="0.128")
    lines = decision_section(folder, "col16")
    print("\n".join(lines))
    assert "     - not resolved within the 128 mV bracket" in lines


@pytest.mark.parametrize("value, text", [(8000.0, "Q not at its full level after 8 ns"),
                                         (7999.995, "Q not at its full level after 8 ns"),
                                         (7999.98, "8000"), (2206.01, "2206")])
def test_delay_at_the_end_of_its_run_is_not_a_figure(value, text):
    from vestile.views.datasheet import delay_text

    print(value, delay_text(value, 2e-9))
    assert delay_text(value, 2e-9) == text


def test_missing_decision_run_names_the_command(tmp_path):
    text = sense_text(tmp_path, decision=False)
    block = text.split("Decision\n")[1]
    print(block)
    assert "no decision run was found" in block
    assert "signoff sim signoff/col16.toml decision --corner tt,ss_hot,ff_cold,fs_hot,sf_cold" in block
    assert "make characterise" in block.split("Input capacitance")[1]
    assert "VREF_V" in block


@pytest.mark.parametrize("change, message", [
    ({("ss_hot", "inp_cap_ff"): "5.3x"}, "inp_cap_ff is not a number"),
    ({("ss_hot", "delay_fall_ps"): "nan"}, "delay_fall_ps is nan"),
])
def test_garbled_decision_figure_fails(tmp_path, change, message):
    with pytest.raises(DatasheetError, match=message) as error:
        sense_text(tmp_path, changed=change)
    print(error.value)


@pytest.mark.parametrize("remove", ["run.log", "run.sp", "folder"])
def test_decision_corner_without_its_files_fails(tmp_path, remove):
    from vestile.views.datasheet import decision_section

    folder = decision_run(tmp_path / "decision")
    corner = folder / "spec" / "decision" / "ff_cold"
    if remove == "folder":
        shutil.rmtree(corner)
    else:
        (corner / remove).unlink()
    with pytest.raises(DatasheetError, match="ff_cold") as error:
        decision_section(folder, "col16")
    print(error.value)


@pytest.mark.parametrize("line", ["", ".param vod_bracket=wide\n"])
def test_decision_deck_without_a_bracket_fails(tmp_path, line):
    from vestile.views.datasheet import decision_section

    folder = decision_run(tmp_path / "decision")
    (folder / "spec" / "decision" / "tt" / "run.sp").write_text(f"* decision\n{line}")
    with pytest.raises(DatasheetError, match="vod_bracket") as error:
        decision_section(folder, "col16")
    print(error.value)


# Column timing

def access_log(corner):
    """Figures of the access fixture at one corner, the last value of each name."""
    lines = (ACCESS_RUN / "spec" / "access" / corner / "post.log").read_text().splitlines()
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


# The fixture's folder of the read of 0x0842 at a corner, as the row read_after_read_lone names it
LONE = "{}_read1_word_2114"


def read_after_read_log(corner, word="0xFFFF"):
    """Figures of the read-after-read fixture at one corner, for the word 0xFFFF or 0x0842."""
    folder = corner if word == "0xFFFF" else LONE.format(corner)
    lines = (ACCESS_RUN / "spec" / "read_after_read" / folder / "post.log").read_text().splitlines()
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def timing_text(tmp_path, corner=None, change=None, bench="access"):
    """The column timing section, after change(post.log path) of one bench at one corner of the run."""
    (tmp_path / "run").mkdir()
    folder = run_folder(tmp_path / "run", [("bitcell_area", "the bounding box of bitcell8t", 8.9)])
    if change:
        change(folder / "spec" / bench / corner / "post.log")
    text = render(ROOT, folder, characterised(tmp_path / "characterise"))
    return text.split("Column timing\n-------------")[1]


def set_figures(values):
    """A change of a post.log that sets or adds `name = value` lines."""
    def change(path):
        lines = [line for line in path.read_text().splitlines() if line.split(" = ")[0] not in values]
        lines += [f"{name} = {value}" for name, value in values.items()]
        path.write_text("".join(f"{line}\n" for line in lines))
    return change


def test_column_timing_holds_every_corner_of_the_run(tmp_path):
    from vestile.cells import column

    text = timing_text(tmp_path)
    print(text)
    judged = column.T_SAE_CORNER
    for corner in CORNERS:
        log = access_log(corner)
        even = max(log["nominal0_even_ns"], log["nominal1_even_ns"])
        odd = max(log["nominal0_odd_ns"], log["nominal1_odd_ns"])
        weak = f"{max(log['weak0_even_ns'], log['weak0_odd_ns']):.3f}" if corner == judged else "not judged"
        lone = f"{max(log[f'word0842_q{col}_ns'] for col in (1, 6, 11)):.3f}"
        assert table_row(text, "Read access", corner) == [corner, f"{even:.3f}", f"{odd:.3f}", lone, weak,
                                                          "at most 4"]
        weak = f"{log['weak_margin_mv']:.1f}" if corner == judged else "not judged"
        lone = f"{min(log[f'word0842_margin_q{col}_mv'] for col in (1, 6, 11)):.1f}"
        assert table_row(text, "Margins at t_sae", corner) == [
            corner, f"{log['margin0_mv']:.1f}", f"{log['margin1_mv']:.1f}", lone, weak, f"{log['swing_mv']:.1f}",
            f"more than {column.DECISION_OVERDRIVE_V * 1000:g}"]
    assert "ideal voltage source" in text and f"{column.RBL_COUPLING_V * 1000:.1f} mV" in text

    # design values come from the column module, and each table names the run
    assert f"{column.T_SAE_S * 1e9:.4g} ns" in text and f"set at {judged}" in text
    assert f"{column.WEAK_RWL_V:.4f} V" in text and f"{column.WEAK_READ_CURRENT_A * 1e6:.2f} uA" in text
    for value in (column.WRITE_PULSE_S, column.WRITE_SETUP_S, column.WRITE_HOLD_S, column.WRITE_RECOVERY_S,
                  column.READ_PRECHARGE_S):
        assert f"     - {value * 1e9:.4g} ns" in text
    assert text.count("``signoff run signoff/col16.toml`` (signoff 1.6c, verdict OPEN") == 3
    for corner in CORNERS:
        row = [corner]
        for word in ("0xFFFF", "0x0842"):
            log = read_after_read_log(corner, word)
            row += [f"{log['access_ns']:.3f}", f"{log['margin_mv']:.1f}", f"{log['shortfall_mv']:.1f}"]
        assert table_row(text, "Read after read", corner) == row + ["at most 4"]
    assert (f"{column.READ_PRECHARGE_S * 1e9:.4g} ns, every bit of 0xFFFF and of 0x0842 read right after 0x0000 "
            f"from {column.LEAST_READ_PRECHARGE_S * 1e9:.4g} ns") in text
    assert f"The least precharge time, {column.LEAST_READ_PRECHARGE_S * 1e9:.4g} ns, is the least" in text
    assert ".. image:: col16/read_timing.png" in text and ".. image:: col16/write_timing.png" in text
    assert "failed" not in text.split("Read access")[1].replace("A read that failed", "")


@pytest.mark.parametrize("read0, read1", [(2.9, 3.1), (3.1, 2.9)])
def test_worse_of_the_two_reads_is_given(tmp_path, read0, read1):
    text = timing_text(tmp_path, "ss_hot", set_figures({"nominal0_odd_ns": read0, "nominal1_odd_ns": read1,
                                                        "nominal0_even_ns": read1, "nominal1_even_ns": read0}))
    row = table_row(text, "Read access", "ss_hot")
    print(row)
    assert row[1:3] == ["3.100", "3.100"]


@pytest.mark.parametrize("weak_even, weak_odd", [(3.2, 3.3), (3.3, 3.2)])
def test_weak_cell_is_the_worse_of_its_two_columns(tmp_path, weak_even, weak_odd):
    from vestile.cells import column

    text = timing_text(tmp_path, column.T_SAE_CORNER, set_figures({"weak0_even_ns": weak_even,
                                                                   "weak0_odd_ns": weak_odd}))
    row = table_row(text, "Read access", column.T_SAE_CORNER)
    print(row)
    assert row[4] == "3.300"


@pytest.mark.parametrize("slow", [1, 6, 11])
def test_lone_ones_are_given_as_the_slowest(tmp_path, slow):
    times = {f"word0842_q{col}_ns": 3.6 if col == slow else 2.5 for col in (1, 6, 11)}
    margins = {f"word0842_margin_q{col}_mv": 20 if col == slow else 40 for col in (1, 6, 11)}
    text = timing_text(tmp_path, "ff_cold", set_figures({**times, **margins}))
    print(table_row(text, "Read access", "ff_cold"), table_row(text, "Margins at t_sae", "ff_cold"))
    assert table_row(text, "Read access", "ff_cold")[3] == "3.600"
    assert table_row(text, "Margins at t_sae", "ff_cold")[3] == "20.0"


def test_wrong_bit_of_the_word_is_given_with_a_note(tmp_path):
    text = timing_text(tmp_path, "sf_cold", set_figures({"word0842_q11_ns": 8, "word0842_q11_failed": 1,
                                                         "word0842_q3_failed": 1, "word0842_wrong_bits": 2}))
    row = table_row(text, "Read access", "sf_cold")
    print(row)
    assert row[3] == "8.000 (read of 0x0842 failed)"
    assert "failed" not in row[1] + row[2]
    assert table_row(text, "Margins at t_sae", "sf_cold")[3].endswith("(read of 0x0842 failed)")


def test_failed_read_is_given_with_a_note(tmp_path):
    text = timing_text(tmp_path, "tt", set_figures({"nominal1_odd_ns": 8, "nominal1_odd_failed": 1}))
    row = table_row(text, "Read access", "tt")
    print(row)
    assert row[1] == f"{max(access_log('tt')['nominal0_even_ns'], access_log('tt')['nominal1_even_ns']):.3f}"
    assert row[2] == "8.000 (read of 1 failed)"
    row = table_row(text, "Margins at t_sae", "tt")
    print(row)
    assert row[2] == f"{access_log('tt')['margin1_mv']:.1f} (read of 1 failed)"
    assert "failed" not in row[1] + row[3] + row[5]


def test_missing_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="sf_cold does not exist") as error:
        timing_text(tmp_path, "sf_cold", lambda path: shutil.rmtree(path.parent))
    print(error.value)


@pytest.mark.parametrize("figure", ["margin1_mv", "nominal0_even_ns", "weak0_odd_ns", "word0842_q6_ns",
                                    "word0842_margin_q11_mv"])
def test_missing_figure_fails(tmp_path, figure):
    def change(path):
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                                if not line.startswith(f"{figure} ")))

    with pytest.raises(DatasheetError, match=f"0 values of {figure}, not one") as error:
        timing_text(tmp_path, "ff_cold", change)
    print(error.value)


@pytest.mark.parametrize("line, message", [
    ("margin1_mv = 37.7x", "margin1_mv is not a number"),
    ("swing_mv = nan", "swing_mv is nan"),
    ("access: RWL does not rise", "unreadable line"),
    ("nominal2_odd_failed = 1", "names no read"),
])
def test_garbled_post_log_fails(tmp_path, line, message):
    def change(path):
        path.write_text(path.read_text() + line + "\n")

    with pytest.raises(DatasheetError, match=message) as error:
        timing_text(tmp_path, "fs_hot", change)
    print(error.value)


@pytest.mark.parametrize("damage", ["removed", "binary", "twice"])
def test_unreadable_post_log_fails(tmp_path, damage):
    def change(path):
        if damage == "removed":
            path.unlink()
        elif damage == "binary":
            path.write_bytes(b"\xff\xfe\x00margin0_mv = 1\n")
        else:
            path.write_text(path.read_text() + "margin0_mv = 400\n")

    message = {"removed": "cannot read", "binary": "not text", "twice": "2 values of margin0_mv"}[damage]
    with pytest.raises(DatasheetError, match=message) as error:
        timing_text(tmp_path, "tt", change)
    print(error.value)


def test_wrong_bits_after_a_read_of_zero_are_noted(tmp_path):
    text = timing_text(tmp_path, "sf_cold", set_figures({"access_ns": 4.14, "read1_wrong_bits": 7,
                                                         "read1_q15_failed": 1}), "read_after_read")
    row = table_row(text, "Read after read", "sf_cold")
    print(row)
    assert row[1] == "4.140 (7 wrong bits)" and row[2].endswith("(7 wrong bits)")
    assert "wrong" not in "".join(row[4:])
    assert "wrong" not in "".join(table_row(text, "Read after read", "tt"))


def test_wrong_lone_one_after_a_read_of_zero_is_noted(tmp_path):
    text = timing_text(tmp_path, LONE.format("sf_cold"), set_figures({"access_ns": 4.14, "read1_wrong_bits": 1,
                                                                      "read1_q1_failed": 1}), "read_after_read")
    row = table_row(text, "Read after read", "sf_cold")
    print(row)
    assert row[4] == "4.140 (1 wrong bits)" and row[5].endswith("(1 wrong bits)")
    assert "wrong" not in "".join(row[:4])


@pytest.mark.parametrize("figure", ["access_ns", "margin_mv", "shortfall_mv", "read0_wrong_bits", "precharge_ns",
                                    "read1_word"])
@pytest.mark.parametrize("corner", ["ss_hot", LONE.format("ss_hot")])
def test_missing_read_after_read_figure_fails(tmp_path, figure, corner):
    def change(path):
        path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                                if not line.startswith(f"{figure} ")))

    with pytest.raises(DatasheetError, match=f"0 values of {figure}, not one"):
        timing_text(tmp_path, corner, change, "read_after_read")


def test_missing_read_after_read_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no read-after-read figures at fs_hot"):
        timing_text(tmp_path, "fs_hot", lambda path: shutil.rmtree(path.parent), "read_after_read")


def test_missing_read_of_the_lone_word_fails(tmp_path):
    with pytest.raises(DatasheetError, match="0 folders of fs_hot with read1_word, not one"):
        timing_text(tmp_path, LONE.format("fs_hot"), lambda path: shutil.rmtree(path.parent), "read_after_read")


def test_two_reads_of_the_lone_word_fail(tmp_path):
    def change(path):
        shutil.copytree(path.parent, path.parent.with_name(LONE.format("tt") + "_t_read_precharge_5e-09"))

    with pytest.raises(DatasheetError, match="2 folders of tt with read1_word, not one"):
        timing_text(tmp_path, LONE.format("tt"), change, "read_after_read")


@pytest.mark.parametrize("corner, word, message", [
    ("ff_cold", 2114, "read 0x0842, not 0xFFFF"),
    (LONE.format("ff_cold"), 65535, "read 0xFFFF, not 0x0842"),
])
def test_run_of_the_other_word_fails(tmp_path, corner, word, message):
    with pytest.raises(DatasheetError, match=message):
        timing_text(tmp_path, corner, set_figures({"read1_word": word}), "read_after_read")


def test_garbled_read_after_read_figure_fails(tmp_path):
    def change(path):
        path.write_text(path.read_text() + "margin_mv = 12.3q\n")

    with pytest.raises(DatasheetError, match="margin_mv is not a number"):
        timing_text(tmp_path, "tt", change, "read_after_read")


@pytest.mark.parametrize("step", [-0.02, 0.02])
@pytest.mark.parametrize("corner", ["ff_cold", LONE.format("ff_cold")])
def test_run_with_another_precharge_time_fails(tmp_path, step, corner):
    from vestile.cells import column

    design = column.READ_PRECHARGE_S * 1e9
    with pytest.raises(DatasheetError, match=f"not the design value of {design:g} ns"):
        timing_text(tmp_path, corner, set_figures({"precharge_ns": design + step}), "read_after_read")


def test_precharge_time_just_inside_the_tolerance_is_taken(tmp_path):
    from vestile.cells import column

    text = timing_text(tmp_path, "ff_cold", set_figures({"precharge_ns": column.READ_PRECHARGE_S * 1e9 + 0.009}),
                       "read_after_read")
    assert table_row(text, "Read after read", "ff_cold")[1] == f"{read_after_read_log('ff_cold')['access_ns']:.3f}"


@pytest.mark.parametrize("bench, name", [("decision", "DECISION_EDGE_PS"), ("access", "ACCESS_EDGE_PS")])
def test_stated_edge_is_the_bench_edge(bench, name):
    from vestile.views import datasheet

    lines = [line for line in (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
             if line.startswith(".param edge=")]
    assert lines == [f".param edge={getattr(datasheet, name)}p"]


def test_conditions_of_the_decision_and_access_figures_are_given(tmp_path):
    from vestile.views.datasheet import decision_section

    text = " ".join(timing_text(tmp_path).split())
    access, margins = text.split("Read access ~~~~~~~~~~~")[1].split("Margins at t_sae ~~~~~~~~~~~~~~~~")
    assert "Q carries no load, and every input, SAE among them, rises and falls in 50 ps" in access
    assert "ideal voltage source" in access
    assert "with Q unloaded, 50 ps edges and VREF from an ideal source" in margins.split("Read after read")[0]

    decision = " ".join(" ".join(decision_section(decision_run(tmp_path / "decision"), "col16")).split())
    assert "Q and QB carry no load, SAE rises from 0 to VDD in 20 ps" in decision
