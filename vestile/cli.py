"""The vestile command"""

import argparse
import os
import sys
import traceback
from pathlib import Path

from vestile import cells
from vestile.build import write_build, write_builds, write_cell


class Failure(Exception):
    def __init__(self, message: str, status: int = 1):
        super().__init__(message)
        self.status = status


def main(argv=None) -> int:
    parser = _parser()
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit:
        return exit.code if isinstance(exit.code, int) else 2

    try:
        _check_kit()
        written = args.run(args)
    except Failure as failure:
        print(f"vestile: error: {failure}", file=sys.stderr)
        if args.traceback and failure.__cause__ is not None:
            traceback.print_exception(failure.__cause__)
        return failure.status

    for path in written:
        print(f"wrote {path}")
    return 0


def _parser() -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(
        prog="vestile",
        description="Draw SKY130 layouts and write their GDS, SPICE and manifest.",
    )
    parser.add_argument("--traceback", action="store_true",
                        help="print the traceback when a cell builder fails")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND", required=True)

    cell = commands.add_parser("cell", help="draw one cell of the block")
    cell.add_argument("name", metavar="NAME", help="cell name, such as bitcell8t")
    cell.add_argument("-o", "--output", metavar="PATH.gds",
                      help="GDS to write, with the SPICE and manifest beside it "
                           "(default build/gds/NAME.gds)")
    cell.set_defaults(run=_run_cell)

    build = commands.add_parser("build", help="draw every cell of the block")
    build.add_argument("--root", default="build", metavar="DIR",
                       help="folder that receives gds/, spice/ and manifest/ (default build)")
    build.set_defaults(run=_run_build)

    datasheet = commands.add_parser("datasheet", help="write the bitcell datasheet from a sign-off run")
    datasheet.add_argument("--run", dest="folder", default="build/signoff/col16", metavar="DIR",
                           help="signoff's run folder (default build/signoff/col16)")
    datasheet.add_argument("-o", "--output", default="doc/datasheet.rst", metavar="PATH",
                           help="reStructuredText to write (default doc/datasheet.rst)")
    datasheet.set_defaults(run=_run_datasheet)

    return parser


def _run_cell(args) -> list[Path]:
    if args.output is None:
        _check_root(Path("build"))
        return _write(write_build, _build(args.name))
    output = _check_output(Path(args.output))
    return _write(write_cell, _build(args.name), output)


def _run_build(args) -> list[Path]:
    root = _check_root(Path(args.root))
    builts = [_build(name) for name in [*cells.CELLS, *cells.examples()]]
    return _write(write_builds, builts, root)


def _run_datasheet(args) -> list[Path]:
    from vestile.views.datasheet import DatasheetError, write

    output = Path(args.output)
    if not output.parent.is_dir():
        raise Failure(f"cannot write {output}: folder {output.parent} does not exist")
    try:
        return [write(Path.cwd(), Path(args.folder), output)]
    except DatasheetError as error:
        raise Failure(str(error)) from None


def _check_kit():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise Failure("PDK_ROOT is not set (it must name the folder that holds sky130A)", 2)
    if not (Path(pdk_root) / "sky130A").is_dir():
        raise Failure(f"PDK_ROOT has no sky130A folder ({pdk_root})", 2)


def _check_output(path: Path) -> Path:
    if path.suffix != ".gds":
        raise Failure(f"output {path} must end in .gds")
    folder = path.parent
    if not folder.is_dir():
        raise Failure(f"cannot write {path}: folder {folder} does not exist")
    if not os.access(folder, os.W_OK | os.X_OK):
        raise Failure(f"cannot write {path}: folder {folder} is not writable")
    return path


def _check_root(root: Path) -> Path:
    if root.exists() and not root.is_dir():
        raise Failure(f"cannot write to {root}: it is not a folder")
    existing = root
    while not existing.exists():
        existing = existing.parent
    if not existing.is_dir() or not os.access(existing, os.W_OK | os.X_OK):
        raise Failure(f"cannot write to {root}: folder {existing} is not writable")
    return root


def _build(name: str) -> cells.Built:
    try:
        return cells.build(name)
    except Exception as error:
        if isinstance(error, KeyError) and name not in cells.CELLS:
            raise Failure(error.args[0]) from None
        raise Failure(f"cell {name} failed: {_describe(error)}") from error


def _write(writer, *args) -> list[Path]:
    try:
        return writer(*args)
    except Exception as error:
        raise Failure(f"cannot write output: {_describe(error)}") from error


def _describe(error: Exception) -> str:
    text = " ".join(str(error).split())
    name = type(error).__name__
    return f"{name}: {text}" if text else name


if __name__ == "__main__":
    sys.exit(main())
