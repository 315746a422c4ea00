"""Column datasheet from a sign-off run"""

import csv
import hashlib
import json
import math
import re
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


DECISION_FIGURES = ["delay_rise_ps", "delay_fall_ps", "vod_rise_mv", "vod_fall_mv", "inp_cap_ff", "inp_cap_reset_ff"]
# the edge of SAE in benches/decision.sp, and of every input in benches/access.sp
DECISION_EDGE_PS = 20
ACCESS_EDGE_PS = 50
BRACKET_LINE = re.compile(r"^\.param vod_bracket=(\S+?)(m?)\s*$", re.M)

# vod_mv of a direction that missed the bracket
UNRESOLVED_MV = 1000.0

# A direction whose Q never reaches its full level prints, as its delay, the
# length of its run, which is long_end in benches/decision.sp, four windows
# after SAE crosses half VDD.
DELAY_RUN_WINDOWS = 4


def offset_section(folder: Path, name: str, run: str) -> list[str]:
    """Offset at every corner from the sign-off run, or a plain note that its offset bench was not found."""
    from vestile.cells.column import OFFSET_LIMIT_V
    from vestile.measure import MeasureError
    from vestile.measure.offset import offset_summary, worst_corner

    lines = ["", "Input offset", "~~~~~~~~~~~~", ""]
    if not (folder / "spec" / "offset").is_dir():
        return lines + [f"The offset is not given, because the run in {folder} has no offset bench.",
                        f"``signoff run signoff/{name}.toml`` (``make signoff``) makes it."]

    # a run that is there but cannot be read fails the datasheet
    try:
        summaries = [offset_summary(folder, corner, SAMPLES) for corner in CORNERS]
    except MeasureError as error:
        raise DatasheetError(f"{error}; run signoff run signoff/{name}.toml again") from None
    worst = worst_corner(summaries)
    limit = OFFSET_LIMIT_V * 1000
    lines += ["The offset is the input, INP less INN with INN at VREF, above which Q resolves high. The bench",
              "``offset`` finds it by bisection, once with Q held low and once with Q held high before SAE",
              "rises, and gives the mean of the two thresholds. A positive offset means that INP must exceed",
              f"INN by that much. The figures come from {SAMPLES} mismatch samples at each corner of the run",
              f"{run}.",
              "The sigma is the sample standard deviation (n - 1), and the worst sample is the one of",
              "greatest absolute value, with its sign. The row ``sense_offset`` holds abs(mean) + 3 sigma to",
              f"at most {limit:g} mV at every corner.", ""]
    rows = [[summary.corner, str(summary.samples), f"{summary.mean:.2f}", f"{summary.sigma:.2f}",
             f"{summary.bound:.2f}", f"{summary.worst:+.2f}", f"at most {limit:g}"] for summary in summaries]
    lines += list_table(["corner", "samples", "mean (mV)", "sigma (mV)", "abs(mean) + 3 sigma (mV)",
                         "worst sample (mV)", "limit (mV)"], rows)
    for summary in summaries:
        if summary.missed:
            lines += ["", f"At {summary.corner}, {summary.missed} of the samples missed the search bracket. Each "
                          "is counted at 1000 mV with the sign of the side it missed."]
    lines += ["", f"abs(mean) + 3 sigma is largest at {worst.corner} ({worst.bound:.2f} mV). The histogram shows the",
              f"{worst.samples} samples of that corner with the limits at -{limit:g} and +{limit:g} mV. It is drawn by",
              "``doc/sense_offset.py``.", "",
              ".. image:: sense_offset.png", "   :width: 480"]
    return lines


def vod_bracket_mv(folder: Path) -> float:
    """The overdrive search bracket of the decision deck as it was run in one corner folder."""
    path = folder / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}; run make characterise again") from None
    found = BRACKET_LINE.findall(text)
    if len(found) != 1:
        raise DatasheetError(f"{path} has {len(found)} lines .param vod_bracket=, not one")
    number, milli = found[0]
    try:
        value = float(number)
    except ValueError:
        raise DatasheetError(f"{path}: vod_bracket is not a number ('{number}{milli}')") from None
    return value if milli else value * 1000


def decision_figures(folder: Path) -> dict:
    """Figures of the decision bench and its bracket at every corner of one signoff sim run."""
    from vestile.measure import MeasureError
    from vestile.measure.stats import figure_in

    found = {}
    for corner in CORNERS:
        corner_folder = folder / "spec" / "decision" / corner
        try:
            found[corner] = {figure: figure_in(corner_folder, figure) for figure in DECISION_FIGURES}
        except MeasureError as error:
            raise DatasheetError(f"{error}; run make characterise again") from None
        found[corner]["bracket_mv"] = vod_bracket_mv(corner_folder)
    return found


def delay_text(value: float, window_s: float) -> str:
    run_ps = DELAY_RUN_WINDOWS * window_s * 1e12
    if value >= run_ps - 0.01:
        return f"Q not at its full level after {run_ps / 1000:g} ns"
    return f"{value:.0f}"


def vod_text(value: float, bracket_mv: float) -> str:
    if value == UNRESOLVED_MV:
        return f"not resolved within the {bracket_mv:g} mV bracket"
    return f"{value:.1f}"


def decision_section(folder: Path, name: str) -> list[str]:
    """Design values of the read, and delay, overdrive and input capacitance from the characterise run."""
    from vestile.cells import column

    corners = ",".join(CORNERS)
    command = f"``signoff sim signoff/{name}.toml decision --corner {corners} --out {folder} -j 2``"
    lines = ["", "Decision", "~~~~~~~~", "",
             "VREF, the decision window and V_od are design values, which ``vestile build`` writes to",
             "``build/spice/column.spice`` for the benches.", ""]
    lines += list_table(["value", "design value", "source"], [
        ["VREF, on INN", f"{column.VREF_V:.4f} V",
         "``VREF_V`` in ``vestile/cells/column.py``, the RBL high level at ss_hot less the coupling from the "
         "neighbouring bitlines, the offset limit and V_od"],
        ["decision window", f"{column.DECISION_WINDOW_S * 1e9:g} ns", "``DECISION_WINDOW_S`` in ``vestile/cells/column.py``"],
        ["V_od", f"{column.DECISION_OVERDRIVE_V * 1000:g} mV", "``DECISION_OVERDRIVE_V`` in ``vestile/cells/column.py``"],
    ])
    capacitance = ["", "Input capacitance", "~~~~~~~~~~~~~~~~~", ""]
    if not (folder / "spec" / "decision").is_dir():
        note = [f"The decision delay and V_od are not given, because no decision run was found in {folder}.",
                f"{command}, run by ``make characterise``, makes it."]
        return lines + [""] + note + capacitance + [
            f"The input capacitance is not given, because no decision run was found in {folder}.",
            "``make characterise`` makes it."]

    # a run that is there but cannot be read fails the datasheet
    found = decision_figures(folder)
    delay_input = (column.OFFSET_LIMIT_V + column.DECISION_OVERDRIVE_V) * 1000
    window = column.DECISION_WINDOW_S
    lines += ["", f"The figures below come from the run {command}, made by ``make characterise``, without mismatch.",
              "INP floats on the load of col16's heavier, odd read bitline without its amplifier. Q and QB carry",
              f"no load, SAE rises from 0 to VDD in {DECISION_EDGE_PS:g} ps, and Q starts at the opposite of the value",
              "that it must reach. The delay runs from SAE at half VDD to Q at half VDD for an input of",
              f"{column.OFFSET_LIMIT_V * 1000:g} mV + V_od ({delay_input:g} mV). V_od is the least input that "
              "brings Q to its full level",
              "(0.9 or 0.1 VDD) within the decision window.", ""]
    rows = [[corner, delay_text(found[corner]["delay_rise_ps"], window),
             delay_text(found[corner]["delay_fall_ps"], window),
             vod_text(found[corner]["vod_rise_mv"], found[corner]["bracket_mv"]),
             vod_text(found[corner]["vod_fall_mv"], found[corner]["bracket_mv"])] for corner in CORNERS]
    lines += list_table(["corner", "delay, Q rising (ps)", "delay, Q falling (ps)", "V_od, Q rising (mV)",
                         "V_od, Q falling (mV)"], rows)
    capacitance += ["The capacitance on INP is measured in the same run with a charge step on INP, read 3 ns later,",
                    f"less the bitline's load ({column.RBL_CAP_F * 1e15:.1f} fF, ``RBL_CAP_F`` in "
                    "``vestile/cells/column.py``), once with SAE",
                    "high after a decision and once with SAE low. With SAE low the hold capacitor and the input",
                    "device settle behind the input switch within the 3 ns, so the figure is the whole load that",
                    "a read bitline carries while it falls.", ""]
    rows = [[corner, f"{found[corner]['inp_cap_ff']:.2f}", f"{found[corner]['inp_cap_reset_ff']:.2f}"]
            for corner in CORNERS]
    return lines + capacitance + list_table(["corner", "SAE high (fF)", "SAE low (fF)"], rows)


def sense_section(folder: Path, characterised: Path, name: str, run: str) -> list[str]:
    lines = ["", "Sense amplifier", "---------------", "",
             "``sense_latch`` is a StrongARM latch with input switches and hold capacitors, followed by an SR",
             "latch of two NAND gates. Q goes high when INP was above INN. SAE low resets the comparator,",
             "and the SR latch keeps Q."]
    return lines + offset_section(folder, name, run) + decision_section(characterised / "decision" / "nominal", name)


# Reads of the access bench in the order of the tables, and how a note names each
READ_TEXT = {"nominal0_even": "read of 0", "nominal1_even": "read of 1", "nominal0_odd": "read of 0",
             "nominal1_odd": "read of 1", "weak0_even": "weak-cell read", "weak0_odd": "weak-cell read"}
# The word whose lone 1s the access bench reads among falling neighbours, and their columns
WORD = "0842"
LONE_COLUMNS = (1, 6, 11)
LONE_READS = [f"word{WORD}_q{col}" for col in LONE_COLUMNS]
WORD_TEXT = f"read of 0x{WORD}"
ACCESS_FIGURES = ([f"{read}_ns" for read in [*READ_TEXT, *LONE_READS]]
                  + ["swing_mv", "margin0_mv", "margin1_mv", "weak_margin_mv", f"word{WORD}_wrong_bits"]
                  + [f"word{WORD}_margin_q{col}_mv" for col in LONE_COLUMNS])
WORD_FAILURE = re.compile(rf"^word{WORD}_q\d+$")
POST_LINE = re.compile(r"^(\w+) = (\S+)$")


def post_figures(path: Path) -> dict:
    """Every `name = number` line of a post.log, each name with the values it was printed with."""
    try:
        text = path.read_text()
    except OSError as problem:
        raise DatasheetError(f"cannot read {path}: {problem.strerror}") from None
    except UnicodeDecodeError:
        raise DatasheetError(f"{path} is not text") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = POST_LINE.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{number}: unreadable line '{line.strip()}'")
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {name} is not a number ('{value}')") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {name} is {value}")
        found.setdefault(name, []).append(value)
    return found


def single_figures(path: Path, found: dict, names) -> dict:
    """The one value of each of `names` among the figures found in a post.log."""
    figures = {}
    for name in names:
        values = found.get(name, [])
        if len(values) != 1:
            raise DatasheetError(f"{path} has {len(values)} values of {name}, not one")
        figures[name] = values[0]
    return figures


def access_corner(folder: Path, corner: str):
    """Figures of the access bench at one corner of a run, and the reads that failed there."""
    corner_folder = folder / "spec" / "access" / corner
    if not corner_folder.is_dir():
        raise DatasheetError(f"{corner_folder} does not exist, so the run has no access figures at {corner}")
    path = corner_folder / "post.log"
    found = post_figures(path)
    figures = single_figures(path, found, ACCESS_FIGURES)

    # a failed read prints the window as its time and a line of its own
    failed = set()
    for name, values in found.items():
        if not name.endswith("_failed") or not any(values):
            continue
        read = name.removesuffix("_failed")
        if WORD_FAILURE.match(read):
            read = "word"
        elif read not in READ_TEXT:
            raise DatasheetError(f"{path}: {name} names no read of the access bench")
        failed.add(read)
    return figures, failed


# Figures of the read-after-read bench that the datasheet gives
READ_AFTER_READ_FIGURES = ("read1_word", "precharge_ns", "access_ns", "margin_mv", "shortfall_mv",
                           "read0_wrong_bits", "read1_wrong_bits")
# Words that the bench reads from row 15 after the read of 0: the deck's own
# 0xFFFF, in the folder of the corner, and the lone 1s of the row
# read_after_read_lone, in the one folder of the corner that its `at` names
FULL_WORD = 0xFFFF
LONE_WORD = int(WORD, 16)
READ_AFTER_READ_WORDS = (FULL_WORD, LONE_WORD)


def read_after_read_corner(folder: Path, corner: str, word: int = FULL_WORD) -> dict:
    """Figures of the read-after-read bench for one word at one corner of a run, made with the column's precharge time."""
    from vestile.cells import column

    bench = folder / "spec" / "read_after_read"
    if word == FULL_WORD:
        path = bench / corner / "post.log"
    else:
        found = sorted(bench.glob(f"{corner}_read1_word_*"))
        if len(found) != 1:
            raise DatasheetError(f"{bench} holds {len(found)} folders of {corner} with read1_word, not one, "
                                 f"so the run has no one read of 0x{word:04X} at {corner}")
        path = found[0] / "post.log"
    if not path.parent.is_dir():
        raise DatasheetError(f"{path.parent} does not exist, so the run has no read-after-read figures at {corner}")
    figures = single_figures(path, post_figures(path), READ_AFTER_READ_FIGURES)

    # refuse a run of another word, or with another precharge time than the one the datasheet gives
    if figures["read1_word"] != word:
        raise DatasheetError(f"{path}: the run read 0x{int(figures['read1_word']):04X}, not 0x{word:04X}")
    design = column.READ_PRECHARGE_S * 1e9
    if abs(figures["precharge_ns"] - design) > 0.01:
        raise DatasheetError(f"{path}: the run's precharge time is {figures['precharge_ns']:g} ns, "
                             f"not the design value of {design:g} ns")
    return figures


def read_after_read_rows(folder: Path, limit: float) -> list[list[str]]:
    """One table row for each corner, both words side by side, with a note of the wrong bits of either read."""
    rows = []
    for corner in CORNERS:
        row = [corner]
        for word in READ_AFTER_READ_WORDS:
            figures = read_after_read_corner(folder, corner, word)
            wrong = int(figures["read0_wrong_bits"] + figures["read1_wrong_bits"])
            note = f" ({wrong} wrong bits)" if wrong else ""
            row += [f"{figures['access_ns']:.3f}{note}", f"{figures['margin_mv']:.1f}{note}",
                    f"{figures['shortfall_mv']:.1f}"]
        rows.append(row + [f"at most {limit:g}"])
    return rows


def with_failures(text: str, reads, failed) -> str:
    notes = list(dict.fromkeys(WORD_TEXT if read == "word" else READ_TEXT[read] for read in reads if read in failed))
    if not notes:
        return text
    return f"{text} ({' and '.join(notes)} failed)"


def worse_read(figures: dict, failed, reads) -> str:
    """The slower of some reads in ns, with a note of any that failed."""
    slowest = max(reads, key=lambda read: figures[f"{read}_ns"])
    return with_failures(f"{figures[f'{slowest}_ns']:.3f}", reads, failed)


def column_timing_section(folder: Path, run: str) -> list[str]:
    """Read and write sequence, design values, and access and margins at every corner of the sign-off run."""
    from vestile.cells import column
    from vestile.measure.access import SENSE_FRACTION

    found = {corner: access_corner(folder, corner) for corner in CORNERS}
    judged = column.T_SAE_CORNER
    vod = column.DECISION_OVERDRIVE_V * 1000
    offset = column.OFFSET_LIMIT_V * 1000
    limit = column.READ_ACCESS_LIMIT_S * 1e9
    lines = ["", "Column timing", "-------------", "",
             "You read a row in three steps. PCHB is low between accesses and holds every read bitline (RBL) at",
             "VDD. PCHB rises to release the bitlines, and then RWL of the row rises. A cell that holds 0",
             "discharges its RBL, and a cell that holds 1 leaves it high. SAE rises ``t_sae`` after RWL",
             "reaches half its level, each sense amplifier compares its RBL with VREF, and Q goes high when",
             "RBL is above VREF, so a stored 1 reads as 1. Q is held until SAE rises again. SAE, RWL and PCHB",
             "fall together at the end of the decision window, and PCHB may rise for the next read only the",
             "precharge time after SAE falls. A read of 0 leaves each amplifier's held input node low, and when",
             "SAE falls the node rejoins RBL and pulls it down.", "",
             "A write drives the whole row. You raise WE and set D at least the setup time before WWL of the",
             "row rises, hold WWL high for ``t_wp``, and keep D and WE for the hold time after WWL falls. PCHB",
             "must not rise until the write recovery time after WE falls, because a read bitline released while",
             "its write bitline is still rising takes that rise through their coupling.", "",
             "The timing is set by the design values below, which ``vestile build`` writes to",
             "``build/spice/column.spice`` for the benches. Each is defined in ``vestile/cells/column.py``.", ""]
    lines += list_table(["value", "design value", "name in column.py"], [
        ["VREF, on INN", f"{column.VREF_V:.4f} V", "``VREF_V``"],
        ["fall of a high RBL whose neighbouring bitlines all fall, in the VREF budget",
         f"{column.RBL_COUPLING_V * 1000:.1f} mV", "``RBL_COUPLING_V``"],
        ["V_od, decision overdrive", f"{vod:g} mV", "``DECISION_OVERDRIVE_V``"],
        ["decision window", f"{column.DECISION_WINDOW_S * 1e9:g} ns", "``DECISION_WINDOW_S``"],
        [f"t_sae, RWL at half its level to SAE at half VDD, set at {judged}", f"{column.T_SAE_S * 1e9:.4g} ns",
         "``T_SAE_S``, ``T_SAE_CORNER``"],
        [f"swing margin, the weak read's further fall at t_sae beyond VREF less {offset:g} mV and V_od",
         f"{column.SAE_SWING_MARGIN:g} of the read swing, {column.SAE_SWING_MARGIN_V * 1000:.1f} mV",
         "``SAE_SWING_MARGIN``"],
        ["RWL level of the weak cell", f"{column.WEAK_RWL_V:.4f} V", "``WEAK_RWL_V``"],
        [f"read current that the weak cell stands for, mean - 6 sigma at {judged}",
         f"{column.WEAK_READ_CURRENT_A * 1e6:.2f} uA", "``WEAK_READ_CURRENT_A``"],
        ["precharge time, SAE at half VDD falling to PCHB at half VDD rising, PCHB falling with SAE",
         f"{column.READ_PRECHARGE_S * 1e9:.4g} ns, every bit of 0xFFFF and of 0x{WORD} read right after 0x0000 "
         f"from {column.LEAST_READ_PRECHARGE_S * 1e9:.4g} ns", "``READ_PRECHARGE_S``, ``LEAST_READ_PRECHARGE_S``"],
        ["t_wp, WWL pulse width", f"{column.WRITE_PULSE_S * 1e9:.4g} ns", "``WRITE_PULSE_S``"],
        ["setup of D and WE before WWL rises", f"{column.WRITE_SETUP_S * 1e9:.4g} ns", "``WRITE_SETUP_S``"],
        ["hold of D and WE after WWL falls", f"{column.WRITE_HOLD_S * 1e9:.4g} ns", "``WRITE_HOLD_S``"],
        ["write recovery, WE at half VDD falling to PCHB at half VDD rising",
         f"{column.WRITE_RECOVERY_S * 1e9:.4g} ns", "``WRITE_RECOVERY_S``"],
    ])
    lines += ["", ".. image:: col16/write_timing.png", "   :width: 560", "",
              "The write diagram is drawn from the design values by ``doc/timing.py``.", "",
              "Read access", "~~~~~~~~~~~", "",
              "The access time runs from RWL at half its level to Q at half VDD. The access bench writes row 15,",
              "the farthest from the amplifiers, through the write drivers with the timing above, and then reads",
              "it four times: a 0, a 1, a 0 of a weak cell, and the word 0x0842. Q carries no load, and every",
              f"input, SAE among them, rises and falls in {ACCESS_EDGE_PS:g} ps. VREF comes from an",
              f"ideal voltage source and is moved {offset:g} mV against every read, so the figures hold for any",
              "amplifier that meets the offset limit. In the first three reads every column holds the same bit,",
              "and columns 0 and 1 are measured, one on an even and one on the heavier, odd read bitline, each",
              "given as the worse of reading 0 and reading 1. The word holds 1 in columns 1, 6 and 11 only, so each of these",
              "bitlines must stay high while its neighbours fall, and the table gives the slowest of the three.",
              "Every other Q must stay at 0. The weak cell is the cell of row 15 read with RWL at only",
              f"{column.WEAK_RWL_V:.4f} V. It stands for a cell six sigma weak at {judged} alone, so its read is",
              "given and held to the limit at that corner only. The row ``read_access`` holds every figure in",
              "the table to the limit.",
              "A read that failed is given as the bench's whole window, with a note. The figures come",
              f"from the run {run}.", ""]
    rows = []
    for corner in CORNERS:
        figures, failed = found[corner]
        weak = (worse_read(figures, failed, ["weak0_even", "weak0_odd"]) if corner == judged
                else "not judged")
        lone = with_failures(f"{max(figures[f'{read}_ns'] for read in LONE_READS):.3f}", ["word"], failed)
        rows.append([corner, worse_read(figures, failed, ["nominal0_even", "nominal1_even"]),
                     worse_read(figures, failed, ["nominal0_odd", "nominal1_odd"]), lone, weak,
                     f"at most {limit:g}"])
    lines += list_table(["corner", "even column (ns)", "odd column (ns)", f"lone 1s of 0x{WORD} (ns)",
                         f"weak cell at {judged} (ns)", "limit (ns)"], rows)

    lines += ["", "Margins at t_sae", "~~~~~~~~~~~~~~~~", "",
              f"The margin of a read is the distance of RBL beyond VREF, moved {offset:g} mV against the read, at the",
              f"instant SAE starts to rise ({SENSE_FRACTION * 100:g} % of VDD). It must exceed V_od ({vod:g} mV),",
              "so that an amplifier at the offset limit still resolves within its decision window. Each margin is the",
              "lesser of the even and odd column, that of the lone 1s the least of columns 1, 6 and 11, and the",
              "swing is the fall of the odd RBL from its precharged level at the same instant in the read of 0.",
              f"The figures come from the same run {run}, with Q unloaded, {ACCESS_EDGE_PS:g} ps edges and",
              "VREF from an ideal source.", ""]
    rows = []
    for corner in CORNERS:
        figures, failed = found[corner]
        weak = (with_failures(f"{figures['weak_margin_mv']:.1f}", ["weak0_even", "weak0_odd"], failed)
                if corner == judged else "not judged")
        rows.append([corner,
                     with_failures(f"{figures['margin0_mv']:.1f}", ["nominal0_even", "nominal0_odd"], failed),
                     with_failures(f"{figures['margin1_mv']:.1f}", ["nominal1_even", "nominal1_odd"], failed),
                     with_failures(f"{min(figures[f'word{WORD}_margin_q{col}_mv'] for col in LONE_COLUMNS):.1f}",
                                   ["word"], failed),
                     weak, with_failures(f"{figures['swing_mv']:.1f}", ["nominal0_odd"], failed),
                     f"more than {vod:g}"])
    lines += list_table(["corner", "read of 0 (mV)", "read of 1 (mV)", f"lone 1s of 0x{WORD} (mV)",
                         f"weak cell at {judged} (mV)", "swing, odd read of 0 (mV)", "margin limit (mV)"], rows)

    lines += ["", f"The read diagram shows the odd column at {judged} in the same run, the read of 0 of a nominal",
              "cell over the read of 0 of the weak cell, with time taken from RWL at half its level in each",
              "read. It is drawn by ``doc/timing.py`` from the waveforms that the access bench saves.", "",
              ".. image:: col16/read_timing.png", "   :width: 560"]

    lines += ["", "Read after read", "~~~~~~~~~~~~~~~", "",
              "The read-after-read bench writes 0 into rows 0 to 14 and a word into row 15, one row at a time,",
              "and reads row 0. SAE, RWL and PCHB fall together at the end of the decision window, and PCHB rises",
              f"the precharge time ({column.READ_PRECHARGE_S * 1e9:.4g} ns) later to read row 15 while rows 0 to 14",
              f"leak its RBL down. VREF stands {offset:g} mV above its design value",
              "in both reads, against each read of 1. Row 15 holds 0xFFFF, so that every bitline stays high",
              f"together (row ``read_after_read``), or 0x{WORD}, whose lone 1s in columns 1, 6 and 11 must hold",
              "their bitlines up while every other bitline falls (row ``read_after_read_lone``). For each word",
              "the table gives the slowest access of a 1, the least margin of a 1 at the instant SAE starts to",
              "rise, and the largest fall of an RBL below VDD as PCHB rises, negative where every RBL stands above",
              "VDD. Both rows hold the access to the limit. A wrong bit in either read is noted, and the access is",
              f"then given as the window. The figures come from the same run {run}.", ""]
    lines += list_table(["corner", "access of 0xFFFF (ns)", "margin of 0xFFFF (mV)", "RBL below VDD, 0xFFFF (mV)",
                         f"access of 0x{WORD} (ns)", f"margin of 0x{WORD} (mV)", f"RBL below VDD, 0x{WORD} (mV)",
                         "limit (ns)"], read_after_read_rows(folder, limit))
    lines += ["", f"The least precharge time, {column.LEAST_READ_PRECHARGE_S * 1e9:.4g} ns, is the least at which every bit",
              f"of both words, each read right after 0x0000, was right at all five corners in runs of this bench",
              "(``vestile/cells/column.py`` names them); the design value adds "
              f"{(column.READ_PRECHARGE_S - column.LEAST_READ_PRECHARGE_S) * 1e9:.4g} ns to it."]
    return lines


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
        "The substrate tap lies on the bottom edge and is shared with the mirrored row beyond it, so the",
        "p implant stops at that edge. The lone cell therefore breaks psd.5a there, which is the known",
        "issue ``col16:drc:bitcell8t/psd.5a``. An array must run the tap implant 0.125 um past each of",
        "its end edges, as ``col16`` does.",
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
        "It is never tiled, so its tap implant runs past the bottom edge as at the end of an array, which",
        "changes no extracted device or capacitance.",
        "The project's tests check the smaller lobe against Seevinck's series-source method on the same",
        "cell to 3 mV at tt and sf_cold. The plot is drawn by ``doc/butterfly.py``.",
        "",
        ".. image:: butterfly.png",
        "   :width: 480",
    ]
    lines += sense_section(folder, characterised, report["name"], run)
    lines += column_timing_section(folder, run)
    return "\n".join(lines) + "\n"


def replace_page(output: Path, text: str) -> Path:
    """Write a page beside its old copy and move it into place, so no reader sees half of it."""
    temporary = output.with_name(output.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(output)
    return output


def write(root: Path, folder: Path, output: Path, characterised: Path, crossings: Path | None = None) -> Path:
    return replace_page(output, render(root, folder, characterised, crossings))
