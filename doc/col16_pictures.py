"""Pictures of the column"""

import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from layout_pictures import layer_properties, render  # noqa: E402

# Regions of the manifest's rows_um that each close-up shows, with the
# margin in um above and below, over the first slot of two columns
CLOSE_UPS = {
    "write_driver": (["write_driver"], 8.0),
    "precharge": (["g1", "precharge"], 3.0),
    "channel_g2": (["g2"], 3.0),
    "channel_g3": (["g3"], 3.0),
}


def main() -> int:
    parser = argparse.ArgumentParser(description="Draw col16 whole and close-ups of its periphery under the "
                                                 "first two columns, from the GDS and manifest of vestile build.")
    parser.add_argument("--build", default="build", help="folder with gds/ and manifest/ (default build)")
    parser.add_argument("-o", "--output", default="doc/col16", help="folder for the PNG (default doc/col16)")
    args = parser.parse_args()

    properties = layer_properties("col16_pictures")
    if properties is None:
        return 1
    source = Path(args.build) / "gds" / "col16.gds"
    manifest_path = Path(args.build) / "manifest" / "col16.json"
    for path in (source, manifest_path):
        if not path.is_file():
            print(f"col16_pictures: missing {path}; run .venv/bin/vestile build first", file=sys.stderr)
            return 1
    manifest = json.loads(manifest_path.read_text())
    width, height = manifest["size_um"]
    rows = manifest["rows_um"]
    slot = manifest["slot_um"]

    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    if not render(source, output / "col16.png", properties, height=1400):
        return 1
    for name, (regions, margin) in CLOSE_UPS.items():
        y0 = max(0.0, min(rows[region][0] for region in regions) - margin)
        y1 = min(height, max(rows[region][1] for region in regions) + margin)
        if not render(source, output / f"{name}.png", properties, crop=(0.0, y0, slot[1], y1), height=700):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
