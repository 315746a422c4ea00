"""Latch sense amplifier"""

from dataclasses import dataclass, fields

from vestile import primitives
from vestile.cells.base import Built
from vestile.cells.bitcell8t import bitcell8t
from vestile.layout.manifest import union
from vestile.layout.shapes import Canvas, Rect
from vestile.netlist import Device, subckt
from vestile.tech.sky130 import rule, snap

PORTS = ["INP", "INN", "SAE", "Q", "QB", "VDD", "VSS"]
INTERNAL = ["GP", "GN", "X", "Y", "TAIL", "ON", "OP", "NQ", "NQB"]
COLUMNS = 2
GAP = 0.4


@dataclass(frozen=True)
class Sizes:
    """Width, length and fingers of each device of every pair of the amplifier.

    The input pair, the hold capacitors and the pull-ups of the output gates
    were chosen in the design review's section Sense amplifier offset. The
    input pair of eight 1 um fingers meets sense_offset with room, where the
    user's pair of four 0.5 um fingers (the sa_pair example) does not. The
    pull-ups' 1 um fingers keep their threshold near that of a wide device at
    sf_cold, where fingers of 0.42 um were too weak to raise Q within the
    decision window. Hold capacitors of 2 um keep the load on RBL low.
    """

    pair_w: float = 8.0
    pair_l: float = 0.5
    pair_nf: int = 8
    switch_w: float = 1.68
    switch_l: float = 0.15
    switch_nf: int = 4
    hold_w: float = 2.0
    hold_l: float = 0.6
    hold_nf: int = 4
    tail_w: float = 2.0
    tail_l: float = 0.15
    tail_nf: int = 4
    latch_n_w: float = 6.0
    latch_n_l: float = 0.3
    latch_n_nf: int = 8
    latch_p_w: float = 4.0
    latch_p_l: float = 0.15
    latch_p_nf: int = 4
    reset_xy_w: float = 4.0
    reset_xy_l: float = 0.15
    reset_xy_nf: int = 4
    reset_out_w: float = 4.0
    reset_out_l: float = 0.15
    reset_out_nf: int = 4
    gate_n_w: float = 1.68
    gate_p_w: float = 4.0
    gate_l: float = 0.15
    gate_nf: int = 4


@dataclass(frozen=True)
class Block:
    """One primitive of the amplifier, the nets that its ports take, and whether it is mirrored."""

    prefix: str
    built: Built
    nets: dict
    mirror: bool = False


def _blocks(sizes: Sizes, kit: str = "sky130") -> list[Block]:
    """The pairs from top to bottom: input switches and hold capacitors, input pair, tail, comparator
    latch, resets, then the SR latch."""
    s = sizes
    cross = "cross"
    return [
        # While SAE is low the switches let the pair's gates GP and GN follow
        # INP and INN. When SAE rises they open, so the charge that the pair's
        # channels take as the tail turns on comes from the two equal hold
        # capacitors and not from the read bitline, and the kickback is common
        # to both gates.
        Block("SW_", primitives.pair(cross, s.switch_w, s.switch_l, s.switch_nf, "ABBA", 1, "ntap", "pfet",
                                     name="sense_switch", kit=kit),
              {"DA": "GP", "GA": "SAE", "SA": "INP", "DB": "GN", "GB": "SAE", "SB": "INN", "VDD": "VDD"}),
        Block("CAP_", primitives.pair(cross, s.hold_w, s.hold_l, s.hold_nf, "ABBA", 1, "ptap",
                                      name="sense_hold", kit=kit),
              {"DA": "VSS", "GA": "GN", "SA": "VSS", "DB": "VSS", "GB": "GP", "SB": "VSS", "VSS": "VSS"}),
        Block("IN_", primitives.diff_pair(s.pair_w, s.pair_l, s.pair_nf, "ABBA", 1, "ptap", name="sense_pair",
                                          kit=kit),
              {"DA": "X", "DB": "Y", "GA": "GP", "GB": "GN", "S": "TAIL", "VSS": "VSS"}, True),
        Block("TAIL_", primitives.diff_pair(s.tail_w, s.tail_l, s.tail_nf, "ABBA", 1, "ptap", name="sense_tail",
                                            kit=kit),
              {"DA": "TAIL", "DB": "TAIL", "GA": "SAE", "GB": "SAE", "S": "VSS", "VSS": "VSS"}),
        # The row starts on A and ends on B, so each source takes one dummy
        # and the same source diffusion, and X and Y carry equal capacitance.
        Block("LN_", primitives.pair(cross, s.latch_n_w, s.latch_n_l, s.latch_n_nf, "ABBABAAB", 1, "ptap",
                                     name="sense_latch_n", kit=kit),
              {"DA": "ON", "GA": "OP", "SA": "X", "DB": "OP", "GB": "ON", "SB": "Y", "VSS": "VSS"}),
        Block("RXY_", primitives.pair(cross, s.reset_xy_w, s.reset_xy_l, s.reset_xy_nf, "ABBA", 1, "ntap", "pfet",
                                      name="sense_reset_xy", kit=kit),
              {"DA": "X", "GA": "SAE", "SA": "VDD", "DB": "Y", "GB": "SAE", "SB": "VDD", "VDD": "VDD"}, True),
        Block("LP_", primitives.pair(cross, s.latch_p_w, s.latch_p_l, s.latch_p_nf, "ABBA", 1, "ntap", "pfet",
                                     name="sense_latch_p", kit=kit),
              {"DA": "ON", "GA": "OP", "SA": "VDD", "DB": "OP", "GB": "ON", "SB": "VDD", "VDD": "VDD"}),
        Block("RO_", primitives.pair(cross, s.reset_out_w, s.reset_out_l, s.reset_out_nf, "ABBA", 1, "ntap", "pfet",
                                     name="sense_reset_out", kit=kit),
              {"DA": "ON", "GA": "SAE", "SA": "VDD", "DB": "OP", "GB": "SAE", "SB": "VDD", "VDD": "VDD"}),
        Block("PU1_", primitives.pair(cross, s.gate_p_w, s.gate_l, s.gate_nf, "ABBA", 1, "ntap", "pfet",
                                      name="sense_nand_p1", kit=kit),
              {"DA": "Q", "GA": "ON", "SA": "VDD", "DB": "QB", "GB": "OP", "SB": "VDD", "VDD": "VDD"}, True),
        Block("PU2_", primitives.pair(cross, s.gate_p_w, s.gate_l, s.gate_nf, "ABBA", 1, "ntap", "pfet",
                                      name="sense_nand_p2", kit=kit),
              {"DA": "Q", "GA": "QB", "SA": "VDD", "DB": "QB", "GB": "Q", "SB": "VDD", "VDD": "VDD"}, True),
        # The comparator outputs drive the lower n-channel devices, whose
        # sources are on VSS, so their gate load is the same whichever value
        # the latch holds. The upper devices take the feedback, and carry no
        # dummies, which would load NQ and not NQB.
        Block("PD1_", primitives.pair(cross, s.gate_n_w, s.gate_l, s.gate_nf, "ABBA", 0, "ptap",
                                      name="sense_nand_n1", kit=kit),
              {"DA": "Q", "GA": "QB", "SA": "NQ", "DB": "QB", "GB": "Q", "SB": "NQB", "VSS": "VSS"}, True),
        Block("PD2_", primitives.pair(cross, s.gate_n_w, s.gate_l, s.gate_nf, "ABBA", 1, "ptap",
                                      name="sense_nand_n2", kit=kit),
              {"DA": "NQ", "GA": "ON", "SA": "VSS", "DB": "NQB", "GB": "OP", "SB": "VSS", "VSS": "VSS"}, True),
    ]


def netlist(blocks: list[Block]) -> str:
    """Every device of every pair, dummies included, under the amplifier's own nets."""
    devices = []
    for block in blocks:
        for name, device in block.built.manifest["devices"].items():
            terminals = {key: block.nets[net] for key, net in device["terminals"].items()}
            devices.append(Device(block.prefix + name, device["model"], terminals["d"], terminals["g"],
                                  terminals["s"], terminals["b"], device["w"], device["l"], device["nf"]))
    return subckt("sense_latch", PORTS, devices)


# Placement

def _rotated(built: Built, dx: float, dy: float, nets: dict, mirror: bool) -> list[Rect]:
    """The pair's shapes turned a quarter turn anticlockwise, so its rows run up the column.

    The rows' right-hand ends, where the pair joins the tracks of one net in
    metal 2, come to the top. A mirrored pair is also reflected left to
    right. Pin shapes are dropped, so that only the amplifier's own labels
    name nets.
    """
    depth = built.canvas.bbox()[3]
    shapes = []
    for shape in built.canvas.rects:
        if shape.layer.endswith(".pin"):
            continue
        net = nets.get(shape.net, shape.net) if shape.net else None
        x0, x1 = (shape.y0, shape.y1) if mirror else (depth - shape.y1, depth - shape.y0)
        shapes.append(Rect(shape.layer, snap(dx + x0), snap(dy + shape.x0), snap(dx + x1), snap(dy + shape.x1), net))
    return shapes


def _tracks(built: Built) -> dict:
    """Routing tracks of each port in the pair's own frame, as (y, x0, x1)."""
    thickness = round(rule("licon.1") + 2 * rule("met1.4"), 6)
    bulk = built.manifest["rings"][0]["net"]
    tracks = {}
    for shape in built.canvas.rects:
        if shape.layer == "met1" and shape.net in built.pins and shape.net != bulk \
                and shape.height == thickness and shape.width > thickness:
            tracks.setdefault(shape.net, []).append((shape.cy, shape.x0, shape.x1))
    return tracks


# Metal 3 lines, seven across the slot and symmetric about its centre, given
# for each net as (first tier, last tier, lines) with the tiers counted from
# the top. The comparator's nets take mirrored lines (X and Y, GN and GP, OP
# and ON), and its mirrored pairs put each net on the side of its line, so
# both halves see the same wires. SAE runs down the centre, and TAIL and the
# supplies take mirrored lines where the comparator needs them. The rings of
# the n-channel pairs from the hold capacitors to the comparator latch are
# joined by straps, which carry VSS where no line of it runs. VDD of the
# input switches and VDD of the lower pairs are joined above the cell.
LINES = {
    "VDD": [(0, 0, (-3, 3)), (5, 9, (3,))],
    "INP": [(0, 0, (-2,))], "INN": [(0, 0, (2,))],
    "GN": [(0, 2, (-1,))], "GP": [(0, 2, (1,))],
    "SAE": [(0, 7, (0,))],
    "VSS": [(1, 1, (-3, 3)), (3, 3, (-1, 1)), (4, 4, (-3, 3)), (5, 11, (-3,))],
    "TAIL": [(2, 3, (-3, 3))],
    "X": [(2, 5, (-2,))], "Y": [(2, 5, (2,))],
    "OP": [(4, 11, (-1,))], "ON": [(4, 11, (1,))],
    "Q": [(8, 11, (-2,))], "QB": [(8, 11, (2,))],
    "NQ": [(10, 11, (0,))], "NQB": [(10, 11, (3,))],
}
# nets whose lines run on to the top or the bottom edge of the cell
TOP_EDGE = ["INP", "INN", "VDD"]
BOTTOM_EDGE = ["Q", "QB", "VSS"]


def _lines_at(net: str, tier: int) -> tuple:
    """The lines of a net at one tier, or an empty tuple where it has none."""
    for first, last, lines in LINES.get(net, []):
        if first <= tier <= last:
            return lines
    return ()


# Mirrored ports share a jog height
MIRRORED = [("GA", "GB"), ("DA", "DB"), ("SA", "SB")]


def _jog_heights(groups: list, pitch: float, apart: float) -> list | None:
    """Heights for groups of jogs, in order from the bottom, each inside its own (low, high).

    Each group is (low, high, lines), where lines maps a line to the net that
    the group joins to it. Consecutive groups keep `pitch`, and a group that
    puts another net on a line used lower down keeps `apart` from it.
    """
    heights = []
    for low, high, lines in groups:
        y = low
        for (_, _, before), placed in zip(groups, heights):
            clash = any(line in before and before[line] != net for line, net in lines.items())
            y = max(y, snap(placed + (apart if clash else pitch)))
        if y > high + 1e-9:
            return None
        heights.append(y)
    return heights


def draw(sizes: Sizes = Sizes(), kit: str = "sky130"):
    blocks = _blocks(sizes, kit)
    width = snap(COLUMNS * bitcell8t().manifest["pitch_um"][0])
    canvas = Canvas("sense_latch")

    # metal 3 lines and the landings of the vias that reach them
    line_width = rule("via2.1a") + 2 * rule("met3.4")
    line_pitch = snap(line_width + rule("met3.2"))
    centre = snap(width / 2)
    edge = rule("via2.1a") / 2 + rule("via2.4a")
    if centre - 3 * line_pitch - edge < -1e-9:
        raise ValueError(f"sense_latch: seven metal 3 lines do not fit the {width:.3f} um slot")
    landing = max(rule("via.1a") / 2 + rule("met2.4"), rule("via2.1a") / 2 + rule("via2.4"))
    # Jogs keep met2.2 apart, and jogs of two nets on one line keep the
    # ends of their pieces of line met3.2 apart
    jog_pitch = snap(2 * landing + rule("met2.2"))
    apart = snap(line_width + rule("met3.2"))

    def line_x(line):
        return snap(centre + line * line_pitch)

    def target(net, tier, x):
        """The line that a jog from a track at x takes: the net's line on the track's side, if it has two."""
        lines = _lines_at(net, tier)
        if not lines:
            raise ValueError(f"sense_latch: net {net} has no metal 3 line at tier {tier}")
        return min(lines, key=lambda line: (abs(line_x(line) - x), line))

    # stack the pairs from the top down
    lengths = [block.built.canvas.bbox()[2] for block in blocks]
    depths = [block.built.canvas.bbox()[3] for block in blocks]
    for block, depth in zip(blocks, depths):
        if depth > width + 1e-9:
            raise ValueError(f"sense_latch: pair {block.built.name} is {depth:.3f} um across, "
                             f"wider than the {COLUMNS}-column slot of {width:.3f} um")
    bottoms = []
    y = 0.0
    for index in reversed(range(len(blocks))):
        bottoms.append(y)
        y = snap(y + lengths[index] + GAP)
    bottoms.reverse()
    height = snap(y - GAP)

    # nets used above and below each block, to order its jogs
    tiers = {}
    for index, block in enumerate(blocks):
        for net in block.nets.values():
            tiers.setdefault(net, set()).add(index)

    # reach of each piece of line, keyed by net and (first tier, line)
    reach = {}

    def extend(net, tier, line, y):
        key = (net, next(first for first, last, lines in LINES[net] if first <= tier <= last and line in lines), line)
        low, high = reach.get(key, (y, y))
        reach[key] = (min(low, y), max(high, y))

    bars = []
    for index, (block, bottom) in enumerate(zip(blocks, bottoms)):
        built, depth = block.built, depths[index]

        # centre the pair's devices, not its box, because a diffusion pair
        # has one more track on one side
        row = sum(y for y in (centroid[1] for centroid in built.centroids.values())) / len(built.centroids)
        dx = snap(centre - (row if block.mirror else depth - row))
        if dx < -1e-9 or dx + depth > width + 1e-9:
            raise ValueError(f"sense_latch: pair {built.name} does not fit the slot once its devices are centred")
        shapes = _rotated(built, dx, bottom, block.nets, block.mirror)
        canvas.rects += shapes

        # Jogs run in metal 2 below the pair's own metal 2, which joins the
        # tracks of one net at the rows' ends, so each port is joined to its
        # line once. Every track is drawn over the whole length of the row,
        # which is safe because every net has a track level of its own, and
        # gives mirrored nets tracks of equal length.
        own = [shape.y0 for shape in shapes if shape.layer == "met2"]
        ceiling = (min(own) if own else bottom + lengths[index]) - rule("met2.2") - landing
        tracks = _tracks(built)
        start = min(x0 for found in tracks.values() for _, x0, _ in found)
        end = max(x1 for found in tracks.values() for _, _, x1 in found)
        thickness = rule("licon.1") + 2 * rule("met1.4")
        low = snap(bottom + start + rule("via.5a") + rule("via.1a") / 2)
        # A port with tracks on both sides of the row (the common source of a
        # diffusion pair) is joined on each side, as the mirrored port "S'".
        places, ports = {}, {}
        for port, found in tracks.items():
            for track_y, x0, x1 in found:
                x_track = snap(dx + (track_y if block.mirror else depth - track_y))
                shapes.append(canvas.add("met1", x_track - thickness / 2, bottom + start, x_track + thickness / 2,
                                         bottom + end, block.nets[port]))
                key = port if x_track < centre else port + "'"
                places.setdefault(key, (x_track, snap(ceiling)))
                ports[key] = port
        for key in [key for key in places if key.endswith("'") and ports[key] not in places]:
            port = ports.pop(key)
            places[port] = places.pop(key)
            ports[port] = port

        # Group mirrored ports whose jogs stay on their own sides, then order
        # the groups so that a net whose line goes on down is joined low and
        # one whose line goes on up is joined high.
        lines = {key: target(block.nets[ports[key]], index, places[key][0]) for key in places}
        groups, single = [], set(places)
        for pair in MIRRORED + [(port, port + "'") for port in set(ports.values())]:
            if all(port in places for port in pair) and all(
                    (places[port][0] - centre) * (line_x(lines[port]) - centre) > 0 for port in pair):
                groups.append(list(pair))
                single -= set(pair)
        groups += [[port] for port in sorted(single)]

        def order(group):
            net_tiers = tiers[block.nets[ports[group[0]]]]
            return (any(tier < index for tier in net_tiers) - any(tier > index for tier in net_tiers),
                    min(places[key][1] for key in group), group)

        groups.sort(key=order)
        wanted = [(low, min(places[key][1] for key in group),
                   {lines[key]: block.nets[ports[key]] for key in group}) for group in groups]
        heights = _jog_heights(wanted, jog_pitch, apart)
        if heights is None:
            raise ValueError(f"sense_latch: pair {built.name} has no room to join its tracks below its metal 2")
        metal1 = [shape for shape in shapes if shape.layer == "met1"]
        for group, y_jog in zip(groups, heights):
            for key in group:
                net = block.nets[ports[key]]
                _jog(canvas, _via_x(metal1, places[key][0], y_jog), line_x(lines[key]), y_jog, net)
                extend(net, index, lines[key], y_jog)

        # tie the ring to its supply lines on its lower side, where it has any
        ring = built.manifest["rings"][0]
        supply = block.nets[ring["net"]]
        bar = min((shape for shape in shapes if shape.layer == "met1" and shape.net == supply
                   and shape.width > shape.height), key=lambda shape: shape.y0)
        for line in _lines_at(supply, index):
            _ring_tap(canvas, line_x(line), bar, supply)
            extend(supply, index, line, bar.cy)
        bars.append((bar, max((shape for shape in shapes if shape.layer == "met1" and shape.net == supply
                               and shape.width > shape.height), key=lambda shape: shape.y1)))

    # merge the n-wells of neighbouring p-channel pairs
    wells = [shape for shape in canvas.rects if shape.layer == "nwell"]
    for index in range(len(blocks) - 1):
        if blocks[index].built.manifest["kind"] == blocks[index + 1].built.manifest["kind"] == "pfet":
            bottom, below = bottoms[index], bottoms[index + 1] + lengths[index + 1]
            upper = next(shape for shape in wells if abs(shape.y0 - bottom) < 1e-6)
            lower = next(shape for shape in wells if abs(shape.y1 - below) < 1e-6)
            canvas.add("nwell", max(upper.x0, lower.x0), below - 0.005, min(upper.x1, lower.x1), bottom + 0.005, "VDD")

    # strap the rings of neighbouring n-channel pairs together
    strap = 3 * rule("met1.1")
    for index in range(len(blocks) - 1):
        upper, lower = blocks[index], blocks[index + 1]
        if upper.built.manifest["kind"] == lower.built.manifest["kind"] == "nfet":
            top_bar, bottom_bar = bars[index][0], bars[index + 1][1]
            for side in (-1, 1):
                x = snap(centre + side * 1.5 * line_pitch)
                canvas.add("met1", x - strap / 2, bottom_bar.y0, x + strap / 2, top_bar.y1, "VSS")

    # Run the pieces of line, the inputs and VDD on to the top edge and the
    # outputs and VSS on to the bottom. Pieces on one line must keep met3.2
    # apart.
    segments = []
    for (net, first, line), (low, high) in reach.items():
        low, high = low - line_width / 2, high + line_width / 2
        shortest = rule("met3.6") / line_width
        if high - low < shortest:
            high = snap(low + shortest + 0.005)
        if net in TOP_EDGE and first == 0:
            high = height
        if net in BOTTOM_EDGE and any(last == len(blocks) - 1 for start, last, _ in LINES[net] if start == first):
            low = 0.0
        segments.append((line, low, high, net))
    segments.sort()
    for (line, low, high, net), after in zip(segments, segments[1:] + [None]):
        if after is not None and after[0] == line and after[1] < high + rule("met3.2") - 1e-9:
            raise ValueError(f"sense_latch: nets {net} and {after[3]} overlap on one metal 3 line")
        x = line_x(line)
        shape = canvas.add("met3", x - line_width / 2, low, x + line_width / 2, high, net)
        if net in PORTS:
            canvas.pin("met3", net, shape)
    canvas.add("boundary", 0, 0, width, height)
    return blocks, canvas, width, height


def _via_x(metal1, x_track, y):
    """Where a via sits on a vertical track so that its wider landing keeps met1.2 on both sides.

    A track is narrower than a via's landing, and the tracks next to a ring
    lie exactly met1.2 from it, so the landing leans away from the nearer
    neighbour.
    """
    track = next(shape for shape in metal1 if shape.x0 < x_track < shape.x1 and shape.y0 < y < shape.y1)
    landing = rule("via.1a") + 2 * rule("via.4a")
    extra = landing - track.width
    reach = rule("via.1a") / 2 + rule("via.5a")
    gaps = {"left": 10.0, "right": 10.0}
    for shape in metal1:
        if shape is track or shape.y1 <= y - reach or shape.y0 >= y + reach:
            continue
        if shape.x1 <= track.x0:
            gaps["left"] = min(gaps["left"], track.x0 - shape.x1)
        elif shape.x0 >= track.x1:
            gaps["right"] = min(gaps["right"], shape.x0 - track.x1)
    space = rule("met1.2") - 1e-6
    if gaps["right"] - extra >= space:
        return snap(track.x0 + landing / 2)
    if gaps["left"] - extra >= space:
        return snap(track.x1 - landing / 2)
    if min(gaps.values()) - extra / 2 >= space:
        return x_track
    raise ValueError(f"sense_latch: a via at ({x_track:.3f}, {y:.3f}) has no room beside its track")


def _jog(canvas, x_track, x_line, y, net):
    """A via onto a vertical track, a metal 2 jog and a via up to the line."""
    via = rule("via.1a")
    canvas.add("via", x_track - via / 2, y - via / 2, x_track + via / 2, y + via / 2, net)
    canvas.add("met1", x_track - via / 2 - rule("via.4a"), y - via / 2 - rule("via.5a"),
               x_track + via / 2 + rule("via.4a"), y + via / 2 + rule("via.5a"), net)
    cut = rule("via2.1a")
    canvas.add("via2", x_line - cut / 2, y - cut / 2, x_line + cut / 2, y + cut / 2, net)
    canvas.add("met3", x_line - cut / 2 - rule("met3.4"), y - cut / 2 - rule("met3.4"),
               x_line + cut / 2 + rule("met3.4"), y + cut / 2 + rule("met3.4"), net)
    half = max(via / 2 + rule("met2.4"), cut / 2 + rule("via2.4"))
    left = min(x_track - via / 2 - rule("met2.5"), x_line - cut / 2 - rule("via2.4a"))
    right = max(x_track + via / 2 + rule("met2.5"), x_line + cut / 2 + rule("via2.4a"))
    canvas.add("met2", left, y - half, right, y + half, net)


def _ring_tap(canvas, x, bar, net):
    """A via stack from the ring's lower metal 1 bar up to the supply line.

    The met1 landing is kept flush with the bar's inner edge, because the
    pair's own wires sit exactly met1.2 inside the ring. A line beyond the
    ring's end is reached by a stub along the bar.
    """
    via = rule("via.1a")
    cut = rule("via2.1a")
    y = snap(bar.y1 - via / 2 - rule("via.4a"))
    canvas.add("met1", min(bar.x0, x - via / 2 - rule("via.5a")), y - via / 2 - rule("via.4a"),
               max(bar.x1, x + via / 2 + rule("via.5a")), bar.y1, net)
    canvas.add("via", x - via / 2, y - via / 2, x + via / 2, y + via / 2, net)
    half = max(via / 2 + rule("met2.4"), cut / 2 + rule("via2.4a"))
    canvas.add("met2", x - half, y - half, x + half, y + half, net)
    canvas.add("via2", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2, net)
    canvas.add("met3", x - cut / 2 - rule("met3.4"), y - cut / 2 - rule("met3.4"),
               x + cut / 2 + rule("met3.4"), y + cut / 2 + rule("met3.4"), net)


def sense_latch(sizes: Sizes = Sizes(), kit: str = "sky130") -> Built:
    blocks, canvas, width, height = draw(sizes, kit)
    spice = netlist(blocks)
    placed = [(block.built.manifest, block.prefix, block.nets) for block in blocks]
    manifest = union("sense_latch", PORTS, placed, internal=INTERNAL)

    # The tail is drawn as a pair for its ring and dummies, but both halves
    # have the same terminals, so it is one device and no matched group.
    # The hold capacitors have drain and source on VSS, so their drains
    # cannot be compared either; they are unmatched devices too.
    unmatched = ("TAIL_", "CAP_")
    manifest["groups"] = [group for group in manifest["groups"] if not group["name"].startswith(unmatched)]
    for name in ("TAIL_A", "TAIL_B", "CAP_A", "CAP_B"):
        manifest["devices"][name]["class"] = "unmatched"
        manifest["devices"][name].pop("group", None)
    manifest["grid_um"] = 0.005
    manifest["slot"] = {"columns": COLUMNS, "width_um": width, "height_um": height}
    manifest["sizes"] = {field.name: getattr(sizes, field.name) for field in fields(sizes)}
    return Built("sense_latch", canvas.cell(), spice, pins=canvas.pins, manifest=manifest, canvas=canvas)
