"""Read current of a read_current run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import run_post  # noqa: E402
from vestile.measure.read import read_current_file  # noqa: E402


def figures(path):
    read, selected_one, unselected_zero = read_current_file(path)
    return [("read_ua", f"{read * 1e6:.3f}"), ("leak_selected_one_fa", f"{selected_one * 1e15:.4g}"),
            ("leak_unselected_zero_fa", f"{unselected_zero * 1e15:.4g}")]


if __name__ == "__main__":
    sys.exit(run_post("read_current", "read_current.txt", figures))
