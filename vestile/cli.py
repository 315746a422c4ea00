"""The vestile command"""

import argparse
import inspect
import os
import re
import sys
import traceback
from pathlib import Path

from vestile import cells, primitives
from vestile.build import write_build, write_builds, write_cell
from vestile.cells import column

BUILD = Path("build")
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class Failure(Exception):
    def __init__(self, message: str, status: int = 1):
        super().__init__(message)
        self.status = status


class Parser(argparse.ArgumentParser):
    # report usage errors on one line, as every other error is
    def error(self, message):
        self.exit(2, f"vestile: error: {message} (see {self.prog} --help)\n")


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
    parser = Parser(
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

    check = commands.add_parser("check",
                                help="prove the devices, centroids and rings of built cells from their GDS")
    check.add_argument("names", nargs="*", metavar="CELL", help="built cells to check")
    check.add_argument("--all", action="store_true",
                       help="check every built cell of the manifest folder")
    check.add_argument("--root", default="build", metavar="DIR",
                       help="folder with gds/ and manifest/ (default build)")
    check.add_argument("--layers", metavar="FILE", help="layer map of 'name layer/datatype' lines")
    check.set_defaults(run=_run_check)

    datasheet = commands.add_parser("datasheet", help="write the bitcell datasheet from a sign-off run")
    datasheet.add_argument("--run", dest="folder", default="build/signoff/col16", metavar="DIR",
                           help="signoff's run folder (default build/signoff/col16)")
    datasheet.add_argument("-o", "--output", default="doc/datasheet.rst", metavar="PATH",
                           help="reStructuredText to write (default doc/datasheet.rst)")
    datasheet.add_argument("--characterised", default="build/characterise", metavar="DIR",
                           help="folder of the make characterise runs (default build/characterise)")
    datasheet.add_argument("--crossings", default="build/signoff/crossings", metavar="DIR",
                           help="signoff's run folder of the crossings (default build/signoff/crossings)")
    datasheet.set_defaults(run=_run_datasheet)

    crossings = commands.add_parser("crossings", help="write the crossings page from a crossings run")
    crossings.add_argument("--run", dest="folder", default="build/signoff/crossings", metavar="DIR",
                           help="signoff's run folder (default build/signoff/crossings)")
    crossings.add_argument("--config", default="signoff/crossings.toml", metavar="FILE",
                           help="the configuration of that run (default signoff/crossings.toml)")
    crossings.add_argument("-o", "--output", default="doc/crossings.rst", metavar="PATH",
                           help="reStructuredText to write (default doc/crossings.rst)")
    crossings.set_defaults(run=_run_crossings)

    array = commands.add_parser(
        "array", help="draw a bitcell array with its periphery",
        description="Tile the bitcells, mirrored in alternate rows, with a write driver above and a precharge "
                    "and a sense amplifier below every column, and route and label the block.")
    array.add_argument("cell", metavar="CELL", help="bitcell to tile, such as bitcell8t")
    array.add_argument("--rows", type=int, default=16, help="rows, 1 to 16 (default %(default)s)")
    array.add_argument("--cols", type=int, default=16, help="columns, 1 to 16 (default %(default)s)")
    array.add_argument("--sense", default="latch", metavar="KIND",
                       help="sense amplifier under every column (default %(default)s)")
    _add_output(array, "col16 for 16 x 16, else colRxC")
    array.set_defaults(run=_run_array)

    # add the pair and mirror commands
    defaults = _defaults(primitives.pair)
    pair = commands.add_parser(
        "pair", help="draw a matched differential or cross pair",
        description="Draw two matched devices A and B on a common centroid, with dummies and a guard ring.")
    pair.add_argument("--kind", choices=["diffpair", "cross"], default=defaults["kind"],
                      help="diffpair shares the source S, cross gives A and B their own sources "
                           "(default %(default)s)")
    pair.add_argument("--device", choices=["nfet", "pfet"], default=defaults["device"],
                      help="device type (default %(default)s)")
    _add_size(pair, defaults, "each device")
    pair.add_argument("--ring", choices=["ptap", "ntap"],
                      help="guard ring (default ptap, or ntap with --device pfet)")
    _add_output(pair, "diffpair or crosspair")
    pair.set_defaults(run=_run_pair)

    defaults = _defaults(primitives.mirror)
    mirror = commands.add_parser(
        "mirror", help="draw a current mirror with a ratio",
        description="Draw a diode-connected reference A and an output B scaled by the ratio, "
                    "on a common centroid, with dummies and a guard ring.")
    mirror.add_argument("--ratio", default=defaults["ratio"], metavar="A:B",
                        help="reference to output width ratio (default %(default)s)")
    mirror.add_argument("--kind", choices=["nfet", "pfet"], default=defaults["kind"],
                        help="device type (default %(default)s)")
    _add_size(mirror, defaults, "the reference A")
    mirror.add_argument("--ring", choices=["ptap", "ntap"],
                        help="guard ring (default ptap for nfet, ntap for pfet)")
    _add_output(mirror, "mirror_AtoB, such as mirror_1to2")
    mirror.set_defaults(run=_run_mirror)

    return parser


def _defaults(function) -> dict:
    return {name: parameter.default for name, parameter in inspect.signature(function).parameters.items()}


def _add_size(parser, defaults, owner):
    parser.add_argument("--w", type=float, default=defaults["w"], metavar="UM",
                        help=f"width of {owner} over all its fingers, in um (default %(default)s)")
    parser.add_argument("--l", type=float, default=defaults["l"], metavar="UM",
                        help="gate length in um (default %(default)s)")
    parser.add_argument("--nf", type=int, default=defaults["nf"],
                        help=f"fingers of {owner}, an even number (default %(default)s)")
    parser.add_argument("--pattern", default=defaults["pattern"],
                        help="unit order along a row, one letter a unit (default %(default)s)")
    parser.add_argument("--dummies", type=int, default=defaults["dummies"],
                        help="dummy fingers at each end of a row (default %(default)s)")


def _add_output(parser, default_name):
    parser.add_argument("--name", help=f"cell name (default the stem of -o, else {default_name})")
    parser.add_argument("-o", "--output", metavar="PATH.gds",
                        help="GDS to write, with the SPICE and manifest beside it (default build/NAME.gds)")


def _run_cell(args) -> list[Path]:
    if args.output is None:
        _check_root(Path("build"))
        return _write(write_build, _build(args.name))
    output = _check_output(Path(args.output))
    return _write(write_cell, _build(args.name), output)


def _run_build(args) -> list[Path]:
    root = _check_root(Path(args.root))
    builts = [_build(name) for name in [*cells.CELLS, *cells.examples()]]
    return _write(write_builds, builts, root, {"spice/column.spice": column.spice()})


def _run_check(args) -> list[Path]:
    from vestile.check import check, format_report

    names = list(args.names)
    if args.all:
        folder = Path(args.root) / "manifest"
        manifests = sorted(folder.glob("*.json")) if folder.is_dir() else []
        if not manifests:
            raise Failure(f"no manifests in {folder}; run vestile build first")
        names += [path.stem for path in manifests]
    if not names:
        raise Failure("name a cell to check, or give --all", 2)

    # check each cell and report every proof
    failed = []
    for name in names:
        report = check(name, args.root, args.layers)
        print(format_report(report))
        if not report.passed:
            failed.append(name)
    if failed:
        raise Failure(f"layout check failed for {', '.join(failed)}")
    return []


def _run_datasheet(args) -> list[Path]:
    from vestile.views.datasheet import DatasheetError, write

    output = Path(args.output)
    if not output.parent.is_dir():
        raise Failure(f"cannot write {output}: folder {output.parent} does not exist")
    try:
        return [write(Path.cwd(), Path(args.folder), output, Path(args.characterised), Path(args.crossings))]
    except DatasheetError as error:
        raise Failure(str(error)) from None


def _run_crossings(args) -> list[Path]:
    from vestile.views.crossings import CrossingsError, write

    output = Path(args.output)
    if not output.parent.is_dir():
        raise Failure(f"cannot write {output}: folder {output.parent} does not exist")
    try:
        return [write(Path.cwd(), Path(args.folder), Path(args.config), output)]
    except CrossingsError as error:
        raise Failure(str(error)) from None
    except OSError as error:
        raise Failure(f"cannot write {output}: {error.strerror}") from None


def _run_pair(args) -> list[Path]:
    ring = args.ring or ("ptap" if args.device == "nfet" else "ntap")
    return _draw(args, primitives.pair, kind=args.kind, w=args.w, l=args.l, nf=args.nf,
                 pattern=args.pattern, dummies=args.dummies, ring=ring, device=args.device,
                 name=_cell_name(args))


def _run_mirror(args) -> list[Path]:
    return _draw(args, primitives.mirror, ratio=args.ratio, w=args.w, l=args.l, nf=args.nf,
                 pattern=args.pattern, dummies=args.dummies, ring=args.ring, kind=args.kind,
                 name=_cell_name(args))


def _run_array(args) -> list[Path]:
    from vestile.cells.col16 import column

    default = "col16" if (args.rows, args.cols) == (16, 16) else f"col{args.rows}x{args.cols}"
    name = _cell_name(args) or default
    return _draw(args, column, cell=args.cell, rows=args.rows, cols=args.cols, sense=args.sense, name=name)


def _draw(args, builder, **options) -> list[Path]:
    # check the target before drawing
    output = Path(args.output) if args.output else None
    if output is None:
        _check_root(BUILD)
    else:
        _check_output(output, creatable=_is_build(output.parent))

    # draw, reporting bad sizes, patterns and ratios as they are
    try:
        built = builder(**options)
    except ValueError as error:
        raise Failure(" ".join(str(error).split())) from error
    except Exception as error:
        raise Failure(f"{args.command} failed: {_describe(error)}") from error

    # write, creating build/ if needed
    output = output or BUILD / f"{built.name}.gds"
    folder = output.parent
    created = not folder.exists()
    if created:
        try:
            folder.mkdir()
        except OSError as error:
            raise Failure(f"cannot write to {folder}: {_describe(error)}") from error
    try:
        return _write(write_cell, built, output)
    except Failure:
        if created:
            try:
                folder.rmdir()
            except OSError:
                pass
        raise


def _cell_name(args) -> str | None:
    name = args.name or (Path(args.output).stem if args.output else None)
    if name is not None and not CELL_NAME.fullmatch(name):
        raise Failure(f"cell name '{name}' must be letters, digits and underscores (set it with --name)")
    return name


def _is_build(folder: Path) -> bool:
    return folder.resolve() == BUILD.resolve()


def _check_kit():
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root:
        raise Failure("PDK_ROOT is not set (it must name the folder that holds sky130A)", 2)
    if not (Path(pdk_root) / "sky130A").is_dir():
        raise Failure(f"PDK_ROOT has no sky130A folder ({pdk_root})", 2)


def _check_output(path: Path, creatable=False) -> Path:
    if path.suffix != ".gds":
        raise Failure(f"output {path} must end in .gds")
    folder = path.parent
    if creatable:
        _check_root(folder)
        return path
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
