"""Matched device rows with routing and a guard ring"""

from dataclasses import dataclass, field

from vestile.layout.mosfet import validate
from vestile.layout.shapes import Canvas
from vestile.tech.sky130 import NFET, PFET, rule, snap

MODELS = {"nfet": NFET, "pfet": PFET}
RINGS = {"ptap": ("psdm", "nfet"), "ntap": ("nsdm", "pfet")}


@dataclass(frozen=True)
class Terminals:
    """Nets of one matched device; gates on the top side or the bottom side of the row."""

    drain: str
    gate: str
    source: str
    side: str


@dataclass
class Node:
    net: str
    x: float = 0.0
    columns: int = 1


@dataclass
class Gate:
    device: str
    net: str
    x: float = 0.0


@dataclass
class Drawn:
    canvas: Canvas
    gates: dict = field(default_factory=dict)      # device -> list of (x0, y0, x1, y1)
    drains: dict = field(default_factory=dict)     # device -> list of (x0, y0, x1, y1)
    dummies: list = field(default_factory=list)    # (name, row-end net)
    ports: list = field(default_factory=list)


def check_size(w, l, nf, kit="sky130", kind="nfet", name="row"):
    """The sizes of a matched device: those of any MOSFET, with an even nf."""
    if isinstance(nf, int) and not isinstance(nf, bool) and nf % 2:
        raise ValueError(f"{name}: nf={nf} must be even, because a unit is two fingers that share one drain")
    validate(kind, w, l, nf, name, kit)


def _row_items(units, devices, dummies, bulk, single=False):
    """Segments of a row, each a list alternating Node and Gate, with the row-end net for dummies.

    A unit is two fingers around one drain. With single, a unit is one finger,
    turned so that the sources of neighbouring units face each other.
    """
    segments, current = [], []
    for index, device in enumerate(units):
        terminals = devices[device]
        if single:
            unit = [Node(terminals.drain), Gate(device, terminals.gate), Node(terminals.source)]
            if index % 2:
                unit.reverse()
        else:
            unit = [Node(terminals.source), Gate(device, terminals.gate), Node(terminals.drain),
                    Gate(device, terminals.gate), Node(terminals.source)]
        if current and current[-1].net == unit[0].net and unit[0].net == terminals.source:
            current += unit[1:]
        else:
            if current:
                segments.append(current)
            current = unit
    segments.append(current)

    # dummies at both ends, on the row-end net
    ends = []
    for side in (0, -1):
        segment = segments[side]
        net = segment[side].net
        extra = []
        for _ in range(dummies):
            extra += [Node(net), Gate("dummy", bulk)]
        if side == 0:
            segments[0] = extra + segment
        else:
            for _ in range(dummies):
                segment = segment + [Gate("dummy", bulk), Node(net)]
            segments[-1] = segment
        ends.append(net)
    return segments, ends


class RowDrawer:
    """Draws rows of units, their gate bars, routing tracks, net joins and the ring."""

    def __init__(self, canvas: Canvas, kind: str, finger: float, length: float, bulk: str):
        self.c = canvas
        self.kind = kind
        self.finger = finger
        self.length = length
        self.bulk = bulk
        self.contact = rule("licon.1")
        self.half = self.contact / 2
        self.gate_gap = rule("licon.11")
        self.diff_end = max(rule("licon.5a"), rule("poly.7") - rule("licon.11") - self.contact)
        # poly contacts keep licon.9 from p+ diffusion and licon.14 from n+
        self.pad_offset = (rule("licon.9") if kind == "pfet" else rule("licon.14")) + self.half
        # tracks leave room for via landings where nets are joined
        self.track_pitch = rule("via.1a") + 2 * rule("via.4a") + rule("met1.2")
        self.tracks = []          # [net, y, x0, x1]
        self.pending = []         # (net, side, x, is_pad) points to route
        self.dummy_pads = []      # (x, y) li pads of dummy gates to tie to the ring
        self.diffusion = []
        self.drawn = Drawn(canvas)

    # contacts stacked along a finger
    def _stack(self, y0):
        pitch = self.contact + rule("licon.2")
        count = int((self.finger - 2 * rule("licon.5c") - self.contact) / pitch + 1e-6) + 1
        span = count * self.contact + (count - 1) * rule("licon.2")
        start = y0 + snap((self.finger - span) / 2)
        return [snap(start + index * pitch) for index in range(count)], span

    def row(self, units, devices, dummies, y0, single=False):
        """Draw one row with its bottom edge of diffusion at y0; return the nets at its two ends."""
        segments, ends = _row_items(units, devices, dummies, self.bulk, single)
        c, half, contact = self.c, self.half, self.contact
        y1 = y0 + self.finger
        implant = "psdm" if self.kind == "pfet" else "nsdm"
        stack, span = self._stack(y0)

        # A source shared by two conducting fingers takes two contact columns
        # and an end source, beside an off dummy, one, so that every finger
        # sees the same drop through its contacts and the pair has no offset.
        for segment in segments:
            for index, item in enumerate(segment):
                if isinstance(item, Node):
                    feeding = [segment[i] for i in (index - 1, index + 1) if 0 <= i < len(segment)
                               and segment[i].device != "dummy" and devices[segment[i].device].source == item.net]
                    item.columns = 2 if len(feeding) == 2 else 1

        # place along x
        pitch = contact + rule("licon.2")
        x = 0.0
        for segment in segments:
            x0 = x
            x += self.diff_end
            for item in segment:
                if isinstance(item, Node):
                    width = contact + (item.columns - 1) * pitch
                    item.x = snap(x + width / 2)
                    x += width + self.gate_gap
                else:
                    item.x = snap(x + self.length / 2)
                    x += self.length + self.gate_gap
            last = segment[-1]
            x1 = snap(last.x + (contact + (last.columns - 1) * pitch) / 2 + self.diff_end)
            c.add("diff", x0, y0, x1, y1)
            self.diffusion.append((x0, y0, x1, y1))
            x = x1 + rule("difftap.3")

        # one implant over the row, because segments sit closer than nsd.2 apart
        sd = rule("nsd.5a")
        row_x0 = min(box[0] for box in self.diffusion[-len(segments):])
        row_x1 = max(box[2] for box in self.diffusion[-len(segments):])
        c.add(implant, row_x0 - sd, y0 - sd, row_x1 + sd, y1 + sd)

        # draw contacts on every node
        for segment in segments:
            for item in segment:
                if isinstance(item, Node):
                    offsets = [(k - (item.columns - 1) / 2) * pitch for k in range(item.columns)]
                    for cy in stack:
                        for offset in offsets:
                            c.add("licon", item.x + offset - half, cy, item.x + offset + half, cy + contact,
                                  item.net)
                    reach = half + offsets[-1]
                    c.add("li", item.x - reach, stack[0] - rule("li.5"), item.x + reach,
                          stack[-1] + contact + rule("li.5"), item.net)

        # group consecutive gates of one device into runs
        runs = []
        for segment in segments:
            run = []
            for item in segment:
                if isinstance(item, Gate):
                    if run and run[-1].device == item.device:
                        run.append(item)
                    else:
                        if run:
                            runs.append(run)
                        run = [item]
            if run:
                runs.append(run)

        # draw gates, bars and pads
        endcap = rule("poly.8")
        pad_low = half + rule("licon.8")
        pad_long = half + rule("licon.8a")
        top_pad_y = y1 + self.pad_offset
        bottom_pad_y = y0 - self.pad_offset
        for run in runs:
            if run[0].device == "dummy":
                side = self._dummy_side(run, segments, devices, dummies)
            else:
                side = devices[run[0].device].side
            pad_y = top_pad_y if side == "top" else bottom_pad_y
            for gate in run:
                gy0 = min(y0 - endcap, pad_y - pad_long) if side == "bottom" else y0 - endcap
                gy1 = max(y1 + endcap, pad_y + pad_long) if side == "top" else y1 + endcap
                c.add("poly", gate.x - self.length / 2, gy0, gate.x + self.length / 2, gy1, gate.net)
                if gate.device != "dummy":
                    self.drawn.gates.setdefault(gate.device, []).append(
                        (gate.x - self.length / 2, y0, gate.x + self.length / 2, y1))
            bar_x0 = run[0].x - self.length / 2
            bar_x1 = run[-1].x + self.length / 2
            # pad over the middle node of the first two gates; a lone finger
            # reaches over to its own drain, whose wire leaves by the other side
            if len(run) > 1:
                pad_x = snap((run[0].x + run[1].x) / 2)
            elif run[0].device == "dummy":
                pad_x = run[0].x
            else:
                pad_x = self._own_drain(run[0], segments, devices).x
            # pads are long across the row so that they keep poly.2 from the next gate's end
            px0 = min(bar_x0, pad_x - pad_low)
            px1 = max(bar_x1, pad_x + pad_low)
            c.add("poly", px0, pad_y - pad_long, px1, pad_y + pad_long, run[0].net)
            c.add("licon", pad_x - half, pad_y - half, pad_x + half, pad_y + half, run[0].net)
            c.add("npc", pad_x - half - rule("npc.5"), pad_y - half - rule("npc.5"),
                  pad_x + half + rule("npc.5"), pad_y + half + rule("npc.5"))
            c.add("li", pad_x - pad_long, pad_y - half, pad_x + pad_long, pad_y + half, run[0].net)
            if run[0].device == "dummy":
                self.dummy_pads.append((pad_x, pad_y))
                for gate in run:
                    self.drawn.dummies.append(gate)
            else:
                self.pending.append((run[0].net, side, pad_x, 0, 1))

        # route drains away from their own gate pads and a source to its
        # device's gate side, so that two sources of a cross pair see equal wires
        for segment in segments:
            for item in segment:
                if not isinstance(item, Node):
                    continue
                owner = self._drain_owner(item, segment, devices)
                if owner is not None:
                    side, kind = ("bottom" if devices[owner].side == "top" else "top"), 1
                else:
                    sides = {t.side for t in devices.values() if t.source == item.net}
                    side, kind = (sides.pop() if len(sides) == 1 else "top"), 2
                    # A source that the devices of both sides share is also
                    # taken to a track on the other side from the nodes inside
                    # the row, so that each device's drain track has the same
                    # neighbours. The end nodes keep one side for the dummies.
                    index = segment.index(item)
                    inner = 0 < index < len(segment) - 1 and all(
                        segment[i].device != "dummy" for i in (index - 1, index + 1))
                    if len(sides) == 2 and inner:
                        self.pending.append((item.net, "bottom", item.x, kind, item.columns))
                self.pending.append((item.net, side, item.x, kind, item.columns))
                if owner is not None:
                    self.drawn.drains.setdefault(owner, []).append(
                        (item.x - half - self.gate_gap, y0, item.x + half + self.gate_gap, y1))
        return ends

    def _dummy_side(self, run, segments, devices, dummies):
        """The side for the pads of a row's end dummies: away from the wire of the end node beside them.

        The pads are tied sideways to the ring, so on the side where the end
        node's wire runs to its track the tie would short that node to the bulk.
        """
        segment = next(segment for segment in segments if run[0] in segment)
        left = segment.index(run[0]) < 2 * dummies
        end = segment[2 * dummies] if left else segment[len(segment) - 1 - 2 * dummies]
        owner = self._drain_owner(end, segment, devices)
        if owner is not None:
            wire = "bottom" if devices[owner].side == "top" else "top"
        else:
            sides = {t.side for t in devices.values() if t.source == end.net}
            wire = sides.pop() if len(sides) == 1 else "top"
        return "top" if wire == "bottom" else "bottom"

    @staticmethod
    def _own_drain(gate, segments, devices):
        for segment in segments:
            if gate in segment:
                index = segment.index(gate)
                for node in (segment[index - 1], segment[index + 1]):
                    if node.net == devices[gate.device].drain:
                        return node
        raise RuntimeError(f"gate of {gate.device} has no drain beside it")

    @staticmethod
    def _drain_owner(node, segment, devices):
        index = segment.index(node)
        neighbours = [segment[i] for i in (index - 1, index + 1) if 0 <= i < len(segment)]
        for gate in neighbours:
            if gate.device != "dummy" and devices[gate.device].drain == node.net \
                    and devices[gate.device].source != node.net:
                return gate.device
        return None

    def route(self, row_bottom, row_top):
        """Give each net of the row a track above or below, gate pads nearest, then drains, then sources."""
        c, half = self.c, self.half
        pending, self.pending = self.pending, []
        middle = (row_bottom + row_top) / 2
        mcon_pitch = rule("ct.1") + rule("ct.2")
        for side, pad_y, step in (("top", row_top + self.pad_offset, 1), ("bottom", row_bottom - self.pad_offset, -1)):
            items = [item for item in pending if item[1] == side]
            order = []
            for net, _, _, kind, _ in sorted(items, key=lambda item: item[3]):
                if net not in order:
                    order.append(net)
            if len({item[0] for item in items if item[3] == 0}) > 1:
                raise RuntimeError(f"two gate nets share the {side} side of a row")
            levels = {net: snap(pad_y + step * index * self.track_pitch) for index, net in enumerate(order)}
            points = {}
            for net, _, x, kind, columns in items:
                y = levels[net]
                offsets = [(k - (columns - 1) / 2) * mcon_pitch for k in range(columns)]
                if kind:
                    reach = half + offsets[-1]
                    c.add("li", x - reach, min(middle, y - half), x + reach, max(middle, y + half), net)
                for offset in offsets:
                    c.add("mcon", x + offset - half, y - half, x + offset + half, y + half, net)
                    points.setdefault(net, []).append(x + offset)
            for net in order:
                self.tracks.append([net, levels[net], min(points[net]), max(points[net])])

    def finish(self, ports, ring_kind):
        """Join each net's tracks with a metal 2 column, then draw the ring around everything."""
        c, half = self.c, self.half
        m1_side, m1_end = rule("met1.4"), rule("met1.5")
        right = max(track[3] for track in self.tracks) + half + m1_end

        # join tracks of one net and label the ports
        via = rule("via.1a")
        column_pitch = via + 2 * rule("met2.5") + rule("met2.2")
        column = right + rule("met1.2")
        labelled = set()
        for net in ports:
            mine = [track for track in self.tracks if track[0] == net]
            if not mine:
                continue
            if len(mine) > 1:
                cx = snap(column + via / 2 + rule("via.5a"))
                column += column_pitch
                for track in mine:
                    track[3] = max(track[3], cx)
                    c.add("via", cx - via / 2, track[1] - via / 2, cx + via / 2, track[1] + via / 2, net)
                    c.add("met1", cx - via / 2 - rule("via.5a"), track[1] - via / 2 - rule("via.4a"),
                          cx + via / 2 + rule("via.5a"), track[1] + via / 2 + rule("via.4a"), net)
                    c.add("met2", cx - via / 2 - rule("met2.5"), track[1] - via / 2 - rule("met2.4"),
                          cx + via / 2 + rule("met2.5"), track[1] + via / 2 + rule("met2.4"), net)
                ys = [track[1] for track in mine]
                c.add("met2", cx - rule("met2.1") / 2, min(ys), cx + rule("met2.1") / 2, max(ys), net)
        shortest = rule("met1.6") / (self.contact + 2 * m1_side)
        for net, y, x0, x1 in self.tracks:
            track_x1 = x1 + (via / 2 + rule("via.5a") if x1 >= right else half + m1_end)
            track_x1 = max(track_x1, snap(x0 - half - m1_end + shortest + 0.005))
            shape = c.add("met1", x0 - half - m1_end, y - half - m1_side, track_x1, y + half + m1_side, net)
            if net in ports and net not in labelled:
                c.pin("met1", net, shape)
                labelled.add(net)
        missing = [net for net in ports if net not in labelled and net != self.bulk]
        if missing:
            raise RuntimeError(f"ports {missing} have no track")

        # ring clear of every drawn shape
        # The ring's li sits licon.5c and its metal 1 a little less inside the
        # tap's inner edge, so other wires need that much less than li.3 and met1.2.
        inset_li = rule("licon.5c")
        inset_met1 = rule("licon.5c") - rule("met1.4")
        spacing = {"diff": rule("difftap.3"), "poly": rule("licon.14") + rule("licon.5a"),
                   "li": rule("li.3") - inset_li, "met1": rule("met1.2") - inset_met1,
                   "licon": rule("licon.14"), "npc": rule("npc.4") - rule("licon.5c")}
        x0 = min(r.x0 - spacing.get(r.layer, 0) for r in c.rects if not r.layer.endswith(".pin"))
        y0 = min(r.y0 - spacing.get(r.layer, 0) for r in c.rects if not r.layer.endswith(".pin"))
        x1 = max(r.x1 + spacing.get(r.layer, 0) for r in c.rects if not r.layer.endswith(".pin"))
        y1 = max(r.y1 + spacing.get(r.layer, 0) for r in c.rects if not r.layer.endswith(".pin"))
        ring = guard_ring_shapes(c, ring_kind, (snap(x0), snap(y0), snap(x1), snap(y1)), self.bulk)

        # tie dummy gates sideways to the nearer side of the ring's li
        li_inner = ring["li_inner"]
        for x, y in self.dummy_pads:
            if x - li_inner[0] < li_inner[2] - x:
                c.add("li", li_inner[0] - half, y - half, x, y + half, self.bulk)
            else:
                c.add("li", x, y - half, li_inner[2] + half, y + half, self.bulk)
        return ring


def guard_ring_shapes(c: Canvas, kind: str, inner, net: str):
    """A closed tap ring just outside the box `inner`, with implant, contacts, li and metal 1."""
    if kind not in RINGS:
        raise ValueError(f"ring '{kind}' must be ptap or ntap")
    implant, _ = RINGS[kind]
    contact = rule("licon.1")
    width = contact + 2 * rule("licon.5c")
    x0, y0, x1, y1 = inner
    ox0, oy0, ox1, oy1 = x0 - width, y0 - width, x1 + width, y1 + width

    # tap, implant and li on four sides
    sides = [(ox0, oy0, ox1, y0), (ox0, y1, ox1, oy1), (ox0, y0, x0, y1), (x1, y0, ox1, y1)]
    for side in sides:
        c.add("tap", *side, net)
    sd = rule("nsd.5a")
    c.add(implant, ox0 - sd, oy0 - sd, ox1 + sd, y0 + sd)
    c.add(implant, ox0 - sd, y1 - sd, ox1 + sd, oy1 + sd)
    c.add(implant, ox0 - sd, y0 + sd, x0 + sd, y1 - sd)
    c.add(implant, x1 - sd, y0 + sd, ox1 + sd, y1 - sd)
    mid = rule("licon.5c")
    li_box = (ox0 + mid, oy0 + mid, ox1 - mid, oy1 - mid)
    li_inner = (x0 - mid, y0 - mid, x1 + mid, y1 + mid)
    for a, b, cc, d in ((li_box[0], li_box[1], li_box[2], li_inner[1]), (li_box[0], li_inner[3], li_box[2], li_box[3]),
                        (li_box[0], li_inner[1], li_inner[0], li_inner[3]), (li_inner[2], li_inner[1], li_box[2], li_inner[3])):
        c.add("li", a, b, cc, d, net)

    # contacts along each side, kept licon.7 from the corners
    pitch = contact + rule("licon.2")
    end = max(rule("licon.7"), rule("licon.5c") + rule("li.5"))

    def along(start, stop):
        count = int((stop - start - 2 * end - contact) / pitch + 1e-6) + 1
        span = count * contact + (count - 1) * rule("licon.2")
        first = snap(start + (stop - start - span) / 2)
        return [snap(first + index * pitch) for index in range(max(count, 0))]

    for px in along(ox0, ox1):
        for py in (oy0 + mid, y1 + mid):
            c.add("licon", px, py, px + contact, py + contact, net)
    for py in along(y0, y1):
        for px in (ox0 + mid, x1 + mid):
            c.add("licon", px, py, px + contact, py + contact, net)

    # metal 1 over the li ring with contacts at mcon pitch
    m1 = rule("met1.4")
    mcon_pitch = rule("ct.1") + rule("ct.2")
    metal = (li_box[0] - m1, li_box[1] - m1, li_box[2] + m1, li_box[3] + m1)
    metal_inner = (li_inner[0] + m1, li_inner[1] + m1, li_inner[2] - m1, li_inner[3] - m1)
    for a, b, cc, d in ((metal[0], metal[1], metal[2], metal_inner[1]), (metal[0], metal_inner[3], metal[2], metal[3]),
                        (metal[0], metal_inner[1], metal_inner[0], metal_inner[3]),
                        (metal_inner[2], metal_inner[1], metal[2], metal_inner[3])):
        c.add("met1", a, b, cc, d, net)
    for px in along_pitch(ox0, ox1, rule("ct.1"), mcon_pitch):
        for py in (oy0 + mid, y1 + mid):
            c.add("mcon", px, py, px + contact, py + contact, net)
    label = c.add("met1", metal[0], metal[1], metal[2], metal_inner[1], net)
    c.pin("met1", net, label)
    return {"outer": (ox0, oy0, ox1, oy1), "inner": inner, "li_inner": li_inner, "kind": kind, "net": net}


def along_pitch(start, stop, size, pitch):
    end = rule("licon.7")
    count = int((stop - start - 2 * end - size) / pitch + 1e-6) + 1
    span = count * size + (count - 1) * (pitch - size)
    first = snap(start + (stop - start - span) / 2)
    return [snap(first + index * pitch) for index in range(max(count, 0))]
