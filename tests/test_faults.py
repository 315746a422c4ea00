"""Planted fault patches"""

import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/col16.toml", "signoff/primitives.toml"]


def faults() -> list:
    return [pytest.param(fault, id=fault["name"]) for config in CONFIGS
            for fault in tomllib.loads((ROOT / config).read_text()).get("fault", [])]


@pytest.mark.parametrize("fault", faults())
def test_patch_says_it_is_a_test_bug_and_applies_exactly(fault):
    patch = ROOT / fault["patch"]
    text = patch.read_text()
    print(text.splitlines()[0])
    assert text.startswith("Deliberate test bug")

    # apply without fuzz, and refuse a hunk that only lands at an offset
    result = subprocess.run(["patch", "--dry-run", "-p1", "-F0", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout
