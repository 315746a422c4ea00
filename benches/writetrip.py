"""Write trip of a writetrip run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import MeasureError  # noqa: E402
from vestile.measure.write import figure, worse, writetrip_file  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "writetrip.txt")
    try:
        one_to_zero, zero_to_one, top = writetrip_file(path)
    except MeasureError as error:
        print(f"writetrip: {error}", file=sys.stderr)
        return 1

    # name a direction that never flipped
    for stored, value in ((1, one_to_zero), (0, zero_to_one)):
        if value is None:
            print(f"writetrip: the cell holding {stored} did not flip with WWL up to {top:.3f} V, "
                  f"printed as {figure(value, top):.3f} V", file=sys.stderr)

    # report both directions and the worse one
    one_to_zero, zero_to_one = figure(one_to_zero, top), figure(zero_to_one, top)
    print(f"trip_1to0_v = {one_to_zero:.4f}")
    print(f"trip_0to1_v = {zero_to_one:.4f}")
    print(f"trip_v = {worse(one_to_zero, zero_to_one):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
