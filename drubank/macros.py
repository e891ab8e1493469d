from dataclasses import dataclass

from drubank.liberty.writer import DELAY_TABLES, ModelError

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
PG_PINS = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
BITS = 8
BYTE = {"bit_width": BITS, "bit_from": BITS - 1, "bit_to": 0, "downto": True}
CAPACITANCE_KEYS = {"rise_capacitance", "fall_capacitance"}


def bus_bits(name):
    return tuple(f"{name}[{i}]" for i in reversed(range(BITS)))


@dataclass(frozen=True)
class Macro:
    name: str
    ports: tuple  # SPICE port order
    driven: tuple  # outputs that are always driven, so carry no capacitance

    @property
    def capacitance_pins(self):
        return tuple(port for port in self.ports if port not in SUPPLIES and port not in self.driven)


MACROS = {
    "drubank_flop8": Macro(
        "drubank_flop8",
        ("CLK", "GATE", "SCE", "SCD", *bus_bits("D"), "TE_B", *bus_bits("Q"), "SO", *SUPPLIES),
        ("SO",),
    ),
    "drubank_latch8": Macro(
        "drubank_latch8",
        ("CLK", "GATE", *bus_bits("D"), "TE_B", *bus_bits("Q"), *SUPPLIES),
        (),
    ),
}


# FUNCTIONS

def flop_next_state(i):
    scan = "SCD" if i == 0 else f"IQ{i - 1}"
    return f"(SCE&{scan})|(!SCE&GATE&D[{i}])|(!SCE&!GATE&IQ{i})"


def flop_model():
    ff = [{"variables": [f"IQ{i}", f"IQN{i}"], "clocked_on": "CLK", "next_state": flop_next_state(i)}
          for i in range(BITS)]
    test_ff = [{"variables": [f"IQ{i}", f"IQN{i}"], "clocked_on": "CLK", "next_state": f"(GATE&D[{i}])|(!GATE&IQ{i})"}
               for i in range(BITS)]
    pins = {"SO": {"direction": "output", "function": f"IQ{BITS - 1}"}}
    pins.update((f"Q[{i}]", {"function": f"IQ{i}"}) for i in range(BITS))
    return {
        "ff": ff,
        "pins": pins,
        "test_cell": {
            "ff": test_ff,
            "signal_type": {"SCD": "test_scan_in", "SCE": "test_scan_enable", "SO": "test_scan_out"},
        },
    }


def latch_model():
    pins = {f"Q[{i}]": {"function": f"IQ[{i}]"} for i in range(BITS)}
    return {
        "latch": [{"variables": ["EN", "ENN"], "enable": "!CLK", "data_in": "GATE"}],
        "latch_bank": [{"variables": ["IQ", "IQN"], "bits": BITS, "enable": "CLK&EN", "data_in": "D"}],
        "pins": pins,
    }


BEHAVIOUR = {"drubank_flop8": flop_model, "drubank_latch8": latch_model}


# CLOCK ARCS
# The when of each arc is every state in which CLK moves the output; sdf_cond says the same in SDF.
CLOCK_ARCS = {
    "drubank_flop8": {
        "Q": ("(GATE|SCE)&!TE_B", "(GATE == 1'b1 || SCE == 1'b1) && TE_B == 1'b0"),
        "SO": ("GATE|SCE", "GATE == 1'b1 || SCE == 1'b1"),
    },
}


def output_port(bench_node):
    """q3 is Q[3] and so is SO."""
    return f"Q[{bench_node[1:]}]" if bench_node[1:].isdigit() else bench_node.upper()


def clock_arcs(name, arcs, outputs=None):
    """Timing group, max_capacitance and max_transition of every output CLK moves, or of the named outputs."""
    if name not in CLOCK_ARCS:
        raise ModelError(f"{name} has no clock arcs to write")
    if not isinstance(arcs, dict) or "tables" not in arcs:
        raise ModelError(f"{name} clock arcs carry no tables: {arcs!r}")
    conditions = CLOCK_ARCS[name]
    wanted = {*bus_bits("Q"), *(pin for pin in conditions if pin != "Q")}
    given = {output_port(pin): tables for pin, tables in arcs["tables"].items()}
    if set(given) != wanted:
        raise ModelError(f"{name} clock arcs cover {', '.join(sorted(given))}, not {', '.join(sorted(wanted))}")
    unknown = sorted(set(outputs or ()) - wanted)
    if unknown:
        raise ModelError(f"{name} view names outputs {', '.join(unknown)}, which CLK does not move")
    pins = {}
    for port, tables in given.items():
        if set(tables) != set(DELAY_TABLES):
            raise ModelError(f"{name} clock arc to {port} holds {', '.join(sorted(tables))}, "
                             f"not {', '.join(DELAY_TABLES)}")
        when, sdf_cond = conditions["Q" if port.startswith("Q[") else port]
        pins[port] = {
            "max_capacitance": arcs["max_capacitance"], "max_transition": arcs["max_transition"],
            "timing": [{"related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
                        "when": when, "sdf_cond": sdf_cond, "index_1": arcs["index_1"], "index_2": arcs["index_2"],
                        **tables}],
        }
    return pins if outputs is None else {port: pins[port] for port in outputs}


# MODEL

def functional_model(name, capacitances, area, arcs=None, leakage=None, outputs=None):
    if name not in MACROS:
        raise ModelError(f"{name!r} is not a macro; the macros are {', '.join(sorted(MACROS))}")
    macro = MACROS[name]
    if not isinstance(capacitances, dict):
        raise ModelError(f"{name} capacitances is not a mapping: {capacitances!r}")
    missing = [pin for pin in macro.capacitance_pins if pin not in capacitances]
    extra = sorted(set(capacitances) - set(macro.capacitance_pins), key=str)
    if missing:
        raise ModelError(f"{name} capacitances lack the pins {', '.join(missing)}")
    if extra:
        raise ModelError(f"{name} capacitances name pins {', '.join(map(str, extra))}, "
                         f"which carry no capacitance in the macro")
    for pin in macro.capacitance_pins:
        entry = capacitances[pin]
        if not isinstance(entry, dict) or set(entry) != CAPACITANCE_KEYS:
            raise ModelError(f"{name} capacitance of {pin} is not exactly a rise_capacitance and a "
                             f"fall_capacitance: {entry!r}")

    behaviour = BEHAVIOUR[name]()
    timed = clock_arcs(name, arcs, outputs) if arcs is not None else {}
    pins = {}
    for port in macro.ports:
        if port in SUPPLIES:
            continue
        pin = {} if "[" in port else {"direction": "output" if port in macro.driven else "input"}
        if port == "CLK":
            pin["clock"] = True
        pin.update(behaviour["pins"].get(port, {}))
        pin.update(capacitances.get(port, {}))
        pin.update(timed.get(port, {}))
        pins[port] = pin

    model = {
        "cell": name,
        "area": area,
        "pg_pins": dict(PG_PINS),
        "types": {"byte": dict(BYTE)},
        "buses": {
            "D": {"bus_type": "byte", "direction": "input"},
            "Q": {"bus_type": "byte", "direction": "output", "three_state": "TE_B"},
        },
        "pins": pins,
    }
    model.update((key, value) for key, value in behaviour.items() if key != "pins")
    if leakage is not None:
        if not isinstance(leakage, dict) or set(leakage) != {"leakage", "cell_leakage_power"}:
            raise ModelError(f"{name} leakage is not exactly its states and cell_leakage_power: {leakage!r}")
        model.update(leakage)
    return model
