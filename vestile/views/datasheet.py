"""Bitcell datasheet from a sign-off run"""

import csv
import hashlib
import json
import math
import subprocess
from datetime import datetime, timezone
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ff_cold", "fs_hot", "sf_cold"]
CORNER_TEXT = {
    "tt": "tt, 27 C, nominal wires",
    "ss_hot": "ss, 85 C, high R and C",
    "ff_cold": "ff, -40 C, low R and C",
    "fs_hot": "fs (slow NMOS, fast PMOS), 85 C",
    "sf_cold": "sf (fast NMOS, slow PMOS), -40 C",
}
BITCELL_ROWS = [
    ("hold_snm", "Hold static noise margin", "mV", "at least 200"),
    ("write_trip", "Write trip, WWL voltage", "V", "at most 0.95"),
    ("leakage", "Standby leakage (stretch)", "pA", "at most 100"),
    ("retention", "Data retention voltage (stretch)", "V", "at most 0.5"),
]
SOURCES = ["vestile", "benches", "signoff"]
SAMPLES = 40


class DatasheetError(ValueError):
    """A sign-off run that cannot give the datasheet."""


def source_hash(root: Path) -> str:
    """Short hash of the committed-form sources that make the figures."""
    digest = hashlib.sha256()
    files = sorted(path for folder in SOURCES for path in (root / folder).rglob("*")
                   if path.is_file() and "__pycache__" not in path.parts and path.name != "pending")
    for path in files:
        digest.update(str(path.relative_to(root)).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:12]


def commit(root: Path) -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def read_report(folder: Path, error=None):
    """The report, the text of values.csv and the date of one signoff run folder.

    `error` is the exception class to raise, DatasheetError by default.
    """
    error = error or DatasheetError
    report_path, values_path = folder / "report.json", folder / "spec" / "values.csv"
    try:
        report = json.loads(report_path.read_text())
        text = values_path.read_text()
    except OSError as problem:
        raise error(f"cannot read the run in {folder}: {problem.strerror} ({problem.filename})") from None
    except json.JSONDecodeError as problem:
        raise error(f"{report_path} is not JSON: {problem}") from None
    for field in ("version", "name", "verdict"):
        if field not in report:
            raise error(f"{report_path} has no '{field}'")
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return report, text, stamp


def read_run(folder: Path):
    """The report and the per-corner values of one signoff run folder."""
    report, text, stamp = read_report(folder)
    table = {}
    for row in csv.DictReader(text.splitlines()):
        try:
            table[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{folder / 'spec' / 'values.csv'}: unreadable line {row}") from None
    return report, table, stamp


def bitcell_table(table, unit_format="{:.3g}") -> list[str]:
    header = "   * - figure\n     - limit\n" + "".join(f"     - {corner}\n" for corner in CORNERS)
    lines = [".. list-table::", "   :header-rows: 1", "", header.rstrip("\n")]
    for row, title, unit, limit in BITCELL_ROWS:
        lines.append(f"   * - {title} ({unit})")
        lines.append(f"     - {limit}")
        for corner in CORNERS:
            value = table.get((row, corner))
            lines.append(f"     - {'not run' if value is None else unit_format.format(value)}")
    return lines


def device_rows() -> list[str]:
    from vestile.cells.bitcell8t import netlist

    rows = []
    for line in netlist().splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        values = dict(field.split("=") for field in fields[6:])
        kind = "pfet" if "pfet" in fields[5] else "nfet"
        rows += [f"   * - {fields[0][1:]}", f"     - {kind}", f"     - {values['w']} / {values['l']}",
                 f"     - {values['nf']}"]
    return rows


def characterisation(folder: Path, name: str) -> list[str]:
    """Standby leakage at every corner from the nominal leakage run of make characterise, where one was made."""
    lines = ["", "Leakage at every corner", "-----------------------", ""]
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return lines + ["Leakage has been characterised at tt only for this datasheet, because no",
                        f"``signoff sim signoff/{name}.toml leakage`` run of the other corners was found in {folder}."]
    with open(path) as handle:
        values = {row["where"]: float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "leakage"}
    lines += ["The specification states leakage at tt only. The run",
              f"``signoff sim signoff/{name}.toml leakage --corner {','.join(CORNERS)} --out {folder}``,",
              "run by ``make characterise``, gives it at every corner,",
              "worse of the two stored values. At fs_hot the fast pull-ups conduct in subthreshold, so a",
              "column of 256 cells draws about 256 times the figure below in standby.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - leakage (pA)"]
    for corner in CORNERS:
        value = values.get(corner)
        lines += [f"   * - {corner}", f"     - {'not run' if value is None else f'{value:.3g}'}"]
    return lines


def mismatch(characterised: Path, bench: str, figures) -> dict:
    """Summary of every figure at every corner from the runs of ``make characterise``."""
    from vestile.measure import MeasureError
    from vestile.measure.stats import summarise

    folder = characterised / bench
    for run in ["nominal", *CORNERS]:
        if not (folder / run).is_dir():
            raise DatasheetError(f"{folder / run} does not exist; run make characterise to make it")
    try:
        return {(figure, corner): summarise(folder / corner, bench, corner, figure, SAMPLES, nominal=folder / "nominal")
                for figure in figures for corner in CORNERS}
    except MeasureError as error:
        raise DatasheetError(f"{error}; run make characterise again") from None


def commands(characterised: Path, bench: str) -> str:
    corners = ",".join(CORNERS)
    return (f"``signoff sim signoff/col16.toml {bench} --corner C --samples {SAMPLES} "
            f"--out {characterised}/{bench}/C`` at every corner C, with the nominal values from "
            f"``signoff sim signoff/col16.toml {bench} --corner {corners} --out {characterised}/{bench}/nominal``, "
            "both run by ``make characterise``")


def plain(value: float) -> str:
    """At least three significant digits without an exponent, for leakage that spans five decades."""
    if value == 0:
        return "0"
    return f"{value:.{max(0, 2 - math.floor(math.log10(abs(value))))}f}"


def list_table(header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def write_trip_section(characterised: Path) -> list[str]:
    directions = [("trip_v", "worse of the two"), ("trip_1to0_v", "1 to 0"), ("trip_0to1_v", "0 to 1")]
    summaries = mismatch(characterised, "writetrip", [figure for figure, _ in directions])
    lines = ["", "Write trip under mismatch", "-------------------------", "",
             f"The write trip of {SAMPLES} mismatch samples of one cell at each corner, from",
             f"{commands(characterised, 'writetrip')}.",
             "The sigma is the sample standard deviation (n - 1), and the worst sample is the highest trip.",
             "The specification holds the nominal trip at every corner to at most 0.95 V. The project's row",
             "``write_trip_mismatch`` also holds abs(mean) + 3 sigma of the 40 samples at fs_hot to 0.95 V, and",
             "``write_trip_fs_cold`` and ``write_trip_mismatch_fs_cold`` hold the nominal trip and abs(mean) + 3 sigma",
             "of section fs at -40 C to the same limit.", ""]
    rows = []
    for corner in CORNERS:
        summary = summaries[("trip_v", corner)]
        rows.append([corner, f"{summary.nominal:.4f}", f"{summary.mean:.4f}", f"{summary.sigma * 1000:.1f}",
                     f"{summary.three_sigma_high:.4f}", f"{summary.greatest:.4f}"])
    lines += list_table(["corner", "nominal (V)", "mean (V)", "sigma (mV)", "mean + 3 sigma (V)", "worst sample (V)"],
                        rows)
    lines += ["", "Each direction on its own:", ""]
    rows = []
    for corner in CORNERS:
        for figure, direction in directions[1:]:
            summary = summaries[(figure, corner)]
            rows.append([corner, direction, f"{summary.nominal:.4f}", f"{summary.mean:.4f}",
                         f"{summary.sigma * 1000:.1f}", f"{summary.three_sigma_high:.4f}", f"{summary.greatest:.4f}"])
    lines += list_table(["corner", "written", "nominal (V)", "mean (V)", "sigma (mV)", "mean + 3 sigma (V)",
                         "worst sample (V)"], rows)
    return lines


def read_current_section(characterised: Path) -> list[str]:
    figures = ["read_ua", "leak_selected_one_fa", "leak_unselected_zero_fa"]
    summaries = mismatch(characterised, "read_current", figures)
    lowest = min(CORNERS, key=lambda corner: summaries[("read_ua", corner)].six_sigma_low)
    low = summaries[("read_ua", lowest)].six_sigma_low
    lines = ["", "Read current under mismatch", "---------------------------", "",
             "The read current flows into RBL at VDD through RA and RD of a cell holding 0 with RWL at VDD.",
             f"It is taken from {SAMPLES} mismatch samples of one cell at each corner, from",
             f"{commands(characterised, 'read_current')}.",
             "The sigma is the sample standard deviation (n - 1). The sense delay ``t_sae`` is set from the",
             f"six-sigma-low current, mean - 6 sigma, which is lowest at {lowest} ({low:.1f} uA).", ""]
    rows = []
    for corner in CORNERS:
        summary = summaries[("read_ua", corner)]
        rows.append([corner, f"{summary.nominal:.2f}", f"{summary.mean:.2f}", f"{summary.sigma:.2f}",
                     f"{summary.six_sigma_low:.2f}", f"{summary.least:.2f}"])
    lines += list_table(["corner", "nominal (uA)", "mean (uA)", "sigma (uA)", "mean - 6 sigma (uA)",
                         "least sample (uA)"], rows)
    leak = 15 * max(summaries[("leak_unselected_zero_fa", corner)].greatest for corner in CORNERS)
    lines += ["", "The same runs give the leakage into RBL at VDD of a selected cell holding 1 (RWL at VDD) and",
              "of an unselected cell holding 0 (RWL at 0). Fifteen unselected cells share RBL with the read cell.",
              f"Even if all fifteen leaked as much as the greatest sample of any corner, they would draw {leak / 1000:.3g} pA,",
              f"{leak * 1e-3 / low:.2g} ppm of the lowest six-sigma-low read current.", ""]
    rows = []
    for corner in CORNERS:
        one, zero = summaries[("leak_selected_one_fa", corner)], summaries[("leak_unselected_zero_fa", corner)]
        rows.append([corner, plain(one.nominal), plain(one.mean), plain(one.greatest),
                     plain(zero.nominal), plain(zero.mean), plain(zero.greatest)])
    lines += list_table(["corner", "selected 1, nominal (fA)", "selected 1, mean (fA)", "selected 1, greatest (fA)",
                         "unselected 0, nominal (fA)", "unselected 0, mean (fA)", "unselected 0, greatest (fA)"],
                        rows)
    return lines


LOW_SUPPLY = [("hold_snm_1v08", "Hold static noise margin (mV)", "{:.0f}"),
              ("write_trip_1v08", "Write trip, WWL voltage (V)", "{:.3f}")]


def low_supply_section(crossings: Path) -> list[str]:
    """Figures at 1.08 V from the crossings run, or a plain note that it was not found."""
    from vestile.views.crossings import CrossingsError, read_run as read_crossings

    lines = ["", "Low supply", "----------", ""]
    if not (crossings / "report.json").is_file():
        return lines + [f"The figures at 1.08 V are not given, because no crossings run was found in {crossings}.",
                        "``make crossings`` makes that run."]

    # a run that is there but cannot be read fails the datasheet
    try:
        report, values, stamp = read_crossings(crossings)
    except CrossingsError as error:
        raise DatasheetError(str(error)) from None
    lines += ["The specification fixes the supply at 1.2 V, so the figures at 1.08 V bind nothing. They come from",
              f"the run ``signoff run signoff/{report['name']}.toml`` (signoff {report['version']}, verdict "
              f"{report['verdict']}, {stamp}), made by ``make crossings``, on the extracted cell with",
              "nominal wires at 85 C.", ""]
    rows = []
    for row, text, form in LOW_SUPPLY:
        cells = [text]
        for corner in ("ff_hot_1v08", "fs_hot_1v08"):
            found = values.get((row, corner))
            if not found or len(found) != 1:
                raise DatasheetError(f"{crossings} has {len(found or [])} values of {row} at {corner}, not one")
            cells.append(form.format(float(found[0])))
        rows.append(cells)
    return lines + list_table(["figure", "ff, 85 C, 1.08 V", "fs, 85 C, 1.08 V"], rows)


def render(root: Path, folder: Path, characterised: Path, crossings: Path | None = None) -> str:
    report, table, stamp = read_run(folder)
    area = table.get(("bitcell_area", "the bounding box of bitcell8t"))
    if area is None:
        raise DatasheetError(f"{folder} has no bitcell_area figure")
    write_trip = write_trip_section(characterised)
    read_current = read_current_section(characterised)
    run = (f"``signoff run signoff/{report['name']}.toml`` (signoff {report['version']}, "
           f"verdict {report['verdict']}, {stamp}, commit {commit(root)}, sources {source_hash(root)})")
    lines = [
        "bitcell8t datasheet",
        "===================",
        "",
        ".. This file is written by ``vestile datasheet`` from a sign-off run; edit the generator, not the file.",
        "",
        "``bitcell8t`` is an 8T cell: a 6T storage latch with a two-transistor read port (RA on RWL in series",
        "with RD on QB), drawn under the kit's logic rules. Reading never disturbs the storage nodes. Every",
        "figure below comes from the extracted cell (Magic, R and C) simulated by the project's benches in",
        f"the run {run}.",
        "",
        "Size",
        "----",
        "",
        f"The drawn bounding box, which is also the tiling pitch, is {area:.4f} um2 against a limit of 9 um2.",
        "The cell holds its own n-well tap and substrate tap. Rows are mirrored about their shared rails,",
        "VDD on metal 1 at the top edge and VSS on metal 3 at the bottom, and the word lines WWL and RWL run",
        "across on metal 1. WBL, WBLB and RBL run along the column on metal 2, beside a VSS and a VDD strap",
        "that join the rails of every row pair.",
        "",
        ".. image:: bitcell/bitcell8t.png",
        "   :width: 320",
        "",
        "Devices",
        "-------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - device",
        "     - type",
        "     - W / L (um)",
        "     - fingers",
        *device_rows(),
        "",
        "The storage row, which gives the pass gates and pull-downs their width, is as wide as the area",
        "limit leaves room for, and the pull-ups are drawn longer than the minimum. Both let the cell be",
        "written at fs_hot, where the pass gates are slow and the pull-ups fast.",
        "",
        "Figures at each corner",
        "----------------------",
        "",
        "All corners are at VDD 1.2 V. " + " ".join(f"{corner} is {text}." for corner, text in CORNER_TEXT.items()),
        "Leakage is specified at tt only, so the sign-off run gives it at tt alone. Leakage at every",
        "corner is given in its own section below.",
        "",
    ]
    lines += bitcell_table(table)
    lines += characterisation(characterised / "leakage" / "nominal", report["name"])
    lines += write_trip + read_current
    lines += low_supply_section(crossings or folder.parent / "crossings")
    lines += [
        "",
        "Butterfly curves",
        "----------------",
        "",
        "The hold butterflies of the same run, word lines low and bitlines at VDD, one pair of curves for",
        "each corner. They are taken from ``bitcell8t_open``, the same drawing with its storage loop cut",
        "inside the cell, so that one source drives both gates of an inverter and no inverter fights it.",
        "The project's tests check the smaller lobe against Seevinck's series-source method on the same",
        "cell to 3 mV at tt and sf_cold. The plot is drawn by ``doc/butterfly.py``.",
        "",
        ".. image:: butterfly.png",
        "   :width: 480",
        "",
    ]
    return "\n".join(lines)


def replace_page(output: Path, text: str) -> Path:
    """Write a page beside its old copy and move it into place, so no reader sees half of it."""
    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    return output


def write(root: Path, folder: Path, output: Path, characterised: Path, crossings: Path | None = None) -> Path:
    return replace_page(output, render(root, folder, characterised, crossings))
