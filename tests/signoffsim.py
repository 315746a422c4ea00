"""Bench runs through signoff for the tests"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def signoff_sim(tmp_path, bench, *options, config="signoff/col16.toml"):
    """Figures of every run of one bench of the project's configuration, by run folder."""
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert (ROOT / "build" / "gds" / "bitcell8t.gds").is_file(), "run vestile build first"
    out = tmp_path / f"out_{bench}_{len(list(tmp_path.glob('out_*')))}"

    print(f"signoff sim {bench} {' '.join(options)}")
    result = subprocess.run([signoff, "sim", config, bench, "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout.strip())
    # signoff sim exits non-zero when a row misses, which a sweep beyond the limits is meant to do
    assert (out / "spec" / bench).is_dir(), f"signoff sim {bench} ran nothing:\n{result.stdout}{result.stderr}"
    runs = {}
    for folder in sorted((out / "spec" / bench).iterdir()):
        log = folder / "post.log" if (folder / "post.log").is_file() else folder / "run.log"
        runs[folder.name] = figures(log.read_text())
    return runs


def pointed_config(path, layout=None, schematic=None):
    """A copy of signoff/col16.toml at `path` whose cells come from other folders.

    `layout` and `schematic` are folders holding CELL.gds and CELL.spice; a
    missing one keeps the build's own.
    """
    config = (ROOT / "signoff" / "col16.toml").read_text()
    for key, folder, suffix in (("layout", layout, "gds"), ("schematic", schematic, "spice")):
        line = f'{key} = "build/{suffix}/{{cell}}.{suffix}"'
        assert line in config, f"signoff/col16.toml has no line {line}"
        if folder is not None:
            config = config.replace(line, f'{key} = "{folder}/{{cell}}.{suffix}"')
    path.write_text(config)
    return path
