import contextlib
import math
import os
import re
import tempfile
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from drubank.liberty.header import NUMBER_ATTRIBUTES, STRING_ATTRIBUTES, HeaderError, capacitance_scale, unit_scale

POWER_PIN = "VPWR"
GROUND_PIN = "VGND"

PG_TYPES = {
    "primary_power", "primary_ground", "backup_power", "backup_ground",
    "internal_power", "internal_ground", "nwell", "pwell", "deepnwell", "deeppwell",
}
DIRECTIONS = {"input", "output", "inout", "internal"}
DELAY_ARCS = {
    "combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
    "three_state_enable", "three_state_disable", "clear", "preset",
}
CONSTRAINT_ARCS = {
    "setup_rising", "setup_falling", "hold_rising", "hold_falling",
    "recovery_rising", "recovery_falling", "removal_rising", "removal_falling",
}
PULSE_ARCS = {"min_pulse_width"}  # one index, the related pin's slew
TIMING_SENSES = {"positive_unate", "negative_unate", "non_unate"}
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")

# template variables by table kind, which also names the template
TEMPLATES = {
    "delay": ("input_net_transition", "total_output_net_capacitance"),
    "constraint": ("related_pin_transition", "constrained_pin_transition"),
    "energy": ("input_transition_time", "total_output_net_capacitance"),
}
HEADER_KEYS = (*STRING_ATTRIBUTES, *NUMBER_ATTRIBUTES, "capacitive_load_unit", "voltage_map", "operating_conditions")

CELL_KEYS = {"cell", "area", "pg_pins", "pins", "cell_leakage_power",
             "clock_gating_integrated_cell", "statetable", "leakage", "note",
             "types", "buses", "ff", "latch", "latch_bank", "test_cell"}
TYPE_KEYS = ("bit_width", "bit_from", "bit_to", "downto")
BUS_KEYS = {"bus_type", "direction", "three_state"}
PIN_KEYS = {"direction", "clock", "attributes", "capacitance", "rise_capacitance", "fall_capacitance",
            "max_capacitance", "max_transition", "function", "state_function", "three_state",
            "internal_node", "timing", "internal_power"}
WRITTEN_PIN_ATTRIBUTES = PIN_KEYS | {"power_down_function", "related_power_pin", "related_ground_pin"}
TIMING_KEYS = {"related_pin", "related_output_pin", "timing_type", "timing_sense", "when", "sdf_cond", "index_1",
               "index_2",
               *DELAY_TABLES, *CONSTRAINT_TABLES, *(f"{name}_index_1" for name in CONSTRAINT_TABLES)}
POWER_KEYS = {"related_pin", "when", "index_1", "index_2", *POWER_TABLES}

# sequential groups in the order they are written, with their allowed and required keys
SEQUENTIALS = {
    "ff": ({"variables", "clocked_on", "next_state", "clear", "preset"}, ("variables", "clocked_on", "next_state")),
    "latch": ({"variables", "enable", "data_in", "clear", "preset"}, ("variables", "enable", "data_in")),
    "latch_bank": ({"variables", "bits", "enable", "data_in", "clear", "preset"},
                   ("variables", "bits", "enable", "data_in")),
}
SEQUENTIAL_ATTRIBUTES = ("clocked_on", "next_state", "enable", "data_in", "clear", "preset")
TEST_CELL_KEYS = {"signal_type", *SEQUENTIALS}
SIGNAL_TYPES = {
    "test_scan_in": "input", "test_scan_in_inverted": "input",
    "test_scan_enable": "input", "test_scan_enable_inverted": "input",
    "test_scan_clock": "input", "test_scan_clock_a": "input", "test_scan_clock_b": "input", "test_clock": "input",
    "test_scan_out": "output", "test_scan_out_inverted": "output",
}

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(\[[0-9]+\])?")
_WORD = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_BUS_STYLE = re.compile(r"[^%]*%s[^%]*%d[^%]*")
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([01])|([!'&*|+^()]))")


class ModelError(ValueError):
    pass


# UNITS

@dataclass(frozen=True)
class Units:
    time: float  # seconds per library unit
    capacitance: float  # farads
    voltage: float  # volts
    leakage: float  # watts


def header_units(header):
    try:
        return Units(
            time=unit_scale(header["time_unit"], "s"),
            capacitance=capacitance_scale(header["capacitive_load_unit"]),
            voltage=unit_scale(header["voltage_unit"], "V"),
            leakage=unit_scale(header["leakage_power_unit"], "W"),
        )
    except HeaderError as error:
        raise ModelError(f"header units: {error}") from None


def library_energy(joules, units):
    return joules / (units.voltage * units.voltage * units.capacitance)


# INPUT CHECKS

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, Real):
        raise ModelError(f"{where} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite: {value!r}")
    return value


def _text(value, where):
    if not isinstance(value, str) or not value:
        raise ModelError(f"{where} is not a non-empty string: {value!r}")
    if not value.isascii() or any(c in value for c in '"\\\n\r'):
        raise ModelError(f"{where} holds a character Liberty cannot quote: {value!r}")
    return value


def _name(value, where):
    if not isinstance(value, str) or not _NAME.fullmatch(value):
        raise ModelError(f"{where} is not a Liberty name: {value!r}")
    return value


def _mapping(value, where, allowed=None, required=()):
    if not isinstance(value, dict):
        raise ModelError(f"{where} is not a mapping: {value!r}")
    for key in required:
        if key not in value:
            raise ModelError(f"{where} is missing key {key!r}")
    if allowed is not None:
        unknown = sorted(set(value) - set(allowed))
        if unknown:
            raise ModelError(f"{where} has unknown keys {', '.join(map(repr, unknown))}")
    return value


def _list(value, where):
    if not isinstance(value, (list, tuple)):
        raise ModelError(f"{where} is not a list: {value!r}")
    return list(value)


def _index(values, scale, where):
    points = [_number(x, f"{where}[{k}]") / scale for k, x in enumerate(_list(values, where))]
    if not points:
        raise ModelError(f"{where} is empty")
    for k in range(1, len(points)):
        if points[k] <= points[k - 1]:
            raise ModelError(f"{where} is not strictly increasing at point {k}")
    return points


def _row(values, size, convert, where):
    row = _list(values, where)
    if len(row) != size:
        raise ModelError(f"{where} has {len(row)} entries, its index has {size}")
    return [convert(_number(x, f"{where}[{k}]")) for k, x in enumerate(row)]


def _table(values, rows, columns, convert, where):
    table = _list(values, where)
    if len(table) != rows:
        raise ModelError(f"{where} has {len(table)} rows, index_1 has {rows} points")
    return [_row(row, columns, convert, f"{where}[{i}]") for i, row in enumerate(table)]


# EXPRESSIONS

def _tokens(text, where):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise ModelError(f"{where} {text!r} cannot be read at {text[position:].strip()!r}")
        name, constant, operator = match.groups()
        tokens.append(("name", name) if name else ("constant", constant) if constant else ("operator", operator))
        position = match.end()
    return tokens


def _expression_names(text, where):
    tokens = _tokens(text, where)
    names = []
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", "")

    def fail(expected):
        found = f"has {peek()[1]!r}" if position < len(tokens) else "ends"
        raise ModelError(f"{where} {text!r} {found} where {expected} was expected")

    def primary():
        nonlocal position
        kind, value = peek()
        if kind in ("name", "constant"):
            position += 1
            if kind == "name":
                names.append(value)
        elif value == "(":
            position += 1
            alternatives()
            if peek()[1] != ")":
                fail("')'")
            position += 1
        else:
            fail("a name, a constant or '('")

    def factor():
        nonlocal position
        if peek()[1] == "!":
            position += 1
            factor()
            return
        primary()
        while peek()[1] == "'":
            position += 1

    def product():
        nonlocal position
        factor()
        while True:
            kind, value = peek()
            if value in ("&", "*"):
                position += 1
            elif not (kind in ("name", "constant") or value in ("(", "!")):
                return
            factor()  # juxtaposed operands are an AND

    def alternatives():
        nonlocal position
        product()
        while peek()[1] in ("|", "+", "^"):
            position += 1
            product()

    if not tokens:
        raise ModelError(f"{where} is an empty expression")
    alternatives()
    if position < len(tokens):
        fail("an operator")
    return names


# names an expression may use, with the width of each bus and bank
class _Scope:
    def __init__(self, owner, bits=(), buses=None, states=()):
        self.owner = owner
        self.bits = set(bits)
        self.buses = dict(buses or {})
        self.states = set(states)

    def check(self, text, where, bank_width=None):
        _text(text, where)
        for name in _expression_names(text, where):
            if name in self.bits or name in self.states:
                continue
            if name not in self.buses:
                raise ModelError(f"{where} {text!r} names {name}, which is neither a pin nor a state of {self.owner}")
            width = self.buses[name]
            if bank_width is None:
                raise ModelError(f"{where} {text!r} names the whole bus or bank {name}, not one of its bits")
            if width != bank_width:
                raise ModelError(f"{where} {text!r} names {name} of {width} bits in a bank of {bank_width}")
        return text


# FORMATTING

def _format(value):
    return "%.6g" % (value + 0.0)  # adding zero turns -0.0 into 0.0


def _quote(value):
    return f'"{value}"'


def _joined(values):
    return _quote(", ".join(_format(x) for x in values))


class _Text:
    def __init__(self, depth=0):
        self.lines = []
        self.depth = depth

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def values(self, rows):
        if len(rows) == 1:
            self.line(f"values ({_joined(rows[0])});")
            return
        self.line("values ( \\")
        for i, row in enumerate(rows):
            end = ", \\" if i < len(rows) - 1 else " \\"
            self.line("  " + _joined(row) + end)
        self.line(");")

    @contextlib.contextmanager
    def group(self, name, *args):
        self.line(f"{name} ({', '.join(args)}) {{")
        self.depth += 1
        yield
        self.depth -= 1
        self.line("}")


# TABLES

class _Tables:
    def __init__(self, units):
        self.units = units
        self.templates = set()

    def _axes(self, kind):
        if kind == "delay":
            return self.units.capacitance, lambda seconds: seconds / self.units.time
        if kind == "constraint":
            return self.units.time, lambda seconds: seconds / self.units.time
        return self.units.capacitance, lambda joules: library_energy(joules, self.units)

    def write(self, text, group, kind, tables, where, one_axis=False):
        # a one-axis table may carry its own index as <table>_index_1
        second_scale, convert = self._axes(kind)
        if "index_2" not in group and not (kind == "energy" or one_axis):
            raise ModelError(f"{where} has no index_2")
        index_2 = _index(group["index_2"], second_scale, f"{where} index_2") if "index_2" in group else None

        present = [name for name in tables if name in group]
        if not present:
            raise ModelError(f"{where} has none of the tables {', '.join(tables)}")
        for name in present:
            table_where = f"{where} {name}"
            own = f"{name}_index_1"
            if own in group and index_2 is not None:
                raise ModelError(f"{where} gives {name} its own index_1 on a table of two axes")
            if own not in group and "index_1" not in group:
                raise ModelError(f"{where} has no index_1 for {name}")
            index_1 = _index(group.get(own, group.get("index_1")), self.units.time, f"{table_where} index_1")
            if index_2 is None:
                template = f"{kind}_{len(index_1)}"
                self.templates.add((kind, len(index_1), 0))
                rows = [_row(group[name], len(index_1), convert, table_where)]
            else:
                template = f"{kind}_{len(index_1)}x{len(index_2)}"
                self.templates.add((kind, len(index_1), len(index_2)))
                rows = _table(group[name], len(index_1), len(index_2), convert, table_where)
            with text.group(name, _quote(template)):
                text.line(f"index_1 ({_joined(index_1)});")
                if index_2 is not None:
                    text.line(f"index_2 ({_joined(index_2)});")
                text.values(rows)

    def write_templates(self, text):
        for group_name, kinds in (("lu_table_template", ("delay", "constraint")), ("power_lut_template", ("energy",))):
            for kind, rows, columns in sorted(entry for entry in self.templates if entry[0] in kinds):
                variables = TEMPLATES[kind]
                name = f"{kind}_{rows}x{columns}" if columns else f"{kind}_{rows}"
                with text.group(group_name, _quote(name)):
                    text.attribute("variable_1", variables[0])
                    if columns:
                        text.attribute("variable_2", variables[1])
                    text.line(f"index_1 ({_joined(range(1, rows + 1))});")
                    if columns:
                        text.line(f"index_2 ({_joined(range(1, columns + 1))});")


# CELLS

def _timing_order(arc):
    return arc["related_pin"], arc["timing_type"], arc.get("when", "")


def _write_timing(text, tables, arcs, pins, where, conditioned):
    seen = set()
    checked = []
    for k, arc in enumerate(_list(arcs, f"{where} timing")):
        arc_where = f"{where} timing[{k}]"
        _mapping(arc, arc_where, TIMING_KEYS, ("related_pin", "timing_type"))
        # a macro's arc holds only in the states where its output can switch, so each must name them; a clock's
        # pulse width holds in every state
        missing = [key for key in ("when", "sdf_cond")
                   if conditioned and arc["timing_type"] != "min_pulse_width" and key not in arc]
        if missing:
            raise ModelError(f"{arc_where} has no {' and no '.join(missing)}; every arc of a cell with buses but "
                             f"min_pulse_width needs both")
        if _name(arc["related_pin"], f"{arc_where} related_pin") not in pins:
            raise ModelError(f"{arc_where} related_pin {arc['related_pin']} is not a pin of the cell")
        if "when" in arc:
            _text(arc["when"], f"{arc_where} when")
        if "sdf_cond" in arc:
            if "when" not in arc:
                raise ModelError(f"{arc_where} has an sdf_cond but no when")
            _text(arc["sdf_cond"], f"{arc_where} sdf_cond")
        key = _timing_order(arc)
        if key in seen:
            raise ModelError(f"{arc_where} repeats the arc {key}")
        seen.add(key)
        checked.append(arc)

    for arc in sorted(checked, key=_timing_order):
        arc_where = f"{where} timing {arc['related_pin']} {arc['timing_type']}"
        timing_type = arc["timing_type"]
        if timing_type in DELAY_ARCS:
            kind, names = "delay", DELAY_TABLES
            wrong = [name for name in CONSTRAINT_TABLES if name in arc or f"{name}_index_1" in arc]
        elif timing_type in CONSTRAINT_ARCS or timing_type in PULSE_ARCS:
            kind, names = "constraint", CONSTRAINT_TABLES
            wrong = [name for name in DELAY_TABLES if name in arc]
            if timing_type in PULSE_ARCS:
                wrong += [name for name in ("index_2", "timing_sense") if name in arc]
                if "related_output_pin" in arc and _name(arc["related_output_pin"],
                                                         f"{arc_where} related_output_pin") not in pins:
                    raise ModelError(f"{arc_where} related_output_pin {arc['related_output_pin']} is not a pin "
                                     f"of the cell")
            elif "related_output_pin" in arc:
                wrong.append("related_output_pin")
        else:
            raise ModelError(f"{arc_where} has an unknown timing_type")
        if wrong:
            raise ModelError(f"{arc_where} carries {', '.join(wrong)}, which a {timing_type} arc cannot have")

        with text.group("timing"):
            text.attribute("related_pin", _quote(arc["related_pin"]))
            text.attribute("timing_type", timing_type)
            if "timing_sense" in arc:
                if arc["timing_sense"] not in TIMING_SENSES:
                    raise ModelError(f"{arc_where} timing_sense {arc['timing_sense']!r} is unknown")
                text.attribute("timing_sense", arc["timing_sense"])
            if "related_output_pin" in arc:
                text.attribute("related_output_pin", _quote(arc["related_output_pin"]))
            if "when" in arc:
                text.attribute("when", _quote(arc["when"]))
            if "sdf_cond" in arc:
                text.attribute("sdf_cond", _quote(arc["sdf_cond"]))
            tables.write(text, arc, kind, names, arc_where, one_axis=timing_type in PULSE_ARCS)


def _power_order(group):
    return group.get("related_pin", ""), group.get("when", "")


def _write_power(text, tables, groups, pins, where):
    seen = set()
    checked = []
    for k, group in enumerate(_list(groups, f"{where} internal_power")):
        group_where = f"{where} internal_power[{k}]"
        _mapping(group, group_where, POWER_KEYS, ("index_1",))
        if "related_pin" in group and _name(group["related_pin"], f"{group_where} related_pin") not in pins:
            raise ModelError(f"{group_where} related_pin {group['related_pin']} is not a pin of the cell")
        if "when" in group:
            _text(group["when"], f"{group_where} when")
        key = _power_order(group)
        if key in seen:
            raise ModelError(f"{group_where} repeats the internal power of {key}")
        seen.add(key)
        checked.append(group)

    for group in sorted(checked, key=_power_order):
        group_where = f"{where} internal_power {' '.join(filter(None, _power_order(group)))}".rstrip()
        with text.group("internal_power"):
            if "related_pin" in group:
                text.attribute("related_pin", _quote(group["related_pin"]))
            if "when" in group:
                text.attribute("when", _quote(group["when"]))
            tables.write(text, group, "energy", POWER_TABLES, group_where)


def _write_pin(text, tables, name, pin, pins, scope, where, bus=None, conditioned=False):
    if bus is None:
        _mapping(pin, where, PIN_KEYS, ("direction",))
        direction = pin["direction"]
        if direction not in DIRECTIONS:
            raise ModelError(f"{where} direction {direction!r} is unknown")
        three_state = "three_state" in pin
    else:
        bus_name, bus = bus
        _mapping(pin, where)
        if "direction" in pin:
            raise ModelError(f"{where} is a bit of bus {bus_name}, which gives its direction")
        _mapping(pin, where, PIN_KEYS)
        direction = bus["direction"]
        three_state = "three_state" in pin or "three_state" in bus
    units = tables.units

    def capacitance(key):
        return _format(_number(pin[key], f"{where} {key}") / units.capacitance)

    with text.group("pin", _quote(name)):
        if bus is None:
            text.attribute("direction", direction)
        if "clock" in pin:
            if not isinstance(pin["clock"], bool):
                raise ModelError(f"{where} clock is not true or false: {pin['clock']!r}")
            text.attribute("clock", "true" if pin["clock"] else "false")
        attributes = _mapping(pin.get("attributes", {}), f"{where} attributes")
        for key in sorted(attributes):
            value = attributes[key]
            _name(key, f"{where} attribute name")
            if key in WRITTEN_PIN_ATTRIBUTES:
                raise ModelError(f"{where} attribute {key} is written by the writer itself")
            if isinstance(value, bool):
                text.attribute(key, "true" if value else "false")
            elif isinstance(value, str):
                text.attribute(key, _quote(_text(value, f"{where} attribute {key}")))
            else:
                raise ModelError(f"{where} attribute {key} is {value!r}, not true, false or a string")

        # pin capacitance, which a three-state output has with its driver off
        given = [key for key in ("capacitance", "rise_capacitance", "fall_capacitance") if key in pin]
        if direction in ("input", "inout") or (direction == "output" and three_state and given):
            if "capacitance" in pin:
                text.attribute("capacitance", capacitance("capacitance"))
            elif "rise_capacitance" in pin and "fall_capacitance" in pin:
                mean = (_number(pin["rise_capacitance"], f"{where} rise_capacitance")
                        + _number(pin["fall_capacitance"], f"{where} fall_capacitance")) / 2
                text.attribute("capacitance", _format(mean / units.capacitance))
            else:
                raise ModelError(f"{where} has neither capacitance nor both rise and fall capacitance")
            for key in ("rise_capacitance", "fall_capacitance"):
                if key in pin:
                    text.attribute(key, capacitance(key))
        elif given:
            kind = "output pin without three_state" if direction == "output" else f"{direction} pin"
            raise ModelError(f"{where} is an {kind} and cannot have {given[0]}")

        # limits
        if "max_capacitance" in pin:
            text.attribute("max_capacitance", capacitance("max_capacitance"))
        if "max_transition" in pin:
            seconds = _number(pin["max_transition"], f"{where} max_transition")
            text.attribute("max_transition", _format(seconds / units.time))

        # functions
        for key in ("function", "state_function", "three_state", "internal_node"):
            if key in pin:
                value = _text(pin[key], f"{where} {key}")
                if key != "internal_node":
                    scope.check(value, f"{where} {key}")
                text.attribute(key, _quote(value))
        if direction in ("output", "inout"):
            text.attribute("power_down_function", _quote(f"(!{POWER_PIN} + {GROUND_PIN})"))
        text.attribute("related_power_pin", _quote(POWER_PIN))
        text.attribute("related_ground_pin", _quote(GROUND_PIN))

        if "internal_power" in pin:
            _write_power(text, tables, pin["internal_power"], pins, where)
        if "timing" in pin:
            _write_timing(text, tables, pin["timing"], pins, where, conditioned)


def _write_pg_pins(text, pg_pins, voltage_names, where):
    for name, pg_type in pg_pins.items():
        _name(name, f"{where} pg_pin name")
        if pg_type not in PG_TYPES:
            raise ModelError(f"{where} pg_pin {name} has unknown pg_type {pg_type!r}")
        if name not in voltage_names:
            raise ModelError(f"{where} pg_pin {name} has no voltage_map entry in the header")
    for name, pg_type in ((POWER_PIN, "primary_power"), (GROUND_PIN, "primary_ground")):
        if pg_pins.get(name) != pg_type:
            raise ModelError(f"{where} needs pg_pin {name} of type {pg_type}, which every pin refers to")

    # a rail is biased by the well of its kind when the cell has exactly one
    wells = {}
    for well, rail in (("nwell", "primary_power"), ("pwell", "primary_ground")):
        found = [name for name, pg_type in pg_pins.items() if pg_type == well]
        if len(found) == 1:
            wells[rail] = found[0]

    for name in sorted(pg_pins):
        pg_type = pg_pins[name]
        with text.group("pg_pin", _quote(name)):
            text.attribute("pg_type", pg_type)
            text.attribute("voltage_name", _quote(name))
            if pg_type in ("nwell", "pwell", "deepnwell", "deeppwell"):
                text.attribute("physical_connection", "device_layer")
            if pg_type in wells:
                text.attribute("related_bias_pin", _quote(wells[pg_type]))


def _write_statetable(text, statetable, pins, where):
    where = f"{where} statetable"
    _mapping(statetable, where, {"inputs", "outputs", "table"}, ("inputs", "outputs", "table"))
    for key in ("inputs", "outputs"):
        for name in _text(statetable[key], f"{where} {key}").split():
            if name not in pins:
                raise ModelError(f"{where} {key} names {name}, which is not a pin of the cell")
    with text.group("statetable", _quote(statetable["inputs"]), _quote(statetable["outputs"])):
        text.attribute("table", _quote(_text(statetable["table"], f"{where} table")))


def _write_bus_attributes(text, scope, bus_name, bus, where):
    text.attribute("bus_type", _quote(bus["bus_type"]))
    text.attribute("direction", bus["direction"])
    if "three_state" in bus:
        three_state = scope.check(bus["three_state"], f"{where} bus {bus_name} three_state")
        text.attribute("three_state", _quote(three_state))


def _whole(value, where):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ModelError(f"{where} is not a whole number: {value!r}")
    return value


def _cell_types(cell, where):
    types = {}
    for name, entry in _mapping(cell.get("types", {}), f"{where} types").items():
        type_where = f"{where} type {name}"
        if not isinstance(name, str) or not _WORD.fullmatch(name):
            raise ModelError(f"{where} type name {name!r} is not a plain Liberty name")
        _mapping(entry, type_where, TYPE_KEYS, TYPE_KEYS)
        width, first, last = (_whole(entry[key], f"{type_where} {key}") for key in TYPE_KEYS[:3])
        downto = entry["downto"]
        if not isinstance(downto, bool):
            raise ModelError(f"{type_where} downto is not true or false: {downto!r}")
        if min(first, last) < 0:
            raise ModelError(f"{type_where} has a negative bit index")
        if width != abs(first - last) + 1:
            raise ModelError(f"{type_where} bit_width is {width}, "
                             f"but bits {first} to {last} are {abs(first - last) + 1}")
        if first != last and downto != (first > last):
            raise ModelError(f"{type_where} downto is {str(downto).lower()}, but its bits run from {first} to {last}")
        types[name] = (width, first, last, downto)
    return types


def _bit_names(style, name, first, last, where):
    step = -1 if first > last else 1
    return [_name(style % (name, i), f"{where} bit {i}") for i in range(first, last + step, step)]


def _sequentials(owner, style, where):
    groups = []
    for kind, (allowed, required) in SEQUENTIALS.items():
        for k, entry in enumerate(_list(owner.get(kind, []), f"{where} {kind}")):
            entry_where = f"{where} {kind}[{k}]"
            _mapping(entry, entry_where, allowed, required)
            variables = _list(entry["variables"], f"{entry_where} variables")
            if len(variables) != 2:
                raise ModelError(f"{entry_where} variables is not a pair of state names: {variables!r}")
            for variable in variables:
                if not isinstance(variable, str) or not _WORD.fullmatch(variable):
                    raise ModelError(f"{entry_where} variable {variable!r} is not a plain Liberty name")
            bits = None
            if kind == "latch_bank":
                bits = _whole(entry["bits"], f"{entry_where} bits")
                if bits < 1:
                    raise ModelError(f"{entry_where} bits is {bits}, a bank needs at least one")
            states = list(variables)
            if bits:
                states = [bit for variable in variables
                          for bit in _bit_names(style, variable, bits - 1, 0, f"{entry_where} state {variable}")]
            groups.append((kind, variables, bits, states, entry, entry_where))
    return sorted(groups, key=lambda group: (list(SEQUENTIALS).index(group[0]), group[1][0]))


def _scope(owner, pins, bus_widths, groups, taken):
    taken = set(taken)
    states = set()
    banks = {}
    for _, variables, bits, names, _, where in groups:
        for name in [*names, *variables] if bits else names:
            if name in taken or name in states or name in banks:
                raise ModelError(f"{where} state {name} is already a pin, a bus or a state of {owner}")
        states.update(names)
        if bits:
            banks.update((variable, bits) for variable in variables)
    return _Scope(owner, pins, {**bus_widths, **banks}, states)


def _write_sequential(text, scope, group):
    kind, variables, bits, _, entry, where = group
    arguments = [_quote(variable) for variable in variables] + ([str(bits)] if bits else [])
    with text.group(kind, *arguments):
        for key in SEQUENTIAL_ATTRIBUTES:
            if key in entry:
                text.attribute(key, _quote(scope.check(entry[key], f"{where} {key}", bits)))


def _write_test_cell(text, test_cell, layout, style, where):
    where = f"{where} test_cell"
    _mapping(test_cell, where, TEST_CELL_KEYS)
    pins, plain, buses, bus_bits, directions, taken = layout
    groups = _sequentials(test_cell, style, where)
    scope = _scope(f"the {where}", pins, {bus: len(bits) for bus, bits in bus_bits.items()}, groups, taken)

    signal_types = _mapping(test_cell.get("signal_type", {}), f"{where} signal_type")
    for pin_name, signal_type in signal_types.items():
        if pin_name not in directions:
            raise ModelError(f"{where} signal_type names {pin_name!r}, which is not a pin of the cell")
        if signal_type not in SIGNAL_TYPES:
            raise ModelError(f"{where} pin {pin_name} signal_type {signal_type!r} is unknown")
        needed = SIGNAL_TYPES[signal_type]
        if directions[pin_name] not in (needed, "inout"):
            raise ModelError(f"{where} pin {pin_name} is an {directions[pin_name]} pin, "
                             f"but signal_type {signal_type} needs an {needed} pin")

    def mirror(pin_name, pin, write_direction):
        with text.group("pin", _quote(pin_name)):
            if write_direction:
                text.attribute("direction", directions[pin_name])
            for key in ("function", "three_state"):
                if key in pin:
                    text.attribute(key, _quote(scope.check(pin[key], f"{where} pin {pin_name} {key}")))
            if pin_name in signal_types:
                text.attribute("signal_type", signal_types[pin_name])

    # the cell's pins with their non-scan functions
    with text.group("test_cell"):
        for pin_name in plain:
            if directions[pin_name] != "internal":
                mirror(pin_name, pins[pin_name], True)
        for bus_name in sorted(buses):
            bus = buses[bus_name]
            with text.group("bus", _quote(bus_name)):
                _write_bus_attributes(text, scope, bus_name, bus, where)
                for bit in bus_bits[bus_name]:
                    if bit in signal_types or any(key in pins[bit] for key in ("function", "three_state")):
                        mirror(bit, pins[bit], False)
        for group in groups:
            _write_sequential(text, scope, group)


def _layout(cell, pins, pg_pins, style, where):
    types = _cell_types(cell, where)
    buses = _mapping(cell.get("buses", {}), f"{where} buses")
    bus_bits = {}
    for bus_name, bus in buses.items():
        bus_where = f"{where} bus {bus_name}"
        if not isinstance(bus_name, str) or not _WORD.fullmatch(bus_name):
            raise ModelError(f"{where} bus name {bus_name!r} is not a plain Liberty name")
        if bus_name in pins or bus_name in pg_pins:
            raise ModelError(f"{bus_where} is also a pin or pg_pin")
        _mapping(bus, bus_where, BUS_KEYS, ("bus_type", "direction"))
        if bus["direction"] not in DIRECTIONS - {"internal"}:
            raise ModelError(f"{bus_where} direction {bus['direction']!r} is not input, output or inout")
        if bus["bus_type"] not in types:
            raise ModelError(f"{bus_where} bus_type {bus['bus_type']!r} is not a type of the cell")
        _, first, last, _ = types[bus["bus_type"]]
        bits = _bit_names(style, bus_name, first, last, bus_where)
        missing = [bit for bit in bits if bit not in pins]
        if missing:
            raise ModelError(f"{bus_where} of type {bus['bus_type']} is missing the bits {', '.join(missing)}")
        bus_bits[bus_name] = bits

    owners = {bit: bus_name for bus_name, bits in bus_bits.items() for bit in bits}
    for pin_name in pins:
        _name(pin_name, f"{where} pin name")
        _mapping(pins[pin_name], f"{where} pin {pin_name}")
        if pin_name in pg_pins:
            raise ModelError(f"{where} pin {pin_name} is also a pg_pin")
        if pin_name not in owners and "[" in pin_name:
            prefix = pin_name[:pin_name.index("[")]
            if prefix in buses:
                _, first, last, _ = types[buses[prefix]["bus_type"]]
                raise ModelError(f"{where} pin {pin_name} lies outside bus {prefix}, whose type "
                                 f"{buses[prefix]['bus_type']} has bits {first} to {last}")
            raise ModelError(f"{where} pin {pin_name} is a bus bit, but the cell has no bus {prefix}")

    plain = sorted(pin_name for pin_name in pins if pin_name not in owners)
    directions = {pin_name: pins[pin_name].get("direction") for pin_name in plain}
    directions.update((bit, buses[bus_name]["direction"]) for bit, bus_name in owners.items())
    taken = set(pins) | set(buses) | set(pg_pins)
    return pins, plain, buses, bus_bits, directions, taken


def _write_cell(text, tables, cell, voltage_names, style):
    _mapping(cell, "cell model", CELL_KEYS, ("cell", "area", "pg_pins", "pins"))
    name = _name(cell["cell"], "cell model name")
    where = f"cell {name}"
    pins = _mapping(cell["pins"], f"{where} pins")
    pg_pins = _mapping(cell["pg_pins"], f"{where} pg_pins")
    if not pins:
        raise ModelError(f"{where} has no pins")
    layout = _layout(cell, pins, pg_pins, style, where)
    _, plain, buses, bus_bits, _, taken = layout
    groups = _sequentials(cell, style, where)
    scope = _scope(where, pins, {bus: len(bits) for bus, bits in bus_bits.items()}, groups, taken)
    units = tables.units

    with text.group("cell", _quote(name)):
        text.attribute("area", _format(_number(cell["area"], f"{where} area")))
        if "cell_leakage_power" in cell:
            leakage = _number(cell["cell_leakage_power"], f"{where} cell_leakage_power")
            text.attribute("cell_leakage_power", _format(leakage / units.leakage))
        if "clock_gating_integrated_cell" in cell:
            gating = _text(cell["clock_gating_integrated_cell"], f"{where} clock_gating_integrated_cell")
            text.attribute("clock_gating_integrated_cell", _quote(gating))

        # state leakage
        states = []
        for k, entry in enumerate(_list(cell.get("leakage", []), f"{where} leakage")):
            entry_where = f"{where} leakage[{k}]"
            _mapping(entry, entry_where, {"when", "value"}, ("value",))
            when = _text(entry["when"], f"{entry_where} when") if "when" in entry else ""
            if any(when == known for known, _ in states):
                raise ModelError(f"{entry_where} repeats the state {when!r}")
            states.append((when, _number(entry["value"], f"{entry_where} value")))
        for when, value in sorted(states):
            with text.group("leakage_power"):
                if when:
                    text.attribute("when", _quote(when))
                text.attribute("value", _format(value / units.leakage))

        _write_pg_pins(text, pg_pins, voltage_names, where)
        for pin_name in plain:
            _write_pin(text, tables, pin_name, pins[pin_name], pins, scope, f"{where} pin {pin_name}",
                       conditioned=bool(buses))

        # buses
        for bus_name in sorted(buses):
            bus = buses[bus_name]
            with text.group("bus", _quote(bus_name)):
                _write_bus_attributes(text, scope, bus_name, bus, where)
                for bit in bus_bits[bus_name]:
                    _write_pin(text, tables, bit, pins[bit], pins, scope, f"{where} pin {bit}", (bus_name, bus),
                               conditioned=True)

        if "statetable" in cell:
            _write_statetable(text, cell["statetable"], pins, where)
        for group in groups:
            _write_sequential(text, scope, group)
        if "test_cell" in cell:
            _write_test_cell(text, cell["test_cell"], layout, style, where)


# LIBRARY

def _write_header(text, header, comment):
    # delay_model must be the first attribute of the library
    text.attribute("delay_model", _text(header["delay_model"], "header delay_model"))
    text.attribute("comment", _quote(_text(comment, "library comment")))
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        text.attribute(name, _quote(_text(header[name], f"header {name}")))
    value, unit = header["capacitive_load_unit"]
    text.line(f"capacitive_load_unit ({_format(_number(value, 'header capacitive_load_unit'))}, "
              f"{_text(unit, 'header capacitive_load_unit')});")
    text.attribute("bus_naming_style", _quote(_text(header["bus_naming_style"], "header bus_naming_style")))
    for name in NUMBER_ATTRIBUTES:
        text.attribute(name, _format(_number(header[name], f"header {name}")))

    conditions = _mapping(header["operating_conditions"], "header operating_conditions",
                          {"name", "process", "temperature", "voltage", "tree_type"},
                          ("name", "process", "temperature", "voltage", "tree_type"))
    corner = _name(conditions["name"], "header operating_conditions name")
    numbers = {key: _number(conditions[key], f"header operating_conditions {key}")
               for key in ("process", "temperature", "voltage")}
    for key in ("process", "temperature", "voltage"):
        text.attribute(f"nom_{key}", _format(numbers[key]))

    voltage_names = set()
    entries = []
    for k, entry in enumerate(_list(header["voltage_map"], "header voltage_map")):
        try:
            name, voltage = entry
        except (TypeError, ValueError):
            raise ModelError(f"header voltage_map[{k}] is not a (name, voltage) pair: {entry!r}") from None
        _name(name, f"header voltage_map[{k}] name")
        if name in voltage_names:
            raise ModelError(f"header voltage_map names {name} twice")
        voltage_names.add(name)
        entries.append((name, _number(voltage, f"header voltage_map {name}")))
    if not entries:
        raise ModelError("header voltage_map is empty")
    for name, voltage in sorted(entries):
        text.line(f"voltage_map ({name}, {_format(voltage)});")

    with text.group("operating_conditions", _quote(corner)):
        for key in ("process", "temperature", "voltage"):
            text.attribute(key, _format(numbers[key]))
        text.attribute("tree_type", _text(conditions["tree_type"], "header operating_conditions tree_type"))
    text.attribute("default_operating_conditions", _quote(corner))
    return voltage_names


def _cell_name(cell):
    return _name(_mapping(cell, "cell model", required=("cell",))["cell"], "cell model name")


def format_library(library_name, header, cells, comment):
    _name(library_name, "library name")
    units = header_units(_mapping(header, "header", None, HEADER_KEYS))
    cells = _list(cells, "cells")
    if not cells:
        raise ModelError("no cell to write")
    names = [_cell_name(cell) for cell in cells]
    for name in names:
        if names.count(name) > 1:
            raise ModelError(f"cell {name} is given {names.count(name)} times")

    top = _Text(depth=1)
    voltage_names = _write_header(top, header, comment)
    style = header["bus_naming_style"]
    if not _BUS_STYLE.fullmatch(style):
        raise ModelError(f"header bus_naming_style {style!r} does not hold exactly one %s before one %d")

    # library types, shared by every cell that defines them alike
    types = {}
    for cell in sorted(cells, key=_cell_name):
        for type_name, definition in _cell_types(cell, f"cell {cell['cell']}").items():
            first = types.setdefault(type_name, (definition, cell["cell"]))
            if first[0] != definition:
                raise ModelError(f"type {type_name} of cell {cell['cell']} differs from that of cell {first[1]}")
    type_text = _Text(depth=1)
    for type_name in sorted(types):
        width, first, last, downto = types[type_name][0]
        with type_text.group("type", _quote(type_name)):
            type_text.attribute("base_type", "array")
            type_text.attribute("data_type", "bit")
            type_text.attribute("bit_width", str(width))
            type_text.attribute("bit_from", str(first))
            type_text.attribute("bit_to", str(last))
            type_text.attribute("downto", "true" if downto else "false")

    tables = _Tables(units)
    body = _Text(depth=1)
    for cell in sorted(cells, key=_cell_name):
        _write_cell(body, tables, cell, voltage_names, style)

    templates = _Text(depth=1)
    tables.write_templates(templates)
    lines = [f"library ({_quote(library_name)}) {{", *top.lines, *templates.lines, *type_text.lines, *body.lines,
             "}", ""]
    return "\n".join(lines)


def write_library(path, library_name, header, cells, comment):
    text = format_library(library_name, header, cells, comment)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="ascii", newline="\n") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(temporary)
        raise
    return path
