"""Largest-square noise margin"""

import math
import os
from bisect import bisect_left

from vestile.measure import MeasureError, read_columns


def _rotated(points):
    """Curve in coordinates turned by 45 degrees, sorted by u = (y - x) / sqrt 2."""
    root = math.sqrt(2)
    turned = sorted(((y - x) / root, (x + y) / root) for x, y in points)
    return [u for u, _ in turned], [v for _, v in turned]


def _interpolate(us, vs, u):
    index = bisect_left(us, u)
    if index == 0:
        return vs[0]
    if index == len(us):
        return vs[-1]
    u0, u1 = us[index - 1], us[index]
    if u1 == u0:
        return vs[index]
    return vs[index - 1] + (vs[index] - vs[index - 1]) * (u - u0) / (u1 - u0)


def lobes(right, left, steps=2000):
    """Sides of the largest squares in the two lobes of a butterfly, in volts.

    `right` holds (Q, QB) points of the inverter driven by Q, `left` holds
    (Q, QB) points of the inverter driven by QB. The first lobe is the one
    with QB above Q (the cell holding a 0), the second the one below. A closed
    lobe gives a side of zero or less.
    """
    if len(right) < 3 or len(left) < 3:
        raise MeasureError("a butterfly needs at least 3 points on each curve")
    u_right, v_right = _rotated(right)
    u_left, v_left = _rotated(left)
    low, high = max(u_right[0], u_left[0]), min(u_right[-1], u_left[-1])
    if high <= low:
        raise MeasureError("the two curves of the butterfly do not overlap")

    # Squares in the lobe have their diagonal along (1, 1), so the diagonal is
    # the gap in v between the two turned curves at one u.
    upper = lower = -math.inf
    for step in range(steps + 1):
        u = low + (high - low) * step / steps
        gap = _interpolate(u_right, v_right, u) - _interpolate(u_left, v_left, u)
        if u >= 0:
            upper = max(upper, gap)
        if u <= 0:
            lower = max(lower, -gap)
    root = math.sqrt(2)
    return upper / root, lower / root


def hold_snm(right, left) -> float:
    """Smaller of the two lobes, in volts."""
    return min(lobes(right, left))


def butterfly_file(path):
    """Both curves of a butterfly bench, from wrdata of QB and of Q against the driven node."""
    rows = read_columns(path, 4, min_rows=3)
    right = [(row[0], row[1]) for row in rows]
    left = [(row[3], row[2]) for row in rows]
    return right, left


def forced_file(path):
    """File of the forced-port curves that a bench writes beside `path` (butterfly.txt: butterfly_forced.txt)."""
    stem, extension = os.path.splitext(str(path))
    return f"{stem}_forced{extension}"
