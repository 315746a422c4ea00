"""Read access of an access run"""

import importlib.util
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from vestile.measure import MeasureError, run_post  # noqa: E402
from vestile.measure.access import access_figures, read_schedule, read_waves  # noqa: E402


def column_values():
    """vestile/cells/column.py, loaded alone, because the package needs gdstk and this python may not have it."""
    path = os.path.join(ROOT, "vestile", "cells", "column.py")
    spec = importlib.util.spec_from_file_location("column_values", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set, so the weak read cannot be placed")
    schedule = read_schedule(os.path.join(folder, "access_reads.txt"))
    waves = read_waves(os.path.join(folder, "access_wave.txt"))
    return access_figures(waves, schedule, corner == column_values().T_SAE_CORNER)


if __name__ == "__main__":
    sys.exit(run_post("access", ".", figures))
