"""Butterfly plot of a sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vestile.measure import MeasureError  # noqa: E402
from vestile.measure.snm import butterfly_file, lobes  # noqa: E402
from vestile.views.datasheet import CORNERS  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description="Plot the hold butterflies of a signoff run.")
    parser.add_argument("--run", default="build/signoff/col16", help="signoff run folder")
    parser.add_argument("-o", "--output", default="doc/butterfly.png")
    args = parser.parse_args()

    figure, axes = plt.subplots(figsize=(5, 5), dpi=100)
    for corner in CORNERS:
        path = Path(args.run) / "spec" / "butterfly" / corner / "butterfly.txt"
        try:
            right, left = butterfly_file(path)
        except MeasureError as error:
            print(f"butterfly: {error}", file=sys.stderr)
            return 1
        snm = min(lobes(right, left)) * 1000
        print(f"{corner}: hold SNM {snm:.1f} mV from {path}")
        line, = axes.plot(*zip(*right), label=f"{corner} ({snm:.0f} mV)")
        axes.plot(*zip(*left), color=line.get_color())

    # label and save
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_title("bitcell8t hold butterflies, extracted")
    axes.set_aspect("equal")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
