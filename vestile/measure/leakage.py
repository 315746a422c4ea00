"""Standby leakage"""

from vestile.measure import MeasureError, read_columns


def _held(name, supply, high, low):
    if high < 0.9 * supply or low > 0.1 * supply:
        raise MeasureError(
            f"the cell {name} does not hold its value: "
            f"{high:.4g} V and {low:.4g} V on its storage nodes at a {supply:.4g} V supply"
        )


def worse(one, zero):
    """Higher of the two leakage currents, both of which must be drawn from the supply."""
    for name, current in (("storing 1", one), ("storing 0", zero)):
        if current <= 0:
            raise MeasureError(f"the cell {name} draws no current from its supply ({current:.4g} A)")
    return max(one, zero)


def leakage_file(path):
    """Currents of the cell storing 1 and the cell storing 0, in amperes.

    Each of the two rows holds the supply, Q, QB and the current drawn from the
    supply and the bitlines, the first row for the cell storing 1.
    """
    rows = read_columns(path, 4, min_rows=2)
    if len(rows) != 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, exactly 2 expected")
    (supply_one, q_one, qb_one, one), (supply_zero, q_zero, qb_zero, zero) = rows
    _held("storing 1", supply_one, q_one, qb_one)
    _held("storing 0", supply_zero, qb_zero, q_zero)
    return one, zero
