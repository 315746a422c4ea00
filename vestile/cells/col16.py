"""Bitcell array with its periphery"""

from dataclasses import dataclass

from vestile.cells.base import Built
from vestile.cells.bitcell8t import bitcell8t, end_implant
from vestile.layout.manifest import union
from vestile.layout.shapes import Canvas, Rect, via2, via3
from vestile.layout.tile import end_rows, placed_span, row_origin
from vestile.tech.sky130 import rule, snap

ARRAY_CELLS = ("bitcell8t",)
SENSE_KINDS = ("latch",)
MAX_ROWS = 16
MAX_COLS = 16

# Widths of the channel buses and side spines, and the margin under the
# lowest bus, in um
BOTTOM = 0.4
BUS = 0.5
SPINE = 1.0
SIGNAL_SPINE = 0.5
SPINE_GAP = 0.5
# How far the line over the amplifiers, which carries the odd RBL over row A,
# sits right of the nearest place that the left neighbour's line 3 strap
# allows, in um. Over row A that strap is a shield the full height of the
# amplifier, and the gap lowers the odd RBL's capacitance to it.
THROUGH_OFFSET = 0.3

# Spacing rules of the wells and implants that the top cell bridges
SPACING = {"nwell": "nwell.2a", "psdm": "psd.2", "nsdm": "nsd.2"}


@dataclass(frozen=True)
class Geometry:
    """Where the lines of a sense amplifier's slot sit, in the slot's own frame."""

    width: float
    height: float
    centre: float
    pitch: float
    line: float

    def x(self, line: int) -> float:
        return snap(self.centre + line * self.pitch)


def check_request(cell: str, rows: int, cols: int, sense: str):
    """Refuse an array that this generator cannot draw, with the reason in one line."""
    if cell not in ARRAY_CELLS:
        raise ValueError(f"unknown array cell '{cell}' (known: {', '.join(ARRAY_CELLS)})")
    for label, value, most in (("rows", rows, MAX_ROWS), ("columns", cols, MAX_COLS)):
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= most:
            raise ValueError(f"{label} must be a whole number from 1 to {most}, not {value}")
    if sense not in SENSE_KINDS:
        raise ValueError(f"unknown sense amplifier kind '{sense}' (known: {', '.join(SENSE_KINDS)})")


def ports(rows: int, cols: int) -> list[str]:
    return ([f"WWL{row}" for row in range(rows)] + [f"RWL{row}" for row in range(rows)]
            + [f"D{col}" for col in range(cols)] + ["WE", "PCHB", "SAE", "VREF"]
            + [f"Q{col}" for col in range(cols)] + ["VDD", "VSS"])


class Router:
    """Top-cell wiring on metal 2 to metal 4, with the vias between them."""

    def __init__(self, canvas: Canvas):
        self.canvas = canvas
        self.cut3 = rule("via3.1")
        self.cut2 = rule("via2.1a")
        self.m4 = snap(self.cut3 + 2 * rule("met4.3"))
        self.m3 = snap(self.cut2 + 2 * rule("met3.4"))

    def vertical(self, layer, x, y0, y1, width, net):
        return self.canvas.add(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1), net)

    def horizontal(self, layer, x0, x1, y, height, net):
        return self.canvas.add(layer, min(x0, x1), y - height / 2, max(x0, x1), y + height / 2, net)

    def jog4(self, x0, x1, y, net):
        """A met4 jog between the centres of two vertical lines, covering both lines' ends."""
        return self.horizontal("met4", min(x0, x1) - self.m4 / 2, max(x0, x1) + self.m4 / 2, y, self.m4, net)

    @property
    def past3(self) -> float:
        """How far a met3 wire must run past the centre of a via3 at its end."""
        return snap(self.cut3 / 2 + rule("via3.5"))


def _geometry(amplifier: Built) -> Geometry:
    slot = amplifier.manifest["slot"]
    inp, inn = amplifier.pins["INP"], amplifier.pins["INN"]
    return Geometry(slot["width_um"], slot["height_um"], snap(slot["width_um"] / 2),
                    snap((inn.cx - inp.cx) / 4), inp.width)


def _spans(amplifier: Built, geometry: Geometry, net: str, line: int) -> list:
    """The (y0, y1) spans of a net's met3 pieces on one line, bottom first."""
    x = geometry.x(line)
    spans = []
    for shape in sorted((shape for shape in amplifier.canvas.rects
                         if shape.layer == "met3" and shape.net == net and shape.x0 < x < shape.x1),
                        key=lambda shape: shape.y0):
        if spans and shape.y0 <= spans[-1][1] + 1e-6:
            spans[-1][1] = max(spans[-1][1], shape.y1)
        else:
            spans.append([shape.y0, shape.y1])
    return spans


def _end_fill(end: Rect, neighbour: Built, above: bool) -> list:
    """Implant that joins an array end's implant to the same layer in the cell beyond that end.

    Each piece is given as (x0, x1, depth0, depth1), with depths measured
    outward from the array's edge, for a shape of the neighbour that faces the
    end's shape closer than their spacing rule.
    """
    height = neighbour.manifest["pitch_um"][1]
    reach = -end.y0
    fills = []
    for shape in neighbour.canvas.on(end.layer):
        near = shape.y0 if above else snap(height - shape.y1)
        x0, x1 = max(end.x0, shape.x0), min(end.x1, shape.x1)
        if x1 - x0 > 1e-6 and 1e-6 < near - reach < rule(SPACING[end.layer]) - 1e-6:
            fills.append((x0, x1, reach, near))
    return fills


def _edge_fill(amplifier: Built, width: float) -> list:
    """Wells and implants that must bridge the gap between two amplifiers side by side.

    Each is given as (layer, y0, y1, x0 in the left slot, x1 in the right
    slot), for a well or implant near the right edge of one copy that faces
    one of the same layer in the next copy, closer than their spacing rule.
    """
    fills = []
    for layer, spacing in SPACING.items():
        shapes = [shape for shape in amplifier.canvas.rects if shape.layer == layer]
        for a in shapes:
            for b in shapes:
                y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
                if y1 - y0 > 1e-6 and width - a.x1 + b.x0 < rule(spacing) - 1e-6:
                    fills.append((layer, y0, y1, a.x1, b.x0))
    return fills


def column(cell: str = "bitcell8t", rows: int = 16, cols: int = 16, sense: str = "latch",
           name: str = "col16") -> Built:
    """The array of rows x cols bitcells, with write drivers above, precharge and sense amplifiers below."""
    check_request(cell, rows, cols, sense)
    from vestile.cells.precharge import precharge
    from vestile.cells.sense_latch import sense_latch
    from vestile.cells.write_driver import write_driver

    bit = bitcell8t()
    pre = precharge()
    driver = write_driver()
    amplifier = sense_latch()
    return assemble(bit, pre, driver, amplifier, rows, cols, name, ends=[end_implant()])


def assemble(bit: Built, pre: Built, driver: Built, amplifier: Built, rows: int, cols: int, name: str,
             ends=()) -> Built:
    pitch_x, pitch_y = bit.manifest["pitch_um"]
    pre_h = pre.manifest["pitch_um"][1]
    driver_h = driver.manifest["pitch_um"][1]
    geometry = _geometry(amplifier)
    slot_cols = amplifier.manifest["slot"]["columns"]
    if abs(geometry.width - slot_cols * pitch_x) > 1e-6:
        raise ValueError(f"sense amplifier slot of {geometry.width} um is not {slot_cols} columns of {pitch_x} um")
    for other in (pre, driver):
        if abs(other.manifest["pitch_um"][0] - pitch_x) > 1e-6:
            raise ValueError(f"{other.name} is {other.manifest['pitch_um'][0]} um wide, not one column of {pitch_x} um")
    pairs = (cols + slot_cols - 1) // slot_cols

    canvas = Canvas(name)
    route = Router(canvas)
    space3, space4 = rule("met3.2"), rule("met4.2")
    half3, half4 = route.m3 / 2, route.m4 / 2
    past = route.past3

    # Spines run up the left (SAE, VSS) and right (VDD, VREF) sides, so that
    # the met3 rails of the array and the periphery reach the nearer supply
    left = snap(SIGNAL_SPINE + SPINE_GAP + SPINE + space3)
    array_right = snap(left + cols * pitch_x)
    right = snap(left + pairs * geometry.width)
    spines = {
        "SAE": (0.0, SIGNAL_SPINE),
        "VSS": (snap(SIGNAL_SPINE + SPINE_GAP), snap(SIGNAL_SPINE + SPINE_GAP + SPINE)),
        "VDD": (snap(right + space3), snap(right + space3 + SPINE)),
        "VREF": (snap(right + space3 + SPINE + SPINE_GAP), snap(right + space3 + SPINE + SPINE_GAP + SIGNAL_SPINE)),
    }
    width = spines["VREF"][1]

    def spine_x(net):
        return snap(sum(spines[net]) / 2)

    # Lines of the slot: the pass-through line sits just inside each slot's
    # left edge, THROUGH_OFFSET further right than the 0.3 um that keeps it
    # clear of the neighbour's VDD strap landing on line 3.
    through = snap(geometry.x(3) + half4 + space4 + rule("met4.1") / 2 - geometry.width + THROUGH_OFFSET)
    bus_pitch = snap(BUS + space4)

    # Stack the rows from the bottom: channel G3, sense amplifiers B (odd
    # columns), channel G2, sense amplifiers A (even columns), channel G1,
    # precharge, array, write drivers. In every channel the VSS bus lies
    # lowest and the VDD bus highest, because the metal 4 straps on line 3
    # rise from an amplifier below to VSS and fall from one above to VDD.
    # A second VSS bus shields VREF from SAE, whose rising edge would
    # otherwise couple into the reference of every amplifier at once.
    placed_buses = []

    def buses(first, nets):
        heights = [snap(first + BUS / 2 + index * bus_pitch) for index in range(len(nets))]
        placed_buses.extend(zip(nets, heights))
        return {net: y for net, y in reversed(list(zip(nets, heights)))}

    channel = ("VSS", "VREF", "VSS", "SAE", "VDD")
    g3 = buses(BOTTOM, ("VSS", "VDD"))
    g3_jog = snap(g3["VDD"] + BUS / 2 + space4 + half4)
    b0 = snap(g3_jog + past + space3)
    b1 = snap(b0 + geometry.height)
    g2_jog_q = snap(b1 + space3 + past)
    g2 = buses(g2_jog_q + half4 + space4, channel)
    g2_jog_rbl = snap(g2["VDD"] + BUS / 2 + space4 + half4)
    g2_cross = snap(g2_jog_rbl + past + space3 + half3)
    a0 = snap(g2_cross + half3 + space3)
    a1 = snap(a0 + geometry.height)
    g1_jog = snap(a1 + space3 + past)
    g1 = buses(g1_jog + half4 + space4, channel)
    g1_via2 = snap(g1["VDD"] + BUS / 2 + space4 + half3)
    p0 = snap(g1_via2 + half3 + rule("met2.2"))
    p1 = snap(p0 + pre_h)
    w0 = snap(p1 + rows * pitch_y)
    height = snap(w0 + driver_h)

    # Place the cells
    def column_x(col):
        return snap(left + col * pitch_x)

    placed = []
    top_ports = ports(rows, cols)
    instances = []
    for row in range(rows):
        y, mirrored = row_origin(row, pitch_y, p1)
        for col in range(cols):
            canvas.place(bit.cell, (column_x(col), y), mirrored)
            nets = {"WWL": f"WWL{row}", "RWL": f"RWL{row}", "WBL": f"WBL{col}", "WBLB": f"WBLB{col}",
                    "RBL": f"RBL{col}", "VDD": "VDD", "VSS": "VSS"}
            prefix = f"X{row}_{col}_"
            placed.append((bit.manifest, prefix, nets))
            instances.append(f"X{row}_{col} WWL{row} WBL{col} WBLB{col} RWL{row} RBL{col} "
                             f"{prefix}Q {prefix}QB VDD VSS {bit.name}")
    for col in range(cols):
        canvas.place(pre.cell, (column_x(col), p0))
        nets = {"RBL": f"RBL{col}", "PCHB": "PCHB", "VDD": "VDD"}
        placed.append((pre.manifest, f"PRE{col}_", nets))
        instances.append(f"XPRE{col} RBL{col} PCHB VDD {pre.name}")
    for col in range(cols):
        canvas.place(driver.cell, (column_x(col), w0))
        nets = {"D": f"D{col}", "WE": "WE", "WBL": f"WBL{col}", "WBLB": f"WBLB{col}", "VDD": "VDD", "VSS": "VSS"}
        placed.append((driver.manifest, f"WD{col}_", nets))
        instances.append(f"XWD{col} D{col} WE WBL{col} WBLB{col} VDD VSS {driver.name}")
    amplifiers = []
    for col in range(cols):
        pair, upper = divmod(col, slot_cols)
        x = snap(left + pair * geometry.width)
        y = a0 if upper == 0 else b0
        canvas.place(amplifier.cell, (x, y))
        amplifiers.append((col, x, y))
        nets = {"INP": f"RBL{col}", "INN": "VREF", "SAE": "SAE", "Q": f"Q{col}", "VDD": "VDD", "VSS": "VSS"}
        placed.append((amplifier.manifest, f"SA{col}_", nets))
        instances.append(f"XSA{col} RBL{col} VREF SAE Q{col} SA{col}_QB VDD VSS {amplifier.name}")

    # Close the bitcells' shared implants at the array's ends, and bridge them
    # to the precharge below and the write drivers above
    for y, mirrored in end_rows(rows, pitch_y, p1):
        neighbour, outward = (driver, 1) if mirrored else (pre, -1)
        for shape in ends:
            pieces = [(shape.x0, shape.x1, *placed_span(shape, y, mirrored))]
            for x0, x1, depth0, depth1 in _end_fill(shape, neighbour, above=mirrored):
                pieces.append((x0, x1, *sorted((y + outward * depth0, y + outward * depth1))))
            for col in range(cols):
                for x0, x1, y0, y1 in pieces:
                    canvas.add(shape.layer, column_x(col) + x0, y0, column_x(col) + x1, y1)

    # Bridge the wells and implants of neighbouring amplifiers
    fills = _edge_fill(amplifier, geometry.width)
    for col, x, y in amplifiers:
        if col + slot_cols < cols:
            for layer, y0, y1, x0, x1 in fills:
                canvas.add(layer, x + x0, y + y0, x + geometry.width + x1, y + y1)

    line3 = geometry.line
    strap = rule("met4.1")
    vdd_spans = _spans(amplifier, geometry, "VDD", 3)
    vss_spans = _spans(amplifier, geometry, "VSS", 3)
    sae_spans = _spans(amplifier, geometry, "SAE", 0)
    if len(vdd_spans) != 2 or not vss_spans or not sae_spans:
        raise ValueError("sense amplifier does not have the SAE line and the VDD and VSS pieces on line 3 "
                         "that col16 joins")
    sae_top = sae_spans[-1][1]
    upper_vss = max(high for low, high in vss_spans if high < vdd_spans[1][0])

    def amplifier_top(x, y, bus, shield=False):
        """Lines up from an amplifier's top edge to the buses above it.

        The inputs' VDD piece rises on line 3, and the VSS of the input pair,
        tail and comparator latch leaves its piece on line 3 by a metal 4
        strap, because inside the amplifier it reaches the output latch's
        VSS only through the substrate. With `shield` the strap runs on down
        to the VDD strap below, so that the odd RBL, which runs over the
        next amplifier of the row in metal 4 beside it, couples to VSS and not
        to the odd RBL over this one.
        """
        route.vertical("met3", x + geometry.x(3), y + geometry.height, bus["VDD"] + past, line3, "VDD")
        via3(canvas, x + geometry.x(3), bus["VDD"], "VDD")
        route.vertical("met3", x + geometry.x(2), y + geometry.height, bus["VREF"] + past, line3, "VREF")
        via3(canvas, x + geometry.x(2), bus["VREF"], "VREF")
        route.vertical("met3", x + geometry.x(0), y + sae_top - line3, bus["SAE"] + past, line3, "SAE")
        via3(canvas, x + geometry.x(0), bus["SAE"], "SAE")
        via = snap(y + upper_vss - past)
        via3(canvas, x + geometry.x(3), via, "VSS")
        route.vertical("met4", x + geometry.x(3), via, bus["VSS"], strap, "VSS")
        if shield:
            low = snap(y + vdd_spans[0][0] + past + half4 + space4)
            route.vertical("met4", x + geometry.x(3), low, via, strap, "VSS")

    def amplifier_bottom(x, y, bus):
        """Lines down from an amplifier's bottom edge: the output latch's VSS, and a strap to the comparator's VDD."""
        route.vertical("met3", x + geometry.x(-3), y, bus["VSS"] - past, line3, "VSS")
        via3(canvas, x + geometry.x(-3), bus["VSS"], "VSS")
        via = snap(y + vdd_spans[0][0] + past)
        via3(canvas, x + geometry.x(3), via, "VDD")
        route.vertical("met4", x + geometry.x(3), via, bus["VDD"], strap, "VDD")

    # Route each pair of columns through the channels
    for pair in range(pairs):
        x = snap(left + pair * geometry.width)
        even, odd = pair * slot_cols, pair * slot_cols + 1
        pair_has_b = odd < cols
        rbl_even = column_x(even) + pre.pins["RBL"].cx
        rbl_odd = column_x(odd) + pre.pins["RBL"].cx

        # G1: the even column's RBL jogs onto line -2 and down to INP of A
        route.horizontal("met2", rbl_even - pre.pins["RBL"].width / 2, x + geometry.x(-2), g1_via2,
                         route.cut2 + 2 * rule("via2.4"), f"RBL{even}")
        via2(canvas, x + geometry.x(-2), g1_via2, f"RBL{even}")
        route.vertical("met3", x + geometry.x(-2), a1, g1_via2, line3, f"RBL{even}")
        canvas.pin("met2", f"RBL{even}", route.vertical("met2", rbl_even, p0, g1_via2, pre.pins["RBL"].width,
                                                        f"RBL{even}"))
        amplifier_top(x, a0, g1, shield=True)
        amplifier_bottom(x, a0, g2)

        if pair_has_b:
            # G1: the odd column's RBL takes line 1 down to the jog, then metal 4 over A
            route.horizontal("met2", rbl_odd - pre.pins["RBL"].width / 2, x + geometry.x(1), g1_via2,
                             route.cut2 + 2 * rule("via2.4"), f"RBL{odd}")
            via2(canvas, x + geometry.x(1), g1_via2, f"RBL{odd}")
            route.vertical("met3", x + geometry.x(1), g1_jog - past, g1_via2, line3, f"RBL{odd}")
            via3(canvas, x + geometry.x(1), g1_jog, f"RBL{odd}")
            route.jog4(x + through, x + geometry.x(1), g1_jog, f"RBL{odd}")
            route.vertical("met4", x + through, g2_jog_rbl, g1_jog, rule("met4.1"), f"RBL{odd}")
            canvas.pin("met2", f"RBL{odd}", route.vertical("met2", rbl_odd, p0, g1_via2,
                                                           pre.pins["RBL"].width, f"RBL{odd}"))

            # G2: the odd RBL leaves metal 4 onto line -2 and down to INP of B
            route.jog4(x + through, x + geometry.x(-2), g2_jog_rbl, f"RBL{odd}")
            via3(canvas, x + geometry.x(-2), g2_jog_rbl, f"RBL{odd}")
            route.vertical("met3", x + geometry.x(-2), b1, g2_jog_rbl + past, line3, f"RBL{odd}")

            # G2: the even Q crosses to line -1, then metal 4 over B
            route.vertical("met3", x + geometry.x(-2), a0, g2_cross, line3, f"Q{even}")
            route.horizontal("met3", x + geometry.x(-2) - line3 / 2, x + geometry.x(-1) + line3 / 2, g2_cross,
                             line3, f"Q{even}")
            route.vertical("met3", x + geometry.x(-1), g2_cross, g2_jog_q - past, line3, f"Q{even}")
            via3(canvas, x + geometry.x(-1), g2_jog_q, f"Q{even}")
            route.jog4(x + through, x + geometry.x(-1), g2_jog_q, f"Q{even}")
            route.vertical("met4", x + through, g3_jog, g2_jog_q, rule("met4.1"), f"Q{even}")
            amplifier_top(x, b0, g2)
            amplifier_bottom(x, b0, g3)

            # G3: the even Q leaves metal 4 onto line 0, and the odd Q runs on down
            route.jog4(x + through, x + geometry.x(0), g3_jog, f"Q{even}")
            via3(canvas, x + geometry.x(0), g3_jog, f"Q{even}")
            canvas.pin("met3", f"Q{even}", route.vertical("met3", x + geometry.x(0), 0, g3_jog + past, line3,
                                                          f"Q{even}"))
            canvas.pin("met3", f"Q{odd}", route.vertical("met3", x + geometry.x(-2), 0, b0, line3, f"Q{odd}"))
        else:
            # A lone even column runs its Q straight down on line -2
            canvas.pin("met3", f"Q{even}", route.vertical("met3", x + geometry.x(-2), 0, a0, line3, f"Q{even}"))

    # Buses of the channels, each run from its spine across every slot
    for net, y in placed_buses:
        x0, x1 = (left, spines[net][1]) if net in ("VDD", "VREF") else (spines[net][0], right)
        route.horizontal("met4", x0, x1, y, BUS, net)
        via3(canvas, spine_x(net), y, net)

    # Spines, with their pins at the bottom edge
    tops = {"SAE": g1["SAE"] + past, "VREF": g1["VREF"] + past, "VSS": height, "VDD": height}
    for net, (x0, x1) in spines.items():
        canvas.add("met3", x0, 0, x1, tops[net], net)
        canvas.pin("met3", net, Rect("met3", x0, 0.0, x1, SIGNAL_SPINE, net))

    # Join the met3 rails of the array and the periphery to the nearer spine
    vss_rail = bit.pins["VSS"]
    for row in range(rows):
        y0, y1 = placed_span(vss_rail, *row_origin(row, pitch_y, p1))
        canvas.add("met3", spines["VSS"][1] - 0.005, y0, left, y1, "VSS")
    rail = driver.pins["VSS"]
    canvas.add("met3", spines["VSS"][1] - 0.005, w0 + rail.y0, left, w0 + rail.y1, "VSS")
    for cell, base in ((driver, w0), (pre, p0)):
        rail = cell.pins["VDD"]
        canvas.add("met3", array_right, base + rail.y0, spines["VDD"][0] + 0.005, base + rail.y1, "VDD")

    # Label the ports of the array and the periphery in the top cell
    for row in range(rows):
        for port in ("WWL", "RWL"):
            shape = bit.pins[port]
            y0, y1 = placed_span(shape, *row_origin(row, pitch_y, p1))
            canvas.pin("met1", f"{port}{row}", canvas.add("met1", left + shape.x0, y0, left + shape.x1, y1,
                                                          f"{port}{row}"))
    for port, cell, base in (("PCHB", pre, p0), ("WE", driver, w0)):
        shape = cell.pins[port]
        canvas.pin("met1", port, canvas.add("met1", left + shape.x0, base + shape.y0, left + shape.x1,
                                            base + shape.y1, port))
    for col in range(cols):
        shape = driver.pins["D"]
        canvas.pin(shape.layer, f"D{col}", canvas.add(shape.layer, column_x(col) + shape.x0, w0 + shape.y0,
                                                      column_x(col) + shape.x1, w0 + shape.y1, f"D{col}"))

    canvas.add("boundary", 0, 0, width, height)

    spice = _subcircuits(bit, pre, driver, amplifier)
    spice += f".subckt {name} {' '.join(top_ports)}\n" + "\n".join(instances) + f"\n.ends {name}\n"
    bitlines = [f"{line}{col}" for col in range(cols) for line in ("WBL", "WBLB")]
    merged = union(name, top_ports, placed, internal=bitlines)
    merged.update(rows=rows, cols=cols, size_um=[width, height], slot_um=[0.0, snap(left + geometry.width)],
                  rows_um={"g3": [0, b0], "sense_b": [b0, b1], "g2": [b1, a0], "sense_a": [a0, a1],
                           "g1": [a1, p0], "precharge": [p0, p1], "array": [p1, w0], "write_driver": [w0, height]})
    return Built(name, canvas.cell(), spice, pins=canvas.pins, manifest=merged, canvas=canvas)


def _subcircuits(*cells: Built) -> str:
    text = ""
    for cell in cells:
        text += cell.spice if cell.spice.endswith("\n") else cell.spice + "\n"
    return text
