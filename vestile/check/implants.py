"""Implant enclosure of diffusion and tap"""

import klayout.db as db

from vestile.check.layout import CheckError, read_layout
from vestile.tech import sky130

RULES = {"psdm": "psd.5a", "nsdm": "nsd.5a"}


def enclosure_faults(path) -> list[tuple[str, tuple[float, float, float, float]]]:
    """Edges of diffusion or tap that their implant encloses by less than psd.5a or nsd.5a.

    Each fault is the rule and the edge's two ends in um. The kit's KLayout
    deck has no such rule. A butted junction is not exempted, because no cell
    here has one, so its edge would be reported.
    """
    layout = read_layout(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"layout {path} has {len(tops)} top cells, not one")

    # diffusion and tap, merged, and each implant
    def region(name):
        return db.Region(tops[0].begin_shapes_rec(layout.layer(*sky130.LAYERS[name])))

    active = (region("diff") + region("tap")).merged()
    if active.is_empty():
        raise CheckError(f"layout {path} has no diffusion or tap to check")

    # report every edge that its implant does not enclose by the rule
    faults = []
    for implant, name in RULES.items():
        outer = region(implant).merged()
        distance = round(sky130.rule(name) / layout.dbu)
        for pair in outer.enclosing_check(active & outer, distance).each():
            edge = pair.second.to_dtype(layout.dbu)
            faults.append((name, (round(edge.x1, 4), round(edge.y1, 4), round(edge.x2, 4), round(edge.y2, 4))))
    return sorted(faults)
