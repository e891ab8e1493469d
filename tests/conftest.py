import os
from pathlib import Path

import pytest


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    path = Path(root, "sky130A", *parts)
    assert path.is_file(), f"kit file {path} is missing"
    return path


@pytest.fixture
def models(tmp_path, monkeypatch):
    path = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    path.parent.mkdir(parents=True)
    path.write_text("* stand-in for the kit models, never simulated\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return path
