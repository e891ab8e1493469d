from drubank import tables
from drubank.leakage import PREAMBLE_RAMP, preamble
from drubank.plans import (RUN_PAST, SETTLE, WINDOW_CHARGES, CharacterisationError, Request, level, point_key,
                           together, when, window_charges)

PIN_START = 3e-9  # after the latch is loaded and the side inputs are set


def pin_trial(characteriser, cell, pin, side, stored, slew):
    vdd = characteriser.corner.vdd
    ramp = characteriser.ramp(slew)
    t1 = PIN_START + ramp + SETTLE
    end = t1 + ramp + SETTLE
    stop = end + RUN_PAST
    edge = PREAMBLE_RAMP
    pwl = {}
    for name in cell.inputs:
        if name == pin:
            edges = f"{PIN_START} 0 {PIN_START + ramp} {vdd} {t1} {vdd} {t1 + ramp} 0 {stop} 0"
            if name == cell.enable and stored:
                pwl[name] = f"0 {vdd} 2e-09 {vdd} {2e-9 + edge} 0 " + edges
            else:
                pwl[name] = "0 0 " + edges
        else:
            pwl[name] = preamble(characteriser, cell, name, side[name], stored, stop, 1e-9, 2e-9)
    return {"pin": pin, "slew": slew, "pwl": pwl, "stop": stop, "rise_from": PIN_START - 0.05e-9, "rise_to": t1,
            "fall_from": t1, "fall_to": end}


def pin_state(cell, pin, side, stored):
    """The when of a pin's own energy, the bit the latch holds and the level the output keeps."""
    clock_high = bool(side.get(cell.clock, 0)) and pin != cell.clock
    if clock_high:
        if stored not in (0, 1):
            raise CharacterisationError(f"{cell.name} {pin} with {cell.clock} high needs a stored bit, not {stored!r}")
        output = int(stored)
    else:
        stored = 0 if pin == cell.enable else int(cell.latch({**side, pin: 0}))
        output = 0
    levels = {name: value for name, value in side.items() if name != pin}
    if clock_high:
        levels[cell.output] = output
    return when(levels), stored, output


def left_powers(table, cell, pin, side, output, title):
    """Leakage power of the states that the pin's rise and its fall leave."""
    if table is None:
        raise CharacterisationError(f"{title}: no leakage power of {cell.name} to take from the windows")
    powers = []
    for value in (1, 0):
        state = when({**{name: 0 for name in cell.inputs}, **side, pin: value, cell.output: output})
        if state not in table:
            raise CharacterisationError(f"{title}: no leakage power of the state {state}")
        powers.append(table[state])
    return powers


def window_energies(characteriser, cell, title, trial, values, output, powers):
    """Rise and fall energy of a pin trial: the window charges times VDD, less the leakage of the state each
    window leaves. The output must keep its level through both."""
    vdd = characteriser.corner.vdd
    for name in ("output_low", "output_high"):
        if abs(values[name] - level(output, vdd)) > 0.1 * vdd:
            raise CharacterisationError(f"{title}: {cell.output} reached {values[name]} V where it must stay at "
                                        f"{level(output, vdd)} V, at slew {trial['slew'] * 1e12:g} ps")
    rise_charge, fall_charge = window_charges(values)
    return (-rise_charge * vdd - powers[0] * (trial["rise_to"] - trial["rise_from"]),
            -fall_charge * vdd - powers[1] * (trial["fall_to"] - trial["fall_from"]))


def pin_energy(characteriser, cell, pin, side, stored=None):
    return pin_energies(characteriser, cell, [(pin, side, stored)])[0]


def pin_energies(characteriser, cell, requests):
    # all tables of a cell refine in step, so each round is one batch of trials
    return characteriser.drive(together(*[pin_energy_plan(characteriser, cell, pin, side, stored)
                                          for pin, side, stored in requests]))


def pin_energy_plan(characteriser, cell, pin, side, stored):
    state, stored, output = pin_state(cell, pin, side, stored)
    context = {"inputs": cell.inputs, "output": cell.output}
    title = f"pin energy {cell.full_name} {pin} with {state}"
    required = WINDOW_CHARGES + ["output_low", "output_high"]
    index = list(characteriser.settings["slews"])
    cache = {}

    while True:
        probe_slews = [x for _, x in tables.probe_points_1d(index)]
        new = sorted({point_key(s)[0] for s in index + probe_slews} - cache.keys())
        trials = [{**pin_trial(characteriser, cell, pin, side, stored, s), "state": state} for s in new]
        [measured] = (yield [Request("pin_energy", cell, title, trials, context, required, ())]) if trials else [[]]
        # the leakage plan goes first in every together, so its states are in place by now
        if trials:
            powers = left_powers(characteriser.leakage_power.get(cell.name), cell, pin, side, output, title)
        for trial, values in zip(trials, measured):
            rise, fall = window_energies(characteriser, cell, title, trial, values, output, powers)
            cache[point_key(trial["slew"])[0]] = {"rise_energy": rise, "fall_energy": fall}
        values = [cache[point_key(s)[0]] for s in index]
        probes = [cache[point_key(s)[0]] for s in probe_slews]
        missed, worst = {}, {}
        for name in ("rise_energy", "fall_energy"):
            result = tables.find_misses_1d(index, [v[name] for v in values], [p[name] for p in probes],
                                           tables.ENERGY_BOUND)
            worst[name] = {"size": result.worst_size, "error": result.worst_error}
            for interval, size in result.axis_1:
                missed[interval] = max(size, missed.get(interval, 0))
        if not missed:
            break
        grown, _ = tables.refine_index(index, sorted(missed.items()))
        if grown == index:
            break
        index = grown
    return {"when": state, "index_1": index,
            "rise_energy": [v["rise_energy"] for v in values], "fall_energy": [v["fall_energy"] for v in values],
            "refinement": {"missed": bool(missed), "worst": worst, "points": [len(index)]}}
