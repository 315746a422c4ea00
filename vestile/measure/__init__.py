"""Bench figures computed outside ngspice"""

import math
import os
import sys


class MeasureError(ValueError):
    """A curve or a value that cannot give a figure."""


def read_columns(path, columns: int, min_rows: int = 1) -> list[list[float]]:
    """Rows of an ngspice wrdata file, each with the expected number of numbers."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} numbers, found {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(values)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} expected")
    return rows


def run_post(name: str, default: str, figures) -> int:
    """Body of a bench post script: figures(path) gives (name, text) pairs for the run's file.

    Every figure is computed before any is printed, so a run that fails prints
    no figure, only its reason.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else default)
    try:
        lines = list(figures(path))
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, text in lines:
        print(f"{figure} = {text}")
    return 0
