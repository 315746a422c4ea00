"""Matched pairs and mirrors"""

from vestile.cells.base import Built
from vestile.layout.shapes import Canvas
from vestile.netlist import Device, subckt
from vestile.primitives.pattern import PatternError, Placement, parse_ratio, place
from vestile.primitives.rows import MODELS, RINGS, RowDrawer, Terminals, check_size, guard_ring_shapes
from vestile.tech.sky130 import rule, snap

__all__ = ["PatternError", "diff_pair", "pair", "mirror", "guard_ring"]

BULK = {"nfet": "VSS", "pfet": "VDD"}


def _check_ring(ring, device):
    if ring not in RINGS:
        raise ValueError(f"ring '{ring}' must be ptap or ntap")
    wanted = "ptap" if device == "nfet" else "ntap"
    if ring != wanted:
        raise ValueError(f"a {device} row takes a {wanted} ring, not {ring}")


def _check_device(device):
    if device not in MODELS:
        raise ValueError(f"device '{device}' must be nfet or pfet")


def _centroids(gates):
    result = {}
    for device, boxes in gates.items():
        area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
        cx = sum((x0 + x1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) / area
        cy = sum((y0 + y1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) / area
        result[device] = (round(cx, 6), round(cy, 6))
    return result


def _build(name, device, finger, l, placement, terminals, dummies, ring, ports, single=False):
    canvas = Canvas(name)
    bulk = BULK[device]
    drawer = RowDrawer(canvas, device, finger, l, bulk)

    # count the tracks on each side of a row
    top = {t.gate for t in terminals.values() if t.side == "top"}
    top |= {t.drain for t in terminals.values() if t.side == "bottom"} | {t.source for t in terminals.values()}
    bottom = {t.gate for t in terminals.values() if t.side == "bottom"}
    bottom |= {t.drain for t in terminals.values() if t.side == "top"}
    bottom |= {t.source for t in terminals.values()
               if {other.side for other in terminals.values() if other.source == t.source} == {"top", "bottom"}}

    # draw and route each row above the last
    y0 = 0.0
    ends = []
    for units in placement.rows:
        ends.append(drawer.row(units, terminals, dummies, y0, single))
        drawer.route(y0, y0 + finger)
        top_track = y0 + finger + drawer.pad_offset + (len(top) - 1) * drawer.track_pitch
        y0 = snap(top_track + drawer.track_pitch + drawer.pad_offset + (len(bottom) - 1) * drawer.track_pitch)
    ring_info = drawer.finish(ports, ring)

    # shift so that the drawn box starts at the origin
    left, bottom_edge, _, _ = canvas.bbox()
    if device == "pfet":
        well = ring_info["outer"]
        grow = rule("difftap.10")
        canvas.add("nwell", well[0] - grow, well[1] - grow, well[2] + grow, well[3] + grow, bulk)
        left, bottom_edge, _, _ = canvas.bbox()
    shifted = canvas.moved(-left, -bottom_edge)

    def moved(boxes):
        return [(x0 - left, y0_ - bottom_edge, x1 - left, y1 - bottom_edge) for x0, y0_, x1, y1 in boxes]

    gates = {device_name: moved(boxes) for device_name, boxes in drawer.drawn.gates.items()}
    drains = {device_name: moved(boxes) for device_name, boxes in drawer.drawn.drains.items()}

    # netlist: matched devices, then every dummy finger as a shorted device
    model = MODELS[device]
    devices = []
    for letter, t in terminals.items():
        fingers = len(drawer.drawn.gates[letter])
        devices.append(Device(letter, model, t.drain, t.gate, t.source, bulk, snap(finger * fingers), l, fingers))
    dummy_ends = []
    for row_ends in ends:
        for end in row_ends:
            dummy_ends += [end] * dummies
    for index, end in enumerate(dummy_ends):
        devices.append(Device(f"DUMMY{index}", model, end, bulk, end, bulk, finger, l, 1))
    spice = subckt(name, ports + [bulk], devices)

    manifest = {
        "cell": name,
        "grid_um": 0.005,
        "kind": device,
        "ports": ports + [bulk],
        "devices": {},
        "groups": [{"name": "matched", "devices": sorted(terminals)}],
        "rings": [{"name": "ring", "kind": ring, "net": bulk,
                   "encloses": sorted(terminals) + [f"DUMMY{i}" for i in range(len(dummy_ends))]}],
        "rows": [list(units) for units in placement.rows],
    }
    for letter, t in terminals.items():
        manifest["devices"][letter] = {"class": "matched", "group": "matched", "model": model,
                                       "w": snap(finger * len(drawer.drawn.gates[letter])), "l": l,
                                       "nf": len(drawer.drawn.gates[letter]),
                                       "terminals": {"d": t.drain, "g": t.gate, "s": t.source, "b": bulk}}
    for index, end in enumerate(dummy_ends):
        manifest["devices"][f"DUMMY{index}"] = {"class": "dummy", "model": model, "w": finger, "l": l, "nf": 1,
                                                "terminals": {"d": end, "g": bulk, "s": end, "b": bulk}}

    return Built(name, shifted.cell(), spice, pins=shifted.pins, manifest=manifest, centroids=_centroids(gates),
                 drains=drains, canvas=shifted)


def pair(kind="diffpair", w=2.0, l=0.5, nf=4, pattern="ABBA", dummies=1, ring=None, device="nfet",
         name=None, kit="sky130") -> Built:
    """Two matched devices: a differential pair on a common source, or a cross pair with its own sources."""
    if kind not in ("diffpair", "cross"):
        raise ValueError(f"pair kind '{kind}' must be diffpair or cross")
    _check_device(device)
    check_size(w, l, nf, kit, device, name or kind)
    ring = ring or ("ptap" if device == "nfet" else "ntap")
    _check_ring(ring, device)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies={dummies} must be a whole number of at least 0")
    # Two fingers give each device a single unit, which no row can centre, so
    # they are placed as a quad of single fingers with the sources inside.
    single = nf == 2
    if single and dummies:
        raise ValueError("a two-finger pair is drawn as a quad of single fingers, which takes no dummies; "
                         "use dummies=0 or nf=4")
    if single:
        place(pattern, {"A": 2, "B": 2})
        placement = Placement((("A", "B"), ("B", "A")))
    else:
        placement = place(pattern, {"A": nf // 2, "B": nf // 2})
    if kind == "diffpair":
        terminals = {"A": Terminals("DA", "GA", "S", "top"), "B": Terminals("DB", "GB", "S", "bottom")}
        ports = ["DA", "DB", "GA", "GB", "S"]
    else:
        terminals = {"A": Terminals("DA", "GA", "SA", "top"), "B": Terminals("DB", "GB", "SB", "bottom")}
        ports = ["DA", "DB", "GA", "GB", "SA", "SB"]
    name = name or ("diffpair" if kind == "diffpair" else "crosspair")
    return _build(name, device, snap(w / nf), l, placement, terminals, dummies, ring, ports, single)


def diff_pair(w=2.0, l=0.5, nf=4, pattern="ABBA", dummies=1, ring=None, device="nfet", name=None,
              kit="sky130") -> Built:
    return pair("diffpair", w, l, nf, pattern, dummies, ring, device, name or "diffpair", kit)


def mirror(ratio="1:2", w=4.0, l=1.0, nf=8, pattern="ABAB", dummies=1, ring=None, kind="nfet",
           name=None, kit="sky130") -> Built:
    """A diode-connected reference A of w over nf fingers and an output B scaled by the ratio."""
    _check_device(kind)
    ring = ring or ("ptap" if kind == "nfet" else "ntap")
    a, b = parse_ratio(ratio)
    check_size(w, l, nf, kit, kind, name or "mirror")
    _check_ring(ring, kind)
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"dummies={dummies} must be a whole number of at least 0")
    units = nf // 2
    if units % a:
        raise PatternError(f"ratio {ratio} needs the reference's {units} units to be a multiple of {a}")
    placement = place(pattern, {"A": units, "B": units * b // a}, {"A": 1, "B": 1} if a == b else
                      {"A": a if units % a == 0 else 1, "B": b})
    terminals = {"A": Terminals("DA", "DA", "S", "top"), "B": Terminals("DB", "DA", "S", "bottom")}
    name = name or f"mirror_{a}to{b}"
    return _build(name, kind, snap(w / nf), l, placement, terminals, dummies, ring, ["DA", "DB", "S"])


def guard_ring(kind, around, net=None) -> dict:
    """Draw a closed ptap or ntap ring around a Canvas or around the box (x0, y0, x1, y1)."""
    if kind not in RINGS:
        raise ValueError(f"ring '{kind}' must be ptap or ntap")
    canvas = around if isinstance(around, Canvas) else Canvas("ring")
    box = canvas.bbox() if isinstance(around, Canvas) else around
    return guard_ring_shapes(canvas, kind, box, net or ("VSS" if kind == "ptap" else "VDD"))
