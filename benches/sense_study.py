"""Offset and decision of sense_latch drawn at other sizes"""

import argparse
import subprocess
import sys
from dataclasses import fields, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vestile.build import write_builds  # noqa: E402
from vestile.cells import column  # noqa: E402
from vestile.cells.bitcell8t import bitcell8t, bitcell8t_array  # noqa: E402
from vestile.cells.sense_latch import Sizes, sense_latch  # noqa: E402

CORNERS = "tt,ss_hot,ff_cold,fs_hot,sf_cold"


def scratch_config(folder: Path, name: str) -> Path:
    """signoff/col16.toml with its layout, schematic and column values pointed at `folder`.

    The copy is named sense_study_NAME, so that signoff keeps its run in
    build/signoff/sense_study_NAME and leaves the run of col16 alone.
    """
    config = (ROOT / "signoff" / "col16.toml").read_text()
    for line, moved in (('layout = "build/gds/{cell}.gds"', f'layout = "{folder}/gds/{{cell}}.gds"'),
                        ('schematic = "build/spice/{cell}.spice"', f'schematic = "{folder}/spice/{{cell}}.spice"'),
                        ('include = ["build/spice/column.spice"]', f'include = ["{folder}/spice/column.spice"]')):
        if line not in config:
            raise SystemExit(f"sense_study: signoff/col16.toml has no line {line}")
        config = config.replace(line, moved)
    path = folder / f"sense_study_{name}.toml"
    path.write_text(config)
    return path


def run(command: list[str], keep) -> bool:
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if keep(line):
            print("  " + line, flush=True)
    if result.returncode not in (0, 1):
        print(result.stderr[-2000:], file=sys.stderr)
        print(f"sense_study: exit status {result.returncode}", file=sys.stderr)
        return False
    return True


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
    config = scratch_config(folder, args.name)
    ok = run(["signoff", "run", str(config), "--only", "drc,lvs,pex", "-j", args.jobs],
             lambda line: line.startswith(("PASS", "FAIL", "SIGNOFF", "figures", "        fail")))

    # offset under mismatch at every corner, and the decision at ss_hot
    benches = args.benches.split(",")
    if "offset" in benches:
        ok = run(["signoff", "sim", str(config), "offset", "--corner", args.corners,
                  "--out", str(folder / "offset"), "-j", args.jobs],
                 lambda line: line.startswith(("offset", "row"))) and ok
    if "decision" in benches:
        ok = run(["signoff", "sim", str(config), "decision", "--corner", "ss_hot",
                  "--out", str(folder / "decision"), "-j", args.jobs],
                 lambda line: line.startswith("decision")) and ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
