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
                    "and run its offset bench with 40 mismatch samples, its decision bench and the small-signal "
                    "load on INP (tests/cases/input_load_ac.sp), at every corner unless told otherwise. Run it "
                    "from the project's root after make venv.")
    parser.add_argument("name", help="folder name under build/study")
    parser.add_argument("sizes", nargs="*", metavar="NAME=VALUE", help="sizes that differ from the default")
    parser.add_argument("--corners", default=CORNERS, help=f"corners of the offset runs (default {CORNERS})")
    parser.add_argument("--decision-corners", default=CORNERS,
                        help=f"corners of the decision runs (default {CORNERS})")
    parser.add_argument("--at", default=None, metavar="NAME=VALUES",
                        help="a parameter of the decision runs, passed to signoff sim --at, such as "
                             "decision_window=2.5e-9")
    parser.add_argument("--benches", default="offset,decision,load",
                        help="benches to run after extraction (default offset,decision,load)")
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
    slot = built.manifest["slot"]
    print(f"sense_study {args.name}: slot {slot['width_um']} x {slot['height_um']} um, "
          f"area {slot['width_um'] * slot['height_um']:.1f} um2", flush=True)
    # the study draws the amplifier alone, so its sign-off judges that alone
    write_builds([built], folder, {"spice/column.spice": column.spice()})
    config = scratch_config(folder, args.name, [built.name], "sense_study", column=True)
    ok = run(["signoff", "run", str(config), "--only", "drc,lvs,pex", "-j", args.jobs],
             lambda line: line.startswith(("PASS", "FAIL", "SIGNOFF", "figures", "        fail")), MISSED)

    # offset under mismatch, and the decision
    benches = args.benches.split(",")
    if "offset" in benches:
        ok = run(["signoff", "sim", str(config), "offset", "--corner", args.corners,
                  "--out", str(folder / "offset"), "-j", args.jobs],
                 lambda line: line.startswith(("offset", "row")), MISSED) and ok
    if "decision" in benches:
        at = ["--at", args.at] if args.at else []
        ok = run(["signoff", "sim", str(config), "decision", "--corner", args.decision_corners, *at,
                  "--out", str(folder / "decision"), "-j", args.jobs],
                 lambda line: line.startswith("decision"), MISSED) and ok
    if "load" in benches:
        ok = run(["signoff", "sim", str(config), "input_load_ac", "--corner", args.decision_corners,
                  "--out", str(folder / "load"), "-j", args.jobs],
                 lambda line: line.startswith("input_load_ac")) and ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
