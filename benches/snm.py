"""Largest-square noise margin of a butterfly run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import MeasureError  # noqa: E402
from vestile.measure.snm import butterfly_file, lobes  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "butterfly.txt")
    try:
        zero, one = lobes(*butterfly_file(path))
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    # report both lobes and the smaller one
    print(f"snm_zero_mv = {zero * 1000:.2f}")
    print(f"snm_one_mv = {one * 1000:.2f}")
    print(f"hold_snm_mv = {min(zero, one) * 1000:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
