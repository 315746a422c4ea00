"""Multi-finger MOSFET"""

import math
from dataclasses import dataclass, field

import gdstk

from vestile.layout.shapes import Canvas, Rect
from vestile.netlist import Device
from vestile.tech import sky130
from vestile.tech.sky130 import GRID, MIN_FINGER_W, MIN_L, on_grid, rule, snap

MODELS = {"nfet": sky130.NFET, "pfet": sky130.PFET}
IMPLANTS = {"nfet": ("nsdm", "nsd.5a"), "pfet": ("psdm", "psd.5a")}
ROLES = ("D", "G", "S", "B")


@dataclass
class Mosfet:
    """One drawn device; terminals map net names to li columns and gate poly."""

    name: str
    kind: str
    canvas: Canvas
    device: Device
    width: float
    height: float
    terminals: dict[str, list[Rect]] = field(default_factory=dict)

    def cell(self) -> gdstk.Cell:
        return self.canvas.cell()


def _grid_floor(value: float) -> float:
    return snap(math.floor(value / GRID + 1e-6) * GRID)


def _grid_ceil(value: float) -> float:
    return snap(math.ceil(value / GRID - 1e-6) * GRID)


def validate(kind, w, l, nf, name, kit):
    if kit != sky130.KIT:
        raise ValueError(f"{name}: kit '{kit}' is not supported, only '{sky130.KIT}'")
    if kind not in MODELS:
        raise ValueError(f"{name}: kind '{kind}' is not one of {', '.join(MODELS)}")
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise ValueError(f"{name}: nf={nf} must be a whole number of at least 1")
    for label, value in (("w", w), ("l", l)):
        if not on_grid(value):
            raise ValueError(f"{name}: {label}={value} um is off the {GRID * 1000:g} nm grid")
    finger = w / nf
    if not on_grid(finger):
        raise ValueError(f"{name}: finger width w/nf={w}/{nf}={finger:.4f} um "
                         f"is off the {GRID * 1000:g} nm grid")
    if finger < MIN_FINGER_W - 1e-9:
        raise ValueError(f"{name}: finger width {finger:.3f} um is under {MIN_FINGER_W} um (difftap.2), "
                         "and the kit has no model below it")
    if l < MIN_L - 1e-9:
        raise ValueError(f"{name}: length l={l} um is under {MIN_L} um (poly.1a)")


def mosfet(kind: str, w: float, l: float, nf: int, name: str = "M",
           nets: dict[str, str] | None = None, kit: str = "sky130") -> Mosfet:
    """Draw one device of total width w in nf fingers on a single diffusion strip.

    Columns run S G D G S ... from the left, so an even nf has sources at both
    ends. nets renames the roles D, G, S and B.
    """
    validate(kind, w, l, nf, name, kit)
    names = {role: role for role in ROLES}
    if nets:
        unknown = set(nets) - set(ROLES)
        if unknown:
            raise ValueError(f"{name}: unknown terminal roles {sorted(unknown)}, expected {ROLES}")
        names.update(nets)

    finger = snap(w / nf)
    l = snap(l)
    contact = rule("licon.1")
    implant_layer, implant_rule = IMPLANTS[kind]
    implant = rule(implant_rule)
    canvas = Canvas(name)

    # find the outer margins
    if kind == "pfet":
        # Grow the well above difftap.8 on narrow fingers, because 0.42 um plus two
        # enclosures is still under the nwell.1 width.
        outer = rule("difftap.8")
        margin_y = max(outer, _grid_ceil((rule("nwell.1") - finger) / 2), rule("poly.8"))
    else:
        outer = implant
        margin_y = max(outer, rule("poly.8"))
    margin_x = outer

    # step along the strip
    diff_end = max(rule("licon.5a"), rule("poly.7") - rule("licon.11") - contact)
    diff_x0 = margin_x
    diff_y0 = margin_y
    diff_y1 = diff_y0 + finger
    columns = []
    gates = []
    x = diff_x0 + diff_end
    for index in range(nf + 1):
        columns.append(x)
        x += contact + rule("licon.11")
        if index < nf:
            gates.append(x)
            x += l + rule("licon.11")
    diff_x1 = columns[-1] + contact + diff_end

    # stack the contacts along each finger
    pitch = contact + rule("licon.2")
    count = int((finger - 2 * rule("licon.5c") - contact) / pitch + 1e-6) + 1
    span = count * contact + (count - 1) * rule("licon.2")
    stack_y0 = diff_y0 + _grid_floor((finger - span) / 2)

    # draw diffusion, implant and well
    canvas.add("diff", diff_x0, diff_y0, diff_x1, diff_y1)
    canvas.add(implant_layer, diff_x0 - implant, diff_y0 - implant, diff_x1 + implant, diff_y1 + implant)
    if kind == "pfet":
        canvas.add("nwell", 0, 0, diff_x1 + margin_x, diff_y1 + margin_y, names["B"])

    # draw the gates
    terminals: dict[str, list[Rect]] = {}
    endcap = rule("poly.8")
    for x0 in gates:
        gate = canvas.add("poly", x0, diff_y0 - endcap, x0 + l, diff_y1 + endcap, names["G"])
        terminals.setdefault(names["G"], []).append(gate)

    # draw the source and drain columns
    for index, x0 in enumerate(columns):
        net = names["S"] if index % 2 == 0 else names["D"]
        for row in range(count):
            y0 = stack_y0 + row * pitch
            canvas.add("licon", x0, y0, x0 + contact, y0 + contact, net)
        strip = canvas.add("li", x0, stack_y0 - rule("li.5"), x0 + contact, stack_y0 + span + rule("li.5"), net)
        terminals.setdefault(net, []).append(strip)

    # measure the drawn box
    left, bottom, right, top = canvas.bbox()
    if (left, bottom) != (0, 0):
        raise RuntimeError(f"{name}: drawn box starts at ({left}, {bottom}), not the origin")

    device = Device(name, MODELS[kind], names["D"], names["G"], names["S"], names["B"],
                    snap(w), l, nf)
    return Mosfet(name, kind, canvas, device, snap(right), snap(top), terminals)
