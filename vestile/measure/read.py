"""Read current of a bitcell"""

from vestile.measure import MeasureError, read_columns

# A storage node counts as high above this fraction of the supply and as low
# below one minus it
HELD_FRACTION = 0.9


def _held(name, supply, q, qb, value):
    high, low = (q, qb) if value else (qb, q)
    if high < HELD_FRACTION * supply or low > (1 - HELD_FRACTION) * supply:
        raise MeasureError(
            f"the {name} lost its value {value}: Q {q:.4g} V and QB {qb:.4g} V at a {supply:.4g} V supply"
        )


def _into_rbl(name, current):
    if current <= 0:
        raise MeasureError(f"no current flows into RBL of the {name} ({current:.4g} A)")
    return current


def read_current_file(path):
    """Currents into RBL of the read cell, the selected cell holding 1 and the unselected cell holding 0.

    Each of the three rows holds the supply, Q, QB and the current into RBL in
    amperes, in that order of cells. Every cell must still hold the value it
    started with, and every current must flow into RBL.
    """
    rows = read_columns(path, 4, min_rows=3)
    if len(rows) != 3:
        raise MeasureError(f"{path}: {len(rows)} data rows, exactly 3 expected")
    cells = (("read cell", 0), ("selected cell", 1), ("unselected cell", 0))
    currents = []
    for (name, value), (supply, q, qb, current) in zip(cells, rows):
        _held(name, supply, q, qb, value)
        currents.append(_into_rbl(name, current))
    return tuple(currents)
