"""Bitcell datasheet from a sign-off run"""

import csv
import hashlib
import json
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


def read_run(folder: Path):
    """The report and the per-corner values of one signoff run folder."""
    report_path, values_path = folder / "report.json", folder / "spec" / "values.csv"
    try:
        report = json.loads(report_path.read_text())
        with open(values_path) as handle:
            values = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read the run in {folder}: {error.strerror} ({error.filename})") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path} is not JSON: {error}") from None
    for field in ("version", "name", "verdict"):
        if field not in report:
            raise DatasheetError(f"{report_path} has no '{field}'")
    table = {}
    for row in values:
        try:
            table[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, ValueError):
            raise DatasheetError(f"{values_path}: unreadable line {row}") from None
    stamp = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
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
    """Standby leakage at every corner from a signoff sim run, where one was made."""
    lines = ["", "Leakage at every corner", "-----------------------", ""]
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return lines + ["Leakage has been characterised at tt only for this datasheet, because no",
                        f"``signoff sim signoff/{name}.toml leakage`` run of the other corners was found."]
    with open(path) as handle:
        values = {row["where"]: float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "leakage"}
    lines += ["The specification states leakage at tt only. The run",
              f"``signoff sim signoff/{name}.toml leakage --corner {','.join(CORNERS)}`` gives it at every corner,",
              "worse of the two stored values. At fs_hot the fast pull-ups conduct in subthreshold, so a",
              "column of 256 cells draws about 256 times the figure below in standby.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - corner", "     - leakage (pA)"]
    for corner in CORNERS:
        value = values.get(corner)
        lines += [f"   * - {corner}", f"     - {'not run' if value is None else f'{value:.3g}'}"]
    return lines


def render(root: Path, folder: Path) -> str:
    report, table, stamp = read_run(folder)
    area = table.get(("bitcell_area", "the bounding box of bitcell8t"))
    if area is None:
        raise DatasheetError(f"{folder} has no bitcell_area figure")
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
        "VDD at the top edge and VSS at the bottom, and the word lines WWL and RWL run across on metal 1.",
        "WBL, WBLB and RBL run along the column on metal 2, beside a VSS and a VDD strap that join the rails",
        "of every row pair.",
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
        "The storage row is wider than the pull-ups so that the cell can be written at fs_hot, where the",
        "pass gates are slow and the pull-ups fast. That width is what the area limit leaves room for.",
        "",
        "Figures at each corner",
        "----------------------",
        "",
        "All corners are at VDD 1.2 V. " + " ".join(f"{corner} is {text}." for corner, text in CORNER_TEXT.items()),
        "Leakage is specified at tt only, so the other corners are not run.",
        "",
    ]
    lines += bitcell_table(table)
    lines += characterisation(folder.parent / f"{folder.name}.sim.leakage", report["name"])
    lines += [
        "",
        "Butterfly curves",
        "----------------",
        "",
        "The hold butterflies of the same run, word lines low and bitlines at VDD, one pair of curves for",
        "each corner. The plot is drawn by ``doc/butterfly.py``.",
        "",
        ".. image:: butterfly.png",
        "   :width: 480",
        "",
    ]
    return "\n".join(lines)


def write(root: Path, folder: Path, output: Path) -> Path:
    text = render(root, folder)
    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    return output
