"""Built cell record"""

from dataclasses import dataclass, field

import gdstk


@dataclass
class Built:
    """One generated cell: layout, netlist, pins and manifest."""

    name: str
    cell: gdstk.Cell
    spice: str
    pins: dict = field(default_factory=dict)
    manifest: dict = field(default_factory=dict)
    centroids: dict = field(default_factory=dict)
    drains: dict = field(default_factory=dict)
    canvas: object = None

    def library(self) -> gdstk.Library:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell, *self.cell.dependencies(True))
        return library
