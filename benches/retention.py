"""Data retention voltage of a retention run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import MeasureError  # noqa: E402
from vestile.measure.retention import is_open, lobe_scan, retention_voltage, scan_file  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "retention.txt")
    try:
        steps = lobe_scan(scan_file(path))
        drv = retention_voltage(steps)
    except MeasureError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1

    # log the lobes at the figure and at the step below it
    for supply, zero, one in steps:
        if supply < drv + 0.015:
            print(f"retention: {supply:.3f} V, lobes {zero * 1000:.3f} mV and {one * 1000:.3f} mV", file=sys.stderr)
        if supply < drv:
            break

    print(f"drv_v = {drv:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
