import itertools

from drubank.plans import CharacterisationError, Request, level, when

PREAMBLE_RAMP = 50e-12
LEAKAGE_SETTLED = 0.01  # share the current may move over the second half


def preamble(characteriser, cell, pin, final, stored, stop, clock_at, side_at):
    # the latch takes the stored bit while CLK is low, then the side inputs move
    vdd = characteriser.corner.vdd
    final = level(final, vdd)
    edge = PREAMBLE_RAMP
    if pin == cell.clock:
        return f"0 0 {clock_at} 0 {clock_at + edge} {final} {stop} {final}"
    first = level(stored if pin == cell.enable else 0, vdd)
    return f"0 {first} {side_at} {first} {side_at + edge} {final} {stop} {final}"


def leakage_states(cell):
    states = []
    others = [pin for pin in cell.inputs if pin != cell.clock]
    for values in itertools.product([0, 1], repeat=len(others)):
        levels = dict(zip(others, values))
        states.append(({cell.clock: 0, **levels}, cell.latch(levels), 0))
        for stored in (0, 1):
            states.append(({cell.clock: 1, **levels}, stored, stored))
    return states


def state_power(name, values, vdd):
    """Supply power of a settled leakage state, from its current at the end and at half time."""
    power = -values["current"] * vdd
    if not power > 0:
        raise CharacterisationError(f"{name}: supply power {power} W")
    if abs(values["earlier"] - values["current"]) > LEAKAGE_SETTLED * abs(values["current"]):
        raise CharacterisationError(f"{name}: supply current still moves "
                                    f"({values['earlier']} A at half time, {values['current']} A at the end)")
    return power


def leakage(characteriser, cell):
    return characteriser.drive(leakage_plan(characteriser, cell))


def leakage_plan(characteriser, cell):
    vdd = characteriser.corner.vdd
    stop = characteriser.settings["leakage_stop"]
    trials = []
    for levels, stored, output in leakage_states(cell):
        pwl = {}
        for pin in cell.inputs:
            pwl[pin] = preamble(characteriser, cell, pin, levels[pin], stored, stop, 2e-9, 4e-9)
        trials.append({"when": when({**levels, cell.output: output}), "pwl": pwl, "expect": output})
    [measured] = yield [Request("leakage", cell, f"leakage {cell.full_name}", trials,
                                {"inputs": cell.inputs, "output": cell.output},
                                ["current", "earlier", "output"], ())]
    states = []
    for trial, values in zip(trials, measured):
        name = f"leakage {cell.name} {trial['when']}"
        if abs(values["output"] - level(trial["expect"], vdd)) > 0.1 * vdd:
            raise CharacterisationError(f"{name}: {cell.output} at {values['output']} V")
        states.append({"when": trial["when"], "value": state_power(name, values, vdd)})
    characteriser.leakage_power[cell.name] = {state["when"]: state["value"] for state in states}
    return states
