"""Data retention voltage of a retention run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import run_post  # noqa: E402
from vestile.measure.retention import lobe_scan, retention_voltage, scan_file  # noqa: E402
from vestile.measure.snm import forced_file  # noqa: E402


def figures(path):
    steps = lobe_scan(scan_file(path))
    drv = retention_voltage(steps)
    forced = retention_voltage(lobe_scan(scan_file(forced_file(path))))

    # log the lobes at the figure and at the step below it
    for supply, zero, one in steps:
        if supply < drv + 0.015:
            print(f"retention: {supply:.3f} V, lobes {zero * 1000:.3f} mV and {one * 1000:.3f} mV", file=sys.stderr)
        if supply < drv:
            break
    return [("drv_v", f"{drv:.3f}"), ("drv_forced_v", f"{forced:.3f}")]


if __name__ == "__main__":
    sys.exit(run_post("retention", "retention.txt", figures))
