"""Centroid and ring proof from the GDS"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vestile.tech import sky130

GRID = sky130.GRID
DRAWN = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "nsdm", "psdm", "nwell"]
TEXT = {"li": [sky130.LABELS["li"], sky130.PINS["li"]],
        "met1": [sky130.LABELS["met1"], sky130.PINS["met1"]],
        "met2": [sky130.LABELS["met2"], sky130.PINS["met2"]]}


class CheckError(Exception):
    """An input the check cannot read, which fails the check."""


@dataclass
class Report:
    cell: str
    lines: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def ok(self, text):
        self.lines.append(f"pass  {text}")

    def fail(self, text):
        self.lines.append(f"FAIL  {text}")
        self.failures.append(text)

    @property
    def passed(self):
        return not self.failures


def read_layer_map(path=None) -> dict:
    """Layer numbers by name, from the technology data or from a map file of 'name layer/datatype' lines."""
    if path is None:
        return dict(sky130.LAYERS)
    layers = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read layer map {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        parts = line.split()
        if len(parts) != 2 or "/" not in parts[1]:
            raise CheckError(f"{path}:{number}: expected 'name layer/datatype', found '{line}'")
        try:
            layer, datatype = (int(value) for value in parts[1].split("/"))
        except ValueError:
            raise CheckError(f"{path}:{number}: layer '{parts[1]}' is not two numbers") from None
        layers[parts[0]] = (layer, datatype)
    return layers


def read_manifest(path) -> dict:
    try:
        manifest = json.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read manifest {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"manifest {path} is not JSON: {error}") from None
    for key in ("cell", "devices", "groups", "rings"):
        if key not in manifest:
            raise CheckError(f"manifest {path} has no '{key}'")
    for name, device in manifest["devices"].items():
        terminals = device.get("terminals")
        if not isinstance(terminals, dict) or not {"d", "g", "s"} <= set(terminals):
            raise CheckError(f"manifest {path}: device {name} has no d, g and s terminals")
        if device.get("class") not in ("matched", "unmatched", "dummy"):
            raise CheckError(f"manifest {path}: device {name} has class {device.get('class')!r}")
    for ring in manifest["rings"]:
        if ring.get("kind") not in ("ptap", "ntap"):
            raise CheckError(f"manifest {path}: ring {ring.get('name')} has kind {ring.get('kind')!r}, "
                             "not ptap or ntap")
        if not isinstance(ring.get("encloses"), list):
            raise CheckError(f"manifest {path}: ring {ring.get('name')} has no list of devices it encloses")
    return manifest


def _region(layout, top, layers, name):
    if name not in layers:
        raise CheckError(f"the layer map has no '{name}'")
    index = layout.find_layer(*layers[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


class Extraction:
    """Nets of the flattened cell, with net names from the labels."""

    def __init__(self, layout, top, layers):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.dbu = layout.dbu
        regions = {}
        for name in DRAWN:
            if name in layers and layout.find_layer(*layers[name]) is not None:
                regions[name] = self.l2n.make_layer(layout.find_layer(*layers[name]), name)
            else:
                regions[name] = self.l2n.make_layer(name)
        self.poly = regions["poly"]
        self.tap = regions["tap"]
        self.gates = regions["poly"] & regions["diff"]
        self.sd = regions["diff"] - regions["poly"]
        self.l2n.register(self.gates, "gate")
        self.l2n.register(self.sd, "sd")

        # connect the stack from diffusion and poly up to metal 2
        chain = [("sd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
                 ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
        named = {"sd": self.sd, **regions}
        for name in ("sd", "poly", "tap", "licon", "li", "mcon", "met1", "via", "met2"):
            self.l2n.connect(named[name])
        for a, b in chain:
            self.l2n.connect(named[a], named[b])
        for conductor, purposes in TEXT.items():
            for layer, datatype in purposes:
                index = layout.find_layer(layer, datatype)
                if index is not None:
                    text = self.l2n.make_text_layer(index, f"{conductor}_{layer}_{datatype}")
                    self.l2n.connect(named[conductor], text)
        self.l2n.extract_netlist()

    def net_at(self, region, x, y):
        net = self.l2n.probe_net(region, db.DPoint(x, y))
        if net is None:
            return None
        return net.expanded_name()


def _um(box, dbu):
    return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu


def check(cell: str, root="build", layer_map=None) -> Report:
    root = Path(root)
    report = Report(cell)
    try:
        layers = read_layer_map(layer_map)
        manifest = read_manifest(root / "manifest" / f"{cell}.json")
        gds = root / "gds" / f"{cell}.gds"
        if not gds.is_file():
            raise CheckError(f"cannot read {gds}: no such file")
        layout = db.Layout()
        try:
            layout.read(str(gds))
        except RuntimeError as error:
            raise CheckError(f"cannot read {gds}: {error}") from None
        if not layout.has_cell(manifest["cell"]):
            raise CheckError(f"{gds} has no cell '{manifest['cell']}' that the manifest names")
        top = layout.cell(manifest["cell"])
        for name in ("diff", "poly"):
            if name not in layers or layout.find_layer(*layers[name]) is None:
                raise CheckError(f"{gds} has no {name} layer ({'/'.join(map(str, layers.get(name, ('?', '?'))))})")
        if manifest["rings"] and "tap" not in layers:
            raise CheckError("the layer map has no tap layer, but the manifest names rings")
        _check(report, manifest, layout, top, layers)
    except CheckError as error:
        report.fail(str(error))
    return report


def _check(report, manifest, layout, top, layers):
    dbu = layout.dbu
    nets = Extraction(layout, top, layers)
    sd = _region(layout, top, layers, "diff") - _region(layout, top, layers, "poly")
    gates = _region(layout, top, layers, "poly") & _region(layout, top, layers, "diff")

    # assign every gate to a device by its terminals
    assigned = {name: [] for name in manifest["devices"]}
    internal = set(manifest.get("internal", []))
    ports = set(manifest.get("ports", [])) - internal
    bound = {}
    for polygon in gates.each():
        box = polygon.bbox()
        x0, y0, x1, y1 = _um(box, dbu)
        cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
        gate_net = nets.net_at(nets.poly, cx, cy)
        sides = []
        for piece in sd.interacting(db.Region(polygon)).each():
            px, py = _inside(piece, dbu)
            sides.append((nets.net_at(nets.sd, px, py), piece))
        if len(sides) != 2:
            report.fail(f"gate at ({cx:.3f}, {cy:.3f}) has {len(sides)} diffusion sides, not 2")
            continue
        wanted = sorted(net or "" for net, _ in sides)
        matches = [name for name, device in manifest["devices"].items()
                   if _fits(device["terminals"], gate_net, wanted, internal, bound, ports)]
        if not matches:
            report.fail(f"gate at ({cx:.3f}, {cy:.3f}) with gate {gate_net} and diffusions "
                        f"{wanted[0]}, {wanted[1]} belongs to no device of the manifest")
            continue
        # identical dummies share their gates in order
        name = min(matches, key=lambda candidate: len(assigned[candidate]))
        _bind(manifest["devices"][name]["terminals"], gate_net, wanted, internal, bound, ports)
        assigned[name].append((polygon, x0, y0, x1, y1, sides))

    gate_count = sum(len(found) for found in assigned.values())
    if gate_count and gate_count == gates.count():
        report.ok(f"{gate_count} gates belong to {len(manifest['devices'])} devices of the manifest")
    for name, device in manifest["devices"].items():
        found, wanted = len(assigned[name]), device.get("nf", len(assigned[name]))
        if found == 0:
            report.fail(f"device {name} of the manifest has no gate")
        elif found != wanted:
            report.fail(f"device {name} has {found} gates, the manifest says nf={wanted}")

    for group in manifest["groups"]:
        _centroids(report, group, assigned)
        _drains(report, group, manifest, assigned, dbu)
    for ring in manifest["rings"]:
        _ring(report, ring, manifest, assigned, layout, top, layers, dbu, nets)


def _inside(polygon, dbu):
    """A point inside a polygon, in um: its box centre, or else the centre of its first trapezoid."""
    centre = polygon.bbox().center()
    if polygon.inside(centre):
        return centre.x * dbu, centre.y * dbu
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        point = piece.bbox().center()
        if polygon.inside(point):
            return point.x * dbu, point.y * dbu
    raise CheckError(f"no point found inside the diffusion at {polygon.bbox()}")


def _same(terminal, net, internal, bound, ports):
    """A manifest net against an extracted one; an internal net binds to one unlabelled net."""
    if terminal not in internal:
        return terminal == net
    return net not in ports and bound.get(terminal, net) == net


def _fits(terminals, gate_net, sides, internal, bound, ports):
    if not _same(terminals["g"], gate_net, internal, bound, ports):
        return False
    first, second = sides
    d, s = terminals["d"], terminals["s"]
    return ((_same(d, first, internal, bound, ports) and _same(s, second, internal, bound, ports))
            or (_same(d, second, internal, bound, ports) and _same(s, first, internal, bound, ports)))


def _bind(terminals, gate_net, sides, internal, bound, ports):
    first, second = sides
    d, s = terminals["d"], terminals["s"]
    pairs = [(terminals["g"], gate_net)]
    if _same(d, first, internal, bound, ports) and _same(s, second, internal, bound, ports):
        pairs += [(d, first), (s, second)]
    else:
        pairs += [(d, second), (s, first)]
    for terminal, net in pairs:
        if terminal in internal:
            bound.setdefault(terminal, net)


def centroid(boxes):
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
    if area <= 0:
        raise CheckError("a device has no gate area")
    return (sum((x0 + x1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) / area,
            sum((y0 + y1) / 2 * (x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes) / area)


def _centroids(report, group, assigned):
    points = {}
    for name in group["devices"]:
        if not assigned.get(name):
            report.fail(f"group {group['name']}: device {name} has no gate")
            return
        points[name] = centroid([(x0, y0, x1, y1) for _, x0, y0, x1, y1, _ in assigned[name]])
    names = list(points)
    text = ", ".join(f"{name} ({points[name][0]:.4f}, {points[name][1]:.4f})" for name in names)
    worst_x = max(points[a][0] for a in names) - min(points[a][0] for a in names)
    worst_y = max(points[a][1] for a in names) - min(points[a][1] for a in names)
    line = f"centroids of {group['name']}: {text}; spread ({worst_x * 1000:.1f}, {worst_y * 1000:.1f}) nm"
    tolerance = GRID + 1e-6
    if worst_x <= tolerance and worst_y <= tolerance:
        report.ok(line)
    else:
        report.fail(line + f", more than {GRID * 1000:.0f} nm")


def _drains(report, group, manifest, assigned, dbu):
    figures = {}
    for name in group["devices"]:
        if not assigned.get(name):
            report.fail(f"drains of {group['name']}: device {name} has no gate")
            return
        drain = manifest["devices"][name]["terminals"]["d"]
        pieces = {}
        for *_, sides in assigned[name]:
            for net, piece in sides:
                if net == drain:
                    pieces[piece.bbox().to_s()] = piece
        area = sum(piece.area() for piece in pieces.values()) * dbu * dbu
        perimeter = sum(piece.perimeter() for piece in pieces.values()) * dbu
        fingers = len(assigned[name])
        figures[name] = (area / fingers, perimeter / fingers)
    text = ", ".join(f"{name} {area:.4f} um2 {perimeter:.3f} um" for name, (area, perimeter) in figures.items())
    areas = [value[0] for value in figures.values()]
    perimeters = [value[1] for value in figures.values()]
    line = f"drains of {group['name']} per finger: {text}"
    if max(areas) - min(areas) <= 1e-6 and max(perimeters) - min(perimeters) <= 1e-6:
        report.ok(line)
    else:
        report.fail(line + ", not equal")


def _ring(report, ring, manifest, assigned, layout, top, layers, dbu, nets):
    implant = "psdm" if ring["kind"] == "ptap" else "nsdm"
    other = "nsdm" if implant == "psdm" else "psdm"
    # Split tap that meets only at a corner, because a loop closed through a
    # single point is not a closed ring.
    tap = _region(layout, top, layers, "tap").merged(True, 0)
    loops = [polygon for polygon in tap.each() if polygon.holes() == 1]
    name = ring.get("name", "ring")
    members = ring["encloses"]
    gates = db.Region()
    for member in members:
        if member not in assigned:
            report.fail(f"ring {name} names {member}, which is not a device of the manifest")
            return
        for polygon, *_ in assigned[member]:
            gates.insert(polygon)
    def hole_of(polygon):
        return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)

    holder = None
    for polygon in loops:
        if (gates - hole_of(polygon)).is_empty():
            holder = polygon
            break
    if holder is None:
        if not loops:
            why = "the GDS has no tap at all" if tap.is_empty() else "no tap polygon has a hole"
            report.fail(f"ring {name}: no closed loop of tap ({why})")
            return
        holes = db.Region()
        for polygon in loops:
            holes += hole_of(polygon)
        outside = [member for member in members
                   if any(not (db.Region(p) - holes).is_empty() for p, *_ in assigned[member])]
        report.fail(f"ring {name}: no closed loop of tap encloses every device it must "
                    f"({', '.join(outside) or 'its gates lie in different loops'} outside)")
        return

    # implant over the whole loop and contacts on it
    loop = db.Region(holder)
    bare = loop - _region(layout, top, layers, implant)
    wrong = loop & _region(layout, top, layers, other)
    contacts = _region(layout, top, layers, "licon") & loop
    box = holder.bbox()
    x0, y0, x1, y1 = _um(box, dbu)
    line = (f"ring {name}: closed {ring['kind']} loop ({x0:.3f}, {y0:.3f}) ({x1:.3f}, {y1:.3f}), "
            f"encloses {len(members)} devices, {contacts.count()} contacts")
    px, py = _inside(holder, dbu)
    tap_net = nets.net_at(nets.tap, px, py)
    if tap_net != ring["net"]:
        report.fail(line + f", on net {tap_net}, not {ring['net']}")
    elif not bare.is_empty():
        report.fail(line + f", {implant} missing over {bare.area() * dbu * dbu:.3f} um2 of it")
    elif not wrong.is_empty():
        report.fail(line + f", {other} over part of it")
    elif contacts.is_empty():
        report.fail(line + ", no contact on it")
    else:
        report.ok(line)


def format_report(report: Report) -> str:
    verdict = "PASS" if report.passed else f"FAIL ({len(report.failures)} failures)"
    return "\n".join([f"vestile check {report.cell}", *report.lines, verdict])


def main_check(cell, root="build", layer_map=None) -> int:
    report = check(cell, root, layer_map)
    print(format_report(report))
    return 0 if report.passed else 1

