"""Read access of an access run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.cells import column  # noqa: E402
from vestile.measure import MeasureError, run_post  # noqa: E402
from vestile.measure.access import access_figures, read_schedule, read_waves  # noqa: E402


def figures(folder):
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set, so the weak read cannot be placed")
    schedule = read_schedule(os.path.join(folder, "access_reads.txt"))
    waves = read_waves(os.path.join(folder, "access_wave.txt"))
    return access_figures(waves, schedule, corner == column.T_SAE_CORNER)


if __name__ == "__main__":
    sys.exit(run_post("access", ".", figures))
