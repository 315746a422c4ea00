"""Pictures of built cells"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PICTURES = ["sa_pair", "diffpair_nf2", "mirror_1to2", "pmirror_1to2"]
HEIGHT = 500
WIDTHS = (400, 900)


def main() -> int:
    parser = argparse.ArgumentParser(
        description="Draw PNG pictures of built cells from the GDS of vestile build.")
    parser.add_argument("--cells", nargs="+", default=PICTURES,
                        help=f"cells to draw (default {' '.join(PICTURES)})")
    parser.add_argument("--gds", default="build/gds", help="folder with the built GDS (default build/gds)")
    parser.add_argument("-o", "--output", default="doc/primitives", help="folder for the PNG (default doc/primitives)")
    args = parser.parse_args()

    properties = layer_properties("layout_pictures")
    if properties is None:
        return 1

    # check every GDS before drawing any
    sources = {name: Path(args.gds) / f"{name}.gds" for name in args.cells}
    missing = [str(path) for path in sources.values() if not path.is_file()]
    if missing:
        print(f"layout_pictures: missing {', '.join(missing)}; run .venv/bin/vestile build first",
              file=sys.stderr)
        return 1

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, source in sources.items():
        if not render(source, output / f"{name}.png", properties):
            return 1
    return 0


def layer_properties(program: str) -> Path | None:
    """The kit's KLayout layer colours, or None with a message."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        print(f"{program}: PDK_ROOT is not set", file=sys.stderr)
        return None
    properties = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        print(f"{program}: no layer properties at {properties}", file=sys.stderr)
        return None
    return properties


def render(source: Path, picture: Path, properties: Path, crop=None, height=HEIGHT) -> bool:
    """Draw a GDS, or the box crop = (x0, y0, x1, y1) of it in um, into a PNG of the given height."""
    # load the layout with the kit's layer properties
    view = lay.LayoutView()
    index = view.load_layout(str(source), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # frame the cell with room below for the scale bar
    cell = view.cellview(index).cell.dbbox() if crop is None else db.DBox(*crop)
    margin = 0.04 * max(cell.width(), cell.height())
    frame = db.DBox(cell.left - margin, cell.bottom - margin - 0.1 * cell.height(),
                    cell.right + margin, cell.top + margin)
    width = round(height * frame.width() / frame.height())
    width = min(max(width, WIDTHS[0]), WIDTHS[1])
    view.resize(width, height)
    view.zoom_box(frame)

    view.save_image(str(picture), width, height)
    if not picture.is_file():
        print(f"layout_pictures: KLayout wrote no {picture}", file=sys.stderr)
        return False
    print(f"wrote {picture} ({width}x{height}) from {source}")
    return True


if __name__ == "__main__":
    sys.exit(main())
