import math

from drubank import bank_leakage, tables
from drubank.bank_delay import SAMPLE_BOUND as DELAY_SAMPLE_BOUND, SETTLED_SHARE
from drubank.bank_energy_trials import BITS, CLOCK_SIDES, DATA_WHEN, PIN_TABLES, Q_WHENS, SCAN_WHEN, bit_trial
from drubank.bank_energy_trials import NEXT_FALL, clock_trial, flop_bank, measures, pin_groups, pin_trial, request
from drubank.bank_energy_trials import scan_trial
from drubank.bank_energy_trials import table
from drubank.plans import CharacterisationError, level, point_key, refine_grid, together

ENTRY = "drubank_flop8.internal_power"  # the macro group of every pin's internal power
CLOCK_ENTRY = "drubank_flop8.CLK.rising_edge"  # whose index the bit tables start on
FIGURES = ("rise_power", "fall_power")

# the options study's 0.5 percent, with its largest energy spread at scale 1 (0.051 fJ) as the floor
SAMPLE_BOUND = tables.Bound(DELAY_SAMPLE_BOUND.relative, 0.06e-15)


# POST-PROCESSING

def complete(title, trial, values):
    """Every measure of every window is there and finite."""
    for name in measures(len(trial["spans"])):
        if name not in values:
            raise CharacterisationError(f"{title}: measure {name} is missing")
        if not math.isfinite(values[name]):
            raise CharacterisationError(f"{title}: measure {name} is {values[name]}")


def checked(characteriser, title, trial, values):
    """Each output that must hold stays within the settled share of its rail over every window, MAX and MIN, and
    each one that moves reaches its new rail by the window's end."""
    vdd = characteriser.corner.vdd
    complete(title, trial, values)
    for w, window in enumerate(trial["spans"]):
        for pin, (before, after) in window["outputs"].items():
            if before == after:
                rail = level(before, vdd)
                high, low = values[f"high_{pin}_{w}"], values[f"low_{pin}_{w}"]
                if max(abs(high - rail), abs(low - rail)) > SETTLED_SHARE * vdd:
                    raise CharacterisationError(f"{title}: {pin} leaves {rail} V in span {w} "
                                                f"({window['read'] or 'unread'}), between {low:.4g} and {high:.4g} V")
            elif abs(values[f"level_{pin}_{w}"] - level(after, vdd)) > SETTLED_SHARE * vdd:
                raise CharacterisationError(f"{title}: {pin} reaches {values[f'level_{pin}_{w}']:.4g} V, not "
                                            f"{level(after, vdd)} V, by the end of span {w} ({window['read']})")


def window_energy(characteriser, trial, values, w, leakage):
    """Charge from VPWR times VDD over the window, less the leakage of the state it leaves over its length and
    the CV squared of every output that rises in it."""
    vdd = characteriser.corner.vdd
    window = trial["spans"][w]
    drawn = -(values[f"charge_to_{w}"] - values[f"charge_from_{w}"]) * vdd
    if window["state"] in leakage:
        power = leakage[window["state"]]
    else:
        # state not among the leakage states: the trial's own quiet window
        quiet = window["quiet"] - window["end"]
        if not quiet > 0:
            raise CharacterisationError(f"{trial['name']}: span {w} leaves a state with no leakage figure and has "
                                        f"no quiet stretch to read one from")
        power = -(values[f"charge_quiet_{w}"] - values[f"charge_to_{w}"]) * vdd / quiet
    return drawn - power * (window["end"] - window["start"]) - len(window["rising"]) * trial["load"] * vdd ** 2


def read_energies(characteriser, title, trial, values, leakage):
    """Energy of every window a table reads, by what it reads."""
    checked(characteriser, title, trial, values)
    found = {}
    for w, window in enumerate(trial["spans"]):
        if window["read"] is not None:
            if window["read"] in found:
                raise CharacterisationError(f"{title}: two windows read {window['read']}")
            found[window["read"]] = window_energy(characteriser, trial, values, w, leakage)
    return found


def clock_figures(energies):
    return {("CLK", when): {"rise_power": energies[("CLK", when, "rise")],
                            "fall_power": energies[("CLK", when, "fall")]} for when in CLOCK_SIDES}


def bit_figures(energies):
    """Each bit's extra energy over the clocked CLK rise of its own trial, and where the trial reads the CLK fall
    after the bit's edge, its extra over the clocked reference fall as well."""
    found = {}
    for (pin, when, figure), value in energies.items():
        if pin == "CLK":
            continue
        edge, _, after = figure.partition(" ")
        if after not in ("", NEXT_FALL):
            raise CharacterisationError(f"{pin} when {when}: no rule for the window {figure!r}")
        reference = ("CLK", "reference", "fall" if after else "rise")
        if reference not in energies:
            raise CharacterisationError(f"{pin} when {when} {figure} has no {reference[2]} reference in its trial")
        pair = found.setdefault((pin, when), {})
        pair[f"{edge}_power"] = pair.get(f"{edge}_power", 0.0) + value - energies[reference]
    return found


def pin_figures(energies):
    found = {}
    for (pin, when, figure), value in energies.items():
        found.setdefault((pin, when), {})[f"{figure}_power"] = value
    return found


# ONE-AXIS TABLES

def one_axis_plan(characteriser, bank, kinds, leakage):
    """Tables on the slew axis, each refined on its own at the quarter points and midpoints of its intervals.
    kinds maps a trial kind to (trial of a slew, figures of its energies, table keys); every table of a kind is
    read from the same transient, so a slew one table asks for serves them all."""
    owner = {key: kind for kind, (_, _, keys) in kinds.items() for key in keys}
    index = {key: list(characteriser.settings["slews"]) for key in owner}
    cache, results = {}, {}
    while len(results) < len(index):
        wanted = {}
        for key in index:
            if key not in results:
                slews = index[key] + [x for _, x in tables.probe_points_1d(index[key])]
                wanted.setdefault(owner[key], set()).update(point_key(s)[0] for s in slews)
        requests, asked = [], []
        for kind, slews in wanted.items():
            new = sorted(s for s in slews if (kind, s) not in cache)
            if new:
                trials = [kinds[kind][0](slew) for slew in new]
                requests.append(request(characteriser, bank, f"bank energy {bank.name} {kind}", trials))
                asked.append((kind, new))
        if requests:
            measured = yield requests
            for (kind, new), sent, answer in zip(asked, requests, measured):
                for slew, trial, values in zip(new, sent.trials, answer):
                    cache[(kind, slew)] = kinds[kind][1](read_energies(characteriser, sent.title, trial, values,
                                                                       leakage))

        for key, points in index.items():
            if key in results:
                continue
            figures = [cache[(owner[key], point_key(s)[0])][key] for s in points]
            probed = [cache[(owner[key], point_key(x)[0])][key] for _, x in tables.probe_points_1d(points)]
            missed, worst = {}, {}
            for name in FIGURES:
                result = tables.find_misses_1d(points, [f[name] for f in figures], [p[name] for p in probed],
                                               tables.ENERGY_BOUND)
                worst[name] = {"size": result.worst_size, "error": result.worst_error}
                for interval, size in result.axis_1:
                    missed[interval] = max(size, missed.get(interval, 0))
            grown = tables.refine_index(points, sorted(missed.items()))[0] if missed else points
            if grown == points:
                results[key] = {"index_1": points, **{name: [f[name] for f in figures] for name in FIGURES},
                                "refinement": {"missed": bool(missed), "worst": worst, "points": [len(points)]}}
            else:
                index[key] = grown
    return {key: results[key] for key in index}


# TWO-AXIS TABLES

BIT_TRIALS = {DATA_WHEN: bit_trial, SCAN_WHEN: scan_trial}


def bit_plan(characteriser, bank, index_1, index_2, leakage):
    """Every bit's written Q tables on one slew and load index, refined on both axes for all their figures. Each
    point runs one trial of each written path."""
    cache = {}

    def measure(points):
        new = sorted({point_key(*p) for p in points} - cache.keys())
        if new:
            sent = [request(characteriser, bank, f"bank energy {bank.name} Q when {when}",
                            [build(characteriser, x, y) for x, y in new]) for when, build in BIT_TRIALS.items()]
            answers = yield sent
            found = {point: {} for point in new}
            for part, answer in zip(sent, answers):
                for point, trial, values in zip(new, part.trials, answer):
                    figures = bit_figures(read_energies(characteriser, part.title, trial, values, leakage))
                    found[point].update(((pin, when, name), value) for (pin, when), pair in figures.items()
                                        for name, value in pair.items())
            cache.update(found)
        return [cache[point_key(*p)] for p in points]

    keys = [(f"Q[{i}]", when) for i in range(BITS) for when in BIT_TRIALS]
    bounds = {(*key, name): tables.ENERGY_BOUND for key in keys for name in FIGURES}
    index_1, index_2, grids, refinement = yield from refine_grid(index_1, index_2, measure, bounds)
    results = {}
    for key in keys:
        worst = {name: refinement["worst"][(*key, name)] for name in FIGURES}
        results[key] = {
            "index_1": index_1, "index_2": index_2, **{name: grids[(*key, name)] for name in FIGURES},
            "refinement": {"missed": any(w["size"] > 1 for w in worst.values()), "worst": worst,
                           "points": refinement["points"], "quarter_probes": refinement["quarter_probes"],
                           "probes": len(cache)}}
    return results


# WHOLE SET

def clock_index(clock_arcs, macro="drubank_flop8"):
    """The slew and load index of the committed CLK to Q tables, where the bit tables start. clock_arcs is the
    committed entry of the macro's CLK arcs."""
    arcs = clock_arcs.get("arcs") if isinstance(clock_arcs, dict) else None
    index = [arcs.get(name) if isinstance(arcs, dict) else None for name in ("index_1", "index_2")]
    for axis in index:
        numbers = isinstance(axis, list) and len(axis) > 1 and all(
            type(x) in (int, float) and math.isfinite(x) and x > 0 for x in axis)
        if not numbers or any(b <= a for a, b in zip(axis, axis[1:])):
            raise CharacterisationError(f"the committed {macro}.CLK.rising_edge entry holds no slew and load index "
                                        f"of two or more increasing points, so the bit energy tables have none to "
                                        f"start on; characterise the CLK arcs first")
    return list(index[0]), list(index[1])


def leakage_plan(characteriser, macro, found):
    """The bank's leakage states, put into found as they arrive. It goes first in every together, so its table
    is in place before the energies of the same round are worked out."""
    states = yield from bank_leakage.leakage_plan(characteriser, macro)
    found.update((state["when"], state["value"]) for state in states["leakage"])
    return states


def written(results):
    """Internal power groups per pin in the writer's form, and their refinement records."""
    groups, refinement = {}, {}
    for (pin, when), result in results.items():
        group = {"when": when, **{name: result[name] for name in ("index_1", "index_2") if name in result},
                 **{name: result[name] for name in FIGURES}}
        if pin.startswith("Q["):
            group = {"related_pin": "CLK", **group}
        groups.setdefault(pin, []).append(group)
        refinement.setdefault(pin, []).append(result["refinement"])
    return groups, refinement


def one_axis_kinds(characteriser, entries=PIN_TABLES):
    kinds = {"CLK": (lambda slew: clock_trial(characteriser, slew), clock_figures,
                     [("CLK", when) for when in CLOCK_SIDES])}
    for group, members in pin_groups(entries).items():
        name = "inputs " + " ".join(f"{pin}={value}" for pin, value in group)
        kinds[name] = (lambda slew, members=members: pin_trial(characteriser, members, slew), pin_figures,
                       [(entry.pin, entry.when) for entry in members])
    return kinds


def bank_energy_plan(characteriser, clock_arcs, macro="drubank_flop8"):
    """Internal power of every pin of the bank, as groups per pin, and each table's refinement record. clock_arcs
    is the committed entry of the macro's CLK arcs, whose index the bit tables start on."""
    bank = flop_bank(macro)
    index_1, index_2 = clock_index(clock_arcs, macro)
    leakage = {}
    _, ones, bits = yield from together(leakage_plan(characteriser, macro, leakage),
                                        one_axis_plan(characteriser, bank, one_axis_kinds(characteriser), leakage),
                                        bit_plan(characteriser, bank, index_1, index_2, leakage))
    return written({**ones, **bits})


# CI SAMPLE
# One point of each table class against the committed groups: a CLK slew, a slew and load of Q[0] on each path
# and a slew of D[0] enabled. The sample trials stop after the figures they read, whose windows lie where the
# whole trials put them, so the scan trial runs on to the CLK fall after the shift that lowers bit 0.

SAMPLE_PIN = ("D[0]", "!CLK&GATE&!SCE")


def committed_group(groups, pin, when):
    for group in groups.get(pin, []):
        if group.get("when") == when:
            return group
    raise CharacterisationError(f"the committed energy groups hold no {pin} when {when}")


def sample_plan(characteriser, committed, macro="drubank_flop8"):
    """committed holds the groups and refinement of a whole run; the figures at the middle point of each sampled
    table are measured afresh, held to the committed ones and written in their place."""
    bank = flop_bank(macro)
    groups = committed["groups"]
    fresh = {pin: [dict(group) for group in members] for pin, members in groups.items()}
    sampled = {("CLK", when): committed_group(groups, "CLK", when) for when in CLOCK_SIDES}
    sampled[SAMPLE_PIN] = committed_group(groups, *SAMPLE_PIN)
    sampled.update((("Q[0]", when), committed_group(groups, "Q[0]", when)) for when in Q_WHENS)
    data, scan = (sampled[("Q[0]", when)] for when in Q_WHENS)
    if (data["index_1"], data["index_2"]) != (scan["index_1"], scan["index_2"]):
        raise CharacterisationError(f"the committed Q[0] groups when {DATA_WHEN} and when {SCAN_WHEN} differ in "
                                    f"index, though both are refined on one")
    points = {key: (len(group["index_1"]) // 2, *([len(group["index_2"]) // 2] if "index_2" in group else []))
              for key, group in sampled.items()}

    clock_slews = sorted({point_key(sampled[("CLK", when)]["index_1"][points[("CLK", when)][0]])[0]
                          for when in CLOCK_SIDES})
    i, j = points[("Q[0]", DATA_WHEN)]
    bit_point = point_key(data["index_1"][i], data["index_2"][j])
    pin_slew = point_key(sampled[SAMPLE_PIN]["index_1"][points[SAMPLE_PIN][0]])[0]
    sent = [request(characteriser, bank, f"bank energy sample {macro} CLK",
                    [clock_trial(characteriser, slew) for slew in clock_slews]),
            request(characteriser, bank, f"bank energy sample {macro} Q[0] when {DATA_WHEN}",
                    [bit_trial(characteriser, *bit_point, bits=[0])]),
            request(characteriser, bank, f"bank energy sample {macro} Q[0] when {SCAN_WHEN}",
                    [scan_trial(characteriser, *bit_point, shifts=BITS + 1)]),
            request(characteriser, bank, f"bank energy sample {macro} {' when '.join(SAMPLE_PIN)}",
                    [pin_trial(characteriser, [table(*SAMPLE_PIN)], pin_slew)])]
    leakage = {}
    _, answers = yield from together(leakage_plan(characteriser, macro, leakage), measure_once(sent))

    measured = {}
    for k, slew in enumerate(clock_slews):
        for key, pair in clock_figures(read_energies(characteriser, sent[0].title, sent[0].trials[k],
                                                     answers[0][k], leakage)).items():
            if point_key(sampled[key]["index_1"][points[key][0]])[0] == slew:
                measured[key] = pair
    for part, answer in zip(sent[1:3], answers[1:3]):
        figures = bit_figures(read_energies(characteriser, part.title, part.trials[0], answer[0], leakage))
        measured.update((key, pair) for key, pair in figures.items() if key[0] == "Q[0]")
    measured.update(pin_figures(read_energies(characteriser, sent[3].title, sent[3].trials[0], answers[3][0],
                                              leakage)))

    differing = []
    for key, pair in measured.items():
        group = committed_group(fresh, *key)
        point = points[key]
        for name, value in pair.items():
            row = group[name] = [list(r) if isinstance(r, list) else r for r in group[name]]
            was = row[point[0]][point[1]] if len(point) == 2 else row[point[0]]
            if tables.misses(value, was, SAMPLE_BOUND):
                differing.append(f"{key[0]} when {key[1]} {name} {value * 1e15:.3f} fJ against {was * 1e15:.3f} fJ")
            if len(point) == 2:
                row[point[0]][point[1]] = value
            else:
                row[point[0]] = value
    if differing:
        raise CharacterisationError(f"{macro}: energy at the sample points differs from the committed groups by more "
                                    f"than {SAMPLE_BOUND.relative:.1%} or {SAMPLE_BOUND.absolute * 1e15:g} fJ: "
                                    f"{'; '.join(differing)}; characterise the macro again")
    refinement = {pin: [dict(record) for record in records] for pin, records in committed["refinement"].items()}
    for (pin, when), point in points.items():
        k = [group.get("when") for group in groups[pin]].index(when)
        refinement[pin][k]["sample_point"] = list(point)
    return fresh, refinement


def measure_once(requests):
    answers = yield requests
    return answers
