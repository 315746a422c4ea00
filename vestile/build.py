"""Build outputs"""

import json
import os
import tempfile
from pathlib import Path

from vestile.cells.base import Built


def write_cell(built: Built, gds_path) -> list[Path]:
    gds = Path(gds_path)
    return _commit(_outputs(built, gds, gds.with_suffix(".spice"), gds.with_suffix(".json")))


def write_build(built: Built, root="build") -> list[Path]:
    return write_builds([built], root)


def write_builds(builts, root="build", texts=None) -> list[Path]:
    """Every cell's files, and `texts` (path under root to text) beside them, all or none."""
    root = Path(root)
    outputs = []
    for built in builts:
        outputs += _outputs(
            built,
            root / "gds" / f"{built.name}.gds",
            root / "spice" / f"{built.name}.spice",
            root / "manifest" / f"{built.name}.json",
        )
    for relative, text in (texts or {}).items():
        outputs.append((root / relative, _text_writer(text)))
    return _commit(outputs, make_folders=True)


def _text_writer(text: str):
    def write(path):
        path.write_text(text)

    return write


def _outputs(built: Built, gds: Path, spice: Path, manifest: Path):
    def write_gds(path):
        built.library().write_gds(str(path))

    def write_spice(path):
        text = built.spice if built.spice.endswith("\n") else built.spice + "\n"
        path.write_text(text)

    def write_manifest(path):
        path.write_text(json.dumps(built.manifest, indent=2) + "\n")

    return [(gds, write_gds), (spice, write_spice), (manifest, write_manifest)]


def _commit(outputs, make_folders=False) -> list[Path]:
    created = []
    staged = []
    moved = []
    try:
        # create missing folders
        if make_folders:
            for path, _ in outputs:
                _make_folder(path.parent, created)

        # stage every file first
        mode = 0o666 & ~_umask()
        for path, write in outputs:
            temporary = _temporary(path)
            staged.append(temporary)
            write(temporary)
            os.chmod(temporary, mode)

        # move into place
        for (path, _), temporary in zip(outputs, staged):
            os.replace(temporary, path)
            moved.append(path)

    except BaseException:
        # Remove the files already moved too, so a failed run never leaves a
        # GDS beside a netlist or manifest from another run.
        for path in staged + moved:
            path.unlink(missing_ok=True)
        for folder in reversed(created):
            try:
                folder.rmdir()
            except OSError:
                pass
        raise

    return [path for path, _ in outputs]


def _make_folder(folder: Path, created: list[Path]):
    missing = []
    while not folder.exists():
        missing.append(folder)
        folder = folder.parent
    for folder in reversed(missing):
        folder.mkdir()
        created.append(folder)


def _temporary(path: Path) -> Path:
    handle, name = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".part", dir=path.parent)
    os.close(handle)
    return Path(name)


def _umask() -> int:
    mask = os.umask(0)
    os.umask(mask)
    return mask
