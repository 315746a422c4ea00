"""Coupling of the read bitlines of an extracted col16, and the droop it gives a bitline that stays high

Run from the project's root after signoff extract signoff/col16.toml col16:

    .venv/bin/python benches/rbl_coupling.py build/extracted/col16.spice
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from vestile.cells import column  # noqa: E402
from vestile.measure import MeasureError  # noqa: E402
from vestile.measure.coupling import droops, read_couplings, worst_column  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="extracted netlist of col16")
    args = parser.parse_args()
    load = column.ROWS * column.RBL_CELL_DEVICE_F + column.RBL_PRECHARGE_DEVICE_F + column.INPUT_LOAD_F
    try:
        wiring, coupling = read_couplings(args.netlist)
        droop = droops(wiring, coupling, load, column.PRECHARGE_V)
        worst = worst_column(droop)
    except MeasureError as error:
        print(f"rbl_coupling: {error}", file=sys.stderr)
        return 1
    print(f"load besides the wiring {load * 1e15:.3f} fF (devices and input load, vestile/cells/column.py)")
    print("column  wiring_ff  coupling_ff  droop_mv")
    for col in sorted(wiring):
        print(f"{col:6d}  {wiring[col] * 1e15:9.3f}  {coupling[col] * 1e15:11.3f}  {droop[col] * 1e3:8.3f}")
    print(f"worst column {worst}: coupling_ff = {coupling[worst] * 1e15:.4f}, wiring_ff = {wiring[worst] * 1e15:.4f}, "
          f"droop_mv = {droop[worst] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
