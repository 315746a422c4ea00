"""Layout check cases"""

import json
import sys
from pathlib import Path

import gdstk

from vestile.layout.manifest import union
from vestile.layout.shapes import Canvas
from vestile.tech import sky130

LENGTH = 0.5
FINGER = 0.5
CONTACT = 0.17
HALF = CONTACT / 2
GAP = 0.055
END = 0.04
ENDCAP = 0.13
PAD = HALF + 0.08
PAD_OFFSET = 0.19 + HALF
LI_END = 0.08
CLEARANCE = 0.27
TAP = CONTACT + 2 * 0.06
IMPLANT = 0.125
TAP_END = 0.12
STEP = sky130.GRID

# drain, gate and source of each device, and the side of its gate contacts
NETS = {"A": ("DA", "GA", "S"), "B": ("DB", "GB", "S"), "C": ("DC", "GC", "S")}
SIDES = {"A": "top", "B": "bottom", "C": "top", "dummy": "bottom"}


def _columns(units, dummies):
    """Nodes and gates along a row of two-finger units that share their sources."""
    columns, pads = [], []
    for unit in units:
        drain, gate, source = NETS[unit]
        if not columns:
            columns.append({"node": source})
        first = len(columns)
        columns += [{"gate": unit}, {"node": drain, "owner": unit}, {"gate": unit}, {"node": source}]
        pads.append((unit, [first, first + 2], first + 1))
    if dummies:
        end = columns[0]["node"]
        columns = [{"node": end}, {"gate": "dummy"}] + columns + [{"gate": "dummy"}, {"node": end}]
        pads = [(unit, [index + 2 for index in gates], drain + 2) for unit, gates, drain in pads]
        pads = [("dummy", [1], 1)] + pads + [("dummy", [len(columns) - 2], len(columns) - 2)]
    return columns, pads


def _row(canvas, columns, pads, x_start=0.0, offset=None, wide=None):
    """Draw a row, each device moved by offset[device] and its drains widened by wide[device]."""
    offset, wide = offset or {}, wide or {}

    # place along x
    x = x_start + END
    for column in columns:
        if "node" in column:
            column["x"] = x + HALF
            x += CONTACT + GAP
        else:
            column["x"] = x
            x += LENGTH + GAP
    right = columns[-1]["x"] + HALF + END

    # move and widen each device
    for index, column in enumerate(columns):
        device = column.get("gate") or column.get("owner")
        dx, dy = offset.get(device, (0.0, 0.0))
        column["x"] += dx
        column["y"] = dy
        extra = wide.get(column.get("gate"), 0.0) / 2
        if extra:
            after = columns[index + 1] if index + 1 < len(columns) else {}
            column["x"] += -extra if after.get("owner") == column["gate"] else extra

    # draw diffusion under each gate, from contact centre to contact centre
    for index, column in enumerate(columns):
        if "gate" not in column:
            continue
        x0 = x_start if index == 1 else columns[index - 1]["x"]
        x1 = right if index == len(columns) - 2 else columns[index + 1]["x"]
        canvas.add("diff", x0, column["y"], x1, column["y"] + FINGER)
    canvas.add("nsdm", x_start - IMPLANT, -IMPLANT, right + IMPLANT, FINGER + IMPLANT)

    # contact every source and drain
    for column in columns:
        if "node" in column:
            cx, cy = column["x"], FINGER / 2 + column["y"]
            canvas.box("licon", cx, cy, CONTACT, CONTACT, column["node"])
            canvas.box("li", cx, cy, CONTACT, CONTACT + 2 * LI_END, column["node"])
            canvas.label("li", column["node"], cx, cy)

    # draw the gates and a contacted poly bar on their side
    dummy_pads = []
    for device, gates, contact in pads:
        net = "VSS" if device == "dummy" else NETS[device][1]
        dy = columns[gates[0]]["y"]
        if SIDES[device] == "top":
            pad_y = FINGER + dy + PAD_OFFSET
        else:
            pad_y = dy - PAD_OFFSET
        for index in gates:
            x0 = columns[index]["x"]
            canvas.add("poly", x0, min(dy - ENDCAP, pad_y), x0 + LENGTH, max(FINGER + dy + ENDCAP, pad_y), net)
        bar_x0 = columns[gates[0]]["x"]
        bar_x1 = columns[gates[-1]]["x"] + LENGTH
        canvas.add("poly", bar_x0, pad_y - PAD, bar_x1, pad_y + PAD, net)
        cx = columns[contact]["x"] + (LENGTH / 2 if len(gates) == 1 else 0.0)
        canvas.box("licon", cx, pad_y, CONTACT, CONTACT, net)
        canvas.box("li", cx, pad_y, 2 * PAD, CONTACT, net)
        if device == "dummy":
            dummy_pads.append((cx, pad_y))
        else:
            canvas.label("li", net, cx, pad_y)
    return dummy_pads


def _ring(canvas, gap=False, corner=False, implant=True):
    """A ptap ring around everything drawn so far, on VSS."""
    x0, y0, x1, y1 = canvas.bbox()
    x0, y0, x1, y1 = x0 - CLEARANCE, y0 - CLEARANCE, x1 + CLEARANCE, y1 + CLEARANCE
    ox0, oy0, ox1, oy1 = x0 - TAP, y0 - TAP, x1 + TAP, y1 + TAP
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]

    # open the right side by one grid step, or let the left side meet the others at corners
    taps = list(sides)
    if gap:
        middle = round((y0 + y1) / 2 / STEP) * STEP
        taps[3:] = [(x1, y0, ox1, middle), (x1, middle + STEP, ox1, y1)]
    if corner:
        taps[:2] = [(x0, oy0, ox1, y0), (x0, y1, ox1, oy1)]

    # draw tap, implant and li
    for side in taps:
        canvas.add("tap", *side, "VSS")
    if implant:
        for sx0, sy0, sx1, sy1 in sides:
            canvas.add("psdm", sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
    for side in sides:
        canvas.add("li", *side, "VSS")
    canvas.label("li", "VSS", (ox0 + ox1) / 2, (oy0 + y0) / 2)

    # contact each side along its middle
    pitch = 2 * CONTACT
    for sx0, sy0, sx1, sy1 in sides:
        cx, cy = (sx0 + sx1) / 2, (sy0 + sy1) / 2
        along_x = sx1 - sx0 > sy1 - sy0
        length = (sx1 - sx0) if along_x else (sy1 - sy0)
        count = max(int((length - 2 * TAP_END - CONTACT) / pitch) + 1, 1)
        for index in range(count):
            shift = (index - (count - 1) / 2) * pitch
            if along_x:
                canvas.box("licon", cx + shift, cy, CONTACT, CONTACT, "VSS")
            else:
                canvas.box("licon", cx, cy + shift, CONTACT, CONTACT, "VSS")
    return (x0, y0, x1, y1), (ox0, oy0, ox1, oy1)


def draw(name, dummies=False, offset=None, wide=None, ring="closed", outside=False):
    """An ABBA pair of two-finger units in a ptap ring that is closed, or has a gap, corners or no implant."""
    canvas = Canvas(name)
    columns, pads = _columns("ABBA", dummies)
    dummy_pads = _row(canvas, columns, pads, offset=offset, wide=wide)
    inner, outer = _ring(canvas, gap=ring == "gap", corner=ring == "corner", implant=ring != "bare")

    # tie the dummy gates down to the ring
    for cx, pad_y in dummy_pads:
        canvas.add("li", cx - HALF, inner[1] - HALF, cx + HALF, pad_y, "VSS")

    # place C to the right of the ring
    if outside:
        columns, pads = [{"node": "S"}, {"gate": "C"}, {"node": "DC", "owner": "C"}], [("C", [1], 1)]
        _row(canvas, columns, pads, x_start=outer[2] + 1.0)
    return canvas


def manifest(name, dummies=False, outside=False, enclosed=None, cell=None):
    devices = {}
    for device in ("A", "B"):
        drain, gate, source = NETS[device]
        devices[device] = {"class": "matched", "group": "matched", "nf": 4,
                           "terminals": {"d": drain, "g": gate, "s": source, "b": "VSS"}}
    dummy_names = [f"DUMMY{index}" for index in range(2)] if dummies else []
    for dummy in dummy_names:
        devices[dummy] = {"class": "dummy", "nf": 1, "terminals": {"d": "S", "g": "VSS", "s": "S", "b": "VSS"}}
    if outside:
        drain, gate, source = NETS["C"]
        devices["C"] = {"class": "unmatched", "nf": 1,
                        "terminals": {"d": drain, "g": gate, "s": source, "b": "VSS"}}
    encloses = ["A", "B", *dummy_names, *(enclosed or [])]
    return {"cell": cell or name, "grid_um": STEP, "kind": "nfet",
            "devices": devices,
            "groups": [{"name": "matched", "devices": ["A", "B"]}],
            "rings": [{"name": "ring", "kind": "ptap", "net": "VSS", "encloses": encloses}]}


def _pair(name, **options):
    return draw(name, **options), manifest(name)


def _renamed_gate(name):
    data = manifest(name)
    data["devices"]["B"]["terminals"]["g"] = "GB_N"
    return draw(name), data


def _without(layer):
    def case(name):
        canvas = draw(name)
        canvas.rects = [shape for shape in canvas.rects if shape.layer != layer]
        return canvas, manifest(name)
    return case


UNIT_SPACING = 2.0


def _units(name, joined=False, shared_gate=False):
    """Two instances of a one-device cell whose drain is labelled only inside it, as the bitcell's Q is."""
    child = Canvas("unit")
    columns, pads = [{"node": "S"}, {"gate": "A"}, {"node": "DA", "owner": "A"}], [("A", [1], 1)]
    _row(child, columns, pads)
    drain_x = columns[2]["x"]

    # keep the drain label in the unit and move the gate and source labels up to the top cell
    gates = ["G", "G"] if shared_gate else ["G0", "G1"]
    lifted = [label for label in child.labels if label[1] != "DA"]
    child.labels = [label for label in child.labels if label[1] == "DA"]
    unit = child.cell()
    top = Canvas(name)
    for index in range(2):
        x = index * UNIT_SPACING
        top.place(unit, (x, 0.0))
        for layer, text, lx, ly in lifted:
            top.label(layer, gates[index] if text == "GA" else text, lx + x, ly)

    # join the two drains under the row, which no manifest of two units allows
    if joined:
        low, high = -0.6, -0.45
        for x in (drain_x, drain_x + UNIT_SPACING):
            top.add("li", x - HALF, low, x + HALF, FINGER / 2)
        top.add("li", drain_x - HALF, low, drain_x + UNIT_SPACING + HALF, high)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top.cell(), unit)
    unit_manifest = {"cell": "unit", "grid_um": STEP, "ports": ["DA", "GA", "S"],
                     "devices": {"A": {"class": "unmatched", "nf": 1,
                                       "terminals": {"d": "DA", "g": "GA", "s": "S", "b": "VSS"}}},
                     "groups": [], "rings": []}
    placed = [(unit_manifest, f"X{index}_", {"GA": gates[index], "S": "S"}) for index in range(2)]
    return library, union(name, [*sorted(set(gates)), "S"], placed)


def _alike(name):
    """The pair with B on the nets of A, so that the two devices of the group cannot be told apart."""
    canvas = draw(name)
    renamed = {"DB": "DA", "GB": "GA"}
    canvas.labels = [(layer, renamed.get(text, text), x, y) for layer, text, x, y in canvas.labels]
    data = manifest(name)
    data["devices"]["B"]["terminals"] = dict(data["devices"]["A"]["terminals"])
    return canvas, data


def _two_pairs(name, right_first=False):
    """Two ringed pairs side by side whose tied dummies have the same terminals in both."""
    canvas = Canvas(name)
    placed = []
    for index, side in enumerate("LR"):
        part = draw(name, dummies=True)
        width = part.bbox()[2] - part.bbox()[0]
        part = part.moved(index * (width + 1.0), 0.0)
        nets = {net: f"{net}{index}" for net in ("DA", "DB", "GA", "GB")}
        canvas.rects += part.rects
        canvas.labels += [(layer, nets.get(text, text), x, y) for layer, text, x, y in part.labels]
        placed.append((manifest(name, dummies=True), f"{side}_", {**nets, "S": "S", "VSS": "VSS"}))
    if right_first:
        placed.reverse()
    ports = [f"{net}{index}" for index in range(2) for net in ("DA", "DB", "GA", "GB")] + ["S", "VSS"]
    return canvas, union(name, ports, placed)


def _emptied(name):
    data = manifest(name)
    data["devices"], data["groups"], data["rings"] = {}, [], []
    return draw(name), data


def _garbled(name):
    data = manifest(name)
    del data["devices"]["B"]["terminals"]
    return draw(name), data


CASES = {
    "pair": _pair,
    "offset_x_one_step": lambda name: _pair(name, offset={"B": (STEP, 0.0)}),
    "offset_x_two_steps": lambda name: _pair(name, offset={"B": (2 * STEP, 0.0)}),
    "offset_y_one_step": lambda name: _pair(name, offset={"B": (0.0, STEP)}),
    "offset_y_two_steps": lambda name: _pair(name, offset={"B": (0.0, 2 * STEP)}),
    "drain_a_wider": lambda name: _pair(name, wide={"A": 2 * STEP}),
    "drain_b_wider": lambda name: _pair(name, wide={"B": 2 * STEP}),
    "ring_gap": lambda name: _pair(name, ring="gap"),
    "ring_corner": lambda name: _pair(name, ring="corner"),
    "ring_bare": lambda name: _pair(name, ring="bare"),
    "ring_outside": lambda name: (draw(name, outside=True), manifest(name, outside=True)),
    "ring_misses": lambda name: (draw(name, outside=True), manifest(name, outside=True, enclosed=["C"])),
    "dummies": lambda name: (draw(name, dummies=True), manifest(name, dummies=True)),
    "dummies_unlisted": lambda name: (draw(name, dummies=True), manifest(name)),
    "gate_renamed": _renamed_gate,
    "no_diffusion": _without("diff"),
    "missing_manifest": lambda name: (draw(name), None),
    "empty_gds": lambda name: (None, manifest(name)),
    "no_cells": lambda name: (gdstk.Library(), manifest(name)),
    "wrong_cell": lambda name: (draw(name), manifest(name, cell="pair_other")),
    "pair_alike": _alike,
    "two_pairs": _two_pairs,
    "two_pairs_right_first": lambda name: _two_pairs(name, right_first=True),
    "no_devices": _emptied,
    "no_terminals": _garbled,
    "units_apart": _units,
    "units_joined": lambda name: _units(name, joined=True),
    "units_one_gate": lambda name: _units(name, shared_gate=True),
    "units_one_gate_joined": lambda name: _units(name, joined=True, shared_gate=True),
}


def write(root, name) -> list[Path]:
    """Write the GDS and manifest of one case under root/gds and root/manifest."""
    root = Path(root)
    layout, data = CASES[name](name)
    gds = root / "gds" / f"{name}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    if layout is None:
        gds.write_bytes(b"")
    else:
        library = layout if isinstance(layout, gdstk.Library) else gdstk.Library(unit=1e-6, precision=1e-9)
        if isinstance(layout, Canvas):
            library.add(layout.cell())
        library.write_gds(str(gds))
    written = [gds]
    if data is not None:
        path = root / "manifest" / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=2) + "\n")
        written.append(path)
    return written


def write_layer_map(path, bad_line=None, omit=()) -> Path:
    """A map of the kit's layers, one 'name layer/datatype' a line, with an optional bad line."""
    lines = [f"{name} {layer}/{datatype}" for name, (layer, datatype) in sky130.LAYERS.items()
             if name not in omit]
    if bad_line:
        lines.append(bad_line)
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv) -> int:
    if not argv or argv[0] in ("-h", "--help"):
        print(f"usage: check_cases.py ROOT [NAME ...]\ncases: {', '.join(CASES)}")
        return 0 if argv else 2
    root, names = argv[0], argv[1:] or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"check_cases.py: no case {', '.join(unknown)}", file=sys.stderr)
        return 2
    for name in names:
        for path in write(root, name):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
