"""8T bitcell"""

import math
from dataclasses import dataclass

from vestile.cells.base import Built
from vestile.layout.shapes import Canvas, Rect, rect, via1
from vestile.layout.tile import tile
from vestile.netlist import Device, subckt
from vestile.tech.sky130 import MIN_FINGER_W, NFET, PFET, rule, snap, snap_up

PORTS = ["WWL", "WBL", "WBLB", "RWL", "RBL", "Q", "QB", "VDD", "VSS"]

# The strip along the array's top and bottom edges in which a periphery cell
# draws nothing but the continued met2 columns, because the bitcell's own
# taps, implants, word lines and rails come this close to its edges
EDGE_KEEP = 0.4
# The opened cell brings the gates of each inverter out on their own ports:
# QG drives the inverter whose output is QB, QBG the one whose output is Q
OPEN_PORTS = ["WWL", "WBL", "WBLB", "RWL", "RBL", "Q", "QB", "QG", "QBG", "VDD", "VSS"]


@dataclass(frozen=True)
class Sizes:
    """Diffusion heights of the three rows, which are the device widths, and the gate lengths."""

    pull_up: float = 0.42
    storage: float = 0.95
    read: float = 0.42
    length: float = 0.15
    pull_up_length: float = 0.18


def _check(sizes: Sizes):
    for name in ("pull_up", "storage", "read"):
        value = getattr(sizes, name)
        if value < MIN_FINGER_W:
            raise ValueError(f"bitcell8t {name} width {value} um is under {MIN_FINGER_W} um (difftap.2)")
        if snap(value) != round(value, 6):
            raise ValueError(f"bitcell8t {name} width {value} um is off the 5 nm grid")
    if sizes.length != rule("poly.1a"):
        raise ValueError("bitcell8t draws its n-channel devices at the minimum length only")
    if sizes.pull_up_length < rule("poly.1a") or snap(sizes.pull_up_length) != round(sizes.pull_up_length, 6):
        raise ValueError(f"bitcell8t pull-up length {sizes.pull_up_length} um is under "
                         f"{rule('poly.1a')} um or off the 5 nm grid")


def netlist(sizes: Sizes = Sizes(), open_loop: bool = False) -> str:
    l = sizes.length
    gate_q, gate_qb = ("QG", "QBG") if open_loop else ("Q", "QB")
    devices = [
        Device("PU_L", PFET, "Q", gate_qb, "VDD", "VDD", sizes.pull_up, sizes.pull_up_length),
        Device("PU_R", PFET, "QB", gate_q, "VDD", "VDD", sizes.pull_up, sizes.pull_up_length),
        Device("PD_L", NFET, "Q", gate_qb, "VSS", "VSS", sizes.storage, l),
        Device("PD_R", NFET, "QB", gate_q, "VSS", "VSS", sizes.storage, l),
        Device("PG_L", NFET, "WBL", "WWL", "Q", "VSS", sizes.storage, l),
        Device("PG_R", NFET, "WBLB", "WWL", "QB", "VSS", sizes.storage, l),
        Device("RA", NFET, "RBL", "RWL", "N1", "VSS", 2 * sizes.read, l, nf=2),
        Device("RD", NFET, "N1", gate_qb, "VSS", "VSS", 2 * sizes.read, l, nf=2),
    ]
    if open_loop:
        return subckt("bitcell8t_open", OPEN_PORTS, devices)
    return subckt("bitcell8t", PORTS, devices)


def draw(sizes: Sizes = Sizes(), open_loop: bool = False) -> tuple[Canvas, float, float]:
    """Draw the cell and return it with its pitch (width, height).

    With `open_loop` the two local wires that join each storage node to the
    other inverter's gate are left out, and the gates get ports of their own.
    """
    _check(sizes)
    c = Canvas("bitcell8t_open" if open_loop else "bitcell8t")
    gate_q, gate_qb = ("QG", "QBG") if open_loop else ("Q", "QB")

    contact = rule("licon.1")
    half = contact / 2
    gate = sizes.length
    up_gate = sizes.pull_up_length
    diff_end = half + rule("licon.5a")
    pitch_half = gate / 2 + rule("licon.11") + half
    up_pitch_half = up_gate / 2 + rule("licon.11") + half
    pad_low = half + rule("licon.8")
    pad_long = half + rule("licon.8a")
    li_long = half + rule("li.5")
    edge = rule("difftap.3") / 2
    space_poly = rule("poly.2")
    npc = rule("npc.5")
    endcap = rule("poly.8")

    # read and storage columns: contacts a0..a4 between gates g1..g4
    a0 = edge + diff_end
    g1 = a0 + pitch_half
    a1 = g1 + pitch_half
    g2 = a1 + pitch_half
    a2 = g2 + pitch_half
    g3 = a2 + pitch_half
    # Room for the Q pad on g3 beside the QB wire at a3
    a3 = g3 + max(pitch_half, rule("li.1") + rule("li.3"))
    g4 = a3 + pitch_half
    a4 = g4 + pitch_half
    diff_x0, diff_x1 = a0 - diff_end, a4 + diff_end

    # The pull-up row has its own columns at the longer gate, started as far
    # left as the QB pad and its npc allow
    qb_x = half + npc
    p_x0 = qb_x + half + rule("licon.9")
    b1 = p_x0 + diff_end
    h2 = b1 + up_pitch_half
    b2 = h2 + up_pitch_half
    h3 = b2 + up_pitch_half
    b3 = h3 + up_pitch_half
    p_x1 = b3 + diff_end

    # n-well tap beside the pull-up row
    tap_w = contact + 2 * rule("licon.5a")
    tap_h = contact + 2 * rule("licon.7")
    ntap_x0 = p_x1 + rule("difftap.3")
    ntap_x1 = ntap_x0 + tap_w
    width = snap(max(ntap_x1 + rule("difftap.10"), diff_x1 + edge))
    # Pull the right-hand word-line pads in so that they keep poly.2 from the
    # left-hand pads of the next cell in the row
    word_right = min(a4, snap(width + a0 - 2 * pad_long - space_poly))

    # The read word-line pads sit below the read row, so the read and storage
    # rows stack at the gate end-cap spacing
    ptap_licon_y0 = rule("licon.2") / 2
    ptap_y1 = ptap_licon_y0 + contact + rule("licon.5a")
    rwl_y = space_poly / 2 + rule("licon.8") + half
    strap_h = rule("poly.1a")
    r0 = snap(max(ptap_y1 + rule("difftap.3"),
                  ptap_y1 + rule("poly.5") + strap_h + rule("poly.4"),
                  rwl_y + half + rule("licon.14")))
    r1 = r0 + sizes.read
    n0 = snap(r1 + endcap + space_poly + endcap)
    n1 = n0 + sizes.storage
    wwl_y = n1 + rule("licon.14") + half
    # The li of the VDD contact must clear the li of the Q pad on g3 at their corners
    corner_dx = max(0.0, (g3 - half) - (b2 + half))
    corner_dy = math.sqrt(max(0.0, rule("li.3") ** 2 - corner_dx ** 2))
    gap_np = max(rule("difftap.9") + rule("difftap.8"), rule("licon.14") + contact + rule("licon.9"),
                 snap_up(rule("licon.14") + li_long + corner_dy + li_long - rule("licon.5c")))
    p0 = n1 + gap_np
    p1 = p0 + sizes.pull_up
    stub_y0 = p1 + rule("poly.4")
    stub_y1 = stub_y0 + rule("poly.1a")
    height = snap(stub_y1 + space_poly / 2)

    r_mid, n_mid, p_mid = (r0 + r1) / 2, (n0 + n1) / 2, (p0 + p1) / 2
    # Pull-up contacts sit low in their row to leave room for the QB wire above
    p_low = p0 + half + rule("licon.5c")
    p_high = p1 - half - rule("licon.5c")

    # substrate tap between the read word-line gates and pads
    ptap_x0 = snap(max(g1 + gate / 2 + rule("poly.5"), a0 + half + rule("licon.9")))
    ptap_x1 = snap(min(g4 - gate / 2 - rule("poly.5"), word_right - half - rule("licon.9")))

    # diffusion rows and taps
    c.add("diff", diff_x0, r0, diff_x1, r1)
    c.add("diff", diff_x0, n0, diff_x1, n1)
    c.add("diff", p_x0, p0, p_x1, p1)
    c.add("tap", ptap_x0, 0, ptap_x1, ptap_y1, "VSS")
    ntap_y0 = p_mid - tap_h / 2
    c.add("tap", ntap_x0, ntap_y0, ntap_x1, ntap_y0 + tap_h, "VDD")

    # implants and well
    sd = rule("nsd.5a")
    # The open cell is never tiled, so its tap implant runs past the bottom
    # edge as it does at the ends of an array (end_implant)
    tap_sd = rule("psd.5a")
    c.add("psdm", ptap_x0 - tap_sd, -tap_sd if open_loop else 0, ptap_x1 + tap_sd, ptap_y1 + tap_sd)
    c.add("nsdm", 0, r0 - sd, width, n1 + sd)
    c.add("psdm", p_x0 - sd, p0 - sd, p_x1 + sd, p1 + sd)
    # The tap implant runs down into the row implant, closer than nsd.2 would allow apart
    c.add("nsdm", ntap_x0 - sd, n1, width, ntap_y0 + tap_h + sd)
    c.add("nwell", 0, p0 - rule("difftap.8"), width, height)

    # gates
    c.add("poly", g1 - gate / 2, rwl_y - pad_low, g1 + gate / 2, r1 + endcap, "RWL")
    c.add("poly", g4 - gate / 2, rwl_y - pad_low, g4 + gate / 2, r1 + endcap, "RWL")
    c.add("poly", g1 - gate / 2, n0 - endcap, g1 + gate / 2, wwl_y + pad_low, "WWL")
    c.add("poly", g4 - gate / 2, n0 - endcap, g4 + gate / 2, wwl_y + pad_low, "WWL")
    strap_y0 = r0 - rule("poly.4") - strap_h
    # Each inverter gate changes to the pull-up length between the storage
    # and pull-up rows, clear of both diffusions
    jog_y = (n1 + p0) / 2
    jog_half = rule("poly.1a") / 2
    c.add("poly", g2 - gate / 2, strap_y0, g2 + gate / 2, jog_y + jog_half, gate_qb)
    c.add("poly", h2 - up_gate / 2, jog_y - jog_half, h2 + up_gate / 2, stub_y1, gate_qb)
    c.add("poly", g3 - gate / 2, strap_y0, g3 + gate / 2, r1 + endcap, gate_qb)
    c.add("poly", g2 - gate / 2, strap_y0, g3 + gate / 2, strap_y0 + strap_h, gate_qb)
    c.add("poly", g3 - gate / 2, n0 - endcap, g3 + gate / 2, jog_y + jog_half, gate_q)
    c.add("poly", h3 - up_gate / 2, jog_y - jog_half, h3 + up_gate / 2, p1 + endcap, gate_q)

    # poly contacts with their li
    def poly_contact(x, y, net, long_x):
        px, py = (pad_long, pad_low) if long_x else (pad_low, pad_long)
        c.add("poly", x - px, y - py, x + px, y + py, net)
        c.box("licon", x, y, contact, contact, net)
        if long_x:
            c.add("li", x - li_long, y - half, x + li_long, y + half, net)
        else:
            c.add("li", x - half, y - li_long, x + half, y + li_long, net)

    poly_contact(a0, rwl_y, "RWL", True)
    poly_contact(word_right, rwl_y, "RWL", True)
    poly_contact(a0, wwl_y, "WWL", True)
    poly_contact(word_right, wwl_y, "WWL", True)
    poly_contact(g3, wwl_y, gate_q, False)

    # QB pad left of the pull-up row, fed by a stub over the row
    qb_y = wwl_y + pad_low + space_poly + pad_long
    poly_contact(qb_x, qb_y, gate_qb, False)
    c.add("poly", qb_x - pad_low, qb_y, qb_x + pad_low, stub_y1, gate_qb)
    c.add("poly", qb_x - pad_low, stub_y0, h2 + up_gate / 2, stub_y1, gate_qb)

    # The word-line pads' npc runs to the cell edges and merges with the
    # neighbours', because the pads of neighbours sit closer than npc.2
    c.box("npc", g3, wwl_y, contact + 2 * npc, contact + 2 * npc)
    c.add("npc", 0, 0, a0 + half + npc, rwl_y + half + npc)
    c.add("npc", word_right - half - npc, 0, width, rwl_y + half + npc)
    c.add("npc", word_right - half - npc, wwl_y - half - npc, width, wwl_y + half + npc)
    c.add("npc", 0, wwl_y - half - npc, max(a0, qb_x) + half + npc, qb_y + half + npc)

    # diffusion contacts
    def diff_contact(x, y, net, li=True, long_x=False):
        c.box("licon", x, y, contact, contact, net)
        if not li:
            return
        if long_x:
            c.add("li", x - li_long, y - half, x + li_long, y + half, net)
        else:
            c.add("li", x - half, y - li_long, x + half, y + li_long, net)

    for x, net in ((a0, "RBL"), (a1, "N1"), (a3, "N1"), (a4, "RBL")):
        diff_contact(x, r_mid, net)
    diff_contact(a2, r_mid, "VSS", li=False)
    for x, net in ((a0, "WBL"), (a4, "WBLB")):
        diff_contact(x, n_mid, net)
    diff_contact(a1, n_mid, "Q", li=False)
    diff_contact(a2, n_mid, "VSS", li=False)
    diff_contact(a3, n_mid, "QB", li=False)
    diff_contact(b1, p_low, "Q", li=False)
    diff_contact(b2, p_low, "VDD")
    diff_contact(b3, p_high, "QB", li=False)
    c.box("licon", (ntap_x0 + ntap_x1) / 2, p_mid, contact, contact, "VDD")
    c.add("li", ntap_x0 + tap_w / 2 - half, p_mid - li_long, ntap_x0 + tap_w / 2 + half, p_mid + li_long, "VDD")

    # substrate tap contacts, centred on the tap
    licon_pitch = contact + rule("licon.2")
    count = int((ptap_x1 - ptap_x0 - 2 * rule("licon.7") + rule("licon.2")) / licon_pitch + 1e-9)
    first = (ptap_x0 + ptap_x1) / 2 - (count - 1) * licon_pitch / 2
    for index in range(count):
        c.box("licon", first + index * licon_pitch, ptap_licon_y0 + half, contact, contact, "VSS")
    c.add("li", first - half - rule("li.5"), 0, first + (count - 1) * licon_pitch + half + rule("li.5"),
          ptap_licon_y0 + contact, "VSS")

    # local interconnect wiring
    li_half = rule("li.1") / 2
    c.add("li", a2 - li_half, 0, a2 + li_half, n_mid, "VSS")
    c.add("li", a2 - li_long, n_mid - half, a2 + li_long, n_mid + half, "VSS")
    c.add("li", a1 - li_half, n_mid - li_long, a1 + li_half, p_low + li_long, "Q")
    c.add("li", min(a1, b1) - li_half, p_low - li_long, max(a1, b1) + li_half, p_low + li_long, "Q")
    if not open_loop:
        c.add("li", a1 - li_half, wwl_y - li_half, g3 + half, wwl_y + li_half, "Q")
    qb_li_y0 = p_low + li_long + rule("li.3")
    c.add("li", a3 - li_half, n_mid - li_long, a3 + li_half, qb_li_y0 + rule("li.1"), "QB")
    c.add("li", b3 - half, p_high - li_long, a3 + li_half, qb_li_y0 + rule("li.1"), "QB")
    if not open_loop:
        c.add("li", qb_x - half, qb_li_y0, a3 + li_half, qb_li_y0 + rule("li.1"), "QB")
    c.add("li", qb_x - half, qb_y, qb_x + half, qb_li_y0 + rule("li.1"), gate_qb)

    # metal 1 wiring
    mcon_size = rule("ct.1")
    m1_side = rule("met1.4")
    m1_end = rule("met1.5")

    def mcon(x, y, net):
        c.box("mcon", x, y, mcon_size, mcon_size, net)

    # word lines
    for y, net in ((rwl_y, "RWL"), (wwl_y, "WWL")):
        for x in (a0, word_right):
            mcon(x, y, net)
        line = c.add("met1", 0, y - half - m1_side, width, y + half + m1_side, net)
        c.pin("met1", net, line)

    # read node join, and the read bitline joined over the read row
    for x in (a1, a3):
        mcon(x, r_mid, "N1")
    n1_top = r_mid + half + m1_side
    c.add("met1", a1 - half - m1_end, r_mid - half - m1_side, a3 + half + m1_end, n1_top, "N1")
    mcon(a0, r_mid, "RBL")
    via1(c, a0, r_mid, "RBL")
    via_half = rule("via.1a") / 2 + rule("via.4a")
    rbl_y0 = n1_top + rule("met1.2")
    rbl_y1 = rbl_y0 + rule("met1.1")
    c.add("met1", a0 - via_half, r_mid - half - m1_end, a0 + via_half, rbl_y1, "RBL")
    c.add("met1", a0 - via_half, rbl_y0, a4 + via_half, rbl_y1, "RBL")
    # The right-hand contact rises in li to the strap, so that no metal 1 of
    # RBL hangs down at the cell's edge beside the next column's RBL
    strap_mid = (rbl_y0 + rbl_y1) / 2
    c.add("li", a4 - half, r_mid - li_long, a4 + half, strap_mid + half, "RBL")
    mcon(a4, strap_mid, "RBL")
    c.add("met1", a4 - half - m1_end, strap_mid - half - m1_side, a4 + half + m1_end, strap_mid + half + m1_side,
          "RBL")

    # write bitlines, jogged to their own tracks
    bitlines = {}
    for contact_x, track_x, net in ((a0, a1, "WBL"), (a4, a3, "WBLB")):
        mcon(contact_x, n_mid, net)
        landing = via1(c, track_x, n_mid, net)
        lo, hi = sorted((contact_x, track_x))
        c.add("met1", lo - half - m1_end, landing.y0, hi + half + m1_end, landing.y1, net)
        bitlines[net] = track_x
    bitlines["RBL"] = a0
    m2_half = rule("met2.1") / 2
    for net, x in bitlines.items():
        line = c.add("met2", x - m2_half, 0, x + m2_half, height, net)
        c.pin("met2", net, line)

    # VSS strap: fed from the li column at the storage row, and joined to a
    # metal 3 rail across the cell
    c.add("met2", a2 - m2_half, 0, a2 + m2_half, height, "VSS")
    mcon(a2, n_mid, "VSS")
    via1(c, a2, n_mid, "VSS")
    cut = rule("via2.1a")
    rail_half = max(rule("met3.1"), cut + 2 * rule("met3.4")) / 2
    rail_y = rule("met3.2") / 2 + rail_half
    c.box("via2", a2, rail_y, cut, cut, "VSS")
    c.box("met2", a2, rail_y, cut + 2 * rule("via2.4"), cut + 2 * rule("via2.4a"), "VSS")
    vss_rail = c.add("met3", 0, rail_y - rail_half, width, rail_y + rail_half, "VSS")

    # VDD strap, whose landing touches the cell edge so that mirrored
    # neighbours merge
    via = rule("via.1a")
    c.add("met2", a4 - m2_half, 0, a4 + m2_half, height, "VDD")
    edge_gap = max(rule("met2.4"), rule("via.2") / 2)
    via_y0 = height - edge_gap - via
    c.add("via", a4 - via / 2, via_y0, a4 + via / 2, via_y0 + via, "VDD")
    c.add("met2", a4 - via / 2 - rule("met2.5"), via_y0 - rule("met2.4"), a4 + via / 2 + rule("met2.5"), height, "VDD")

    # supply rail and its taps
    ntap_x = (ntap_x0 + ntap_x1) / 2
    for x, y in ((b2, p_low), (ntap_x, p_mid)):
        mcon(x, y, "VDD")
        c.add("met1", x - half - m1_side, y - half - m1_end, x + half + m1_side, height, "VDD")
    rail_h = rule("ct.2") / 2 + rule("ct.1") + rule("met1.4")
    vdd_rail = c.add("met1", 0, height - rail_h, width, height, "VDD")
    c.pin("met1", "VDD", vdd_rail)
    c.pin("met3", "VSS", vss_rail)

    # storage nodes, labelled on li for the benches
    c.pin("li", "Q", next(r for r in c.rects if r.layer == "li" and r.net == "Q"))
    c.pin("li", "QB", next(r for r in c.rects if r.layer == "li" and r.net == "QB"))
    if open_loop:
        for net in ("QG", "QBG"):
            c.pin("li", net, next(r for r in c.rects if r.layer == "li" and r.net == net))

    c.add("boundary", 0, 0, width, height)
    return c, width, height


def met2_columns(sizes: Sizes = Sizes()) -> dict:
    """The x spans of the met2 columns that run the cell's full height, by net, which the periphery continues."""
    canvas, _, height = draw(sizes)
    return {shape.net: (shape.x0, shape.x1) for shape in canvas.on("met2")
            if shape.y0 == 0 and shape.y1 == height}


def end_implant(sizes: Sizes = Sizes()) -> Rect:
    """The substrate tap's implant, run psd.5a past the cell's bottom edge.

    The tap lies on that edge and is shared with the mirrored row beyond it,
    so the implant stops at the edge. An array draws this shape at each end
    where no row follows, and the lone cell keeps the implant at its edge to
    stay inside its tiling pitch.
    """
    canvas, _, _ = draw(sizes)
    tap = next(shape for shape in canvas.on("tap") if shape.y0 == 0)
    sd = rule("psd.5a")
    return rect("psdm", tap.x0 - sd, -sd, tap.x1 + sd, tap.y1 + sd)


def bitcell8t(sizes: Sizes = Sizes(), open_loop: bool = False) -> Built:
    name = "bitcell8t_open" if open_loop else "bitcell8t"
    canvas, width, height = draw(sizes, open_loop)
    spice = netlist(sizes, open_loop)
    devices = {}
    for line in spice.splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            devices[fields[0][1:]] = {"class": "unmatched", "model": fields[5], "w": float(values["w"]),
                                      "l": float(values["l"]), "nf": int(values["nf"]),
                                      "terminals": dict(zip("dgsb", fields[1:5]))}
    manifest = {
        "cell": name,
        "grid_um": 0.005,
        "pitch_um": [width, height],
        "ports": OPEN_PORTS if open_loop else PORTS,
        "internal": ["N1"],
        "devices": devices,
        "groups": [],
        "rings": [],
    }
    return Built(name, canvas.cell(), spice, pins=canvas.pins, manifest=manifest)


def bitcell8t_array(rows: int, cols: int, sizes: Sizes = Sizes()) -> Built:
    cell = bitcell8t(sizes)
    width, height = cell.manifest["pitch_um"]
    return tile(cell.cell, cell.spice, PORTS, cell.pins, width, height, rows, cols,
                name=f"bitcell8t_{rows}x{cols}", row_ports=["WWL", "RWL"],
                column_ports=["WBL", "WBLB", "RBL"], node_ports=["Q", "QB"], manifest=cell.manifest,
                ends=[end_implant(sizes)])
