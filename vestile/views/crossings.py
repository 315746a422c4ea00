"""Crossings page from a sign-off run"""

import csv
import math
import tomllib
from pathlib import Path
from typing import NamedTuple

from vestile.views.datasheet import commit, read_report, replace_page

CROSSINGS = ["ss_cold", "ff_hot_slow_wires", "ss_hot_fast_wires", "fs_cold", "sf_hot", "tt",
             "ff_hot_1v08", "fs_hot_1v08"]
INTRODUCTION = [
    "The five corners of the specification (tt, ss_hot, ff_cold, fs_hot and sf_cold) tie each process",
    "to one temperature and one wire corner. A crossing is a combination that the specification's",
    "ranges allow but that those five corners miss. Before the corners of the bitcell and the sense",
    "amplifier count as closed, their benches are run once at every crossing, outside CI. ss_cold keeps the slow process and the",
    "slow wires of ss_hot but turns the temperature to -40 C. ff_hot_slow_wires and ss_hot_fast_wires",
    "pair each device speed with the opposite wires at 85 C. fs_cold and sf_hot run each skew at the",
    "other temperature with nominal wires (in this kit, section fs slows the NMOS and speeds up the",
    "PMOS, and sf does the reverse). tt is the reference that signoff requires. ff_hot_1v08 and",
    "fs_hot_1v08 take the fast process and the weak-write process at 85 C down to 1.08 V with nominal",
    "wires. They are run for the datasheet only, because the specification fixes the supply at 1.2 V.",
    "Note that a wire corner (res and cap) selects the kit's resistor and capacitor models only. The",
    "extracted wires of each cell are the same netlist at every corner.",
]


class CrossingsError(ValueError):
    """A configuration or a run that cannot give the crossings page."""


def read_config(path: Path):
    """Corners and rows of the crossings configuration, in their file order."""
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise CrossingsError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CrossingsError(f"{path} is not TOML: {error}") from None
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    for kind, entries, keys in (("corner", corners, ("name", "process", "vdd", "temp")),
                                ("spec", rows, ("name", "figure"))):
        for index, entry in enumerate(entries, 1):
            missing = [key for key in keys if key not in entry]
            if missing:
                raise CrossingsError(f"{path}: [[{kind}]] number {index} has no {', '.join(missing)}")
    names = [corner["name"] for corner in corners]

    # match the corners to the crossings the page describes
    if names != CROSSINGS:
        raise CrossingsError(f"{path} has the corners {', '.join(names) or 'none'}, "
                             f"but the page describes {', '.join(CROSSINGS)}")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise CrossingsError(f"{path}: row {row['name']} has no limit")
        unknown = set(row.get("corners", [])) - set(names)
        if unknown:
            raise CrossingsError(f"{path}: row {row['name']} names unknown corners {', '.join(sorted(unknown))}")
    return config.get("name", path.stem), corners, rows


def read_run(folder: Path):
    """Report, the printed values under each (row, where), and the date of one run folder."""
    report, text, stamp = read_report(folder, CrossingsError)
    values_path = folder / "spec" / "values.csv"

    # read every line, refusing short or unparsed ones
    lines = text.splitlines()
    header = next(csv.reader(lines[:1]), [])
    if header[:3] != ["row", "where", "value"]:
        raise CrossingsError(f"{values_path}: the header is {','.join(header) or 'empty'}, not row,where,value,...")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), 2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise CrossingsError(f"{values_path}:{number}: {len(fields)} fields, {len(header)} expected")
        row, where, value = fields[:3]
        try:
            number_value = float(value)
        except ValueError:
            raise CrossingsError(f"{values_path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise CrossingsError(f"{values_path}:{number}: '{value}' is not a finite number")
        values.setdefault((row, where), []).append(value)
    return report, values, stamp


def margin(row, value: float) -> float:
    """Distance inside the row's limits, negative when a limit is missed."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row) -> str:
    if "min" in row and "max" in row:
        return f"from {row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def binding_corners(corners, rows) -> list[str]:
    names = [corner["name"] for corner in corners]
    held = set()
    for row in rows:
        if not row.get("stretch", False):
            held.update(row.get("corners", names))
    return [name for name in names if name in held]


def places(row, corner: str) -> list[str]:
    """The names under which the run gives a row's values at one corner."""
    samples, statistic = row.get("samples"), row.get("statistic")
    if samples is None:
        return [corner]
    if statistic is None:
        return [f"{corner} sample {index}" for index in range(1, samples + 1)]
    return [f"{corner}, {statistic} of {samples} samples"]


def judged(row, corner: str, values) -> tuple[str, float]:
    """The value of a row at one corner that has the least margin, as text, with that margin."""
    found = []
    for where in places(row, corner):
        texts = values.get((row["name"], where), [])
        if not texts:
            raise CrossingsError(f"the run has no value of {row['name']} at {where}")

        # allow the two bounds that signoff writes for a statistic such as 3sigma
        allowed = 2 if "statistic" in row else 1
        if len(texts) > allowed:
            raise CrossingsError(f"the run has {len(texts)} values of {row['name']} at {where}, "
                                 f"{allowed} expected")
        found += texts
    value = min((float(text) for text in found), key=lambda value: margin(row, value))
    return f"{value:.6g}", margin(row, value)


class Figure(NamedTuple):
    about: str
    unit: str
    limit: str
    stretch: bool
    cells: list  # (corner, value as text, margin), or (corner, None, None) where no row runs


def figures(corners, rows, values) -> list[Figure]:
    """One entry for each figure and sample plan, in the order of the rows."""
    names = [corner["name"] for corner in corners]
    grouped = {}
    for row in rows:
        grouped.setdefault((row["figure"], row.get("samples"), row.get("statistic")), []).append(row)

    entries = []
    for (figure, samples, _), members in grouped.items():
        limits = {limit_text(row) for row in members}
        if len(limits) > 1:
            raise CrossingsError(f"the rows of {figure} have different limits ({', '.join(sorted(limits))})")

        # find the row and the run's value at every crossing
        cells = []
        for name in names:
            covering = [row for row in members if name in row.get("corners", names)]
            if len(covering) > 1:
                found = ", ".join(row["name"] for row in covering)
                raise CrossingsError(f"{figure} has more than one row at {name} ({found})")
            if not covering and samples is None:
                raise CrossingsError(f"{figure} has no row at {name}, so its bench would not run there")
            cells.append((name, *judged(covering[0], name, values)) if covering else (name, None, None))

        first = members[0]
        entries.append(Figure(first.get("about", first["name"]), first.get("unit", ""), limit_text(first),
                              all(row.get("stretch", False) for row in members), cells))

    # refuse values of rows or corners that the configuration does not list
    known = {(row["name"], where) for row in rows for name in row.get("corners", names)
             for where in places(row, name)}
    stray = sorted(set(values) - known)
    if stray:
        row, where = stray[0]
        raise CrossingsError(f"the run has a value of {row} at {where}, which the configuration does not hold")
    return entries


def conditions(corner) -> str:
    wires = "nominal wires"
    if "res" in corner or "cap" in corner:
        res, cap = corner.get("res", "nominal"), corner.get("cap", "nominal")
        wires = f"{res} R and C" if res == cap else f"{res} R, {cap} C"
    return f"{corner['process']}, {corner['temp']:g} C, {wires}, {corner['vdd']:g} V"


def table(corners, held, entries: list[Figure]) -> list[str]:
    """The figures as a list-table, the worst crossing of each in bold."""
    lines = [".. list-table::", "   :header-rows: 2", "", "   * - figure", "     - limit"]
    lines += [f"     - {corner['name']}" for corner in corners]
    lines += ["   * -", "     -"] + [f"     - {conditions(corner)}" for corner in corners]

    for entry in entries:
        details = ", ".join(word for word in (entry.unit, "stretch" if entry.stretch else "") if word)
        title = entry.about[0].upper() + entry.about[1:] + (f" ({details})" if details else "")
        lines += [f"   * - {title}", f"     - {entry.limit}"]

        # mark the least margin over the corners that carry a binding row
        worst = min((cell_margin for name, text, cell_margin in entry.cells if name in held and text is not None),
                    default=None)
        for name, text, cell_margin in entry.cells:
            if text is None:
                lines.append("     - not run")
                continue
            shown = f"**{text}**" if name in held and cell_margin == worst else text
            if cell_margin < 0:
                shown += " (missed)"
            lines.append(f"     - {shown}")
    return lines


def render(root: Path, folder: Path, config_path: Path) -> str:
    name, corners, rows = read_config(config_path)
    report, values, stamp = read_run(folder)
    if report["name"] != name:
        raise CrossingsError(f"{folder} holds a run of {report['name']}, not of {name}")
    entries = figures(corners, rows, values)
    held = binding_corners(corners, rows)

    # name the corners and rows that gate nothing
    free = [corner["name"] for corner in corners if corner["name"] not in held]
    stretch = [entry.about for entry in entries if entry.stretch]
    notes = ["Every figure is taken from the run's ``spec/values.csv`` and given to six significant digits.",
             "The worst value of each figure over the corners that carry a binding row is set in bold, and a",
             "value outside its limit is marked as missed."]
    if any(text is None for entry in entries for name, text, cell_margin in entry.cells):
        notes += ["A row under mismatch runs only at the corners that it names, and reads not run elsewhere."]
    if free:
        notes += [f"The corners {' and '.join(free)} carry no binding row, so their figures are printed",
                  "for the datasheet and gate nothing."]
    if stretch:
        listed = " and ".join(stretch)
        notes += [f"{listed[0].upper() + listed[1:]} are stretch rows, which signoff prints but never gates on."]

    run = (f"``signoff run signoff/{name}.toml`` (signoff {report['version']}, verdict {report['verdict']}, "
           f"{stamp}, commit {commit(root)})")
    lines = [
        "Corner crossings of bitcell8t and sense_latch",
        "=============================================",
        "",
        ".. This file is written by ``vestile crossings`` after ``make crossings``; edit the generator, not the file.",
        "",
        *INTRODUCTION,
        "",
        "Figures at each crossing",
        "------------------------",
        "",
        "Every figure comes from the extracted cells (Magic, R and C) simulated by the project's benches",
        f"in the run {run}.",
        f"You make the run and this page with ``make crossings``, which runs ``signoff run signoff/{name}.toml -j 2``",
        "and then ``vestile crossings`` on its folder.",
        "",
        *table(corners, held, entries),
        "",
        *notes,
        "",
    ]
    return "\n".join(lines)


def write(root: Path, folder: Path, config_path: Path, output: Path) -> Path:
    return replace_page(output, render(root, folder, config_path))
