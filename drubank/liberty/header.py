import math
import re
from numbers import Real
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

STRING_ATTRIBUTES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "bus_naming_style",
    "delay_model",
)
NUMBER_ATTRIBUTES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "default_max_transition",
)

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
BASE_UNITS = {
    "time_unit": "s",
    "voltage_unit": "V",
    "current_unit": "A",
    "leakage_power_unit": "W",
    "pulling_resistance_unit": "ohm",
}

_FIRST_CELL = re.compile(r"^\s*cell\s*\(")


class HeaderError(ValueError):
    pass


# UNITS

def unit_scale(text, base):
    match = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumk]?)" + re.escape(base) + r"\s*", str(text))
    if not match:
        raise HeaderError(f"unit {text!r} is not a multiple of {base}")
    value = float(match.group(1)) * PREFIXES[match.group(2)]
    if not math.isfinite(value) or value <= 0:
        raise HeaderError(f"unit {text!r} is not a positive multiple of {base}")
    return value


def capacitance_scale(unit):
    try:
        value, name = unit
    except (TypeError, ValueError):
        raise HeaderError(f"capacitive_load_unit {unit!r} is not a (value, unit) pair") from None
    scales = {"ff": 1e-15, "pf": 1e-12}
    if isinstance(value, bool) or not isinstance(value, Real) or str(name).lower() not in scales:
        raise HeaderError(f"capacitive_load_unit {unit!r} is not a number of ff or pf")
    value = float(value) * scales[str(name).lower()]
    if not math.isfinite(value) or value <= 0:
        raise HeaderError(f"capacitive_load_unit {unit!r} is not positive")
    return value


# KIT TEXT
# Only the text before the first cell group is parsed, because the kit file
# holds some 12 MB of cells and is read on every library write.

def _header_text(path):
    lines = []
    try:
        with open(path, encoding="utf-8") as stream:
            for line in stream:
                if _FIRST_CELL.match(line):
                    break
                lines.append(line)
            else:
                raise HeaderError(f"kit Liberty {path} has no cell group, so its header cannot be cut out")
    except FileNotFoundError:
        raise HeaderError(f"kit Liberty {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise HeaderError(f"kit Liberty {path} cannot be read: {error}") from None
    return "".join(lines) + "}\n"


def _parse(path):
    text = _header_text(path)
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise HeaderError(f"kit Liberty {path} header does not parse: {error}") from None
    if library.group_name != "library":
        raise HeaderError(f"kit Liberty {path} starts with group {library.group_name!r}, not library")
    return library


# ATTRIBUTES

def _plain(value):
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return value


def _single(group, name, path):
    values = group.get_attributes(name)
    if len(values) != 1:
        where = "library" if group.group_name == "library" else f"{group.group_name} {group.args}"
        raise HeaderError(f"kit Liberty {path} {where} has {len(values)} {name} attributes, expected one")
    return _plain(values[0])


def _string(group, name, path):
    value = _single(group, name, path)
    if not isinstance(value, str) or not value:
        raise HeaderError(f"kit Liberty {path} {name} is {value!r}, not a name")
    return value


def _number(group, name, path):
    value = _single(group, name, path)
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise HeaderError(f"kit Liberty {path} {name} is {value!r}, not a number")
    return float(value)


def _voltage_map(library, path, voltage):
    entries = []
    for entry in library.get_attributes("voltage_map"):
        if not isinstance(entry, list) or len(entry) != 2:
            raise HeaderError(f"kit Liberty {path} voltage_map {entry!r} is not a (name, voltage) pair")
        name, kit_voltage = _plain(entry[0]), _plain(entry[1])
        if not isinstance(name, str) or isinstance(kit_voltage, bool) or not isinstance(kit_voltage, Real):
            raise HeaderError(f"kit Liberty {path} voltage_map {entry!r} is not a (name, voltage) pair")
        if any(name == known for known, _ in entries):
            raise HeaderError(f"kit Liberty {path} maps {name} twice")

        # rails keep their kind and take our corner's supply
        entries.append((name, voltage if kit_voltage != 0 else 0.0))
    if not entries:
        raise HeaderError(f"kit Liberty {path} has no voltage_map")
    return entries


def _kit_conditions(library, path):
    groups = library.get_groups("operating_conditions")
    if not groups:
        raise HeaderError(f"kit Liberty {path} has no operating_conditions")
    if len(groups) == 1:
        return groups[0]
    default = _string(library, "default_operating_conditions", path)
    for group in groups:
        if group.args and _plain(group.args[0]) == default:
            return group
    raise HeaderError(f"kit Liberty {path} has no operating_conditions named {default}")


# READER

def read_header(path, corner_name, voltage, temperature):
    if not isinstance(corner_name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_.]*", corner_name):
        raise HeaderError(f"corner name {corner_name!r} is not a Liberty name")
    for name, value in (("voltage", voltage), ("temperature", temperature)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise HeaderError(f"corner {name} {value!r} is not a number")
    if voltage <= 0:
        raise HeaderError(f"corner voltage {voltage!r} is not above zero")

    library = _parse(path)
    header = {name: _string(library, name, path) for name in STRING_ATTRIBUTES}
    for name, base in BASE_UNITS.items():
        unit_scale(header[name], base)

    values = library.get_attributes("capacitive_load_unit")
    if len(values) != 1 or not isinstance(values[0], list) or len(values[0]) != 2:
        raise HeaderError(f"kit Liberty {path} has no single capacitive_load_unit (value, unit) pair")
    unit = (_plain(values[0][0]), str(_plain(values[0][1])))
    capacitance_scale(unit)
    header["capacitive_load_unit"] = (float(unit[0]), unit[1])

    for name in NUMBER_ATTRIBUTES:
        header[name] = _number(library, name, path)
    header["voltage_map"] = _voltage_map(library, path, float(voltage))

    kit_conditions = _kit_conditions(library, path)
    header["operating_conditions"] = {
        "name": corner_name,
        "process": 1.0,
        "temperature": float(temperature),
        "voltage": float(voltage),
        "tree_type": _string(kit_conditions, "tree_type", path),
    }
    return header
