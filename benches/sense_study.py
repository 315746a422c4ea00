"""Offset and decision of sense_latch drawn at other sizes"""

import argparse
import sys
from dataclasses import fields, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from vestile.build import write_builds  # noqa: E402
from vestile.cells import column  # noqa: E402
from vestile.cells.bitcell8t import bitcell8t, bitcell8t_array  # noqa: E402
from vestile.cells.sense_latch import Sizes, sense_latch  # noqa: E402
from sizes_study import run, scratch_config  # noqa: E402

CORNERS = "tt,ss_hot,ff_cold,fs_hot,sf_cold"
# signoff exits 1 when a row misses, which a study of other sizes is there to show
MISSED = (0, 1)


def sizes_from(pairs: list[str]) -> Sizes:
    names = {field.name: field.type for field in fields(Sizes)}
    changes = {}
    for pair in pairs:
        name, _, value = pair.partition("=")
        if name not in names or not value:
            raise SystemExit(f"sense_study: '{pair}' is not NAME=VALUE for a size of {', '.join(names)}")
        changes[name] = int(value) if names[name] in (int, "int") else float(value)
    return replace(Sizes(), **changes)


def main() -> int:
    parser = argparse.ArgumentParser(
        description="Draw sense_latch at other sizes into build/study/NAME, check and extract it with signoff, "
                    "and run its offset bench with 40 mismatch samples at every corner and its decision bench "
                    "at ss_hot. Run it from the project's root after make venv.")
    parser.add_argument("name", help="folder name under build/study")
    parser.add_argument("sizes", nargs="*", metavar="NAME=VALUE", help="sizes that differ from the default")
    parser.add_argument("--corners", default=CORNERS, help=f"corners of the offset runs (default {CORNERS})")
    parser.add_argument("--benches", default="offset,decision",
                        help="benches to run after extraction (default offset,decision)")
    parser.add_argument("-j", "--jobs", default="2")
    args = parser.parse_args()
    sizes = sizes_from(args.sizes)
    print(f"sense_study {args.name}: {sizes}", flush=True)

    # draw the cell, then check and extract it
    folder = ROOT / "build" / "study" / args.name
    try:
        built = sense_latch(sizes)
    except ValueError as error:
        print(f"sense_study: {error}", file=sys.stderr)
        return 1
    print(f"sense_study {args.name}: slot {built.manifest['slot']}", flush=True)
    cells = [built, bitcell8t(), bitcell8t(open_loop=True), bitcell8t_array(2, 2)]
    write_builds(cells, folder, {"spice/column.spice": column.spice()})
    config = scratch_config(folder, args.name, "sense_study", column=True)
    ok = run(["signoff", "run", str(config), "--only", "drc,lvs,pex", "-j", args.jobs],
             lambda line: line.startswith(("PASS", "FAIL", "SIGNOFF", "figures", "        fail")), MISSED)

    # offset under mismatch at every corner, and the decision at ss_hot
    benches = args.benches.split(",")
    if "offset" in benches:
        ok = run(["signoff", "sim", str(config), "offset", "--corner", args.corners,
                  "--out", str(folder / "offset"), "-j", args.jobs],
                 lambda line: line.startswith(("offset", "row")), MISSED) and ok
    if "decision" in benches:
        ok = run(["signoff", "sim", str(config), "decision", "--corner", "ss_hot",
                  "--out", str(folder / "decision"), "-j", args.jobs],
                 lambda line: line.startswith("decision"), MISSED) and ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
