import os
import re
from functools import lru_cache
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"


class KitError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise KitError(f"kit sky130A not found under PDK_ROOT={root}")
    return path


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file {path} is missing")
    return path


def models():
    return _existing(pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice")


def cell_spice():
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice")


def liberty(kit_corner):
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{kit_corner}.lib")


def lef(cell):
    return _existing(pdk_root() / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef")


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


@lru_cache(maxsize=4)
def _text(path):
    return path.read_text()


def area(cell):
    name = full_name(cell)
    text = _text(lef(cell))
    match = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$", text, re.M | re.S)
    if not match:
        raise KitError(f"cell {name} not found in the kit LEF")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"cell {name} has no SIZE in the kit LEF")
    return round(float(size.group(1)) * float(size.group(2)), 6)
