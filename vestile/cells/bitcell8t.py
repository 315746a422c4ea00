"""8T bitcell"""

from dataclasses import dataclass

from vestile.cells.base import Built
from vestile.layout.shapes import Canvas, via1
from vestile.layout.tile import tile
from vestile.netlist import Device, subckt
from vestile.tech.sky130 import MIN_FINGER_W, NFET, PFET, rule, snap

PORTS = ["WWL", "WBL", "WBLB", "RWL", "RBL", "Q", "QB", "VDD", "VSS"]


@dataclass(frozen=True)
class Sizes:
    """Diffusion heights of the three rows, which are the device widths."""

    pull_up: float = 0.42
    storage: float = 0.64
    read: float = 0.42
    length: float = 0.15


def _check(sizes: Sizes):
    for name in ("pull_up", "storage", "read"):
        value = getattr(sizes, name)
        if value < MIN_FINGER_W:
            raise ValueError(f"bitcell8t {name} width {value} um is under {MIN_FINGER_W} um (difftap.2)")
        if snap(value) != round(value, 6):
            raise ValueError(f"bitcell8t {name} width {value} um is off the 5 nm grid")
    if sizes.length != rule("poly.1a"):
        raise ValueError("bitcell8t is drawn at the minimum length only")


def netlist(sizes: Sizes = Sizes()) -> str:
    l = sizes.length
    devices = [
        Device("PU_L", PFET, "Q", "QB", "VDD", "VDD", sizes.pull_up, l),
        Device("PU_R", PFET, "QB", "Q", "VDD", "VDD", sizes.pull_up, l),
        Device("PD_L", NFET, "Q", "QB", "VSS", "VSS", sizes.storage, l),
        Device("PD_R", NFET, "QB", "Q", "VSS", "VSS", sizes.storage, l),
        Device("PG_L", NFET, "WBL", "WWL", "Q", "VSS", sizes.storage, l),
        Device("PG_R", NFET, "WBLB", "WWL", "QB", "VSS", sizes.storage, l),
        Device("RA", NFET, "RBL", "RWL", "N1", "VSS", 2 * sizes.read, l, nf=2),
        Device("RD", NFET, "N1", "QB", "VSS", "VSS", 2 * sizes.read, l, nf=2),
    ]
    return subckt("bitcell8t", PORTS, devices)


def draw(sizes: Sizes = Sizes()) -> tuple[Canvas, float, float]:
    """Draw the cell and return it with its pitch (width, height)."""
    _check(sizes)
    c = Canvas("bitcell8t")

    contact = rule("licon.1")
    half = contact / 2
    gate = sizes.length
    diff_end = half + rule("licon.5a")
    pitch_half = gate / 2 + rule("licon.11") + half
    pad_low = half + rule("licon.8")
    pad_long = half + rule("licon.8a")
    li_long = half + rule("li.5")
    edge = rule("difftap.3") / 2
    space_poly = rule("poly.2")

    # columns: contacts a0..a4 between gates g1..g4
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
    # The pull-up row takes its QB contact at the plain pitch from g3, so the
    # n-well tap beside it sits closer in
    a3_pull_up = g3 + pitch_half
    p_x0, p_x1 = a1 - diff_end, a3_pull_up + diff_end

    # n-well tap beside the pull-up row
    tap_w = contact + 2 * rule("licon.5a")
    tap_h = contact + 2 * rule("licon.7")
    ntap_x0 = p_x1 + rule("difftap.3")
    ntap_x1 = ntap_x0 + tap_w
    width = snap(max(ntap_x1 + rule("difftap.10"), diff_x1 + edge))

    # rows from the VSS edge upwards
    ptap_licon_y0 = rule("licon.2") / 2
    ptap_y1 = ptap_licon_y0 + contact + rule("licon.5a")
    ptap_mcon_y0 = rule("ct.2") / 2
    ptap_li_y1 = ptap_mcon_y0 + rule("ct.1")
    vss_rail_y1 = ptap_li_y1 + rule("met1.4")
    rbl_jog_y0 = vss_rail_y1 + rule("met1.2")
    rbl_jog_y1 = rbl_jog_y0 + rule("met1.1")
    strap_h = rule("poly.1a")
    r0 = max(ptap_y1 + rule("difftap.3"),
             ptap_y1 + rule("poly.4") + strap_h + rule("poly.4"),
             rbl_jog_y1 + rule("met1.2") + contact / 2 + rule("met1.4") - sizes.read / 2)
    r0 = snap(r0)
    r1 = r0 + sizes.read
    rwl_y = r1 + rule("licon.14") + half
    n0 = snap(rwl_y + pad_low + space_poly + rule("poly.8"))
    n1 = n0 + sizes.storage
    gap_np = max(rule("difftap.9") + rule("difftap.8"), rule("licon.14") + contact + rule("licon.9"))
    wwl_y = n1 + rule("licon.14") + half
    p0 = n1 + gap_np
    p1 = p0 + sizes.pull_up
    stub_y0 = p1 + rule("poly.4")
    stub_y1 = stub_y0 + rule("poly.1a")
    height = snap(stub_y1 + space_poly / 2)

    r_mid, n_mid, p_mid = (r0 + r1) / 2, (n0 + n1) / 2, (p0 + p1) / 2
    # Pull-up contacts sit low in their row to leave room for the QB wire above
    p_low = p0 + half + rule("licon.5c")

    # diffusion rows and taps
    c.add("diff", diff_x0, r0, diff_x1, r1)
    c.add("diff", diff_x0, n0, diff_x1, n1)
    c.add("diff", p_x0, p0, p_x1, p1)
    c.add("tap", edge, 0, width - edge, ptap_y1, "VSS")
    ntap_y0 = p_mid - tap_h / 2
    c.add("tap", ntap_x0, ntap_y0, ntap_x1, ntap_y0 + tap_h, "VDD")

    # implants and well
    sd = rule("nsd.5a")
    c.add("psdm", 0, 0, width, ptap_y1 + sd)
    c.add("nsdm", 0, r0 - sd, width, r1 + sd)
    c.add("nsdm", 0, n0 - sd, width, n1 + sd)
    c.add("psdm", p_x0 - sd, p0 - sd, p_x1 + sd, p1 + sd)
    # The tap implant runs down into the row implant, closer than nsd.2 would allow apart
    c.add("nsdm", ntap_x0 - sd, n1, width, ntap_y0 + tap_h + sd)
    c.add("nwell", 0, p0 - rule("difftap.8"), width, height)

    # gates
    endcap = rule("poly.8")
    c.add("poly", g1 - gate / 2, r0 - endcap, g1 + gate / 2, rwl_y + pad_low, "RWL")
    c.add("poly", g4 - gate / 2, r0 - endcap, g4 + gate / 2, rwl_y + pad_low, "RWL")
    c.add("poly", g1 - gate / 2, n0 - endcap, g1 + gate / 2, wwl_y + pad_low, "WWL")
    c.add("poly", g4 - gate / 2, n0 - endcap, g4 + gate / 2, wwl_y + pad_low, "WWL")
    strap_y0 = r0 - rule("poly.4") - strap_h
    c.add("poly", g2 - gate / 2, strap_y0, g2 + gate / 2, stub_y1, "QB")
    c.add("poly", g3 - gate / 2, strap_y0, g3 + gate / 2, r1 + endcap, "QB")
    c.add("poly", g2 - gate / 2, strap_y0, g3 + gate / 2, strap_y0 + strap_h, "QB")
    c.add("poly", g3 - gate / 2, n0 - endcap, g3 + gate / 2, p1 + endcap, "Q")

    # poly contacts with their li and npc
    def poly_contact(x, y, net, long_x):
        px, py = (pad_long, pad_low) if long_x else (pad_low, pad_long)
        c.add("poly", x - px, y - py, x + px, y + py, net)
        c.box("licon", x, y, contact, contact, net)
        if long_x:
            c.add("li", x - li_long, y - half, x + li_long, y + half, net)
        else:
            c.add("li", x - half, y - li_long, x + half, y + li_long, net)

    # Pull the right-hand word-line pads in so that they keep poly.2 from the
    # left-hand pads of the next cell in the row
    word_right = min(a4, snap(width + a0 - 2 * pad_long - space_poly))
    poly_contact(a0, rwl_y, "RWL", True)
    poly_contact(word_right, rwl_y, "RWL", True)
    poly_contact(a0, wwl_y, "WWL", True)
    poly_contact(word_right, wwl_y, "WWL", True)
    poly_contact(g3, wwl_y, "Q", False)

    # QB pad left of the pull-up row, fed by a stub over the row
    qb_x = p_x0 - rule("licon.9") - half
    qb_y = wwl_y + pad_low + space_poly + pad_long
    poly_contact(qb_x, qb_y, "QB", False)
    c.add("poly", qb_x - pad_low, qb_y, qb_x + pad_low, stub_y1, "QB")
    c.add("poly", qb_x - pad_low, stub_y0, g2 + gate / 2, stub_y1, "QB")

    # The word-line pads' npc runs to the cell edges and merges with the next
    # cell's, because the pads of neighbours sit closer than npc.2
    npc = rule("npc.5")
    c.box("npc", g3, wwl_y, contact + 2 * npc, contact + 2 * npc)
    c.add("npc", 0, rwl_y - half - npc, a0 + half + npc, rwl_y + half + npc)
    c.add("npc", word_right - half - npc, rwl_y - half - npc, width, rwl_y + half + npc)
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
    diff_contact(a1, p_low, "Q", li=False)
    diff_contact(a2, p_low, "VDD", long_x=True)
    p_high = p1 - half - rule("licon.5c")
    diff_contact(a3_pull_up, p_high, "QB", li=False)
    c.box("licon", (ntap_x0 + ntap_x1) / 2, p_mid, contact, contact, "VDD")
    c.add("li", ntap_x0 + tap_w / 2 - half, p_mid - li_long, ntap_x0 + tap_w / 2 + half, p_mid + li_long, "VDD")

    # ptap contacts and the VSS rail
    licon_pitch = contact + rule("licon.2")
    x = edge + rule("licon.7")
    tap_contacts = []
    while x + contact <= width - edge - rule("licon.7") + 1e-9:
        tap_contacts.append(x + half)
        x += licon_pitch
    for cx in tap_contacts:
        c.box("licon", cx, ptap_licon_y0 + half, contact, contact, "VSS")
    c.add("li", 0, 0, width, ptap_li_y1, "VSS")
    mcon_pitch = rule("ct.1") + rule("ct.2")
    x = rule("met1.5") + rule("ct.2") / 2
    while x + rule("ct.1") <= width - rule("ct.2") / 2 + 1e-9:
        c.add("mcon", x, ptap_mcon_y0, x + rule("ct.1"), ptap_li_y1, "VSS")
        x += mcon_pitch
    vss_rail = c.add("met1", 0, 0, width, vss_rail_y1, "VSS")

    # local interconnect wiring
    li_half = rule("li.1") / 2
    c.add("li", a2 - li_half, 0, a2 + li_half, n_mid, "VSS")
    c.add("li", a2 - li_long, n_mid - half, a2 + li_long, n_mid + half, "VSS")
    c.add("li", a1 - li_half, n_mid - li_long, a1 + li_half, p_low + li_long, "Q")
    c.add("li", a1 - li_half, wwl_y - li_half, g3 + half, wwl_y + li_half, "Q")
    qb_li_y0 = p_low + li_long + rule("li.3")
    c.add("li", a3 - li_half, n_mid - li_long, a3 + li_half, qb_li_y0 + rule("li.1"), "QB")
    c.add("li", a3_pull_up - half, p_high - li_long, a3 + li_half, qb_li_y0 + rule("li.1"), "QB")
    c.add("li", qb_x - half, qb_li_y0, a3 + li_half, qb_li_y0 + rule("li.1"), "QB")
    c.add("li", qb_x - half, qb_y, qb_x + half, qb_li_y0 + rule("li.1"), "QB")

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

    # read node join and read bitline
    for x in (a1, a3):
        mcon(x, r_mid, "N1")
    c.add("met1", a1 - half - m1_end, r_mid - half - m1_side, a3 + half + m1_end, r_mid + half + m1_side, "N1")
    for x in (a0, a4):
        mcon(x, r_mid, "RBL")
    rbl_landing = via1(c, a0, r_mid, "RBL")
    via_half = rule("via.1a") / 2 + rule("via.4a")
    c.add("met1", a4 - via_half, rbl_jog_y0, a4 + via_half, r_mid + half + m1_end, "RBL")
    c.add("met1", a0 - via_half, rbl_jog_y0, a0 + via_half, rbl_landing.y1, "RBL")
    c.add("met1", a0 - via_half, rbl_jog_y0, a4 + via_half, rbl_jog_y1, "RBL")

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

    # Supply straps along the column join the rails of every row pair. Their
    # landings touch the cell edge so that mirrored neighbours merge.
    via = rule("via.1a")
    for x, net, at_top in ((a2, "VSS", False), (a4, "VDD", True)):
        c.add("met2", x - m2_half, 0, x + m2_half, height, net)
        edge_gap = max(rule("met2.4"), rule("via.2") / 2)
        via_y0 = height - edge_gap - via if at_top else edge_gap
        c.add("via", x - via / 2, via_y0, x + via / 2, via_y0 + via, net)
        land_y0, land_y1 = (via_y0 - rule("met2.4"), height) if at_top else (0, via_y0 + via + rule("met2.4"))
        c.add("met2", x - via / 2 - rule("met2.5"), land_y0, x + via / 2 + rule("met2.5"), land_y1, net)

    # supply rail and its taps
    ntap_x = (ntap_x0 + ntap_x1) / 2
    for x, y in ((a2, p_low), (ntap_x, p_mid)):
        mcon(x, y, "VDD")
        c.add("met1", x - half - m1_side, y - half - m1_end, x + half + m1_side, height, "VDD")
    vdd_rail = c.add("met1", 0, height - (vss_rail_y1 - 0), width, height, "VDD")
    c.pin("met1", "VDD", vdd_rail)
    c.pin("met1", "VSS", vss_rail)

    # storage nodes, labelled on li for the benches
    c.pin("li", "Q", next(r for r in c.rects if r.layer == "li" and r.net == "Q"))
    c.pin("li", "QB", next(r for r in c.rects if r.layer == "li" and r.net == "QB"))

    c.add("boundary", 0, 0, width, height)
    return c, width, height


def bitcell8t(sizes: Sizes = Sizes()) -> Built:
    canvas, width, height = draw(sizes)
    devices = {}
    for line in netlist(sizes).splitlines():
        if line.startswith("X"):
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            devices[fields[0][1:]] = {"class": "unmatched", "model": fields[5], "w": float(values["w"]),
                                      "l": float(values["l"]), "nf": int(values["nf"]),
                                      "terminals": dict(zip("dgsb", fields[1:5]))}
    manifest = {
        "cell": "bitcell8t",
        "grid_um": 0.005,
        "pitch_um": [width, height],
        "ports": PORTS,
        "internal": ["N1"],
        "devices": devices,
        "groups": [],
        "rings": [],
    }
    return Built("bitcell8t", canvas.cell(), netlist(sizes), pins=canvas.pins, manifest=manifest)


def bitcell8t_array(rows: int, cols: int, sizes: Sizes = Sizes()) -> Built:
    canvas, width, height = draw(sizes)
    return tile(canvas.cell(), netlist(sizes), PORTS, canvas.pins, width, height, rows, cols,
                name=f"bitcell8t_{rows}x{cols}", row_ports=["WWL", "RWL"],
                column_ports=["WBL", "WBLB", "RBL"], node_ports=["Q", "QB"])
