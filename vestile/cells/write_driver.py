"""Write driver"""

import math
from dataclasses import dataclass

from vestile.cells.base import Built
from vestile.cells.bitcell8t import EDGE_KEEP, bitcell8t, met2_columns
from vestile.layout.mosfet import Mosfet, mosfet
from vestile.layout.shapes import Canvas, Rect, mcon, via1
from vestile.netlist import Device, subckt
from vestile.tech.sky130 import GRID, NFET, PFET, rule, snap, snap_up

PORTS = ["D", "WE", "WBL", "WBLB", "VDD", "VSS"]
INTERNAL = ["DB", "N1", "N2"]

# DB runs down the free track left of WBL
DB_TRACK = (0.275, 0.415)


@dataclass(frozen=True)
class Sizes:
    """Widths of the NAND pull-downs and pull-ups and of the data inverter, and the gate length.

    Every device is one finger, so each width is also the finger width. Into
    30 fF at section fs, 85 C and 1.2 V, the pull-downs took WBL from 1.2 V to
    0.12 V in 141 ps after WE on the schematic and in 231 ps extracted; 1.68 um
    took 372 ps on the schematic.
    """

    pull_down: float = 4.2
    pull_up: float = 0.84
    inverter_n: float = 0.42
    inverter_p: float = 0.84
    length: float = 0.15


def _floor(value: float) -> float:
    return snap(math.floor(value / GRID + 1e-6) * GRID)


def _place(canvas: Canvas, device: Mosfet, x0: float, y0: float, mirror: bool = False) -> dict:
    """Copy a device onto the canvas with its diffusion's lower left corner at (x0, y0).

    A mirrored device is reflected left to right, so its source comes to the
    right. Returns the placed li columns from left to right, the gate and the diffusion.
    """
    diff = next(shape for shape in device.canvas.rects if shape.layer == "diff")
    span = device.width

    def moved(shape):
        left, right = (span - shape.x1, span - shape.x0) if mirror else (shape.x0, shape.x1)
        origin = span - diff.x1 if mirror else diff.x0
        return Rect(shape.layer, snap(x0 + left - origin), snap(y0 + shape.y0 - diff.y0),
                    snap(x0 + right - origin), snap(y0 + shape.y1 - diff.y0), shape.net)

    placed = [moved(shape) for shape in device.canvas.rects]
    for shape in placed:
        canvas.add(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, shape.net)
    columns = sorted((shape for shape in placed if shape.layer == "li"), key=lambda shape: shape.x0)
    gate = next(shape for shape in placed if shape.layer == "poly")
    return {"columns": columns, "gate": gate, "diff": moved(diff)}


def devices(sizes: Sizes = Sizes()) -> list[Device]:
    l = sizes.length
    n, p = NFET, PFET
    # WE gates the pull-down next to each output, so the series node is
    # already discharged when WE rises and the output falls sooner
    return [
        Device("PD_WBL_WE", n, "WBL", "WE", "N1", "VSS", sizes.pull_down, l),
        Device("PD_WBL_DB", n, "N1", "DB", "VSS", "VSS", sizes.pull_down, l),
        Device("PD_WBLB_WE", n, "WBLB", "WE", "N2", "VSS", sizes.pull_down, l),
        Device("PD_WBLB_D", n, "N2", "D", "VSS", "VSS", sizes.pull_down, l),
        Device("PU_WBL_WE", p, "WBL", "WE", "VDD", "VDD", sizes.pull_up, l),
        Device("PU_WBL_DB", p, "WBL", "DB", "VDD", "VDD", sizes.pull_up, l),
        Device("PU_WBLB_WE", p, "WBLB", "WE", "VDD", "VDD", sizes.pull_up, l),
        Device("PU_WBLB_D", p, "WBLB", "D", "VDD", "VDD", sizes.pull_up, l),
        Device("INV_N", n, "DB", "D", "VSS", "VSS", sizes.inverter_n, l),
        Device("INV_P", p, "DB", "D", "VDD", "VDD", sizes.inverter_p, l),
    ]


def netlist(sizes: Sizes = Sizes()) -> str:
    return subckt("write_driver", PORTS, devices(sizes))


def draw(sizes: Sizes = Sizes()) -> tuple[Canvas, float, float]:
    """Draw the driver and return it with its width and height."""
    width = bitcell8t().manifest["pitch_um"][0]
    columns = met2_columns()
    # D comes in from the top edge on WBLB's x, above the end of WBLB
    d_column = columns["WBLB"]
    c = Canvas("write_driver")
    parts = {device.name: device for device in devices(sizes)}

    def make(name):
        device = parts[name]
        kind = "nfet" if device.model == NFET else "pfet"
        return mosfet(kind, device.w, device.l, 1, name,
                      {"D": device.drain, "G": device.gate, "S": device.source, "B": device.bulk})

    drawn = {name: make(name) for name in parts}

    contact = rule("licon.1")
    half = contact / 2
    pad_low = half + rule("licon.8")
    pad_long = half + rule("licon.8a")
    npc_half = half + rule("npc.5")
    endcap = rule("poly.8")
    via_half = rule("via.1a") / 2 + rule("met2.5")

    # place two stacks of one-finger devices, with the p-channel diffusion inside the well edge
    diff_len = next(shape for shape in drawn["PD_WBL_WE"].canvas.rects if shape.layer == "diff").width
    left_x = rule("difftap.8")
    right_x = snap(left_x + diff_len + rule("difftap.3"))

    # stack the rows from the bottom edge up
    row1 = snap_up(EDGE_KEEP + rule("licon.14") + contact + max(rule("npc.5"), via_half - half))
    pad_y = row1 - rule("licon.14") - half
    stack_gap = 2 * endcap + rule("poly.2")
    row2 = snap(row1 + sizes.pull_down + stack_gap)
    n_top = snap(row2 + sizes.pull_down)
    p1 = snap_up(n_top + max(rule("licon.14") + contact + rule("licon.9"), rule("difftap.9") + rule("difftap.8")))
    we_y = snap(n_top + rule("licon.14") + half)
    p2 = snap(p1 + sizes.pull_up + stack_gap)
    p2_top = snap(p2 + sizes.pull_up)
    p3 = snap_up(p2_top + 2 * rule("licon.9") + contact)
    gate_y = snap(p2_top + rule("licon.9") + half)
    p3_top = snap(p3 + sizes.inverter_p)
    well_top = snap(p3_top + rule("difftap.8"))
    n3 = snap(well_top + rule("difftap.9"))
    n3_top = snap(n3 + sizes.inverter_n)
    db_y = snap((p3_top + n3) / 2)

    # draw the devices
    at = {}
    for name, x, y, mirror in (("PD_WBL_DB", left_x, row1, True), ("PD_WBLB_D", right_x, row1, True),
                               ("PD_WBL_WE", left_x, row2, False), ("PD_WBLB_WE", right_x, row2, False),
                               ("PU_WBL_WE", left_x, p1, False), ("PU_WBLB_WE", right_x, p1, False),
                               ("PU_WBL_DB", left_x, p2, False), ("PU_WBLB_D", right_x, p2, False),
                               ("INV_P", right_x, p3, False), ("INV_N", right_x, n3, False)):
        at[name] = _place(c, drawn[name], x, y, mirror)
    left = [column.cx for column in at["PD_WBL_WE"]["columns"]]
    right = [column.cx for column in at["PD_WBLB_WE"]["columns"]]
    gates = {"left": at["PD_WBL_WE"]["gate"], "right": at["PD_WBLB_WE"]["gate"]}

    # merge implants and well across each stack and with the neighbours
    c.add("nsdm", 0, row1 - rule("nsd.5a"), width, n_top + rule("nsd.5a"))
    c.add("psdm", 0, p1 - rule("psd.5a"), width, p2_top + rule("psd.5a"))
    c.add("nwell", 0, snap(n_top + rule("difftap.9")), width, well_top)

    # join the rows of each stack in li
    def bridge(lower, upper, index):
        low, high = at[lower]["columns"][index], at[upper]["columns"][index]
        c.add("li", low.x0, low.y1, low.x1, high.y0, low.net)

    bridge("PD_WBL_DB", "PD_WBL_WE", 0)
    bridge("PD_WBLB_D", "PD_WBLB_WE", 0)
    for side in ("WBL", "WBLB"):
        bridge(f"PD_{side}_WE", f"PU_{side}_WE", 1)
        for index in (0, 1):
            bridge(f"PU_{side}_WE", f"PU_{side}_{'DB' if side == 'WBL' else 'D'}", index)
    bridge("INV_P", "INV_N", 1)

    # join the gates that share a net
    def poly_join(gate, y0, y1, net):
        c.add("poly", gate.x0, y0, gate.x1, y1, net)

    for side, net in (("left", "WE"), ("right", "WE")):
        poly_join(gates[side], n_top, p1, net)
    poly_join(gates["right"], p2_top, p3, "D")
    poly_join(gates["right"], p3_top, n3, "D")

    # contact the gates through pads with li and npc
    def poly_contact(x, y, net, gate=None, li_x1=None):
        c.add("poly", x - pad_long, y - pad_low, x + pad_long, y + pad_low, net)
        # The join spans the whole pad, because a step at its corner would
        # leave a diagonal under the poly width
        if gate is not None:
            if gate.y0 > y:
                poly_join(gate, y - pad_low, gate.y0, net)
            else:
                poly_join(gate, gate.y1, y + pad_low, net)
        c.box("licon", x, y, contact, contact, net)
        c.add("li", x - pad_long, y - half, li_x1 if li_x1 else x + pad_long, y + half, net)
        c.box("npc", x, y, 2 * npc_half, 2 * npc_half)

    # run D down an li spine right of the right stack, and DB on its met2 track
    spine_x0 = snap(at["PD_WBLB_WE"]["columns"][1].x1 + rule("li.3"))
    spine_x1 = snap(spine_x0 + rule("li.1"))
    db_x = (DB_TRACK[0] + DB_TRACK[1]) / 2
    row1_gates = {"left": at["PD_WBL_DB"]["gate"], "right": at["PD_WBLB_D"]["gate"]}
    poly_contact(db_x, pad_y, "DB", row1_gates["left"])
    poly_contact(right[1], pad_y, "D", row1_gates["right"], spine_x1)
    poly_contact(db_x, gate_y, "DB", at["PU_WBL_DB"]["gate"])
    poly_contact(right[1], gate_y, "D", at["PU_WBLB_D"]["gate"], spine_x1)
    c.add("li", spine_x0, pad_y - half, spine_x1, gate_y + half, "D")
    for x in (left[0], right[0]):
        poly_contact(x, we_y, "WE")

    # draw the write enable line
    for x in (left[0], right[0]):
        c.box("mcon", x, we_y, rule("ct.1"), rule("ct.1"), "WE")
    line_half = rule("ct.1") / 2 + rule("met1.4")
    end_half = rule("ct.1") / 2 + rule("met1.5")
    we_line = c.add("met1", 0, we_y - line_half, width, we_y + line_half, "WE")

    # tap the well and the substrate left of the top rows
    tap_w = contact + 2 * rule("licon.5a")
    tap_h = contact + 2 * rule("licon.7")
    tap_x = left[0]
    ntap_y = snap((p3 + p3_top) / 2)
    ptap_y = snap((n3 + n3_top) / 2)
    for y, net, implant in ((ntap_y, "VDD", "nsdm"), (ptap_y, "VSS", "psdm")):
        tap = c.box("tap", tap_x, y, tap_w, tap_h, net)
        sd = rule("nsd.5a" if implant == "nsdm" else "psd.5a")
        c.add(implant, tap.x0 - sd, tap.y0 - sd, tap.x1 + sd, tap.y1 + sd)
        c.box("licon", tap_x, y, contact, contact, net)
        c.box("li", tap_x, y, contact, contact + 2 * rule("li.5"), net)

    # strap the supplies in metal 1 to their met2 columns
    def centre(x0, x1):
        return (x0 + x1) / 2

    def strap(net, y, xs, via_x):
        for x in xs:
            mcon(c, x, y, net)
        ends = xs + [via_x]
        c.add("met1", min(ends) - end_half, y - line_half, max(ends) + end_half, y + line_half, net)
        return via1(c, via_x, y, net)

    vss_x = centre(*columns["VSS"])
    vdd_x = centre(*columns["VDD"])
    strap("VDD", snap(p1 + sizes.pull_up / 2), [left[0], right[0]], vdd_x)
    strap("VDD", ntap_y, [tap_x, right[0]], vdd_x)
    strap("VSS", ptap_y, [tap_x, right[0]], vss_x)

    # Metal 1 runs along every column of the pull-downs, because the li of
    # a tall finger would be most of the stack's series resistance
    cut1 = rule("ct.1")
    pitch1 = cut1 + rule("ct.2")

    def column_strap(column, low=None):
        y0 = column.y0 if low is None else max(column.y0, low + rule("met1.5"))
        count = int((column.y1 - y0 - cut1) / pitch1 + 1e-6) + 1
        first = y0 + _floor((column.y1 - y0 - cut1 - (count - 1) * pitch1) / 2) + cut1 / 2
        ys = [snap(first + index * pitch1) for index in range(count)]
        for y in ys:
            c.box("mcon", column.cx, y, cut1, cut1, column.net)
        return c.add("met1", column.cx - line_half, ys[0] - end_half, column.cx + line_half, ys[-1] + end_half,
                     column.net)

    # join VSS of the lower pull-downs below the N2 strap and take it to the VSS column
    vss_straps = [column_strap(at[name]["columns"][1]) for name in ("PD_WBL_DB", "PD_WBLB_D")]
    vss_y = snap(vss_straps[0].y0 + end_half)
    c.add("met1", vss_straps[0].x0, vss_y - line_half, vss_straps[1].x1, vss_y + line_half, "VSS")
    vss_low = via1(c, vss_x, vss_y, "VSS")

    # strap the series nodes across the gap between the pull-downs
    via_pad = rule("via.1a") / 2 + rule("via.5a")
    low = {"N1": pad_y + via_pad + rule("met1.2"), "N2": vss_low.y1 + rule("met1.2")}
    for lower, upper in (("PD_WBL_DB", "PD_WBL_WE"), ("PD_WBLB_D", "PD_WBLB_WE")):
        below = column_strap(at[lower]["columns"][0], low[at[lower]["columns"][0].net])
        above = column_strap(at[upper]["columns"][0])
        c.add("met1", below.x0, below.y1, below.x1, above.y0, below.net)

    # take the bitline outputs onto their columns through a row of vias
    cut = rule("via.1a")
    pitch = cut + rule("via.2")
    ends = {}
    for name in ("PD_WBL_WE", "PD_WBLB_WE"):
        column = at[name]["columns"][1]
        net = column.net
        lane = column_strap(column)
        x = centre(*columns[net])
        y0, y1 = lane.y0 + rule("via.5a"), lane.y1 - rule("via.5a")
        count = int((y1 - y0 - cut) / pitch + 1e-6) + 1
        ys = [snap(y0 + cut / 2 + index * pitch) for index in range(count)]
        for y in ys:
            c.box("via", x, y, cut, cut, net)
        c.add("met1", min(lane.x0, x - cut / 2 - rule("via.4a")), lane.y0,
              max(lane.x1, x + cut / 2 + rule("via.4a")), lane.y1, net)
        ends[net] = c.add("met2", x - cut / 2 - rule("met2.4"), ys[0] - cut / 2 - rule("met2.5"),
                          x + cut / 2 + rule("met2.4"), ys[-1] + cut / 2 + rule("met2.5"), net)

    # route DB from the lower gate to the inverter, and D from the top edge
    mcon(c, db_x, pad_y, "DB")
    db_low = via1(c, db_x, pad_y, "DB")
    mcon(c, db_x, gate_y, "DB")
    via1(c, db_x, gate_y, "DB")
    mcon(c, right[1], db_y, "DB")
    c.add("met1", db_x, db_y - line_half, right[1] + end_half, db_y + line_half, "DB")
    db_high = via1(c, db_x, db_y, "DB")
    c.add("met2", DB_TRACK[0], db_low.y0, DB_TRACK[1], db_high.y1, "DB")
    mcon(c, right[1], gate_y, "D")
    d_low = via1(c, centre(*d_column), gate_y, "D")

    # draw the supply rails in metal 3 above the top strap of each supply
    cut = rule("via2.1a")
    rail_half = max(rule("met3.1"), cut + 2 * rule("met3.4")) / 2
    rails = {}
    for net, x, y in (("VDD", vdd_x, ntap_y), ("VSS", vss_x, ptap_y)):
        rail_y = snap(y + rule("via.1a") / 2 + rule("via2.1a") / 2 + rule("via.2"))
        c.box("via2", x, rail_y, cut, cut, net)
        landing = c.box("met2", x, rail_y, cut + 2 * rule("via2.4"), cut + 2 * rule("via2.4a"), net)
        rails[net] = (c.add("met3", 0, rail_y - rail_half, width, rail_y + rail_half, net), landing)

    # keep the far side clear above the highest shape
    top = max(shape.y1 for shape in c.rects)
    height = snap_up(top + EDGE_KEEP)

    # draw the met2 columns and the pins
    columns = {
        "WBL": c.add("met2", columns["WBL"][0], 0, columns["WBL"][1], ends["WBL"].y1, "WBL"),
        "WBLB": c.add("met2", columns["WBLB"][0], 0, columns["WBLB"][1], ends["WBLB"].y1, "WBLB"),
        "VSS": c.add("met2", columns["VSS"][0], 0, columns["VSS"][1], rails["VSS"][1].y1, "VSS"),
        "VDD": c.add("met2", columns["VDD"][0], 0, columns["VDD"][1], rails["VDD"][1].y1, "VDD"),
        "D": c.add("met2", d_column[0], d_low.y0, d_column[1], height, "D"),
    }
    for net in ("WBL", "WBLB", "D"):
        c.pin("met2", net, columns[net])
    c.pin("met1", "WE", we_line)
    for net in ("VDD", "VSS"):
        c.pin("met3", net, rails[net][0])

    c.add("boundary", 0, 0, width, height)
    return c, width, height


def write_driver(sizes: Sizes = Sizes()) -> Built:
    canvas, width, height = draw(sizes)
    spice = netlist(sizes)
    manifest = {
        "cell": "write_driver",
        "grid_um": 0.005,
        "pitch_um": [width, height],
        "ports": PORTS,
        "internal": INTERNAL,
        "devices": {device.name: {"class": "unmatched", "model": device.model, "w": device.w, "l": device.l,
                                  "nf": device.nf,
                                  "terminals": {"d": device.drain, "g": device.gate, "s": device.source,
                                                "b": device.bulk}}
                    for device in devices(sizes)},
        "groups": [],
        "rings": [],
    }
    return Built("write_driver", canvas.cell(), spice, pins=canvas.pins, manifest=manifest, canvas=canvas)
