from dataclasses import dataclass

from drubank import delay, tables
from drubank.macros import DELAY_TABLES as TABLES, MACROS, SUPPLIES
from drubank.plans import CharacterisationError, Request, level, point_key, refine_grid, when
from drubank.verify.function import node

START = 0.1e-9
SETTLE = 5e-9  # after each clock ramp; CLK to Q at 1.5 ns slew into 150 fF reaches 98 % in 3.4 ns
DATA_EDGE = 50e-12
HOLD_WINDOW = 1e-9  # after the second edge has settled
SETTLED_SHARE = 0.1  # a held output stays within this share of VDD of its rail
MEASURES = ("delay_rise", "delay_fall", "slew_rise", "slew_fall",
            "before", "low_before", "between", "low_between", "after", "low_after")

# sdfxtp_1 slave latch: the node that Q follows and its inverse (kit netlist names)
SLAVE = ("a_1349_413#", "a_1520_315#")


@dataclass(frozen=True)
class FlopBank:
    """drubank_flop8 as the delay bench sees it: plain node names in place of bus bits."""
    name: str
    ports: tuple
    outputs: tuple  # every output the trial measures, bits first
    sides: tuple  # static inputs
    data: tuple  # inputs with a data edge between the two clock edges
    clock: str = "clk"
    bits: int = 8

    @property
    def full_name(self):
        return self.name

    def starting_word(self):
        """Bit i starts at i mod 2, so every bit and the scan chain see the opposite data."""
        return [i % 2 for i in range(self.bits)]


def flop_bank(macro="drubank_flop8"):
    if macro != "drubank_flop8":
        raise CharacterisationError(f"{macro}: the bank delay bench holds the flop bank only")
    ports = tuple(port if port in SUPPLIES else node(port) for port in MACROS[macro].ports)
    bits = [f"q{i}" for i in range(8)]
    return FlopBank(macro, ports, (*bits, "so"), ("gate", "sce", "te_b"), ("scd", *[f"d{i}" for i in range(8)]))


# SIDE STATES
# Every state in which CLK moves Q[i] (GATE|SCE with TE_B low) and SO (GATE|SCE).
CLOCKED = [{"gate": 1, "sce": 0, "te_b": 0}, {"gate": 0, "sce": 1, "te_b": 0}, {"gate": 1, "sce": 1, "te_b": 0}]


# TRIAL

def captured(bank, side):
    """Data of the first clock edge per register: D[i] with SCE low, the scan predecessor with SCE high."""
    word = bank.starting_word()
    if side["sce"]:
        return [1 - word[0]] + word[:-1]
    return [1 - bit for bit in word]


def edges(bank, side):
    """Clock edge (1 or 2) on which each output rises and falls."""
    first = captured(bank, side)
    word = bank.starting_word()
    if first != [1 - bit for bit in word]:
        raise CharacterisationError(f"{bank.name}: with {when(side)} the first edge does not toggle every bit")
    found = {}
    for i, bit in enumerate(first):
        found[f"q{i}"] = {"rise": 1, "fall": 2} if bit else {"rise": 2, "fall": 1}
    found["so"] = found[f"q{bank.bits - 1}"]
    return found


def data_pwl(first, second, switch, stop, vdd):
    return " ".join([f"0 {level(first, vdd)}", f"{switch:.6g} {level(first, vdd)}",
                     f"{switch + DATA_EDGE:.6g} {level(second, vdd)}", f"{stop:.6g} {level(second, vdd)}"])


def trial(characteriser, bank, side, slew, load, settle=SETTLE):
    vdd = characteriser.corner.vdd
    ramp = characteriser.ramp(slew)
    period = 2 * (ramp + settle)
    second = START + period
    last_settled = second + ramp + settle
    stop = last_settled + HOLD_WINDOW
    switch = START + ramp + settle / 2
    word = bank.starting_word()
    # D[i] holds the data of the first edge, then that of the second; SCD feeds bit 0 in the same way
    pwl = {"scd": data_pwl(1 - word[0], word[0], switch, stop, vdd)}
    pwl.update((f"d{i}", data_pwl(1 - bit, bit, switch, stop, vdd)) for i, bit in enumerate(word))
    return {"slew": slew, "load": load, "side": {pin: level(side[pin], vdd) for pin in bank.sides},
            "when": when(side), "pwl": pwl, "start": START, "ramp": ramp, "width": settle, "period": period,
            "second": second, "settled": START + ramp + settle, "last_settled": last_settled,
            "stop": stop, "edges": edges(bank, side)}


def start_levels(characteriser, bank):
    vdd = characteriser.corner.vdd
    levels = []
    for i, bit in enumerate(bank.starting_word()):
        levels += [(f"xdut.xflop{i}.{SLAVE[0]}", level(bit, vdd)), (f"xdut.xflop{i}.{SLAVE[1]}", level(1 - bit, vdd))]
    return levels


def request(characteriser, bank, side, points, settle=SETTLE):
    context = {"clock": bank.clock, "sides": list(bank.sides), "data": list(bank.data), "outputs": list(bank.outputs),
               "start": start_levels(characteriser, bank), "thresholds": characteriser.bench_thresholds()}
    trials = [trial(characteriser, bank, side, slew, load, settle) for slew, load in points]
    required = [f"{measure}_{pin}" for pin in bank.outputs for measure in MEASURES]
    title = f"bank delay {bank.name} CLK with {when(side)}"
    return Request("bank_delay", bank, title, trials, context, required, ())


# POST-PROCESSING

def held(characteriser, title, pin, values, expected):
    """Each window where the output must hold shows it within the settled share of its rail throughout."""
    vdd = characteriser.corner.vdd
    for window, value in zip(("before", "between", "after"), expected):
        high, low = values[f"{window}_{pin}"], values[f"low_{window}_{pin}"]
        rail = level(value, vdd)
        if max(abs(high - rail), abs(low - rail)) > SETTLED_SHARE * vdd:
            raise CharacterisationError(f"{title}: {pin} does not hold {value} {window} the clock edges "
                                        f"(between {low:.4g} and {high:.4g} V)")


def figures(characteriser, bank, request, measured):
    """Per trial, the four figures of every output."""
    answers = []
    word = bank.starting_word()
    for trial_values, values in zip(request.trials, measured):
        point = {}
        for pin in bank.outputs:
            bit = word[int(pin[1:])] if pin != "so" else word[-1]
            held(characteriser, request.title, pin, values, (bit, 1 - bit, bit))
            figure = {"cell_rise": values[f"delay_rise_{pin}"], "cell_fall": values[f"delay_fall_{pin}"],
                      "rise_transition": values[f"slew_rise_{pin}"], "fall_transition": values[f"slew_fall_{pin}"]}
            for name, value in figure.items():
                if not value > 0:
                    raise CharacterisationError(f"{request.title}: {pin} {name} {value} at {trial_values['slew']}, "
                                                f"{trial_values['load']}")
            point[pin] = figure
        answers.append(point)
    return answers


def switching_plan(characteriser, bank, sides, points, settle=SETTLE):
    """Figures of every output at each point, per side state."""
    requests = [request(characteriser, bank, side, points, settle) for side in sides]
    measured = yield requests
    return [figures(characteriser, bank, r, m) for r, m in zip(requests, measured)]


# one timing group takes the largest figure of its side states, so states further apart need a group each
SIDE_BOUND = tables.Bound(0.05, 2e-12)


def worst(per_side):
    """Per output and figure, the largest over the side states, and the spread between them."""
    outputs = per_side[0].keys()
    if any(point.keys() != outputs for point in per_side):
        raise CharacterisationError("side states of one point cover different outputs")
    largest = {pin: {name: max(point[pin][name] for point in per_side) for name in TABLES} for pin in outputs}
    spreads = {(pin, name): largest[pin][name] - min(point[pin][name] for point in per_side)
               for pin in outputs for name in TABLES}
    apart = [f"{pin} {name} {spread * 1e12:.2f} ps" for (pin, name), spread in spreads.items()
             if spread > SIDE_BOUND.allowance(largest[pin][name])]
    if apart:
        raise CharacterisationError(f"side states differ by more than {SIDE_BOUND.relative:.0%} or "
                                    f"{SIDE_BOUND.absolute * 1e12:g} ps, so one group per state is needed: "
                                    f"{', '.join(apart)}")
    return largest, max(spreads.values())


# LOAD RANGE AND TABLES

def load_plan(characteriser, bank, sides=CLOCKED):
    def slews(points, settle=SETTLE):
        per_side = yield from switching_plan(characteriser, bank, sides[:1], points, settle)
        return [max(max(f["rise_transition"], f["fall_transition"]) for f in point.values()) for point in per_side[0]]
    load, _ = yield from delay.load_search(characteriser, bank.name, slews)
    return load


def arc_plan(characteriser, bank, load_max, sides=CLOCKED):
    """Each output's refined tables, the worst side state at every point."""
    index_1 = list(characteriser.settings["slews"])
    index_2 = delay.load_index(characteriser, load_max)
    cache, spreads = {}, {}
    names = [f"{pin}/{name}" for pin in bank.outputs for name in TABLES]

    def measure(points):
        new = sorted({point_key(*p) for p in points} - cache.keys())
        if new:
            per_side = yield from switching_plan(characteriser, bank, sides, new)
            for n, point in enumerate(new):
                largest, spreads[point] = worst([figures[n] for figures in per_side])
                cache[point] = {f"{pin}/{name}": largest[pin][name] for pin in bank.outputs for name in TABLES}
        return [cache[point_key(*p)] for p in points]

    bounds = {name: tables.DELAY_BOUND for name in names}
    index_1, index_2, grids, refinement = yield from refine_grid(index_1, index_2, measure, bounds)
    per_output = {pin: {name: grids[f"{pin}/{name}"] for name in TABLES} for pin in bank.outputs}
    return {"index_1": index_1, "index_2": index_2, "tables": per_output,
            "refinement": {**refinement, "probes": len(cache), "side_spread": max(spreads.values())}}


def bank_arcs_plan(characteriser, macro="drubank_flop8"):
    """The clock arcs of the bank and their refinement record."""
    bank = flop_bank(macro)
    load_max = yield from load_plan(characteriser, bank)
    result = yield from arc_plan(characteriser, bank, load_max)
    refinement = result.pop("refinement")
    return {"max_capacitance": load_max, "max_transition": characteriser.max_transition, **result}, refinement


# CI SAMPLE
# One grid point of every output, held to the committed tables; the committed tables carry the rest.
SAMPLE_BOUND = tables.Bound(0.005, 0.5e-12)  # the options study's spread between two runs of one deck


def sample_point(arcs):
    return len(arcs["index_1"]) // 2, len(arcs["index_2"]) // 2


def sample_plan(characteriser, committed, macro="drubank_flop8"):
    bank = flop_bank(macro)
    arcs = committed["arcs"]
    i, j = sample_point(arcs)
    per_side = yield from switching_plan(characteriser, bank, CLOCKED, [(arcs["index_1"][i], arcs["index_2"][j])])
    largest, spread = worst([figures[0] for figures in per_side])
    if set(largest) != set(arcs["tables"]):
        raise CharacterisationError(f"{macro}: the committed clock arcs cover {', '.join(sorted(arcs['tables']))}, "
                                    f"the bench {', '.join(sorted(largest))}")
    fresh = {pin: {name: [list(row) for row in tables_of[name]] for name in TABLES}
             for pin, tables_of in arcs["tables"].items()}
    differing = []
    for pin, figures in largest.items():
        for name, value in figures.items():
            was = arcs["tables"][pin][name][i][j]
            if tables.misses(value, was, SAMPLE_BOUND):
                differing.append(f"{pin} {name} {value * 1e12:.2f} ps against {was * 1e12:.2f} ps")
            fresh[pin][name][i][j] = value
    if differing:
        raise CharacterisationError(f"{macro}: CLK arcs at the sample point ({arcs['index_1'][i]:.4g} s, "
                                    f"{arcs['index_2'][j]:.4g} F) differ from the committed tables by more than "
                                    f"{SAMPLE_BOUND.relative:.1%} or {SAMPLE_BOUND.absolute * 1e12:g} ps: "
                                    f"{'; '.join(differing)}; characterise the macro again")
    refinement = {**committed["refinement"], "sample_point": [i, j], "sample_spread": spread}
    return {**arcs, "tables": fresh}, refinement
