"""Arrays by abutment"""

import gdstk

from vestile.cells.base import Built
from vestile.layout.manifest import union
from vestile.tech import sky130
from vestile.tech.sky130 import snap


def _net(port, row, col, row_ports, column_ports, node_ports):
    if port in row_ports:
        return f"{port}{row}"
    if port in column_ports:
        return f"{port}{col}"
    if port in node_ports:
        return f"{port}_{row}_{col}"
    return port


def row_origin(row: int, height: float, base: float = 0.0) -> tuple[float, bool]:
    """Where row `row` of an array is placed in y, and whether it is mirrored about the edge it shares."""
    mirrored = row % 2 == 1
    return (snap(base + (row + 1) * height) if mirrored else snap(base + row * height)), mirrored


def end_rows(rows: int, height: float, base: float = 0.0) -> list[tuple[float, bool]]:
    """Origin and flip of each end row whose bottom edge, in the cell's own frame, is an edge of the array."""
    ends = [row_origin(0, height, base)]
    last = row_origin(rows - 1, height, base)
    if rows > 1 and last[1]:
        ends.append(last)
    return ends


def placed_span(shape, y: float, mirrored: bool) -> tuple[float, float]:
    """The y span of a cell's shape once the cell is placed at y, mirrored or not."""
    return (snap(y - shape.y1), snap(y - shape.y0)) if mirrored else (snap(y + shape.y0), snap(y + shape.y1))


def tile(cell: gdstk.Cell, spice: str, ports: list[str], pins: dict, width: float, height: float,
         rows: int, cols: int, name: str, manifest: dict, row_ports=(), column_ports=(), node_ports=(),
         ends=()) -> Built:
    """Place rows x cols copies by abutment, mirroring alternate rows about their shared edge.

    `ends` are shapes of the cell's own frame that each column adds where a
    row's bottom edge is an edge of the array, such as an implant that the
    cell shares with the row beyond that edge.
    """
    if rows < 1 or cols < 1:
        raise ValueError(f"an array needs at least one row and one column, not {rows} x {cols}")
    top = gdstk.Cell(name)
    instances = []
    placed = []
    labelled = set()
    for row in range(rows):
        y, mirrored = row_origin(row, height)
        for col in range(cols):
            x = snap(col * width)
            top.add(gdstk.Reference(cell, (x, y), x_reflection=mirrored))
            nets = [_net(p, row, col, row_ports, column_ports, node_ports) for p in ports]
            instances.append(f"X{row}_{col} {' '.join(nets)} {cell.name}")
            renamed = {p: net for p, net in zip(ports, nets) if p not in node_ports}
            placed.append((manifest, f"X{row}_{col}_", renamed))

            # copy each port shape once into the top cell with its array name
            for port, net in zip(ports, nets):
                if port in node_ports or net in labelled or port not in pins:
                    continue
                labelled.add(net)
                shape = pins[port]
                y0, y1 = placed_span(shape, y, mirrored)
                layer, datatype = sky130.LAYERS[shape.layer]
                top.add(gdstk.rectangle((x + shape.x0, y0), (x + shape.x1, y1), layer=layer, datatype=datatype))
                number, texttype = sky130.LABELS[shape.layer]
                top.add(gdstk.Label(net, (x + shape.cx, (y0 + y1) / 2), layer=number, texttype=texttype))

    # close the shared shapes at the array's edges
    for y, mirrored in end_rows(rows, height):
        for col in range(cols):
            x = snap(col * width)
            for shape in ends:
                y0, y1 = placed_span(shape, y, mirrored)
                layer, datatype = sky130.LAYERS[shape.layer]
                top.add(gdstk.rectangle((x + shape.x0, y0), (x + shape.x1, y1), layer=layer, datatype=datatype))

    top_ports = [f"{p}{r}" for p in row_ports for r in range(rows)]
    top_ports += [f"{p}{c}" for p in column_ports for c in range(cols)]
    top_ports += [p for p in ports if p not in row_ports and p not in column_ports and p not in node_ports]
    netlist = spice + f".subckt {name} {' '.join(top_ports)}\n" + "\n".join(instances) + f"\n.ends {name}\n"
    merged = union(name, top_ports, placed)
    merged.update(rows=rows, cols=cols, pitch_um=[width, height])
    return Built(name, top, netlist, manifest=merged)
