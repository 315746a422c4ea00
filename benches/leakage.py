"""Standby leakage of a leakage run"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.measure import MeasureError  # noqa: E402
from vestile.measure.leakage import leakage_file, worse  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, sys.argv[1] if len(sys.argv) > 1 else "leakage.txt")
    try:
        one, zero = leakage_file(path)
        highest = worse(one, zero)
    except MeasureError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1

    # report both stored values and the worse one
    print(f"leak_one_pa = {one * 1e12:.3f}")
    print(f"leak_zero_pa = {zero * 1e12:.3f}")
    print(f"leak_pa = {highest * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
