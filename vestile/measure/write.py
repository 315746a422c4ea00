"""Write trip of a bitcell"""

from vestile.measure import MeasureError, read_columns

# A direction that never flips reads this far above the top of the ramp, so
# its figure fails any trip limit below 1 V whatever the supply.
UNWRITTEN_MARGIN_V = 1.0


def trip(wwl, q, qb, holds_one: bool):
    """WWL voltage at which Q and QB cross as the cell is written, in volts.

    `holds_one` says which value the cell starts with. The crossing is the
    last one towards the written value, interpolated between samples. The
    result is None when the run ends with the cell still on its starting side.
    """
    if not len(wwl) == len(q) == len(qb):
        raise MeasureError("WWL, Q and QB have different lengths")
    if len(wwl) < 2:
        raise MeasureError("a write needs at least 2 samples")
    sign = 1 if holds_one else -1
    gaps = [sign * (high - low) for high, low in zip(q, qb)]
    stored = 1 if holds_one else 0

    # check the starting value
    if gaps[0] <= 0:
        raise MeasureError(f"the cell does not start holding {stored} (Q - QB = {q[0] - qb[0]:.3f} V)")
    if gaps[-1] >= 0:
        return None

    # find the last crossing towards the written value
    index = max(i for i in range(1, len(gaps)) if gaps[i - 1] > 0 >= gaps[i])
    before, after = gaps[index - 1], gaps[index]
    fraction = before / (before - after)
    return wwl[index - 1] + (wwl[index] - wwl[index - 1]) * fraction


def figure(value, top: float) -> float:
    """Trip voltage to print, with a direction that never flipped placed above the ramp."""
    return top + UNWRITTEN_MARGIN_V if value is None else value


def worse(one_to_zero: float, zero_to_one: float) -> float:
    """Higher of the two trip voltages, the one that limits the write."""
    return max(one_to_zero, zero_to_one)


def writetrip_file(path):
    """Trips of both cells and the top of the ramp, from a writetrip bench.

    The file holds wrdata with a single time column, then v(wwl), v(q_one),
    v(qb_one), v(q_zero) and v(qb_zero). Each trip is None if that cell kept
    its value.
    """
    rows = read_columns(path, 6, min_rows=3)
    wwl = [row[1] for row in rows]
    one_to_zero = trip(wwl, [row[2] for row in rows], [row[3] for row in rows], holds_one=True)
    zero_to_one = trip(wwl, [row[4] for row in rows], [row[5] for row in rows], holds_one=False)
    return one_to_zero, zero_to_one, max(wwl)
