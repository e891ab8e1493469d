import argparse
import os
import re
import sys
from pathlib import Path

from drubank import kit

CELLS = ["sdlclkp_1", "dlclkp_4"]


class AssemblyError(RuntimeError):
    pass


def read_subcircuits(path):
    found = {}
    current = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise AssemblyError(f"{path}: .subckt line without a name")
            if current:
                raise AssemblyError(f"{path}: .subckt {words[1]} starts inside {current[0]}")
            if words[1] in found:
                raise AssemblyError(f"{path}: .subckt {words[1]} is defined twice")
            current = (words[1], [line])
        elif current:
            current[1].append(line)
            if keyword == ".ends":
                found[current[0]] = "\n".join(current[1]) + "\n"
                current = None
        elif keyword == ".ends":
            raise AssemblyError(f"{path}: .ends outside any .subckt")
    if current:
        raise AssemblyError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def ports(subcircuit):
    return subcircuit.splitlines()[0].split()[2:]


def cell_netlists(cells, source=None):
    source = Path(source) if source else kit.cell_spice()
    library = read_subcircuits(source)
    netlists = {}
    for cell in cells:
        name = kit.full_name(cell)
        if name not in library:
            raise AssemblyError(f"cell {name} is not in {source}")
        netlists[name] = f"* copy of {name} from the kit cell netlist, written by drubank.assemble\n" + library[name]
    return netlists


def write(netlists, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in netlists.items():
        temporary = folder / f".{name}.sp.tmp"
        temporary.write_text(text)
        os.replace(temporary, folder / f"{name}.sp")
    return [folder / f"{name}.sp" for name in netlists]


def assemble(cells=CELLS, build="build"):
    return write(cell_netlists(cells), Path(build) / "netlist" / "cells")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drubank-assemble")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        for path in assemble(args.cells, args.build):
            print(path)
    except (AssemblyError, kit.KitError) as error:
        print(f"drubank assemble: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
