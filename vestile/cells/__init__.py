"""Cells of the block"""


# The cells load gdstk, so Built is imported on first use only. The bench
# post scripts import vestile.cells.column under a plain python3 that has no
# gdstk.
def __getattr__(name):
    if name == "Built":
        from vestile.cells.base import Built
        return Built
    raise AttributeError(f"module 'vestile.cells' has no attribute '{name}'")


def _bitcell8t():
    from vestile.cells.bitcell8t import bitcell8t
    return bitcell8t()


def _bitcell8t_open():
    from vestile.cells.bitcell8t import bitcell8t
    return bitcell8t(open_loop=True)


def _bitcell8t_2x2():
    from vestile.cells.bitcell8t import bitcell8t_array
    return bitcell8t_array(2, 2)


def _sense_latch():
    from vestile.cells.sense_latch import sense_latch
    return sense_latch()


def _precharge():
    from vestile.cells.precharge import precharge
    return precharge()


def _write_driver():
    from vestile.cells.write_driver import write_driver
    return write_driver()


def _col4x2():
    from vestile.cells.col16 import column
    return column(rows=4, cols=2, name="col4x2")


def _col16():
    from vestile.cells.col16 import column
    return column()


CELLS = {
    "bitcell8t": _bitcell8t,
    "bitcell8t_open": _bitcell8t_open,
    "bitcell8t_2x2": _bitcell8t_2x2,
    "sense_latch": _sense_latch,
    "precharge": _precharge,
    "write_driver": _write_driver,
    "col4x2": _col4x2,
    "col16": _col16,
}


def examples() -> dict:
    from vestile.primitives.examples import EXAMPLES
    return EXAMPLES


def build(name: str) -> "Built":
    every = {**CELLS, **examples()}
    if name not in every:
        known = ", ".join(sorted(every))
        raise KeyError(f"unknown cell '{name}' (known cells: {known})")
    return every[name]()
