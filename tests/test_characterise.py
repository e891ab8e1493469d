import math
import re

import pytest

from drubank import capacitance, decks, delay, energy, leakage
from drubank.cells import DLCLKP_4, SDLCLKP_1
from drubank.characterise import Characteriser
from drubank.corners import Corner
from drubank.delay import LOAD_SEARCH_STEPS, LOAD_SWEEP
from drubank.energy import PIN_START
from drubank.plans import CharacterisationError, when
from drubank.runner import RunError

PS = 1e-12
FF = 1e-15
FJ = 1e-15
NS = 1e-9

VDD = 1.8
CORNER = Corner("tt_027C_1v80", "tt", VDD, 27.0)
KIT_THRESHOLDS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
                  "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2, "slew_upper_fall": 0.8,
                  "slew_derate": 1.0}
# a 10 to 90 percent slew derated by 0.8 makes the ramp equal to the slew
UNIT_RAMP_THRESHOLDS = {**KIT_THRESHOLDS, "slew_lower_rise": 0.1, "slew_upper_rise": 0.9,
                        "slew_lower_fall": 0.1, "slew_upper_fall": 0.9, "slew_derate": 0.8}
MAX_TRANSITION = 1.5 * NS
SETTINGS = decks.settings()

SIDE_A = {"GATE": 1, "SCE": 0}
SIDE_B = {"GATE": 0, "SCE": 1}


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0.0)


# DECK READER

def read_trials(deck):
    trials = []
    for line in deck.splitlines():
        if line.startswith("* TRIAL "):
            trials.append({"name": line.split(": ", 1)[1], "pwl": {}, "side": {}, "measures": [], "windows": {}})
            continue
        if not trials:
            continue
        side = re.match(r"alter v(\w+) dc = (\S+)$", line)
        if side:
            trials[-1]["side"][side.group(1).upper()] = int(float(side.group(2)) > VDD / 2)
        source = re.match(r"alter @v(\w+)\[(pulse|pwl)\] = \[ (.*) \]$", line)
        if source:
            values = [float(value) for value in source.group(3).split()]
            if source.group(2) == "pulse":
                trials[-1]["pulse"] = values
            else:
                trials[-1]["pwl"][source.group(1).upper()] = values
        elif line.startswith("alter cload = "):
            trials[-1]["load"] = float(line.split()[-1])
        elif line.startswith("meas tran "):
            name = line.split()[2]
            trials[-1]["measures"].append(name)
            window = re.search(r"FROM=(\S+) TO=(\S+)", line)
            if window:
                trials[-1]["windows"][name.rsplit("_", 1)[0]] = (float(window.group(1)), float(window.group(2)))
            end = re.search(r"FIND v\(charge\) AT=(\S+)$", line)
            if end:
                trials[-1]["windows"][name.rsplit("_", 1)[0]] = float(end.group(1))
    for trial in trials:
        windows = trial["windows"]
        for edge, name in (("rise", "charge_inrise"), ("fall", "charge_infall")):
            if f"charge_{edge}_from" in windows:
                windows[name] = (windows.pop(f"charge_{edge}_from"), windows.pop(f"charge_{edge}_to"))
    return trials


def window_measures(values):
    # the fakes give a charge per window, the benches read the integrator at both ends of each
    values = dict(values)
    rise = values.pop("charge_inrise", values.pop("charge_rise", None))
    fall = values.pop("charge_infall", values.pop("charge_fall", None))
    if rise is not None:
        values.update(charge_rise_from=1 * FF, charge_rise_to=1 * FF + rise)
    if fall is not None:
        values.update(charge_fall_from=1 * FF + (rise or 0.0), charge_fall_to=1 * FF + (rise or 0.0) + fall)
    return values


def pwl_at(values, time):
    points = list(zip(values[0::2], values[1::2]))
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"time {time} outside the PWL {values}")


def crossings(values):
    points = list(zip(values[0::2], values[1::2]))
    edges = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > VDD / 2) != (v1 > VDD / 2):
            edges.append((t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0), v1 > VDD / 2))
    return edges


# FAKE CLOCK GATE
# The latch follows GATE or SCE while CLK is low and holds from the CLK
# rise, so a wrong preamble shows up as the wrong GCLK level.

def gclk_history(pwl):
    levels = {pin: values[1] > VDD / 2 for pin, values in pwl.items()}
    assert not levels["CLK"], "the fake latch needs CLK low at the start"
    stored = levels["GATE"] or levels.get("SCE", False)
    history = [(0.0, False)]
    events = sorted((time, pin, high) for pin, values in pwl.items() for time, high in crossings(values))
    for time, pin, high in events:
        levels[pin] = high
        if not levels["CLK"]:
            stored = levels["GATE"] or levels.get("SCE", False)
        history.append((time, levels["CLK"] and stored))
    return history


def gclk_range(pwl, start, stop):
    history = gclk_history(pwl)
    seen = [high for time, high in history if start < time <= stop]
    seen.append([high for time, high in history if time <= start][-1])
    return min(seen) * VDD, max(seen) * VDD


class Simulator:
    """Stands in for the ngspice runner and answers each trial from the deck text."""

    def __init__(self, delay=None, capacitance=None, leakage=None, pin_energy=None, thresholds=KIT_THRESHOLDS):
        self.benches = {"delay": delay, "capacitance": capacitance, "leakage": leakage, "pin_energy": pin_energy}
        swing = thresholds["slew_upper_rise"] - thresholds["slew_lower_rise"]
        self.ramp_factor = thresholds["slew_derate"] / swing
        self.decks = []
        self.points = []
        self.rounds = []  # the batches of each call

    def answer(self, bench, trial):
        if bench == "delay":
            assert trial["pulse"][:2] == [0.0, VDD]
            slew, load = trial["pulse"][3] / self.ramp_factor, trial.get("load", 0.0)
            self.points.append((dict(trial["side"]), slew, load))
            return self.benches[bench](trial["side"], slew, load)
        return self.benches[bench](trial)

    def run_batches(self, batches):
        self.rounds.append(batches)
        results = []
        for batch in batches:
            bench = batch.label.split("-", 1)[0]
            deck = batch.render(batch.trials)
            self.decks.append(deck)
            trials = read_trials(deck)
            assert len(trials) == len(batch.trials)
            measured = []
            for k, trial in enumerate(trials):
                values = window_measures(self.answer(bench, trial))
                result = {}
                for name in trial["measures"]:
                    base, index = name.rsplit("_", 1)
                    assert int(index) == k
                    if base in values:
                        result[base] = values[base]
                for name in batch.required:
                    if name not in result:
                        raise RunError(f"{batch.label}: required measure {name}_{k} is missing")
                measured.append(result)
            results.append(measured)
        return results


def characteriser(simulator, thresholds=KIT_THRESHOLDS):
    netlists = {cell.full_name: f"/cells/{cell.full_name}.sp" for cell in (SDLCLKP_1, DLCLKP_4)}
    return Characteriser(CORNER, simulator, netlists, thresholds, MAX_TRANSITION)


# FAKE RESPONSES

def plane(side, slew, load):
    return {
        "delay_inrise": 40 * PS + 0.25 * slew + 3 * PS / FF * load + 2e10 * slew * load,
        "delay_infall": 35 * PS + 0.2 * slew + 2.5 * PS / FF * load,
        "slew_rise": 20 * PS + 0.1 * slew + 5 * PS / FF * load,
        "slew_fall": 15 * PS + 0.05 * slew + 4 * PS / FF * load,
        "charge_inrise": -(50 * FF + 2e-6 * slew + VDD * load),
        "charge_infall": -(10 * FF + 1e-6 * slew),
    }


def bowed(side, slew, load):
    values = plane(side, slew, load)
    values["delay_inrise"] += 200 * PS * (slew / (1.5 * NS)) ** 2
    return values


STEP_SLEW = 0.4 * NS
STEP = 100 * PS


def stepped(side, slew, load):
    values = plane(side, slew, load)
    if slew > STEP_SLEW:
        values["delay_inrise"] += STEP
    return values


def leakage_response(changes=None):
    changes = changes or {}

    def respond(trial):
        pwl = trial["pwl"]
        clock = pwl["CLK"][-1] > VDD / 2
        rise = pwl["CLK"][4]
        captured = any(pwl_at(pwl[pin], rise) > VDD / 2 for pin in ("GATE", "SCE") if pin in pwl)
        high = {pin: values[-1] > VDD / 2 for pin, values in pwl.items()}
        output = VDD if clock and captured else 0.0
        current = -(1.0 + 0.2 * high["CLK"] + 0.4 * high["GATE"] + 0.8 * high.get("SCE", 0)
                    + 1.6 * (output > 0)) * 1e-9
        values = {"current": current, "earlier": current, "output": output}
        values.update(changes.get(trial["name"], lambda values: {})(values))
        return values

    return respond


def pin_response(charges=None, changes=None):
    charges = charges or {}
    changes = changes or {}

    def respond(trial):
        pin = trial["name"].split()[0]
        low, high = gclk_range(trial["pwl"], *trial["windows"]["output_low"])
        rise, fall = charges.get(pin, (-20 * FF, -5 * FF))
        return {"charge_inrise": rise, "charge_infall": fall, "output_low": low, "output_high": high, **changes}

    return respond


def capacitance_response(output=0.01, charge_rise=-3.6 * FF, charge_fall=3.42 * FF):
    def respond(trial):
        return {"charge_rise": charge_rise, "charge_fall": charge_fall, "output": output}

    return respond


# WORST OVER SIDE STATES

@pytest.mark.parametrize("rise_side, fall_side", [(SIDE_A, SIDE_B), (SIDE_B, SIDE_A)])
def test_arc_keeps_the_slower_side(models, rise_side, fall_side):
    def respond(side, slew, load):
        values = plane(side, slew, load)
        if side == rise_side:
            values["delay_inrise"] += 7 * PS
            values["slew_rise"] += 5 * PS
        if side == fall_side:
            values["delay_infall"] += 6 * PS
            values["slew_fall"] += 4 * PS
        return values

    simulator = Simulator(delay=respond)
    arc = delay.arc(characteriser(simulator), SDLCLKP_1, "CLK", "GCLK", [SIDE_A, SIDE_B], 100 * FF)
    assert {tuple(sorted(side.items())) for side, _, _ in simulator.points} == \
        {tuple(sorted(SIDE_A.items())), tuple(sorted(SIDE_B.items()))}

    for i, slew in enumerate(arc["index_1"]):
        for j, load in enumerate(arc["index_2"]):
            base = plane(SIDE_A, slew, load)
            assert arc["tables"]["cell_rise"][i][j] == near(base["delay_inrise"] + 7 * PS)
            assert arc["tables"]["rise_transition"][i][j] == near(base["slew_rise"] + 5 * PS)
            assert arc["tables"]["cell_fall"][i][j] == near(base["delay_infall"] + 6 * PS)
            assert arc["tables"]["fall_transition"][i][j] == near(base["slew_fall"] + 4 * PS)


# REFINEMENT

def test_plane_keeps_starting_points(models):
    characterise = characteriser(Simulator(delay=plane))
    arc = delay.arc(characterise, SDLCLKP_1, "CLK", "GCLK", [SIDE_A], 100 * FF)
    assert arc["index_1"] == SETTINGS["slews"]
    assert arc["index_2"] == delay.load_index(characterise, 100 * FF)
    assert len(arc["index_2"]) == SETTINGS["load_points"]
    assert arc["refinement"]["missed"] is False
    assert arc["refinement"]["points"] == [len(SETTINGS["slews"]), SETTINGS["load_points"]]
    for name, worst in arc["refinement"]["worst"].items():
        assert worst["size"] < 1e-6, name


def test_bow_along_slew_grows_slew_index(models):
    characterise = characteriser(Simulator(delay=bowed))
    arc = delay.arc(characterise, SDLCLKP_1, "CLK", "GCLK", [SIDE_A], 100 * FF)
    assert len(arc["index_1"]) > len(SETTINGS["slews"])
    assert set(SETTINGS["slews"]) <= set(arc["index_1"])
    assert arc["index_1"] == sorted(arc["index_1"])
    assert arc["index_2"] == delay.load_index(characterise, 100 * FF)
    assert arc["refinement"]["missed"] is False
    assert arc["refinement"]["worst"]["cell_rise"]["size"] <= 1

    for i, slew in enumerate(arc["index_1"]):
        for j, load in enumerate(arc["index_2"]):
            assert arc["tables"]["cell_rise"][i][j] == near(bowed(SIDE_A, slew, load)["delay_inrise"], 1e-6)


def test_step_stops_at_twelve_points(models):
    simulator = Simulator(delay=stepped)
    arc = delay.arc(characteriser(simulator), SDLCLKP_1, "CLK", "GCLK", [SIDE_A], 100 * FF)
    assert len(arc["index_1"]) == 12
    assert len(arc["index_2"]) == SETTINGS["load_points"]
    assert arc["refinement"]["missed"] is True
    assert arc["refinement"]["points"] == [12, SETTINGS["load_points"]]

    # the probe halfway across the step misses by half the step
    worst = arc["refinement"]["worst"]
    assert worst["cell_rise"]["error"] == near(STEP / 2, 1e-6)
    assert worst["cell_rise"]["size"] > 1
    assert worst["cell_fall"]["size"] < 1e-6

    # every added point closes in on the step
    added = sorted(set(arc["index_1"]) - set(SETTINGS["slews"]))
    assert len(added) == 5
    assert all(282 * PS < slew < 650 * PS for slew in added)


# LOAD RANGE

@pytest.mark.parametrize("steeper", ["slew_rise", "slew_fall"])
def test_max_load_meets_slew_limit(models, steeper):
    other = "slew_fall" if steeper == "slew_rise" else "slew_rise"

    def respond(side, slew, load):
        values = plane(side, slew, load)
        values[steeper] = 50 * PS + 5 * PS / FF * load
        values[other] = 40 * PS + 4 * PS / FF * load
        return values

    simulator = Simulator(delay=respond)
    load = delay.max_load(characteriser(simulator), SDLCLKP_1, "CLK", "GCLK", SIDE_A)
    assert load == near(290 * FF, 1e-6)
    assert respond(SIDE_A, SETTINGS["slews"][-1], load)[steeper] == near(MAX_TRANSITION, 1e-6)
    assert all(slew == near(SETTINGS["slews"][-1]) for _, slew, _ in simulator.points)


def test_max_load_flat_slew_fails(models):
    def respond(side, slew, load):
        return {**plane(side, slew, load), "slew_rise": 300 * PS, "slew_fall": 250 * PS}

    with pytest.raises(CharacterisationError, match="does not change with load"):
        delay.max_load(characteriser(Simulator(delay=respond)), SDLCLKP_1, "CLK", "GCLK", SIDE_A)


def test_max_load_search_runs_out_of_steps(models):
    # the slew jumps across the limit, so no interpolated load lands within 1 percent of it
    def respond(side, slew, load):
        rise = 1.4 * NS if load < 300 * FF else 1.6 * NS
        return {**plane(side, slew, load), "slew_rise": rise, "slew_fall": 40 * PS}

    simulator = Simulator(delay=respond)
    with pytest.raises(CharacterisationError, match="ended 6.7% from the slew limit"):
        delay.max_load(characteriser(simulator), SDLCLKP_1, "CLK", "GCLK", SIDE_A)
    assert len(simulator.rounds) == 1 + LOAD_SEARCH_STEPS
    assert len(simulator.points) == len(LOAD_SWEEP) + LOAD_SEARCH_STEPS


@pytest.mark.parametrize("share, accepted", [(1.0101, False), (0.9899, False), (1.0099, True), (0.9901, True)])
def test_max_load_check_limit(models, share, accepted):
    # the sweep is linear, and the first checked load reads its slew off by the given share
    def respond(side, slew, load):
        checked = [point for point in simulator.points if point[2] not in LOAD_SWEEP]
        rise = (50 * PS + 5 * PS / FF * load) * (share if len(checked) == 1 else 1)
        return {**plane(side, slew, load), "slew_rise": rise, "slew_fall": 40 * PS}

    simulator = Simulator(delay=respond)
    load = delay.max_load(characteriser(simulator), SDLCLKP_1, "CLK", "GCLK", SIDE_A)
    if accepted:
        assert load == near(290 * FF, 1e-6)
        assert len(simulator.rounds) == 2
    else:
        assert load != near(290 * FF, 1e-6)
        assert len(simulator.rounds) == 3


def test_max_load_bracketed_by_sweep(models):
    # a bowed slew makes the first check miss, and the second load comes from the checked point
    def respond(side, slew, load):
        rise = 50 * PS + 3 * PS / FF * load + 1.5 * NS * (load / (400 * FF)) ** 6
        return {**plane(side, slew, load), "slew_rise": rise, "slew_fall": 40 * PS}

    simulator = Simulator(delay=respond)
    load = delay.max_load(characteriser(simulator), SDLCLKP_1, "CLK", "GCLK", SIDE_A)
    assert abs(respond(SIDE_A, 0, load)["slew_rise"] / MAX_TRANSITION - 1) <= 0.01
    checked = [point for point in simulator.points if point[2] not in LOAD_SWEEP]
    assert 1 < len(checked) <= LOAD_SEARCH_STEPS
    assert checked[-1][2] == load


def test_load_index_ends_at_max_load(models):
    index = delay.load_index(characteriser(Simulator()), 290 * FF)
    assert index[0] == SETTINGS["load_min"]
    assert index[-1] == 290 * FF
    assert len(index) == SETTINGS["load_points"]
    assert index == sorted(set(index))


def test_zero_delay_fails(models):
    def respond(side, slew, load):
        return {**plane(side, slew, load), "delay_infall": 0.0}

    with pytest.raises(CharacterisationError, match="cell_fall 0.0"):
        delay.switching(characteriser(Simulator(delay=respond)), SDLCLKP_1, "CLK", "GCLK", SIDE_A,
                        [(100 * PS, 10 * FF)])


# ENERGY
# A 100 ps ramp from 0.1 ns, held for 10 ns, gives a rising window of
# 0.05 ns to 10.2 ns and a falling window of 10.2 ns to 20.3 ns.

def charges(side, slew, load):
    return {**plane(side, slew, load), "charge_inrise": -60 * FF, "charge_infall": -8 * FF}


def energy_windows(deck):
    windows = {}
    for line in deck.splitlines():
        match = re.match(r"meas tran charge_(rise|fall)_(from|to)_0 FIND v\(charge\) AT=(\S+)$", line)
        if match:
            windows.setdefault(f"charge_in{match.group(1)}", {})[match.group(2)] = float(match.group(3))
    return {name: (ends["from"], ends["to"]) for name, ends in windows.items()}


@pytest.mark.parametrize("high, low, rise, fall", [
    (1e-6, 0.25e-6, 65.45 * FJ, 11.875 * FJ),
    (0.25e-6, 1e-6, 73.0625 * FJ, 4.3 * FJ),
])
def test_arc_energy_by_hand(models, high, low, rise, fall):
    simulator = Simulator(delay=charges, thresholds=UNIT_RAMP_THRESHOLDS)
    characterise = characteriser(simulator, UNIT_RAMP_THRESHOLDS)
    characterise.leakage_power = {"sdlclkp_1": {"CLK&GATE&GCLK&!SCE": high, "!CLK&GATE&!GCLK&!SCE": low}}
    [figure] = delay.switching(characterise, SDLCLKP_1, "CLK", "GCLK", SIDE_A, [(100 * PS, 10 * FF)])

    # 108 fJ drawn on the rise, 14.4 fJ on the fall, 32.4 fJ into the load
    assert figure["rise_energy"] == near(rise)
    assert figure["fall_energy"] == near(fall)
    [deck] = simulator.decks
    assert energy_windows(deck) == {"charge_inrise": (near(0.05 * NS), near(10.2 * NS)),
                                    "charge_infall": (near(10.2 * NS), near(20.3 * NS))}


def test_energy_without_leakage_table(models):
    characterise = characteriser(Simulator(delay=charges, thresholds=UNIT_RAMP_THRESHOLDS), UNIT_RAMP_THRESHOLDS)
    [figure] = delay.switching(characterise, DLCLKP_4, "CLK", "GCLK", {"GATE": 1}, [(100 * PS, 10 * FF)])
    assert figure["rise_energy"] == near(75.6 * FJ)
    assert figure["fall_energy"] == near(14.4 * FJ)


# PIN ENERGY
# With the ramp equal to the slew, a 1.5 ns slew gives a rising window of
# 2.95 ns to 14.5 ns and a falling window of 14.5 ns to 26 ns, and a 10 ps
# slew gives 2.95 ns to 13.01 ns and 13.01 ns to 23.02 ns.

PIN_CHARGES = {pin: (-50 * FF, -10 * FF) for pin in ("CLK", "GATE", "SCE")}


def leakage_table(cell, chosen):
    # every other state leaks far more, so a wrong state shows in the energy
    table = {}
    for number, (levels, _, output) in enumerate(leakage.leakage_states(cell)):
        table[when({**levels, cell.output: output})] = (5 + number) * 1e-6
    assert set(chosen) <= set(table)
    return {**table, **chosen}


def no_leakage(cell):
    return {when({**levels, cell.output: output}): 0.0 for levels, _, output in leakage.leakage_states(cell)}


def pin_run(pin, side, stored=None, cell=SDLCLKP_1, respond=None, leakage=None):
    simulator = Simulator(pin_energy=respond or pin_response(PIN_CHARGES), thresholds=UNIT_RAMP_THRESHOLDS)
    characterise = characteriser(simulator, UNIT_RAMP_THRESHOLDS)
    characterise.leakage_power = {cell.name: leakage if leakage is not None else no_leakage(cell)}
    result = energy.pin_energy(characterise, cell, pin, side, stored)
    return result, [trial for deck in simulator.decks for trial in read_trials(deck)]


def trial_at(trials, slew):
    [trial] = [trial for trial in trials if trial["name"].split()[2] == repr(slew)]
    return trial


@pytest.mark.parametrize("pin, side, stored, after_rise, after_fall", [
    ("GATE", {"CLK": 0, "SCE": 0}, None, "!CLK&GATE&!GCLK&!SCE", "!CLK&!GATE&!GCLK&!SCE"),
    ("GATE", {"CLK": 1, "SCE": 0}, 1, "CLK&GATE&GCLK&!SCE", "CLK&!GATE&GCLK&!SCE"),
    ("GATE", {"CLK": 1, "SCE": 1}, 0, "CLK&GATE&!GCLK&SCE", "CLK&!GATE&!GCLK&SCE"),
    ("SCE", {"CLK": 1, "GATE": 0}, 1, "CLK&!GATE&GCLK&SCE", "CLK&!GATE&GCLK&!SCE"),
    ("CLK", {"GATE": 0, "SCE": 0}, None, "CLK&!GATE&!GCLK&!SCE", "!CLK&!GATE&!GCLK&!SCE"),
])
@pytest.mark.parametrize("high, low, slow, fast", [
    (1e-6, 0.25e-6, (78.45 * FJ, 15.125 * FJ), (79.94 * FJ, 15.4975 * FJ)),
    (0.25e-6, 1e-6, (87.1125 * FJ, 6.5 * FJ), (87.485 * FJ, 7.99 * FJ)),
])
def test_pin_energy_by_hand(models, pin, side, stored, after_rise, after_fall, high, low, slow, fast):
    leakage = leakage_table(SDLCLKP_1, {after_rise: high, after_fall: low})
    result, trials = pin_run(pin, side, stored, leakage=leakage)

    # 90 fJ drawn on the rise and 18 fJ on the fall, with no load to charge
    assert result["index_1"] == SETTINGS["slews"]
    assert (result["rise_energy"][-1], result["fall_energy"][-1]) == (near(slow[0]), near(slow[1]))
    assert (result["rise_energy"][0], result["fall_energy"][0]) == (near(fast[0]), near(fast[1]))
    assert result["refinement"]["missed"] is False

    assert trial_at(trials, SETTINGS["slews"][-1])["windows"] == {
        "charge_inrise": (near(2.95 * NS), near(14.5 * NS)), "charge_infall": (near(14.5 * NS), near(26 * NS)),
        "output_low": (near(2.95 * NS), near(26 * NS)), "output_high": (near(2.95 * NS), near(26 * NS))}
    assert trial_at(trials, SETTINGS["slews"][0])["windows"]["charge_infall"] == (near(13.01 * NS), near(23.02 * NS))


def test_pin_energy_with_no_leakage(models):
    result, _ = pin_run("GATE", {"CLK": 1, "SCE": 0}, 1)
    assert result["rise_energy"] == [near(90 * FJ)] * len(SETTINGS["slews"])
    assert result["fall_energy"] == [near(18 * FJ)] * len(SETTINGS["slews"])


@pytest.mark.parametrize("table", [None, {"CLK&GATE&GCLK&!SCE": 1e-9}])
def test_pin_energy_without_its_leakage_states_fails(models, table):
    simulator = Simulator(pin_energy=pin_response(PIN_CHARGES), thresholds=UNIT_RAMP_THRESHOLDS)
    characterise = characteriser(simulator, UNIT_RAMP_THRESHOLDS)
    characterise.leakage_power = {} if table is None else {SDLCLKP_1.name: table}
    with pytest.raises(CharacterisationError, match="no leakage power of"):
        energy.pin_energy(characterise, SDLCLKP_1, "GATE", {"CLK": 1, "SCE": 0}, 1)


# LATCH PREAMBLE

def clock_rise(trial):
    [(time, high)] = crossings(trial["pwl"]["CLK"])
    assert high
    return time


def measured_ramp(trial, pin):
    edges = crossings(trial["pwl"][pin])
    assert [high for _, high in edges[-2:]] == [True, False]
    start = trial["windows"]["charge_inrise"][0]
    assert start < edges[-2][0] < trial["windows"]["charge_inrise"][1] == trial["windows"]["charge_infall"][0]
    assert pwl_at(trial["pwl"][pin], start) == pwl_at(trial["pwl"][pin], PIN_START) == 0.0
    return edges[:-2]


def test_gate_preamble_stores_one(models):
    result, trials = pin_run("GATE", {"CLK": 1, "SCE": 0}, 1)
    assert result["when"] == "CLK&GCLK&!SCE"
    assert len(trials) == len(SETTINGS["slews"]) + 3 * (len(SETTINGS["slews"]) - 1)  # quarters and midpoint of each interval
    for trial in trials:
        gate = trial["pwl"]["GATE"]
        assert gate[1] == VDD
        assert pwl_at(gate, clock_rise(trial)) == VDD
        [(fall, high)] = measured_ramp(trial, "GATE")
        assert not high
        assert clock_rise(trial) < fall < PIN_START
        assert trial["pwl"]["SCE"][1::2] == [0.0] * 4


def test_gate_preamble_stores_zero(models):
    result, trials = pin_run("GATE", {"CLK": 1, "SCE": 0}, 0)
    assert result["when"] == "CLK&!GCLK&!SCE"
    for trial in trials:
        gate = trial["pwl"]["GATE"]
        assert measured_ramp(trial, "GATE") == []
        assert all(value == 0.0 for time, value in zip(gate[0::2], gate[1::2]) if time <= PIN_START)
        assert pwl_at(trial["pwl"]["CLK"], PIN_START) == VDD


def test_gate_with_clock_low(models):
    result, trials = pin_run("GATE", {"CLK": 0, "SCE": 0})
    assert result["when"] == "!CLK&!SCE"
    for trial in trials:
        assert measured_ramp(trial, "GATE") == []
        assert trial["pwl"]["CLK"][1::2] == [0.0] * 4


@pytest.mark.parametrize("stored, gate", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_scan_preamble_holds_stored_bit(models, stored, gate):
    result, trials = pin_run("SCE", {"CLK": 1, "GATE": gate}, stored)
    assert result["when"] == "&".join(["CLK", ("" if gate else "!") + "GATE", ("" if stored else "!") + "GCLK"])
    for trial in trials:
        values = trial["pwl"]["GATE"]
        assert pwl_at(values, 0.0) == pwl_at(values, clock_rise(trial)) == stored * VDD
        assert pwl_at(values, trial["windows"]["charge_inrise"][0]) == values[-1] == gate * VDD
        assert measured_ramp(trial, "SCE") == []


def test_clock_pin_with_gate_closed(models):
    result, trials = pin_run("CLK", {"GATE": 0, "SCE": 0})
    assert result["when"] == "!GATE&!SCE"
    for trial in trials:
        assert measured_ramp(trial, "CLK") == []
        assert trial["pwl"]["GATE"][1::2] == trial["pwl"]["SCE"][1::2] == [0.0] * 4


# GCLK LEVEL IN PIN TRIALS

@pytest.mark.parametrize("pin, side, stored, state", [
    ("GATE", {"CLK": 1, "SCE": 0}, 0, "CLK&!GCLK&!SCE"),
    ("SCE", {"CLK": 0, "GATE": 1}, None, "!CLK&GATE"),
])
@pytest.mark.parametrize("name, value, fails", [
    ("output_high", 0.1 * VDD * 1.01, True),
    ("output_high", 0.1 * VDD * 0.99, False),
    ("output_low", -0.1 * VDD * 1.01, True),
    ("output_low", -0.1 * VDD * 0.99, False),
])
def test_pin_output_limit_when_low(models, pin, side, stored, state, name, value, fails):
    respond = pin_response(changes={name: value})
    if fails:
        with pytest.raises(CharacterisationError, match=re.escape(f"GCLK reached {value} V")):
            pin_run(pin, side, stored, respond=respond)
    else:
        assert pin_run(pin, side, stored, respond=respond)[0]["when"] == state


@pytest.mark.parametrize("pin, side, state", [
    ("GATE", {"CLK": 1, "SCE": 0}, "CLK&GCLK&!SCE"),
    ("SCE", {"CLK": 1, "GATE": 0}, "CLK&!GATE&GCLK"),
])
@pytest.mark.parametrize("name, value, fails", [
    ("output_low", VDD - 0.1 * VDD * 1.01, True),
    ("output_low", VDD - 0.1 * VDD * 0.99, False),
    ("output_high", VDD + 0.1 * VDD * 1.01, True),
    ("output_high", VDD + 0.1 * VDD * 0.99, False),
])
def test_pin_output_limit_when_high(models, pin, side, state, name, value, fails):
    respond = pin_response(changes={name: value})
    if fails:
        with pytest.raises(CharacterisationError, match=re.escape(f"GCLK reached {value} V")):
            pin_run(pin, side, 1, respond=respond)
    else:
        assert pin_run(pin, side, 1, respond=respond)[0]["when"] == state


def test_pin_energy_missing_measure_fails(models):
    def respond(trial):
        values = pin_response()(trial)
        del values["output_high"]
        return values

    with pytest.raises(RunError, match="output_high_0 is missing"):
        pin_run("GATE", {"CLK": 0, "SCE": 0}, respond=respond)


# CAPACITANCE

def test_capacitance_from_charge(models):
    simulator = Simulator(capacitance=capacitance_response())
    figures = capacitance.capacitance(characteriser(simulator), SDLCLKP_1, "GATE", {"CLK": 0, "SCE": 0})
    assert figures == {"rise_capacitance": near(2.0 * FF), "fall_capacitance": near(1.9 * FF),
                       "when": "!CLK&!SCE"}

    [trial] = read_trials(simulator.decks[0])
    assert max(trial["pwl"]["GATE"][1::2]) == VDD
    assert max(trial["pwl"]["CLK"][1::2]) == max(trial["pwl"]["SCE"][1::2]) == 0.0


@pytest.mark.parametrize("output, fails", [(0.1 * VDD * 1.01, True), (0.1 * VDD * 0.99, False)])
def test_capacitance_output_limit(models, output, fails):
    characterise = characteriser(Simulator(capacitance=capacitance_response(output=output)))
    if fails:
        with pytest.raises(CharacterisationError, match="GCLK moved"):
            capacitance.capacitance(characterise, DLCLKP_4, "CLK", {"GATE": 0})
    else:
        assert capacitance.capacitance(characterise, DLCLKP_4, "CLK", {"GATE": 0})["rise_capacitance"] == near(2.0 * FF)


@pytest.mark.parametrize("charge_rise, charge_fall", [(3.6 * FF, 3.42 * FF), (-3.6 * FF, 0.0)])
def test_capacitance_sign_fails(models, charge_rise, charge_fall):
    respond = capacitance_response(charge_rise=charge_rise, charge_fall=charge_fall)
    with pytest.raises(CharacterisationError, match="charge gives"):
        capacitance.capacitance(characteriser(Simulator(capacitance=respond)), DLCLKP_4, "GATE", {"CLK": 0})


# LEAKAGE

DLCLKP_4_STATES = [
    ({"CLK": 0, "GATE": 0}, 0, 0),
    ({"CLK": 1, "GATE": 0}, 0, 0),
    ({"CLK": 1, "GATE": 0}, 1, 1),
    ({"CLK": 0, "GATE": 1}, 1, 0),
    ({"CLK": 1, "GATE": 1}, 0, 0),
    ({"CLK": 1, "GATE": 1}, 1, 1),
]


def test_leakage_states_of_dlclkp_4(models):
    assert leakage.leakage_states(DLCLKP_4) == DLCLKP_4_STATES


def test_leakage_states_of_sdlclkp_1(models):
    states = leakage.leakage_states(SDLCLKP_1)
    assert len(states) == 12
    assert len({(tuple(sorted(levels.items())), stored) for levels, stored, _ in states}) == 12
    for levels, stored, output in states:
        assert sorted(levels) == ["CLK", "GATE", "SCE"]
        if levels["CLK"]:
            assert output == stored
        else:
            assert output == 0
            assert stored == (levels["GATE"] or levels["SCE"])
    assert sum(1 for levels, _, _ in states if levels["CLK"]) == 8


def test_leakage_of_every_state(models):
    characterise = characteriser(Simulator(leakage=leakage_response()))
    states = leakage.leakage(characterise, DLCLKP_4)
    assert states == [
        {"when": "!CLK&!GATE&!GCLK", "value": near(1.0e-9 * VDD)},
        {"when": "CLK&!GATE&!GCLK", "value": near(1.2e-9 * VDD)},
        {"when": "CLK&!GATE&GCLK", "value": near(2.8e-9 * VDD)},
        {"when": "!CLK&GATE&!GCLK", "value": near(1.4e-9 * VDD)},
        {"when": "CLK&GATE&!GCLK", "value": near(1.6e-9 * VDD)},
        {"when": "CLK&GATE&GCLK", "value": near(3.2e-9 * VDD)},
    ]
    assert characterise.leakage_power == {"dlclkp_4": {state["when"]: state["value"] for state in states}}


def test_leakage_of_scan_gate(models):
    states = leakage.leakage(characteriser(Simulator(leakage=leakage_response())), SDLCLKP_1)
    assert len(states) == 12
    assert len({state["when"] for state in states}) == 12
    assert "CLK&!GATE&GCLK&SCE" in {state["when"] for state in states}


@pytest.mark.parametrize("factor, fails", [
    (1.0101, True), (0.9899, True), (1.0099, False), (0.9901, False),
])
def test_leakage_settling_limit(models, factor, fails):
    respond = leakage_response({"CLK&GATE&GCLK": lambda values: {"earlier": values["current"] * factor}})
    characterise = characteriser(Simulator(leakage=respond))
    if fails:
        with pytest.raises(CharacterisationError, match="CLK&GATE&GCLK: supply current still moves"):
            leakage.leakage(characterise, DLCLKP_4)
    else:
        assert len(leakage.leakage(characterise, DLCLKP_4)) == 6


@pytest.mark.parametrize("current", [0.0, 1e-9])
def test_leakage_power_must_be_positive(models, current):
    respond = leakage_response({"!CLK&GATE&!GCLK": lambda values: {"current": current, "earlier": current}})
    with pytest.raises(CharacterisationError, match="!CLK&GATE&!GCLK: supply power"):
        leakage.leakage(characteriser(Simulator(leakage=respond)), DLCLKP_4)


@pytest.mark.parametrize("state, output, fails", [
    ("CLK&GATE&GCLK", VDD - 0.1 * VDD * 1.01, True),
    ("CLK&GATE&!GCLK", 0.1 * VDD * 1.01, True),
    ("CLK&GATE&GCLK", VDD - 0.1 * VDD * 0.99, False),
    ("CLK&GATE&!GCLK", 0.1 * VDD * 0.99, False),
])
def test_leakage_output_level(models, state, output, fails):
    respond = leakage_response({state: lambda values: {"output": output}})
    characterise = characteriser(Simulator(leakage=respond))
    if fails:
        with pytest.raises(CharacterisationError, match=f"{re.escape(state)}: GCLK at"):
            leakage.leakage(characterise, DLCLKP_4)
    else:
        assert len(leakage.leakage(characterise, DLCLKP_4)) == 6


def test_missing_measure_fails(models):
    def respond(trial):
        return {"current": -1e-9, "output": 0.0}

    with pytest.raises(RunError, match="earlier_0 is missing"):
        leakage.leakage(characteriser(Simulator(leakage=respond)), DLCLKP_4)


# WHOLE CELL

PIN_STATES = {
    "dlclkp_4": {"CLK": ["!GATE"], "GATE": ["!CLK", "CLK&!GCLK", "CLK&GCLK"]},
    "sdlclkp_1": {
        "CLK": ["!GATE&!SCE"],
        "GATE": ["!CLK&!SCE", "CLK&!GCLK&!SCE", "CLK&GCLK&!SCE", "!CLK&SCE", "CLK&!GCLK&SCE", "CLK&GCLK&SCE"],
        "SCE": ["!CLK&!GATE", "CLK&!GATE&!GCLK", "CLK&!GATE&GCLK", "!CLK&GATE", "CLK&GATE&!GCLK", "CLK&GATE&GCLK"],
    },
}


@pytest.mark.parametrize("cell, pins", [(DLCLKP_4, ["CLK", "GATE"]), (SDLCLKP_1, ["CLK", "GATE", "SCE"])])
def test_whole_cell_with_fake_runs(models, cell, pins):
    simulator = Simulator(delay=plane, capacitance=capacitance_response(), leakage=leakage_response(),
                          pin_energy=pin_response())
    model = characteriser(simulator).clock_gate(cell.name, 20.0)
    assert model["cell"] == cell.full_name
    assert sorted(model["pins"]) == sorted(pins + ["GCLK", "M0"])
    assert len(model["leakage"]) == 2 ** len(pins) * 3 // 2
    assert model["cell_leakage_power"] == near(math.fsum(s["value"] for s in model["leakage"]) / len(model["leakage"]))

    output = model["pins"]["GCLK"]
    assert output["max_capacitance"] == near(266 * FF, 1e-3)
    [timing] = output["timing"]
    assert timing["index_1"] == SETTINGS["slews"]
    assert timing["index_2"][-1] == output["max_capacitance"]
    assert all(value > 0 for row in timing["cell_rise"] for value in row)
    assert model["pins"]["CLK"]["clock"] is True
    for pin in pins:
        assert model["pins"][pin]["rise_capacitance"] == near(2.0 * FF)

    # 36 fJ drawn on the rise and 9 fJ on the fall, less the leakage over each window
    for pin in pins:
        groups = model["pins"][pin]["internal_power"]
        assert [group["when"] for group in groups] == PIN_STATES[cell.name][pin]
        assert len(model["pins"][pin]["refinement"]) == len(groups)
        for group in groups:
            assert group["index_1"] == SETTINGS["slews"]
            assert all(0 < value < 36 * FJ for value in group["rise_power"])
            assert all(0 < value < 9 * FJ for value in group["fall_power"])


def test_pin_energy_step_stops_at_twelve_points(models):
    def respond(trial):
        low, high = gclk_range(trial["pwl"], *trial["windows"]["output_low"])
        times = trial["pwl"]["GATE"][0::2]
        slew = times[2] - times[1]
        rise = -(20 * FF if slew <= STEP_SLEW else 120 * FF)
        return {"charge_inrise": rise, "charge_infall": -5 * FF, "output_low": low, "output_high": high}

    simulator = Simulator(pin_energy=respond, thresholds=UNIT_RAMP_THRESHOLDS)
    characterise = characteriser(simulator, UNIT_RAMP_THRESHOLDS)
    characterise.leakage_power = {SDLCLKP_1.name: no_leakage(SDLCLKP_1)}
    result = energy.pin_energy(characterise, SDLCLKP_1, "GATE", {"CLK": 0, "SCE": 0})
    assert len(result["index_1"]) == 12
    assert result["refinement"]["missed"] is True
    assert result["refinement"]["worst"]["rise_energy"]["error"] > 1.5 * FJ


def test_pin_energy_clock_high_needs_stored_bit(models):
    simulator = Simulator(pin_energy=pin_response(), thresholds=UNIT_RAMP_THRESHOLDS)
    with pytest.raises(CharacterisationError, match="stored bit"):
        energy.pin_energy(characteriser(simulator, UNIT_RAMP_THRESHOLDS), SDLCLKP_1, "GATE", {"CLK": 1, "SCE": 0})


# ROUNDS

def whole_cell_simulator():
    return Simulator(delay=plane, capacitance=capacitance_response(), leakage=leakage_response(),
                     pin_energy=pin_response())


def batch_cells(batch):
    return batch.label.split("-", 1)


def test_cells_advance_together(models):
    alone = {}
    for cell in (SDLCLKP_1, DLCLKP_4):
        simulator = whole_cell_simulator()
        characteriser(simulator).clock_gate(cell.name, 20.0)
        alone[cell.name] = len(simulator.rounds)

    simulator = whole_cell_simulator()
    models = characteriser(simulator).clock_gates([("sdlclkp_1", 20.0), ("dlclkp_4", 10.0)])
    assert [model["cell"] for model in models] == [SDLCLKP_1.full_name, DLCLKP_4.full_name]
    assert len(simulator.rounds) == max(alone.values())
    first = {tuple(batch_cells(batch)) for batch in simulator.rounds[0]}
    assert first == {(bench, cell) for bench in ("leakage", "delay", "capacitance", "pin_energy")
                     for cell in ("sdlclkp_1", "dlclkp_4")}


def test_one_batch_per_bench_and_cell(models):
    simulator = whole_cell_simulator()
    characteriser(simulator).clock_gate("sdlclkp_1", 20.0)
    for batches in simulator.rounds:
        labels = [batch.label for batch in batches]
        assert len(labels) == len(set(labels))

    # the three enabled side states share the delay netlist, the three pins the capacitance netlist
    [grid] = [batch for batch in simulator.rounds[1] if batch.label == "delay-sdlclkp_1"]
    assert {trial["when"] for trial in grid.trials} == {"GATE&!SCE", "!GATE&SCE", "GATE&SCE"}
    [capacitance] = [batch for batch in simulator.rounds[0] if batch.label == "capacitance-sdlclkp_1"]
    assert [trial["pin"] for trial in capacitance.trials] == ["CLK", "GATE", "SCE"]


def test_load_check_is_a_grid_point(models):
    simulator = whole_cell_simulator()
    model = characteriser(simulator).clock_gate("dlclkp_4", 20.0)
    load = model["pins"]["GCLK"]["max_capacitance"]
    [grid] = [batch for batch in simulator.rounds[1] if batch.label == "delay-dlclkp_4"]
    keys = [grid.render([trial]).split("\n", 1)[1] for trial in grid.trials
            if trial["slew"] == SETTINGS["slews"][-1] and trial["load"] == load]
    assert len(keys) == 2 and keys[0] == keys[1]
