"""Grid-snapped shapes"""

from dataclasses import dataclass

import gdstk

from vestile.tech import sky130
from vestile.tech.sky130 import rule, snap


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: float
    y0: float
    x1: float
    y1: float
    net: str | None = None

    @property
    def width(self) -> float:
        return round(self.x1 - self.x0, 6)

    @property
    def height(self) -> float:
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self) -> float:
        return (self.x0 + self.x1) / 2

    @property
    def cy(self) -> float:
        return (self.y0 + self.y1) / 2


def rect(layer, x0, y0, x1, y1, net=None) -> Rect:
    if layer not in sky130.LAYERS:
        raise KeyError(f"unknown layer '{layer}'")
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty {layer} rectangle ({x0}, {y0}) ({x1}, {y1})")
    return Rect(layer, x0, y0, x1, y1, net)


class Canvas:
    """Rectangles by layer, with the labels of the nets that own them."""

    def __init__(self, name: str):
        self.name = name
        self.rects: list[Rect] = []
        self.labels: list[tuple[str, str, float, float]] = []
        self.instances: list[tuple[gdstk.Cell, tuple, bool]] = []
        self.pins: dict[str, Rect] = {}

    def add(self, layer, x0, y0, x1, y1, net=None) -> Rect:
        shape = rect(layer, x0, y0, x1, y1, net)
        self.rects.append(shape)
        return shape

    def box(self, layer, cx, cy, width, height, net=None) -> Rect:
        return self.add(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2, net)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, snap(x), snap(y)))

    def pin(self, layer, text, shape: Rect):
        """Pin shape on the layer's pin purpose and a label at its centre."""
        self.rects.append(Rect(layer + ".pin", shape.x0, shape.y0, shape.x1, shape.y1, text))
        self.label(layer, text, shape.cx, shape.cy)
        self.pins.setdefault(text, Rect(layer, shape.x0, shape.y0, shape.x1, shape.y1, text))

    def place(self, cell: gdstk.Cell, origin, x_reflection=False):
        self.instances.append((cell, (snap(origin[0]), snap(origin[1])), x_reflection))

    def moved(self, dx, dy) -> "Canvas":
        """A copy with every shape, label and pin moved by (dx, dy)."""
        copy = Canvas(self.name)

        def shift(shape):
            return Rect(shape.layer, snap(shape.x0 + dx), snap(shape.y0 + dy), snap(shape.x1 + dx),
                        snap(shape.y1 + dy), shape.net)

        copy.rects = [shift(shape) for shape in self.rects]
        copy.labels = [(layer, text, snap(x + dx), snap(y + dy)) for layer, text, x, y in self.labels]
        copy.pins = {text: shift(shape) for text, shape in self.pins.items()}
        copy.instances = [(cell, (snap(x + dx), snap(y + dy)), reflect) for cell, (x, y), reflect in self.instances]
        return copy

    def on(self, layer):
        return [r for r in self.rects if r.layer == layer]

    def bbox(self, layers=None):
        shapes = [r for r in self.rects if layers is None or r.layer in layers]
        return (min(r.x0 for r in shapes), min(r.y0 for r in shapes),
                max(r.x1 for r in shapes), max(r.y1 for r in shapes))

    def cell(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)
        for shape in self.rects:
            if shape.layer.endswith(".pin"):
                layer, datatype = sky130.PINS[shape.layer[:-4]]
            else:
                layer, datatype = sky130.LAYERS[shape.layer]
            cell.add(gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1),
                                     layer=layer, datatype=datatype))
        for layer, text, x, y in self.labels:
            number, texttype = sky130.LABELS[layer]
            cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))
        for child, origin, reflect in self.instances:
            cell.add(gdstk.Reference(child, origin, x_reflection=reflect))
        return cell


# Contacts and vias

def licon_diff(canvas, cx, cy, net=None):
    size = rule("licon.1")
    return canvas.box("licon", cx, cy, size, size, net)


def mcon(canvas, cx, cy, net=None):
    """mcon with its met1 landing, li is drawn by the caller."""
    size = rule("ct.1")
    canvas.box("mcon", cx, cy, size, size, net)
    return canvas.box("met1", cx, cy, size + 2 * rule("met1.4"), size + 2 * rule("met1.5"), net)


def via2(canvas, cx, cy, net=None):
    """via2 with a square met3 landing and a met2 landing long in x, for a horizontal met2 jog."""
    size = rule("via2.1a")
    canvas.box("via2", cx, cy, size, size, net)
    canvas.box("met3", cx, cy, size + 2 * rule("met3.4"), size + 2 * rule("met3.4"), net)
    return canvas.box("met2", cx, cy, size + 2 * rule("via2.4a"), size + 2 * rule("via2.4"), net)


def via3(canvas, cx, cy, net=None):
    """via3 with a square met4 landing; the met3 below is the caller's and must run via3.5 past the cut."""
    size = rule("via3.1")
    canvas.box("via3", cx, cy, size, size, net)
    return canvas.box("met4", cx, cy, size + 2 * rule("met4.3"), size + 2 * rule("met4.3"), net)


def via1(canvas, cx, cy, net=None, vertical=True):
    """via with met1 and met2 landings, the longer enclosure along the given axis."""
    size = rule("via.1a")
    canvas.box("via", cx, cy, size, size, net)
    short1, long1 = size + 2 * rule("via.4a"), size + 2 * rule("via.5a")
    short2, long2 = size + 2 * rule("met2.4"), size + 2 * rule("met2.5")
    if vertical:
        canvas.box("met1", cx, cy, short1, long1, net)
        return canvas.box("met2", cx, cy, short2, long2, net)
    canvas.box("met1", cx, cy, long1, short1, net)
    return canvas.box("met2", cx, cy, long2, short2, net)
