"""Write trip of bitcell8t drawn at other sizes"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from vestile.build import write_builds  # noqa: E402
from vestile.cells.bitcell8t import Sizes, bitcell8t, bitcell8t_array  # noqa: E402


def scratch_config(folder: Path, name: str, cells: list[str], prefix: str = "study", column: bool = False) -> Path:
    """signoff/col16.toml with its layout and schematic, and with `column` its column values, pointed at `folder`.

    The copy's library holds only `cells`, the cells that the study draws, so
    that signoff judges those and does not fail on the layouts of the others.
    The copy is named PREFIX_NAME, so that signoff keeps its run in
    build/signoff/PREFIX_NAME and leaves the run of col16 alone.
    """
    config = (ROOT / "signoff" / "col16.toml").read_text()
    library = re.compile(r"^cells = \[[^\]]*\]", re.MULTILINE)
    if len(library.findall(config)) != 1:
        raise SystemExit(f"{prefix}: signoff/col16.toml has no single line cells = [...]")
    config = library.sub("cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]", config)
    config = "".join(section for section in re.split(r"(?m)^(?=\[)", config) if _keeps(section, cells))
    moves = [('layout = "build/gds/{cell}.gds"', f'layout = "{folder}/gds/{{cell}}.gds"'),
             ('schematic = "build/spice/{cell}.spice"', f'schematic = "{folder}/spice/{{cell}}.spice"')]
    if column:
        moves.append(('include = ["build/spice/column.spice"]', f'include = ["{folder}/spice/column.spice"]'))
    for line, moved in moves:
        if line not in config:
            raise SystemExit(f"{prefix}: signoff/col16.toml has no line {line}")
        config = config.replace(line, moved)
    path = folder / f"{prefix}_{name}.toml"
    path.write_text(config)
    return path


def _keeps(section: str, cells: list[str]) -> bool:
    """Whether a section of the configuration stays in a copy that holds only `cells`.

    A cell's table, and a bench that runs on a cell of its own, go with their
    cell.
    """
    key = {"[[cell]]": "name", "[[bench]]": "cell"}.get(section.split("\n", 1)[0].strip())
    named = re.search(rf'(?m)^{key} = "([^"]+)"', section) if key else None
    return named is None or named.group(1) in cells


def run(command: list[str], keep, accepted=(0,)) -> bool:
    """Run a command from the project's root and print the lines of its output that `keep` takes.

    An exit status outside `accepted` prints the end of its errors and gives False.
    """
    print("$ " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if keep(line):
            print("  " + line, flush=True)
    if result.returncode not in accepted:
        print(result.stderr[-2000:], file=sys.stderr)
        print(f"{Path(sys.argv[0]).stem}: exit status {result.returncode}", file=sys.stderr)
        return False
    return True


def main() -> int:
    parser = argparse.ArgumentParser(
        description="Draw bitcell8t at other sizes into build/study/NAME, check and extract it with signoff, "
                    "and measure its write trip at fs_hot, at the fs_cold crossing and under 40 mismatch "
                    "samples at fs_hot. Run it from the project's root after make venv.")
    parser.add_argument("name", help="folder name under build/study")
    defaults = Sizes()
    for field in ("pull_up", "storage", "read", "pull_up_length"):
        parser.add_argument("--" + field.replace("_", "-"), type=float, default=getattr(defaults, field))
    parser.add_argument("-j", "--jobs", default="2")
    args = parser.parse_args()
    sizes = Sizes(pull_up=args.pull_up, storage=args.storage, read=args.read,
                  pull_up_length=args.pull_up_length)
    print(f"sizes_study {args.name}: {sizes}")

    # draw the cells, then check and extract them
    folder = ROOT / "build" / "study" / args.name
    try:
        cells = [bitcell8t(sizes), bitcell8t(sizes, open_loop=True), bitcell8t_array(2, 2, sizes)]
    except ValueError as error:
        print(f"sizes_study: {error}", file=sys.stderr)
        return 1
    write_builds(cells, folder)
    config = scratch_config(folder, args.name, [cell.name for cell in cells])
    ok = run(["signoff", "run", str(config), "--only", "drc,lvs,pex", "-j", args.jobs],
             lambda line: line.startswith(("PASS", "FAIL", "SIGNOFF", "figures", "        fail")))

    # measure the write trip where it is highest: signoff sim runs every
    # setting of the writetrip rows at fs_hot, which are the nominal trip,
    # the fs_cold crossing (temp=-40) and 40 mismatch samples
    ok = run(["signoff", "sim", str(config), "writetrip", "--corner", "fs_hot",
              "--out", str(folder / "sim"), "-j", args.jobs],
             lambda line: line.startswith(("writetrip", "row"))) and ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
