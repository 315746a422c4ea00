"""Offset histogram of a sign-off run"""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vestile.cells.column import OFFSET_LIMIT_V  # noqa: E402
from vestile.measure import MeasureError  # noqa: E402
from vestile.measure.offset import offset_summary, worst_corner  # noqa: E402
from vestile.views.datasheet import CORNERS, SAMPLES  # noqa: E402


def main() -> int:
    parser = argparse.ArgumentParser(description="Plot the offset samples of the worst corner of a signoff run.")
    parser.add_argument("--run", default="build/signoff/col16", help="signoff run folder")
    parser.add_argument("-o", "--output", default="doc/sense_offset.png")
    args = parser.parse_args()

    # summarise every corner
    summaries = []
    for corner in CORNERS:
        try:
            summary = offset_summary(args.run, corner, SAMPLES)
        except MeasureError as error:
            print(f"sense_offset: {error}", file=sys.stderr)
            return 1
        print(f"{corner}: mean {summary.mean:.2f} mV, sigma {summary.sigma:.2f} mV, "
              f"abs(mean) + 3 sigma {summary.bound:.2f} mV over {summary.samples} samples")
        summaries.append(summary)
    worst = worst_corner(summaries)
    print(f"worst corner {worst.corner}")

    # plot the worst corner in 2 mV bins
    limit = OFFSET_LIMIT_V * 1000
    low = 2 * math.floor(min(-limit, *worst.values) / 2) - 2
    high = 2 * math.ceil(max(limit, *worst.values) / 2) + 2
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.hist(worst.values, bins=range(low, high + 1, 2), edgecolor="black")
    axes.axvline(-limit, color="red", linestyle="--", label=f"limits, -{limit:g} and +{limit:g} mV")
    axes.axvline(limit, color="red", linestyle="--")
    axes.axvline(worst.mean, color="black", linewidth=1, label=f"mean, {worst.mean:.2f} mV")

    # label and save
    axes.set_xlabel("offset (mV)")
    axes.set_ylabel("samples")
    axes.set_title(f"sense_latch offset at {worst.corner}, {worst.samples} samples, "
                   f"abs(mean) + 3 sigma {worst.bound:.2f} mV", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
