"""Centroid and ring proof from the GDS"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from vestile.tech import sky130

GRID = sky130.GRID
DRAWN = ["diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4",
         "nsdm", "psdm", "nwell"]
CONDUCTORS = ["sd", "poly", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]
STACK = [("sd", "licon"), ("poly", "licon"), ("tap", "licon"), ("licon", "li"), ("li", "mcon"),
         ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
         ("met3", "via3"), ("via3", "met4")]
TEXT = {name: [sky130.LABELS[name], sky130.PINS[name]] for name in ("li", "met1", "met2", "met3", "met4")}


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


def read_layout(path) -> db.Layout:
    """The GDS at `path`, or a CheckError that says why it cannot be read."""
    if not Path(path).is_file():
        raise CheckError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    return layout


def read_manifest(path) -> dict:
    try:
        manifest = json.loads(Path(path).read_text())
    except OSError as error:
        raise CheckError(f"cannot read manifest {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise CheckError(f"manifest {path} is not JSON: {error}") from None
    if not isinstance(manifest, dict):
        raise CheckError(f"manifest {path} is not a JSON object")
    for key in ("cell", "devices", "groups", "rings"):
        if key not in manifest:
            raise CheckError(f"manifest {path} has no '{key}'")
    if not isinstance(manifest["devices"], dict) or not manifest["devices"]:
        raise CheckError(f"manifest {path} lists no devices, so the check has nothing to prove")
    if not isinstance(manifest.get("internal", []), list):
        raise CheckError(f"manifest {path}: 'internal' is not a list of nets")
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


@dataclass(frozen=True)
class Net:
    """An extracted net: a label of the top cell names it, or else klayout's name tells it apart."""

    name: str
    labelled: bool


class Extraction:
    """Nets of the flattened cell, named only by the labels of its top cell."""

    def __init__(self, layout, top, layers):
        # Copy the cell flat and keep only the top cell's own texts, because a
        # label inside an instance names one instance's net, and every other
        # instance would carry the same name.
        flat = db.Layout()
        flat.dbu = layout.dbu
        cell = flat.create_cell(top.name)
        for name in DRAWN:
            if name in layers and layout.find_layer(*layers[name]) is not None:
                index = layout.find_layer(*layers[name])
                cell.shapes(flat.layer(*layers[name])).insert(db.Region(top.begin_shapes_rec(index)))
        for purposes in TEXT.values():
            for layer, datatype in purposes:
                index = layout.find_layer(layer, datatype)
                if index is not None:
                    target = cell.shapes(flat.layer(layer, datatype))
                    for shape in top.shapes(index).each(db.Shapes.STexts):
                        target.insert(shape)
        self.flat = flat

        # register the layers and the device regions
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
        regions = {}
        for name in DRAWN:
            index = flat.find_layer(*layers[name]) if name in layers else None
            regions[name] = self.l2n.make_layer(index, name) if index is not None else self.l2n.make_layer(name)
        self.poly = regions["poly"]
        self.tap = regions["tap"]
        self.sd = regions["diff"] - regions["poly"]
        self.l2n.register(self.sd, "sd")

        # connect the stack from diffusion and poly up to metal 3
        named = {"sd": self.sd, **regions}
        for name in CONDUCTORS:
            self.l2n.connect(named[name])
        for lower, upper in STACK:
            self.l2n.connect(named[lower], named[upper])
        for conductor, purposes in TEXT.items():
            for layer, datatype in purposes:
                index = flat.find_layer(layer, datatype)
                if index is not None:
                    text = self.l2n.make_text_layer(index, f"{conductor}_{layer}_{datatype}")
                    self.l2n.connect(named[conductor], text)
        self.l2n.extract_netlist()

    def net_at(self, region, x, y):
        net = self.l2n.probe_net(region, db.DPoint(x, y))
        if net is None:
            return None
        return Net(net.expanded_name(), bool(net.name))


class Binding:
    """Internal nets of the manifest, each bound to one unlabelled extracted net and never two to one."""

    def __init__(self, internal):
        self.internal = set(internal)
        self.bound = {}
        self.owner = {}

    def fit(self, pairs):
        """The new bindings that pairs of manifest and extracted nets need, or None if they conflict."""
        bound, owner = {}, {}
        for terminal, net in pairs:
            if net is None:
                return None
            if terminal not in self.internal:
                if not (net.labelled and net.name == terminal):
                    return None
                continue
            if net.labelled:
                return None
            have = self.bound.get(terminal, bound.get(terminal))
            holder = self.owner.get(net, owner.get(net))
            if have is None and holder is None:
                bound[terminal], owner[net] = net, terminal
            elif have != net or holder != terminal:
                return None
        return bound

    def device(self, terminals, gate_net, sides):
        """Every distinct set of new bindings that places a device on a gate with these nets.

        A device whose drain and source are both internal and still free fits
        either way round, and then gives two.
        """
        first, second = sides
        found = []
        for drain, source in ((first, second), (second, first)):
            bound = self.fit([(terminals["g"], gate_net), (terminals["d"], drain), (terminals["s"], source)])
            if bound is not None and bound not in found:
                found.append(bound)
        return found

    def net(self, terminal):
        """The extracted net of a manifest net, or None for an internal net not yet bound."""
        if terminal in self.internal:
            return self.bound.get(terminal)
        return Net(terminal, True)

    def commit(self, bound):
        for terminal, net in bound.items():
            self.bound[terminal] = net
            self.owner[net] = terminal


@dataclass
class Gate:
    polygon: object
    box: tuple
    net: Net | None
    sides: list

    @property
    def centre(self):
        x0, y0, x1, y1 = self.box
        return (x0 + x1) / 2, (y0 + y1) / 2

    @property
    def side_nets(self):
        return [net for net, _ in self.sides]


def _um(box, dbu):
    return box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu


def check(cell: str, root="build", layer_map=None) -> Report:
    root = Path(root)
    report = Report(cell)
    try:
        layers = read_layer_map(layer_map)
        manifest = read_manifest(root / "manifest" / f"{cell}.json")
        gds = root / "gds" / f"{cell}.gds"
        layout = read_layout(gds)
        if not layout.has_cell(manifest["cell"]):
            raise CheckError(f"{gds} has no cell '{manifest['cell']}' that the manifest names")
        top = layout.cell(manifest["cell"])
        for name in ("diff", "poly"):
            if name not in layers or layout.find_layer(*layers[name]) is None:
                raise CheckError(f"{gds} has no {name} layer ({'/'.join(map(str, layers.get(name, ('?', '?'))))})")
        if manifest["rings"] and "tap" not in layers:
            raise CheckError("the layer map has no tap layer, but the manifest names rings")
        for name in CONDUCTORS:
            if name != "sd" and name not in layers:
                raise CheckError(f"the layer map has no '{name}', so the nets cannot be traced")
        _check(report, manifest, layout, top, layers)
    except CheckError as error:
        report.fail(str(error))
    return report


def _check(report, manifest, layout, top, layers):
    dbu = layout.dbu
    nets = Extraction(layout, top, layers)
    sd = _region(layout, top, layers, "diff") - _region(layout, top, layers, "poly")
    gates = _region(layout, top, layers, "poly") & _region(layout, top, layers, "diff")

    # find the nets of every gate
    measured = []
    for polygon in gates.each():
        gate = Gate(polygon, _um(polygon.bbox(), dbu), None, [])
        cx, cy = gate.centre
        gate.net = nets.net_at(nets.poly, cx, cy)
        for piece in sd.interacting(db.Region(polygon)).each():
            px, py = _inside(piece, dbu)
            gate.sides.append((nets.net_at(nets.sd, px, py), piece))
        if len(gate.sides) != 2:
            report.fail(f"gate at ({cx:.3f}, {cy:.3f}) has {len(gate.sides)} diffusion sides, not 2")
            continue
        measured.append(gate)

    # Assign first, pass after pass, every gate that fits one device, because
    # the labelled nets of those gates bind the internal nets that tell the
    # instances of an array apart. Gates that fit only devices with the same
    # terminals come next, fewest candidates first, and each goes to the
    # device whose own group or ring already holds the nearest gate, so that
    # tied dummies of neighbouring primitives stay with their own primitive.
    # Only when none is left does a gate go to the first of several devices.
    devices = manifest["devices"]
    binding = Binding(manifest.get("internal", []))
    assigned = {name: [] for name in devices}
    by_gate = {}
    for name, device in devices.items():
        by_gate.setdefault(device["terminals"]["g"], []).append(name)
    mates = {name: set() for name in devices}
    families = [group["devices"] for group in manifest["groups"]] + [ring["encloses"] for ring in manifest["rings"]]
    for members in families:
        for name in members:
            if name in mates:
                mates[name].update(other for other in members if other != name and other in devices)

    def candidates(net):
        if net is None:
            return []
        if net.labelled:
            return by_gate.get(net.name, [])
        if net in binding.owner:
            return by_gate.get(binding.owner[net], [])
        return [name for name, device in devices.items()
                if device["terminals"]["g"] in binding.internal and device["terminals"]["g"] not in binding.bound]

    def fitting(gate):
        fits = {}
        for name in candidates(gate.net):
            ways = binding.device(devices[name]["terminals"], gate.net, gate.side_nets)
            if ways:
                fits[name] = ways
        if not fits:
            cx, cy = gate.centre
            first, second = sorted(_name(net) for net in gate.side_nets)
            report.fail(f"gate at ({cx:.3f}, {cy:.3f}) with gate {_name(gate.net)} and diffusions "
                        f"{first}, {second} belongs to no device of the manifest")
        return fits

    def nearest(name, gate):
        cx, cy = gate.centre
        return min((math.hypot((x0 + x1) / 2 - cx, (y0 + y1) / 2 - cy)
                    for mate in mates[name] for _, x0, y0, x1, y1, _ in assigned[mate]), default=math.inf)

    def give(gate, fits):
        def rank(name):
            full = len(assigned[name]) >= devices[name].get("nf", math.inf)
            return full, nearest(name, gate), len(assigned[name])

        name = min(fits, key=rank)
        binding.commit(fits[name][0])
        assigned[name].append((gate.polygon, *gate.box, gate.sides))

    pending = measured
    while pending:
        alike, several = [], []
        progress = False
        for gate in pending:
            # A device that fits either way round waits, because its
            # orientation would bind its drain and source by chance.
            fits = fitting(gate)
            if len(fits) == 1 and len(next(iter(fits.values()))) == 1:
                give(gate, fits)
            elif len({_shape(devices[name]) for name in fits}) == 1 and all(len(ways) == 1 for ways in fits.values()):
                alike.append((gate, len(fits)))
                continue
            elif fits:
                several.append((gate, fits))
                continue
            progress = True
        if progress:
            pending = [gate for gate, _ in alike] + [gate for gate, _ in several]
        elif alike:
            fewest = min(count for _, count in alike)
            for gate, count in alike:
                if count == fewest:
                    fits = fitting(gate)
                    if fits:
                        give(gate, fits)
            pending = [gate for gate, count in alike if count != fewest] + [gate for gate, _ in several]
        else:
            give(*several[0])
            pending = [gate for gate, _ in several[1:]]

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
        alike = [name for name in group["devices"] if name in devices
                 and any(_shape(devices[name]) == _shape(devices[other]) for other in group["devices"]
                         if other != name and other in devices)]
        if alike:
            report.fail(f"group {group['name']}: devices {', '.join(alike)} have the same terminals, "
                        "so their gates cannot be told apart")
            continue
        _centroids(report, group, assigned)
        _drains(report, group, manifest, assigned, dbu, binding)
    for ring in manifest["rings"]:
        _ring(report, ring, manifest, assigned, layout, top, layers, dbu, nets, binding)


def _name(net):
    return net.name if net is not None else "no net"


def _shape(device):
    terminals = device["terminals"]
    return terminals["g"], tuple(sorted((terminals["d"], terminals["s"])))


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


def _drains(report, group, manifest, assigned, dbu, binding):
    figures = {}
    for name in group["devices"]:
        if not assigned.get(name):
            report.fail(f"drains of {group['name']}: device {name} has no gate")
            return
        drain = binding.net(manifest["devices"][name]["terminals"]["d"])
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


def _ring(report, ring, manifest, assigned, layout, top, layers, dbu, nets, binding):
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
    bound = binding.fit([(ring["net"], tap_net)])
    if bound is None:
        report.fail(line + f", on net {_name(tap_net)}, not {ring['net']}")
    elif not bare.is_empty():
        report.fail(line + f", {implant} missing over {bare.area() * dbu * dbu:.3f} um2 of it")
    elif not wrong.is_empty():
        report.fail(line + f", {other} over part of it")
    elif contacts.is_empty():
        report.fail(line + ", no contact on it")
    else:
        binding.commit(bound)
        report.ok(line)


def format_report(report: Report) -> str:
    verdict = "PASS" if report.passed else f"FAIL ({len(report.failures)} failures)"
    return "\n".join([f"vestile check {report.cell}", *report.lines, verdict])


def main_check(cell, root="build", layer_map=None) -> int:
    report = check(cell, root, layer_map)
    print(format_report(report))
    return 0 if report.passed else 1

