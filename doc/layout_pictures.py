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

    # find the kit's layer colours
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        print("layout_pictures: PDK_ROOT is not set", file=sys.stderr)
        return 1
    properties = Path(pdk_root) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    if not properties.is_file():
        print(f"layout_pictures: no layer properties at {properties}", file=sys.stderr)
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
        # load the layout with the kit's layer properties
        view = lay.LayoutView()
        index = view.load_layout(str(source), True)
        view.load_layer_props(str(properties))
        view.max_hier()

        # frame the cell with room below for the scale bar
        cell = view.cellview(index).cell.dbbox()
        margin = 0.04 * max(cell.width(), cell.height())
        frame = db.DBox(cell.left - margin, cell.bottom - margin - 0.1 * cell.height(),
                        cell.right + margin, cell.top + margin)
        width = round(HEIGHT * frame.width() / frame.height())
        width = min(max(width, WIDTHS[0]), WIDTHS[1])
        view.resize(width, HEIGHT)
        view.zoom_box(frame)

        picture = output / f"{name}.png"
        view.save_image(str(picture), width, HEIGHT)
        if not picture.is_file():
            print(f"layout_pictures: KLayout wrote no {picture}", file=sys.stderr)
            return 1
        print(f"wrote {picture} ({width}x{HEIGHT}) from {source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
