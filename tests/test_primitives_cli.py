"""vestile pair and mirror commands"""

import functools
import inspect
import json
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from vestile import primitives
from vestile.cells.base import Built
from vestile.cli import main
from vestile.primitives.examples import EXAMPLES

PAIR = ["pair", "--kind", "diffpair", "--w", "2", "--l", "0.5", "--nf", "4", "--pattern", "ABBA",
        "--dummies", "1", "--ring", "ptap", "-o", "build/sa_pair.gds"]
MIRROR = ["mirror", "--ratio", "1:2", "--pattern", "ABAB", "--dummies", "1"]

BAD = {
    "odd units": (["pair", "--w", "3", "--nf", "6"], "no pattern can"),
    "odd nf": (["pair", "--nf", "3"], "nf=3 must be even"),
    "odd mirror nf": (["mirror", "--nf", "3"], "nf=3 must be even"),
    "ratio 2:0": (["mirror", "--ratio", "2:0"], "ratio '2:0' must be two positive whole numbers"),
    "ratio 1:x": (["mirror", "--ratio", "1:x"], "ratio '1:x' must be two positive whole numbers"),
    "ratio 0:1": (["mirror", "--ratio", "0:1"], "ratio '0:1' must be two positive whole numbers"),
    "ratio 3:1": (["mirror", "--ratio", "3:1"], "multiple of 3"),
    "narrow finger": (["pair", "--w", "1"], "under 0.42 um"),
    "narrow mirror finger": (["mirror", "--w", "2"], "under 0.42 um"),
    "short gate": (["pair", "--l", "0.1"], "under 0.15 um"),
    "short mirror gate": (["mirror", "--l", "0.1"], "under 0.15 um"),
    "unknown ring": (["pair", "--ring", "nwell"], "invalid choice: 'nwell'"),
    "wrong ring": (["pair", "--ring", "ntap"], "takes a ptap ring"),
    "wrong pfet ring": (["mirror", "--kind", "pfet", "--ring", "ptap"], "takes a ntap ring"),
    "unknown pair kind": (["pair", "--kind", "triple"], "invalid choice: 'triple'"),
    "unknown mirror kind": (["mirror", "--kind", "cross"], "invalid choice: 'cross'"),
    "unknown device": (["pair", "--device", "bjt"], "invalid choice: 'bjt'"),
    "letter C": (["pair", "--pattern", "ABCA"], "names C, which is not a device"),
    "mirror letter C": (["mirror", "--pattern", "ACCA"], "names C, which is not a device"),
    "lower case": (["pair", "--pattern", "abba"], "must be capital letters"),
    "missing device": (["mirror", "--pattern", "AAAA"], "never places B"),
    "quad with dummies": (["pair", "--w", "1", "--nf", "2"], "takes no dummies"),
    "negative dummies": (["pair", "--dummies", "-1"], "dummies=-1"),
    "width not a number": (["pair", "--w", "abc"], "invalid float value: 'abc'"),
    "not a gds": (["pair", "-o", "pair.txt"], "must end in .gds"),
    "missing folder": (["mirror", "-o", "missing/mirror.gds"], "folder missing does not exist"),
    "bad name": (["pair", "--name", "sa.pair"], "cell name 'sa.pair'"),
}


def files_under(folder: Path) -> list[Path]:
    return sorted(folder.rglob("*"))


@pytest.fixture
def cwd(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_pair_as_written_matches_the_example(kit, cwd, capsys):
    assert main(PAIR) == 0

    expected = [Path("build/sa_pair.gds"), Path("build/sa_pair.spice"), Path("build/sa_pair.json")]
    assert capsys.readouterr().out.splitlines() == [f"wrote {path}" for path in expected]
    assert files_under(cwd / "build") == sorted(cwd / path for path in expected)

    # compare with the library example of the same name
    example = EXAMPLES["sa_pair"]()
    assert Path("build/sa_pair.spice").read_text() == example.spice
    assert json.loads(Path("build/sa_pair.json").read_text()) == json.loads(json.dumps(example.manifest))
    (top,) = gdstk.read_gds("build/sa_pair.gds").top_level()
    assert top.name == "sa_pair"
    print(f"sa_pair rows {example.manifest['rows']}")


def test_users_pair_keeps_its_own_size(kit, cwd):
    # the column's amplifier takes its pair from its own sizes, and the
    # user's command still draws the pair that it names
    assert main(PAIR) == 0
    lines = [line.split() for line in Path("build/sa_pair.spice").read_text().splitlines()
             if line.startswith("X")]
    print("\n".join(" ".join(line) for line in lines))
    sizes = {line[0]: dict(value.split("=") for value in line[6:]) for line in lines}
    for name in ("XA", "XB"):
        assert (float(sizes[name]["w"]), float(sizes[name]["l"]), int(sizes[name]["nf"])) == (2.0, 0.5, 4)
    manifest = json.loads(Path("build/sa_pair.json").read_text())["devices"]
    for name in ("A", "B"):
        assert (manifest[name]["w"], manifest[name]["l"], manifest[name]["nf"]) == (2.0, 0.5, 4)


def test_pair_as_written_from_the_installed_script(kit, tmp_path):
    script = Path(sys.executable).parent / "vestile"
    assert script.is_file(), f"no vestile script beside {sys.executable}; install the package first"

    result = subprocess.run([str(script), *PAIR], cwd=tmp_path, env=dict(os.environ),
                            capture_output=True, text=True, timeout=120)

    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert result.stdout.splitlines() == [f"wrote build/sa_pair.{suffix}" for suffix in ("gds", "spice", "json")]


def test_mirror_as_written_goes_to_build(kit, cwd, capsys):
    assert main(MIRROR) == 0

    names = ["mirror_1to2.gds", "mirror_1to2.json", "mirror_1to2.spice"]
    assert [path.name for path in files_under(cwd)] == ["build", *names]
    assert len(capsys.readouterr().out.splitlines()) == 3

    # two rows, the second reversed, with B scaled by the ratio
    manifest = json.loads((cwd / "build" / "mirror_1to2.json").read_text())
    first, second = manifest["rows"]
    assert second == first[::-1]
    assert manifest["devices"]["A"]["nf"] == 8 and manifest["devices"]["B"]["nf"] == 16
    assert manifest["rings"][0]["kind"] == "ptap"
    print(f"mirror_1to2 rows {manifest['rows']}")


@pytest.mark.parametrize("name, argv", [
    ("diffpair_nf2", ["pair", "--w", "1", "--nf", "2", "--dummies", "0"]),
    ("mirror_1to2", ["mirror", "--ratio", "1:2", "--w", "2", "--l", "1", "--nf", "4", "--pattern", "ABAB"]),
    ("pmirror_1to2", ["mirror", "--kind", "pfet", "--w", "2", "--l", "1", "--nf", "4"]),
])
def test_commands_draw_the_pictured_examples(kit, tmp_path, name, argv):
    assert main([*argv, "-o", str(tmp_path / f"{name}.gds")]) == 0

    example = EXAMPLES[name]()
    assert (tmp_path / f"{name}.spice").read_text() == example.spice
    assert json.loads((tmp_path / f"{name}.json").read_text()) == json.loads(json.dumps(example.manifest))


def test_names_and_rings_follow_the_options(kit, tmp_path):
    assert main(["pair", "--device", "pfet", "-o", str(tmp_path / "ppair.gds")]) == 0
    manifest = json.loads((tmp_path / "ppair.json").read_text())
    assert manifest["cell"] == "ppair"
    assert manifest["rings"][0]["kind"] == "ntap"

    assert main(["mirror", "--kind", "pfet", "--ratio", "1:1", "--name", "pload",
                 "-o", str(tmp_path / "load.gds")]) == 0
    manifest = json.loads((tmp_path / "load.json").read_text())
    assert manifest["cell"] == "pload"
    assert manifest["rings"][0]["kind"] == "ntap"

    assert main(["pair", "--kind", "cross", "--w", "1.68", "--l", "0.15", "-o", str(tmp_path / "cp.gds")]) == 0
    assert json.loads((tmp_path / "cp.json").read_text())["ports"] == ["DA", "DB", "GA", "GB", "SA", "SB", "VSS"]


@pytest.mark.parametrize("argv, message", BAD.values(), ids=BAD.keys())
def test_bad_input_fails_and_writes_nothing(kit, cwd, capsys, argv, message):
    assert main(argv) != 0

    output = capsys.readouterr()
    assert output.out == ""
    lines = output.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("vestile: error: ")
    assert message in lines[0]
    assert files_under(cwd) == []


@pytest.mark.parametrize("argv, message", [BAD["odd nf"], BAD["letter C"], BAD["unknown ring"]])
def test_bad_input_with_output_writes_nothing(kit, tmp_path, capsys, argv, message):
    assert main([*argv, "-o", str(tmp_path / "cell.gds")]) != 0

    assert message in capsys.readouterr().err
    assert files_under(tmp_path) == []


def test_failure_while_writing_removes_build(kit, cwd, monkeypatch, capsys):
    drawn = primitives.mirror

    @functools.wraps(drawn)
    def unsaved(**options):
        built = drawn(**options)
        return Built(built.name, built.cell, built.spice, manifest={"grid": object()})

    monkeypatch.setattr(primitives, "mirror", unsaved)
    assert main(MIRROR) != 0

    assert "cannot write output: TypeError" in capsys.readouterr().err
    assert files_under(cwd) == []


@pytest.mark.parametrize("command, function, sizes", [
    ("pair", primitives.pair, {"w": 2.0, "l": 0.5, "nf": 4}),
    ("mirror", primitives.mirror, {"w": 4.0, "l": 1.0, "nf": 8}),
])
def test_help_states_the_defaults(command, function, sizes, capsys):
    assert main([command, "--help"]) == 0
    text = " ".join(capsys.readouterr().out.split())

    # sizes as the user guide gives them, and as the signature has them
    signature = inspect.signature(function).parameters
    for option, size in sizes.items():
        assert signature[option].default == size, option
        assert f"--{option} " in text and f"(default {size})" in text, option
    for option in ("pattern", "dummies"):
        assert f"(default {signature[option].default})" in text, option
    assert "(default ptap" in text and "ntap" in text


def test_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        primitives.diff_pair(w=2, l=0.5, nf=4, kit="nokit")
    with pytest.raises(ValueError, match="nokit"):
        primitives.mirror("1:2", kit="nokit")
