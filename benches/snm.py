"""Largest-square noise margin of a butterfly run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import run_post  # noqa: E402
from vestile.measure.snm import butterfly_file, forced_file, lobes  # noqa: E402


def figures(path):
    zero, one = lobes(*butterfly_file(path))
    forced = min(lobes(*butterfly_file(forced_file(path))))
    return [("snm_zero_mv", f"{zero * 1000:.2f}"), ("snm_one_mv", f"{one * 1000:.2f}"),
            ("hold_snm_mv", f"{min(zero, one) * 1000:.2f}"), ("hold_snm_forced_mv", f"{forced * 1000:.2f}")]


if __name__ == "__main__":
    sys.exit(run_post("snm", "butterfly.txt", figures))
