"""Data retention voltage"""

from vestile.measure import MeasureError, read_columns
from vestile.measure.snm import lobes

# A lobe counts as open when its largest square is wider than this, in volts.
# A closed lobe whose single crossing lies off the diagonal still reads up to
# about 0.1 mV above zero (seen at ss_hot), and near closure the side shrinks
# by 1 to 9 mV for every 10 mV of supply, so the floor raises the figure by one
# step at most.
FLOOR = 0.001


def is_open(zero, one, floor=FLOOR):
    """True when both lobes hold a square wider than the floor."""
    return zero > floor and one > floor


def retention_voltage(steps, floor=FLOOR):
    """Lowest supply down to which every step keeps both lobes open.

    `steps` holds (supply, zero, one) in falling supply, with the lobe sides
    in volts. A scan that is closed at its top step, or that never closes,
    has no figure.
    """
    if not steps:
        raise MeasureError("the supply scan has no steps")
    supply, zero, one = steps[0]
    if not is_open(zero, one, floor):
        raise MeasureError(
            f"a lobe is closed at the top of the scan, {supply:.3f} V "
            f"(sides {zero * 1000:.3f} mV and {one * 1000:.3f} mV)"
        )
    lowest = supply
    for supply, zero, one in steps[1:]:
        if not is_open(zero, one, floor):
            return lowest
        lowest = supply

    # The scan ends below 2 ln2 kT/q at -40 C (28 mV), where no pair of CMOS
    # inverters has a loop gain above one. Lobes still open there mean the
    # curves or the floor are wrong, so no figure is given.
    raise MeasureError(f"both lobes stay open down to the last step, {lowest:.3f} V, so the scan never closed")


def scan_file(path):
    """Butterfly of every supply step of a retention run, in falling supply.

    Each row of the file holds the driven node, the supply, QB of the
    inverter driven by Q and Q of the inverter driven by QB. Returns
    (supply, right, left) with the curves as for lobes().
    """
    rows = read_columns(path, 4, min_rows=3)
    groups = []
    for row in rows:
        if not groups or row[1] != groups[-1][0]:
            groups.append((row[1], []))
        groups[-1][1].append(row)

    scan = []
    for supply, group in groups:
        if scan and supply >= scan[-1][0]:
            raise MeasureError(f"{path}: the supply rises from {scan[-1][0]:.4f} V to {supply:.4f} V")
        driven = [row[0] for row in group]
        if len(group) < 3 or abs(driven[0]) > 1e-9 or abs(driven[-1] - supply) > 1e-6 * max(supply, 1):
            raise MeasureError(
                f"{path}: the sweep at {supply:.4f} V runs from {driven[0]:.4g} V to {driven[-1]:.4g} V "
                f"in {len(group)} points, not from 0 to the supply"
            )
        right = [(row[0], row[2]) for row in group]
        left = [(row[3], row[0]) for row in group]
        scan.append((supply, right, left))
    return scan


def lobe_scan(scan):
    """(supply, zero, one) for every step of a scan from scan_file()."""
    return [(supply, *lobes(right, left)) for supply, right, left in scan]
