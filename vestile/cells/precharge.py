"""Read-bitline precharge"""

from dataclasses import dataclass

from vestile.cells.base import Built
from vestile.cells.bitcell8t import EDGE_KEEP, bitcell8t, met2_columns
from vestile.layout.mosfet import mosfet
from vestile.layout.shapes import Canvas, via1
from vestile.netlist import subckt
from vestile.tech.sky130 import GRID, MIN_FINGER_W, MIN_L, on_grid, rule, snap

PORTS = ["RBL", "PCHB", "VDD"]

@dataclass(frozen=True)
class Sizes:
    """Total width, length and fingers of the precharge device."""

    w: float = 1.68
    l: float = 0.15
    nf: int = 2


def _check(sizes: Sizes):
    if isinstance(sizes.nf, bool) or not isinstance(sizes.nf, int) or sizes.nf < 1:
        raise ValueError(f"precharge nf={sizes.nf} must be a whole number of at least 1")
    finger = sizes.w / sizes.nf
    if not (on_grid(sizes.w) and on_grid(finger)):
        raise ValueError(f"precharge width {sizes.w} um in {sizes.nf} fingers is off the "
                         f"{GRID * 1000:g} nm grid")
    if finger < MIN_FINGER_W - 1e-9:
        raise ValueError(f"precharge finger width {finger:.3f} um is under {MIN_FINGER_W} um (difftap.2)")
    if sizes.l < MIN_L - 1e-9 or not on_grid(sizes.l):
        raise ValueError(f"precharge length {sizes.l} um is under {MIN_L} um or off the grid")


def draw(sizes: Sizes = Sizes()) -> tuple[Canvas, float, float, object]:
    """Draw the cell and return it with its pitch (width, height) and its device."""
    _check(sizes)
    width = bitcell8t().manifest["pitch_um"][0]
    columns = met2_columns()
    (rbl_x0, rbl_x1), (vdd_x0, vdd_x1) = columns["RBL"], columns["VDD"]

    device = mosfet("pfet", sizes.w, sizes.l, sizes.nf, name="MP",
                    nets={"D": "RBL", "G": "PCHB", "S": "VDD", "B": "VDD"})
    shapes = device.canvas
    diff = shapes.on("diff")[0]
    well = shapes.on("nwell")[0]
    gates = device.terminals["PCHB"]
    drains = device.terminals["RBL"]
    sources = device.terminals["VDD"]

    contact = rule("licon.1")
    half = contact / 2
    npc = rule("npc.5")
    mcon_size = rule("ct.1")
    m1_side = rule("met1.4")
    m1_space = rule("met1.2")
    via_landing = rule("via.1a") / 2 + rule("via.5a")
    strap_low = rule("poly.4") + rule("poly.1a")

    # stack the rows in the device's own frame
    band_y0 = min(diff.y0 - strap_low, well.y0)
    pad_y = diff.y0 - strap_low + half + npc
    gate_line_y1 = pad_y + half + m1_side
    drain_y = gate_line_y1 + m1_space + via_landing
    source_y = drain_y + via_landing + m1_space + half + m1_side
    band_y1 = max(well.y1, source_y + via_landing)
    dy = snap(EDGE_KEEP - band_y0)
    height = snap(band_y1 - band_y0 + 2 * EDGE_KEEP)

    # place the gate pad left of the diffusion and the tap right of it
    tap_width = contact + 2 * rule("licon.5a")
    row = npc + contact + rule("licon.9") + diff.width + rule("difftap.3") + tap_width + rule("difftap.10")
    if row > width + 1e-9:
        raise ValueError(f"precharge device of {sizes.nf} fingers at l={sizes.l} um does not fit "
                         f"the {width} um pitch, {row - width:.3f} um too long")
    pad_x0 = snap(npc + (width - row) / 2)
    dx = snap(pad_x0 + contact + rule("licon.9") - diff.x0)

    # The device is copied flat, so that the GDS holds no subcell whose name
    # could clash with another periphery cell's device
    c = Canvas("precharge")
    c.rects += shapes.moved(dx, dy).rects

    def shift(shape):
        return snap(shape.x0 + dx), snap(shape.y0 + dy), snap(shape.x1 + dx), snap(shape.y1 + dy)

    _, diff_y0, diff_x1, diff_y1 = shift(diff)
    pad_y, drain_y, source_y = snap(pad_y + dy), snap(drain_y + dy), snap(source_y + dy)
    gate_boxes = [shift(r) for r in gates]
    drain_boxes = [shift(r) for r in drains]
    source_boxes = [shift(r) for r in sources]

    # run the well across the cell to merge with the neighbours'
    _, well_y0, _, well_y1 = shift(well)
    c.add("nwell", 0, well_y0, width, well_y1, "VDD")

    # tie the well with an n-tap as tall as the diffusion
    tap_x0 = diff_x1 + rule("difftap.3")
    tap_x1 = tap_x0 + tap_width
    tap_x = (tap_x0 + tap_x1) / 2
    c.add("tap", tap_x0, diff_y0, tap_x1, diff_y1, "VDD")
    sd = rule("nsd.5a")
    c.add("nsdm", tap_x0 - sd, diff_y0 - sd, tap_x1 + sd, diff_y1 + sd)
    pitch = contact + rule("licon.2")
    count = int((diff_y1 - diff_y0 - 2 * rule("licon.7") - contact) / pitch + 1e-6) + 1
    first = (diff_y0 + diff_y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        c.box("licon", tap_x, first + index * pitch, contact, contact, "VDD")
    tap_li = c.add("li", tap_x - half, first - half - rule("li.5"), tap_x + half,
                   first + (count - 1) * pitch + half + rule("li.5"), "VDD")

    # strap the gates under the diffusion to a poly contact
    pad_x = pad_x0 + half
    strap_y1 = diff_y0 - rule("poly.4")
    c.add("poly", pad_x - half - rule("licon.8a"), strap_y1 - rule("poly.1a"), gate_boxes[-1][2], strap_y1, "PCHB")
    c.add("poly", pad_x - half - rule("licon.8a"), pad_y - half - rule("licon.8"),
          pad_x + half + rule("licon.8a"), pad_y + half + rule("licon.8"), "PCHB")
    c.box("licon", pad_x, pad_y, contact, contact, "PCHB")
    c.box("npc", pad_x, pad_y, contact + 2 * npc, contact + 2 * npc)
    c.box("li", pad_x, pad_y, contact + 2 * rule("li.5"), contact, "PCHB")
    c.box("mcon", pad_x, pad_y, mcon_size, mcon_size, "PCHB")
    gate_line = c.add("met1", 0, pad_y - half - m1_side, width, pad_y + half + m1_side, "PCHB")

    # lengthen an li column where its mcon sits past the generator's strip
    def reach(box, y, net):
        x0, y0, x1, y1 = box
        low, high = min(y0, y - mcon_size / 2), max(y1, y + mcon_size / 2)
        if (low, high) != (y0, y1):
            c.add("li", x0, low, x1, high, net)

    # join the drains to the bitline column
    for box in drain_boxes:
        x = (box[0] + box[2]) / 2
        reach(box, drain_y, "RBL")
        c.box("mcon", x, drain_y, mcon_size, mcon_size, "RBL")
        via1(c, x, drain_y, "RBL")
    stub_x1 = max((box[0] + box[2]) / 2 for box in drain_boxes) + rule("via.1a") / 2 + rule("met2.4")
    stub_half = rule("met2.1") / 2
    c.add("met2", rbl_x0, drain_y - stub_half, stub_x1, drain_y + stub_half, "RBL")
    rbl = c.add("met2", rbl_x0, 0, rbl_x1, height, "RBL")

    # join the sources and the tap to the supply column
    vdd_x = (vdd_x0 + vdd_x1) / 2
    for box in source_boxes + [(tap_li.x0, tap_li.y0, tap_li.x1, tap_li.y1)]:
        reach(box, source_y, "VDD")
        c.box("mcon", (box[0] + box[2]) / 2, source_y, mcon_size, mcon_size, "VDD")
    strap_x0 = (source_boxes[0][0] + source_boxes[0][2]) / 2 - half - rule("met1.5")
    c.add("met1", strap_x0, source_y - half - m1_side, vdd_x, source_y + half + m1_side, "VDD")
    strap_landing = via1(c, vdd_x, source_y, "VDD")

    # The supply rail sits at the drain height, which keeps its via2 off the
    # via of the source strap
    cut = rule("via2.1a")
    rail_half = max(rule("met3.1"), cut + 2 * rule("met3.4")) / 2
    rail = c.add("met3", 0, drain_y - rail_half, width, drain_y + rail_half, "VDD")
    c.box("via2", vdd_x, drain_y, cut, cut, "VDD")
    # One met2 block holds both landings, because apart they leave a notch under met2.2
    landing = c.box("met2", vdd_x, drain_y, cut + 2 * rule("via2.4"), cut + 2 * rule("via2.4a"), "VDD")
    c.add("met2", min(landing.x0, strap_landing.x0), landing.y0, max(landing.x1, strap_landing.x1),
          strap_landing.y1, "VDD")
    c.add("met2", vdd_x0, landing.y0, vdd_x1, height, "VDD")

    # label the pins
    c.pin("met2", "RBL", rbl)
    c.pin("met1", "PCHB", gate_line)
    c.pin("met3", "VDD", rail)

    c.add("boundary", 0, 0, width, height)
    return c, width, height, device.device


def precharge(sizes: Sizes = Sizes()) -> Built:
    canvas, width, height, device = draw(sizes)
    spice = subckt("precharge", PORTS, [device])
    devices = {device.name: {"class": "unmatched", "model": device.model, "w": device.w, "l": device.l,
                             "nf": device.nf, "terminals": {"d": device.drain, "g": device.gate,
                                                            "s": device.source, "b": device.bulk}}}
    manifest = {
        "cell": "precharge",
        "grid_um": 0.005,
        "pitch_um": [width, height],
        "ports": PORTS,
        "internal": [],
        "devices": devices,
        "groups": [],
        "rings": [],
    }
    return Built("precharge", canvas.cell(), spice, pins=canvas.pins, manifest=manifest, canvas=canvas)
