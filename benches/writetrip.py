"""Write trip of a writetrip run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import run_post  # noqa: E402
from vestile.measure.write import figure, worse, writetrip_file  # noqa: E402


def figures(path):
    one_to_zero, zero_to_one, top = writetrip_file(path)

    # name a direction that never flipped
    for stored, value in ((1, one_to_zero), (0, zero_to_one)):
        if value is None:
            print(f"writetrip: the cell holding {stored} did not flip with WWL up to {top:.3f} V, "
                  f"printed as {figure(value, top):.3f} V", file=sys.stderr)

    # report both directions and the worse one, to 1 uV so that no rounding
    # brings a trip just past a limit back inside it
    one_to_zero, zero_to_one = figure(one_to_zero, top), figure(zero_to_one, top)
    return [("trip_1to0_v", f"{one_to_zero:.6f}"), ("trip_0to1_v", f"{zero_to_one:.6f}"),
            ("trip_v", f"{worse(one_to_zero, zero_to_one):.6f}")]


if __name__ == "__main__":
    sys.exit(run_post("writetrip", "writetrip.txt", figures))
