import argparse
import os
import sys
from pathlib import Path

import jinja2

from drubank import kit

CELLS = ["sdlclkp_1", "dlclkp_4"]
MACROS = ["drubank_flop8", "drubank_latch8", "drubank_flop8_ungated", "drubank_latch8_ungated"]
BANKS = Path(__file__).resolve().parent.parent / "decks" / "banks"
SUPPLIES = {"VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR"}


class AssemblyError(RuntimeError):
    pass


def read_subcircuits(path):
    return read_subcircuits_text(Path(path).read_text(), path)


def read_subcircuits_text(text, path):
    found = {}
    current = None
    for line in text.splitlines():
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


def copy(name, library, source):
    if name not in library:
        raise AssemblyError(f"cell {name} is not in {source}")
    return f"* copy of {name} from the kit cell netlist, written by drubank.assemble\n" + library[name]


def cell_netlists(cells, source=None):
    source = Path(source) if source else kit.cell_spice()
    library = read_subcircuits(source)
    return {kit.full_name(cell): copy(kit.full_name(cell), library, source) for cell in cells}


# BANKS

def bank_subcircuit(macro, library, source, templates=BANKS):
    if macro not in MACROS:
        raise AssemblyError(f"unknown macro {macro}; the macros are {', '.join(MACROS)}")
    templates = Path(templates)
    if not (templates / f"{macro}.sp").is_file():
        raise AssemblyError(f"bank template {templates / f'{macro}.sp'} is missing")
    used, names, nets = [], set(), set()

    def instance(cell, name, **pins):
        full = kit.full_name(cell)
        if full not in library:
            raise AssemblyError(f"{macro}: cell {full} is not in {source}")
        expected = ports(library[full])
        unknown = sorted(set(pins) - set(expected))
        if unknown:
            raise AssemblyError(f"{macro}: instance {name} names {', '.join(unknown)}, which {full} lacks "
                                f"(its ports are {' '.join(expected)})")
        missing = [port for port in expected if port not in pins]
        if missing:
            raise AssemblyError(f"{macro}: instance {name} leaves {', '.join(missing)} of {full} unconnected")
        if name in names:
            raise AssemblyError(f"{macro}: instance name {name} is used twice")
        names.add(name)
        if full not in used:
            used.append(full)
        nets.update(pins.values())
        return f"x{name} {' '.join(pins[port] for port in expected)} {full}"

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(templates)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        text = environment.get_template(f"{macro}.sp").render(instance=instance, bits=range(8), power=SUPPLIES)
    except jinja2.TemplateError as error:
        raise AssemblyError(f"bank template {macro}: {error}") from None
    found = read_subcircuits_text(text, f"bank template {macro}")
    if list(found) != [macro]:
        raise AssemblyError(f"bank template {macro} defines {', '.join(found) or 'no subcircuit'}, not {macro}")
    bank_ports = ports(found[macro])
    repeated = sorted({port for port in bank_ports if bank_ports.count(port) > 1})
    if repeated:
        raise AssemblyError(f"bank template {macro} lists port {', '.join(repeated)} twice")
    unused = [port for port in bank_ports if port not in nets]
    if unused:
        raise AssemblyError(f"bank template {macro}: port {', '.join(unused)} reaches no instance")
    return found[macro], used


def bank_cells(macro, source=None, templates=BANKS):
    source = Path(source) if source else kit.cell_spice()
    bank, _ = bank_subcircuit(macro, read_subcircuits(source), source, templates)
    return [line.split()[-1] for line in bank.splitlines() if line.lower().startswith("x")]


def macro_netlist(macro, copies=True, source=None, templates=BANKS):
    source = Path(source) if source else kit.cell_spice()
    library = read_subcircuits(source)
    bank, used = bank_subcircuit(macro, library, source, templates)
    text = f"* {macro} assembled by drubank.assemble from its bank template\n" + bank
    if copies:
        text += "".join(copy(name, library, source) for name in used)
    return text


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


def assemble_macros(macros=MACROS, build="build", templates=BANKS):
    netlists = {macro: macro_netlist(macro, templates=templates) for macro in macros}
    return write(netlists, Path(build) / "netlist" / "macros")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drubank-assemble")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--macros", nargs="*", default=[])
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        for path in assemble(args.cells, args.build) + assemble_macros(args.macros, args.build):
            print(path)
    except (AssemblyError, kit.KitError) as error:
        print(f"drubank assemble: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
