from functools import partial

from drubank import bank_energy
from drubank.bank_energy_trials import (BITS, CLOCK_SIDES, DATA_WHEN, PIN_TABLES, Q_WHENS, SCAN_WHEN, bit_trial,
                                        clock_trial, flop_bank, pin_trial, request, scan_trial, table)
from drubank.verify.bank_constraints import verification_netlist
from drubank.verify.constraints import CheckError
from drubank.verify.energy import Group, Rerun, register

MACRO = "drubank_flop8"
BANK_CLOCK = "bank clock energy"
BANK_BIT = "bank bit energy"
BANK_PIN = "bank pin energy"
BIT = 0  # the bit run again on each written path; the other seven are the same measurement on another flop


# LEAKAGE

def leakage_plan(characteriser):
    """The bank's leakage states on the verification decks, in place for the energies once the plan returns."""
    found = {}
    states = yield from bank_energy.leakage_plan(characteriser, MACRO, found)
    characteriser.leakage_power[MACRO] = found
    return states


# RERUNS
# Each place is one trial of the bank energy bench, cut short after the figures it reads as the CI sample cuts it,
# so the windows lie where the whole trials put them.

def pin_event(characteriser, slew):
    return pin_trial(characteriser, [table(*bank_energy.SAMPLE_PIN)], slew)


def event_plan(trial, figures, key, characteriser, places):
    """rise_power and fall_power of the group key (pin, when) at each place."""
    bank = flop_bank(MACRO)
    title = f"bank energy check {MACRO} {key[0]} when {key[1]}"
    trials = [trial(characteriser, *place) for place in places]
    [measured] = yield [request(characteriser, bank, title, trials)]

    leakage = characteriser.leakage_power.get(MACRO)
    if leakage is None:
        raise CheckError(f"{MACRO}: no leakage states on the verification decks")
    found = []
    for place, sent, values in zip(places, trials, measured):
        pair = figures(bank_energy.read_energies(characteriser, title, sent, values, leakage)).get(key, {})
        if set(pair) != set(bank_energy.FIGURES):
            raise CheckError(f"{title}: the trial at {', '.join(f'{x:.4g}' for x in place)} reads "
                             f"{', '.join(sorted(pair)) or 'nothing'} of the group")
        found.append(pair)
    return found


# the trial of each Q path, cut after bit 0 has risen and fallen
PATHS = {DATA_WHEN: partial(bit_trial, bits=[BIT]), SCAN_WHEN: partial(scan_trial, shifts=BITS + 1)}


def groups():
    """The groups run again: both CLK groups, bit 0 on every written Q path, and the sampled D[0] group."""
    found = {Group(MACRO, "CLK", "", when): Rerun(BANK_CLOCK, 1, partial(event_plan, clock_trial,
                                                                          bank_energy.clock_figures, ("CLK", when)))
             for when in CLOCK_SIDES}
    bit = f"Q[{BIT}]"
    for when in Q_WHENS:
        if when not in PATHS:
            raise CheckError(f"{MACRO} {bit} when {when} is written, but the check has no trial of its path")
        found[Group(MACRO, bit, "CLK", when)] = Rerun(BANK_BIT, 2, partial(event_plan, PATHS[when],
                                                                           bank_energy.bit_figures, (bit, when)))
    pin, when = bank_energy.SAMPLE_PIN
    found[Group(MACRO, pin, "", when)] = Rerun(BANK_PIN, 1, partial(event_plan, pin_event, bank_energy.pin_figures,
                                                                    (pin, when)))
    return found


def carried():
    """Every internal power group the bank can carry, with its axes."""
    found = {Group(MACRO, "CLK", "", when): 1 for when in CLOCK_SIDES}
    found.update((Group(MACRO, f"Q[{i}]", "CLK", when), 2) for i in range(BITS) for when in Q_WHENS)
    found.update((Group(MACRO, entry.pin, "", entry.when), 1) for entry in PIN_TABLES)
    return found


def sampled():
    rerun = groups()
    return {group: axes for group, axes in carried().items() if group not in rerun}


register(MACRO, groups, leakage_plan, netlist=verification_netlist, sampled=sampled, library="macros")
