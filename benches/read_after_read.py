"""A read of a word right after a read of 0, from a read_after_read run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import run_post  # noqa: E402
from vestile.measure.access import read_waves  # noqa: E402
from vestile.measure.read_after_read import WAVES, figures, read_settings  # noqa: E402


def run_figures(folder):
    settings = read_settings(os.path.join(folder, "read_after_read_settings.txt"))
    waves = read_waves(os.path.join(folder, "read_after_read_wave.txt"), WAVES)
    return figures(waves, settings)


if __name__ == "__main__":
    sys.exit(run_post("read_after_read", ".", run_figures))
