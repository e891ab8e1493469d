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
def models():
    # decks read their model cards from the kit under PDK_ROOT, so the tests that fake ngspice still render real ones
    from drubank import kit
    return kit.models()
