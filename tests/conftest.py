"""Shared test fixtures"""

import pytest


# A folder that stands in for the kit, so that the commands' kit check passes
@pytest.fixture
def kit(monkeypatch, tmp_path_factory):
    pdk_root = tmp_path_factory.mktemp("pdk")
    (pdk_root / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    return pdk_root
