"""Standby leakage of a leakage run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import run_post  # noqa: E402
from vestile.measure.leakage import leakage_file, worse  # noqa: E402


def figures(path):
    one, zero = leakage_file(path)
    highest = worse(one, zero)
    return [("leak_one_pa", f"{one * 1e12:.3f}"), ("leak_zero_pa", f"{zero * 1e12:.3f}"),
            ("leak_pa", f"{highest * 1e12:.3f}")]


if __name__ == "__main__":
    sys.exit(run_post("leakage", "leakage.txt", figures))
