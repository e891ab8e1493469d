from dataclasses import dataclass

from drubank import capacitance
from drubank.macros import MACROS, SUPPLIES
from drubank.plans import WINDOW_CHARGES, CharacterisationError, Request
from drubank.verify.function import node

SPINE = "xdut.clock"  # clkbuf_8 output inside the bank
CAPACITANCE_KEYS = ("rise_capacitance", "fall_capacitance")
EDGE = 50e-12

# WRITE BEFORE THE WINDOW
# GATE opens the clock gate, one CLK pulse stores D in every bit, then the bank is gated
# again and D returns low well before the first ramp.
WRITE = {"gate": [(0.2e-9, 1), (1.5e-9, 0)], "clk": [(0.6e-9, 1), (1.2e-9, 0)]}
DATA_RELEASE = 2e-9
WINDOW_START = 3e-9


@dataclass(frozen=True)
class Bank:
    """A macro as the benches see it: plain node names in place of bus bits."""
    name: str
    ports: tuple
    inputs: tuple
    output: str = SPINE

    @property
    def full_name(self):
        return self.name


def bench_ports(macro):
    return tuple(port if port in SUPPLIES else node(port) for port in MACROS[macro].ports)


def lead(first, changes, vdd):
    points, present = [f"0 {first * vdd}"], first
    for time, value in changes:
        points += [f"{time:.6g} {present * vdd}", f"{time + EDGE:.6g} {value * vdd}"]
        present = value
    return points, present


def preamble(pin_node, stored, side):
    if pin_node in WRITE:
        return 0, WRITE[pin_node]
    if pin_node.startswith("d") and pin_node[1:].isdigit():
        return stored, [(DATA_RELEASE, 0)] if stored else []
    return side.get(pin_node, 0), []


def trial(characteriser, bank, pin, side, stored):
    vdd = characteriser.corner.vdd
    window = capacitance.capacitance_window(characteriser, WINDOW_START)
    ramp, t0, stop = window["ramp"], window["start"], window["stop"]
    pwl = {}
    for name in bank.inputs:
        first, changes = preamble(name, stored, side)
        points, last = lead(first, changes, vdd)
        wanted = 0 if name == pin else side.get(name, 0)
        if last != wanted:
            raise CharacterisationError(f"{bank.name}: the write leaves {name} at {last}, not {wanted}")
        if name == pin:
            points += [f"{t0:.6g} 0", f"{t0 + ramp:.6g} {vdd}", f"{window['rise_to']:.6g} {vdd}",
                       f"{window['rise_to'] + ramp:.6g} 0"]
        points.append(f"{stop:.6g} {wanted * vdd}")
        pwl[name] = " ".join(points)
    side_text = "&".join(f"{name}={value}" for name, value in sorted(side.items())) or "gated"
    return {"pin": pin, "side": f"{side_text} stored {stored}", "pwl": pwl, "stop": stop,
            **{key: window[key] for key in ("rise_from", "rise_to", "fall_from", "fall_to")}}


def largest(figures):
    """Per pin and edge, the larger of the figures taken with every bit stored low and high."""
    pins = figures[0].keys()
    if any(figure.keys() != pins for figure in figures):
        raise CharacterisationError("capacitance figures of the stored states cover different pins")
    return {pin: {key: max(figure[pin][key] for figure in figures) for key in CAPACITANCE_KEYS} for pin in pins}


def capacitance_plan(characteriser, macro):
    """Every input with the bank gated and every Q bit with TE_B high, each after a write of all zeros and of all ones."""
    description = MACROS[macro]
    ports = bench_ports(macro)
    names = [port for port in description.capacitance_pins if not port.startswith("Q[")]
    names += [port for port in description.capacitance_pins if port.startswith("Q[")]
    inputs = tuple(node(port) for port in names if not port.startswith("Q["))
    outputs = tuple(node(port) for port in names if port.startswith("Q["))
    groups = []
    for stored in (0, 1):
        for bank, pins, side in ((Bank(macro, ports, inputs), inputs, {}),
                                 (Bank(macro, ports, inputs + outputs), outputs, {"te_b": 1})):
            for pin in pins:
                title = f"capacitance {macro} {pin} stored {stored}"
                groups.append((stored, title, Request("capacitance", bank, title, [trial(characteriser, bank, pin, side, stored)],
                                                      {"inputs": bank.inputs, "output": bank.output},
                                                      WINDOW_CHARGES + ["output"], ())))
    measured = yield [request for _, _, request in groups]
    by_state = [{}, {}]
    for (stored, title, request), [values] in zip(groups, measured):
        port = names[[node(name) for name in names].index(request.trials[0]["pin"])]
        by_state[stored][port] = capacitance.capacitance_figure(characteriser, title, SPINE, values)
    return largest(by_state)
