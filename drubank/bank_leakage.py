import math
from dataclasses import dataclass

from drubank.bank_delay import SETTLED_SHARE
from drubank.leakage import state_power
from drubank.macros import MACROS, SUPPLIES
from drubank.plans import CharacterisationError, Request, level
from drubank.verify.function import node

EDGE = 50e-12
# WRITE: GATE opens the clock gate, one CLK pulse stores the word, then each input moves to its state
WRITE_GATE = (0.2e-9, 1.5e-9)
WRITE_CLOCK = (0.6e-9, 1.2e-9)
SETTLE_AT = 2e-9
HELD_FROM = 5e-9
WORDS = ("00000000", "11111111", "10110010")  # bit 7 first


@dataclass(frozen=True)
class LeakageBank:
    name: str
    ports: tuple
    inputs: tuple
    outputs: tuple

    @property
    def full_name(self):
        return self.name


def flop_bank(macro="drubank_flop8"):
    if macro != "drubank_flop8":
        raise CharacterisationError(f"{macro}: the bank leakage states are written for the flop bank only")
    ports = tuple(port if port in SUPPLIES else node(port) for port in MACROS[macro].ports)
    inputs = ("clk", "gate", "sce", "scd", *[f"d{i}" for i in range(8)], "te_b")
    return LeakageBank(macro, ports, inputs, (*[f"q{i}" for i in range(8)], "so"))


def bits(word):
    if len(word) != 8 or set(word) - {"0", "1"}:
        raise CharacterisationError(f"stored word {word!r} is not eight bits")
    return [int(word[7 - i]) for i in range(8)]  # bit i


def states(words=WORDS, gates=(0, 1)):
    """Every stored word, gated and enabled, with CLK, SCE, SCD and TE_B low and D holding the word."""
    found = []
    for word in words:
        stored = bits(word)
        for gate in gates:
            levels = {"CLK": 0, "GATE": gate, "SCE": 0, "SCD": 0, "TE_B": 0}
            levels.update((f"D[{i}]", bit) for i, bit in enumerate(stored))
            found.append((word, levels, stored))
    return found


def condition(levels, stored):
    """The when of a state: every input and every Q bit, bits from 7 down."""
    order = ["CLK", "GATE", "SCE", "SCD", *[f"D[{i}]" for i in reversed(range(8))], "TE_B"]
    terms = [("" if levels[pin] else "!") + pin for pin in order]
    terms += [("" if stored[i] else "!") + f"Q[{i}]" for i in reversed(range(8))]
    return "&".join(terms)


def pwl(first, changes, stop, vdd):
    points, present = [f"0 {level(first, vdd)}"], first
    for time, value in changes:
        points += [f"{time:.6g} {level(present, vdd)}", f"{time + EDGE:.6g} {level(value, vdd)}"]
        present = value
    points.append(f"{stop:.6g} {level(present, vdd)}")
    return " ".join(points)


def trial(characteriser, bank, levels, stored):
    vdd = characteriser.corner.vdd
    stop = characteriser.settings["leakage_stop"]
    waves = {}
    for pin in bank.inputs:
        port = next(port for port in MACROS[bank.name].ports if node(port) == pin)
        final = levels[port]
        if pin == "gate":
            waves[pin] = pwl(0, [(WRITE_GATE[0], 1), (WRITE_GATE[1], final)], stop, vdd)
        elif pin == "clk":
            waves[pin] = pwl(0, [(WRITE_CLOCK[0], 1), (WRITE_CLOCK[1], 0)], stop, vdd)
        elif pin.startswith("d") and pin[1:].isdigit():
            waves[pin] = pwl(stored[int(pin[1:])], [(SETTLE_AT, final)], stop, vdd)
        else:
            waves[pin] = pwl(0, [(SETTLE_AT, final)], stop, vdd)
    return {"when": condition(levels, stored), "pwl": waves, "held_from": HELD_FROM, "stored": stored}


def leakage_plan(characteriser, macro="drubank_flop8", words=WORDS, gates=(0, 1)):
    bank = flop_bank(macro)
    vdd = characteriser.corner.vdd
    trials = [trial(characteriser, bank, levels, stored) for _, levels, stored in states(words, gates)]
    required = ["current", "earlier"] + [f"{edge}_{pin}" for pin in bank.outputs for edge in ("high", "low")]
    [measured] = yield [Request("bank_leakage", bank, f"leakage {macro}", trials,
                                {"inputs": list(bank.inputs), "outputs": list(bank.outputs)}, required, ())]
    found = []
    for trial_values, values in zip(trials, measured):
        name = f"leakage {macro} {trial_values['when']}"
        stored = trial_values["stored"]
        for pin in bank.outputs:
            rail = level(stored[7] if pin == "so" else stored[int(pin[1:])], vdd)
            if max(abs(values[f"high_{pin}"] - rail), abs(values[f"low_{pin}"] - rail)) > SETTLED_SHARE * vdd:
                raise CharacterisationError(f"{name}: {pin} leaves {rail} V (between {values[f'low_{pin}']:.4g} "
                                            f"and {values[f'high_{pin}']:.4g} V)")
        found.append({"when": trial_values["when"], "value": state_power(name, values, vdd)})
    return {"leakage": found, "cell_leakage_power": math.fsum(s["value"] for s in found) / len(found)}
