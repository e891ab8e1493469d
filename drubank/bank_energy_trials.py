import re
from dataclasses import dataclass

from drubank import bank_leakage
from drubank.bank_delay import SLAVE
from drubank.macros import MACROS, SUPPLIES
from drubank.plans import RUN_PAST, SETTLE, CharacterisationError, Request, level
from drubank.verify.function import node

BITS = 8
START = 0.1e-9
LEAD = 50e-12  # a window opens this long before its edge
QUIET = 2e-9  # settled stretch after a measured window, still in the state the window leaves
SIDE_EDGE = 50e-12  # ramp of an edge no table reads

# A Q pin that TE_B leaves floating is pulled below ground as TE_B rises. On 0.5 fF the rise at 10 ps slew took it
# to -0.19 V, past the still rule, and on 2 fF to -0.15 V, so every output of the CLK and pin trials carries 2 fF.
PIN_LOAD = 2e-15

# SETTLING
# Charge still drawn after the ramp at 1.5 ns slew into 138 fF (tt_027C_1v80): a Q rise 0.47 fJ after 5 ns and
# 0.02 fJ after 8 ns, a clocked CLK rise 0.12 fJ after 3 ns and 0.07 fJ after 5 ns, a CLK fall under 0.06 fJ after
# 3 ns. So a window in which an output rises settles for the full SETTLE.
STILL_SETTLE = 5e-9  # after a read span in which no output rises
SIDE_SETTLE = 3e-9  # after a span no table reads, which moves no output; the rest falls into the next window
INPUTS = ("clk", "gate", "sce", "scd", *[f"d{i}" for i in range(BITS)], "te_b")
OUTPUTS = (*[f"q{i}" for i in range(BITS)], "so")
WINDOW_MEASURES = ("charge_from", "charge_to", "charge_quiet")
OUTPUT_MEASURES = ("high", "low", "level")

# states whose leakage drubank.bank_leakage measures
LISTED = {bank_leakage.condition(levels, stored) for _, levels, stored in bank_leakage.states()}


@dataclass(frozen=True)
class EnergyBank:
    name: str
    ports: tuple
    inputs: tuple = INPUTS
    outputs: tuple = OUTPUTS

    @property
    def full_name(self):
        return self.name


def flop_bank(macro="drubank_flop8"):
    if macro != "drubank_flop8":
        raise CharacterisationError(f"{macro}: the bank energy bench holds the flop bank only")
    return EnergyBank(macro, tuple(port if port in SUPPLIES else node(port) for port in MACROS[macro].ports))


def port(pin):
    """Bench pin to macro port: d3 is D[3]."""
    return next(name for name in MACROS["drubank_flop8"].ports if node(name) == pin)


# WHEN CONDITIONS

TOKEN = re.compile(r"\s*([A-Z_]+(?:\[\d+\])?|[!&|()])")


def holds(condition, levels):
    """Truth of a when over port levels. A garbled condition, or a pin it names without a level, fails."""
    tokens, position = [], 0
    while position < len(condition):
        match = TOKEN.match(condition, position)
        if not match:
            raise CharacterisationError(f"when {condition!r} cannot be read at {condition[position:]!r}")
        tokens.append(match.group(1))
        position = match.end()
    place = 0

    def take():
        nonlocal place
        if place >= len(tokens):
            raise CharacterisationError(f"when {condition!r} ends early")
        place += 1
        return tokens[place - 1]

    def peek():
        return tokens[place] if place < len(tokens) else None

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() or value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() and value
        return value

    def single():
        token = take()
        if token == "!":
            return not single()
        if token == "(":
            value = either()
            if take() != ")":
                raise CharacterisationError(f"when {condition!r} has an unclosed bracket")
            return value
        if token in "&|)":
            raise CharacterisationError(f"when {condition!r} has {token} out of place")
        if token not in levels:
            raise CharacterisationError(f"when {condition!r} names {token}, which has no level in the trial")
        return bool(levels[token])

    value = either()
    if place != len(tokens):
        raise CharacterisationError(f"when {condition!r} has {tokens[place]} out of place")
    return value


# TABLES

@dataclass(frozen=True)
class PinTable:
    """Input-pin energy of one pin under one when, measured with the other inputs at these levels."""
    pin: str  # macro port
    when: str
    sides: tuple  # (bench pin, level); every input not named is low, and the stored word is the D levels

    @property
    def bench_pin(self):
        return node(self.pin)

    @property
    def group(self):
        """Tables measured with the same side levels share one transient."""
        levels = {"clk": 0, "gate": 0, "sce": 0, **dict(self.sides)}
        if self.bench_pin in levels:
            levels[self.bench_pin] = 0
        return tuple(sorted(levels.items()))


def bus(when, sides):
    return [PinTable(f"D[{i}]", when, sides) for i in range(BITS)]


def stored_word(levels):
    return [int(levels.get(f"d{i}", 0)) for i in range(BITS)]


# SCE switches the scan mux of every bit, which draws more where D[i] differs from the bit's scan input (Q[i-1],
# SCD for bit 0). D and the stored word 8'b00110011 (bits 0, 1, 4 and 5 high) with SCD low make exactly half of
# them differ (bits 0, 2, 4 and 6), the mean count over random data.
HALF_DIFFERING = (("d0", 1), ("d1", 1), ("d4", 1), ("d5", 1))


PIN_TABLES = (
    # gated, so every master is transparent, with CLK high
    *bus("!GATE&!SCE", (("clk", 1), ("gate", 0), ("sce", 0))),
    *bus("!CLK&GATE&!SCE", (("clk", 0), ("gate", 1), ("sce", 0))),
    *bus("CLK&GATE&!SCE", (("clk", 1), ("gate", 1), ("sce", 0))),
    *bus("SCE", (("clk", 0), ("gate", 0), ("sce", 1))),
    PinTable("SCD", "!CLK&SCE", (("clk", 0), ("gate", 0), ("sce", 1))),
    PinTable("SCD", "CLK&SCE", (("clk", 1), ("gate", 0), ("sce", 1))),
    PinTable("SCD", "!SCE", (("clk", 0), ("gate", 0), ("sce", 0))),
    PinTable("GATE", "!CLK&!SCE", (("clk", 0), ("sce", 0))),
    PinTable("GATE", "!CLK&SCE", (("clk", 0), ("sce", 1))),
    PinTable("GATE", "CLK&!SCE", (("clk", 1), ("sce", 0))),
    PinTable("GATE", "CLK&SCE", (("clk", 1), ("sce", 1))),
    PinTable("SCE", "!CLK&!GATE", (("clk", 0), ("gate", 0), *HALF_DIFFERING)),
    PinTable("SCE", "!CLK&GATE", (("clk", 0), ("gate", 1), *HALF_DIFFERING)),
    PinTable("SCE", "CLK&!GATE", (("clk", 1), ("gate", 0), *HALF_DIFFERING)),
    PinTable("SCE", "CLK&GATE", (("clk", 1), ("gate", 1), *HALF_DIFFERING)),
    PinTable("TE_B", "!GATE&!SCE", (("clk", 0), ("gate", 0), ("sce", 0))),
    PinTable("TE_B", "GATE|SCE", (("clk", 0), ("gate", 1), ("sce", 0))),
)

CLOCKED_WHEN = "GATE|SCE"
GATED_WHEN = "!GATE&!SCE"
CLOCK_SIDES = {CLOCKED_WHEN: {"gate": 1, "sce": 0}, GATED_WHEN: {"gate": 0, "sce": 0}}

# Q[i] against CLK, through D and through the scan chain
DATA_WHEN = "GATE&!SCE&!TE_B"
SCAN_WHEN = "SCE&!TE_B"
Q_WHENS = (DATA_WHEN, SCAN_WHEN)


def table(pin, when):
    for candidate in PIN_TABLES:
        if (candidate.pin, candidate.when) == (pin, when):
            return candidate
    raise CharacterisationError(f"drubank_flop8 has no input energy table of {pin} when {when}")


# STIMULUS
# A trial is a row of spans, one per input move, each opening LEAD before its edges and ending when every node
# has settled. Every span is a window of the bench, so each output is watched over the whole transient; a span
# that a table reads gets a quiet stretch after it for the leakage of the state it leaves.

class Stimulus:
    def __init__(self, characteriser, levels, word, load=PIN_LOAD):
        unknown = sorted(set(levels) - set(INPUTS))
        if unknown:
            raise CharacterisationError(f"no bench input {', '.join(unknown)}")
        if len(word) != BITS or set(word) - {0, 1}:
            raise CharacterisationError(f"starting word {word!r} is not eight bits")
        if levels.get("clk"):
            raise CharacterisationError("a trial starts with CLK low, so the clock gate latch takes its enable")
        self.characteriser = characteriser
        self.word = list(word)
        self.load = load
        self.start_word = tuple(self.word)
        self.edges = []  # (span, pin, start, end)
        self.windows = []
        self.time = START

        # WARM-UP
        # The first clock edge after the .ic start drew 2.6 fJ more than the next ones (53 ps, tt_027C_1v80), so
        # every trial opens with a clocked cycle that rewrites its own word, and then takes its own levels.
        wanted = {pin: 0 for pin in INPUTS}
        wanted.update(levels)
        self.levels = {**wanted, "gate": 1, "sce": 0, **{f"d{i}": bit for i, bit in enumerate(self.word)}}
        self.enabled = True  # enable held by the clock gate latch
        self.points = {pin: [(0.0, self.levels[pin])] for pin in INPUTS}
        self.move({"clk": 1}, {"clk": SIDE_EDGE})
        moved = {"clk": 0, **{pin: value for pin, value in wanted.items() if self.levels[pin] != value}}
        self.move(moved, {pin: SIDE_EDGE for pin in moved})

    def outputs(self):
        return {**{f"q{i}": self.word[i] for i in range(BITS)}, "so": self.word[BITS - 1]}

    def ports(self):
        return {port(pin): value for pin, value in self.levels.items()}

    def move(self, changes, ramps, read=None):
        """One span: every pin in changes moves at once, each over its own ramp. read names what a table takes
        from the span (rise or fall of a key). A read span whose state has no measured leakage gets a quiet
        stretch."""
        if not changes:
            raise CharacterisationError("a span moves no input")
        if "clk" in changes and changes["clk"] == 1 and len(changes) > 1:
            raise CharacterisationError("CLK rises alone, so the word it stores is known")
        before = self.outputs()
        edge = self.time + LEAD
        span = len(self.windows)
        longest = 0.0
        for pin, value in changes.items():
            if self.levels[pin] == value:
                raise CharacterisationError(f"{pin} is already at {value}")
            ramp = ramps[pin]
            previous = self.levels[pin]
            self.points[pin] += [(edge, previous), (edge + ramp, value)]
            self.edges.append((span, pin, edge, edge + ramp))
            longest = max(longest, ramp)
        if changes.get("clk") == 1:
            self.enabled = bool(self.levels["gate"] or self.levels["sce"])
            if self.enabled:
                written = ([self.levels["scd"], *self.word[:-1]] if self.levels["sce"]
                           else [self.levels[f"d{i}"] for i in range(BITS)])
                if self.levels["te_b"] and written != self.word:
                    raise CharacterisationError("a clock edge writes the word with TE_B high, so Q cannot follow")
                self.word = written
        self.levels.update(changes)
        if not self.levels["clk"]:
            self.enabled = bool(self.levels["gate"] or self.levels["sce"])
        after = self.outputs()
        if read is None and after != before:
            raise CharacterisationError("a span no table reads moves an output, whose settling would fall into the "
                                        "next window")
        state = bank_leakage.condition(self.ports(), self.word)
        rising = [pin for pin in OUTPUTS if after[pin] > before[pin]]
        end = edge + longest + (SIDE_SETTLE if read is None else SETTLE if rising else STILL_SETTLE)
        quiet = end + QUIET if read and state not in LISTED else end
        self.windows.append({
            "start": self.time, "edge": edge, "end": end, "quiet": quiet, "read": read,
            "outputs": {pin: (before[pin], after[pin]) for pin in OUTPUTS},
            "rising": rising,
            "state": state,
            "levels": dict(self.levels), "enabled": self.enabled,
        })
        self.time = quiet
        return self.windows[-1]

    def trial(self, name):
        vdd = self.characteriser.corner.vdd
        stop = self.time + RUN_PAST
        pwl = {}
        for pin, points in self.points.items():
            text = [f"{time:.9g} {level(value, vdd)}" for time, value in points]
            pwl[pin] = " ".join(text + [f"{stop:.9g} {level(points[-1][1], vdd)}"])
        windows = [{**window, **{name: f"{window[name]:.9g}" for name in ("start", "end", "quiet")}}
                   for window in self.windows]
        found = {"name": name, "pwl": pwl, "load": self.load, "stop": f"{stop:.9g}", "windows": windows,
                 "spans": self.windows, "edges": list(self.edges), "word": self.start_word}
        apart(found)
        return found


def apart(trial):
    """No input edge of one span lies inside the window of another, so no energy is counted twice."""
    for span, window in enumerate(trial["spans"]):
        for owner, pin, start, end in trial["edges"]:
            if owner != span and start < window["quiet"] and end > window["start"]:
                raise CharacterisationError(f"{trial['name']}: the {pin} edge of span {owner} overlaps the window of "
                                            f"span {span} ({window['read'] or 'unread'})")


def start_levels(characteriser, word):
    vdd = characteriser.corner.vdd
    levels = []
    for i, bit in enumerate(word):
        levels += [(f"xdut.xflop{i}.{SLAVE[0]}", level(bit, vdd)), (f"xdut.xflop{i}.{SLAVE[1]}", level(1 - bit, vdd))]
    return levels


def measures(windows):
    names = [f"{name}_{w}" for w in range(windows) for name in WINDOW_MEASURES]
    names += [f"{name}_{pin}_{w}" for w in range(windows) for pin in OUTPUTS for name in OUTPUT_MEASURES]
    return names


def request(characteriser, bank, title, trials):
    """One request per trial shape: the bench names every measure by window number."""
    sizes = {len(trial["windows"]) for trial in trials}
    words = {trial["word"] for trial in trials}
    if len(sizes) != 1 or len(words) != 1:
        raise CharacterisationError(f"{title}: trials of one request differ in windows or starting word")
    context = {"inputs": list(INPUTS), "outputs": list(OUTPUTS), "start": start_levels(characteriser, words.pop())}
    return Request("bank_energy", bank, title, trials, context, measures(sizes.pop()), ())


# TRIALS

def clock_cycles(stimulus, slew):
    """CLK rises and falls clocked, then again gated, with no stored bit changing."""
    ramp = stimulus.characteriser.ramp(slew)
    for when, sides in CLOCK_SIDES.items():
        moved = {pin: value for pin, value in sides.items() if stimulus.levels[pin] != value}
        if moved:
            stimulus.move(moved, {pin: SIDE_EDGE for pin in moved})
        if not holds(when, stimulus.ports()):
            raise CharacterisationError(f"CLK when {when} does not hold with "
                                        f"{bank_leakage.condition(stimulus.ports(), stimulus.word)}")
        stimulus.move({"clk": 1}, {"clk": ramp}, ("CLK", when, "rise"))
        stimulus.move({"clk": 0}, {"clk": ramp}, ("CLK", when, "fall"))


def clock_trial(characteriser, slew):
    stimulus = Stimulus(characteriser, CLOCK_SIDES[CLOCKED_WHEN], [0] * BITS)
    clock_cycles(stimulus, slew)
    return stimulus.trial(f"CLK slew {slew:.4g}")


def moved_alone(window, i):
    """The window moves Q[i] and nothing else but SO, which follows bit 7."""
    moved = [pin for pin, (before, after) in window["outputs"].items() if before != after]
    if moved != [f"q{i}", *(["so"] if i == BITS - 1 else [])]:
        raise CharacterisationError(f"the {window['read'][2]} window of Q[{i}] moves {', '.join(moved) or 'nothing'}")


def bit_trial(characteriser, slew, load, bits=range(BITS)):
    """A clocked CLK rise with no bit changing, then each bit written up and down alone through D. Each D edge
    moves with the CLK fall before its write, so no pin energy falls inside a CLK window. No table reads the
    falls, so they take the short side ramp."""
    ramp = characteriser.ramp(slew)
    stimulus = Stimulus(characteriser, CLOCK_SIDES[CLOCKED_WHEN], [0] * BITS, load)
    if not holds(DATA_WHEN, stimulus.ports()):
        raise CharacterisationError(f"Q when {DATA_WHEN} does not hold in the bit trial")
    stimulus.move({"clk": 1}, {"clk": ramp}, ("CLK", "reference", "rise"))
    for i in bits:
        for value, figure in ((1, "rise"), (0, "fall")):
            stimulus.move({"clk": 0, f"d{i}": value}, {"clk": SIDE_EDGE, f"d{i}": SIDE_EDGE})
            moved_alone(stimulus.move({"clk": 1}, {"clk": ramp}, (f"Q[{i}]", DATA_WHEN, figure)), i)
    return stimulus.trial(f"Q slew {slew:.4g} load {load:.4g}")


NEXT_FALL = "next fall"  # figure suffix of the CLK fall after a shift, read into the bit's figure


def scan_trial(characteriser, slew, load, shifts=2 * BITS):
    """The bit trial's clocked CLK rise and fall with no bit changing, then, with SCE high and GATE low, ones
    shifted in through SCD and zeros after them. From the all-zeros word each shift moves exactly one bit, bit i
    rising on shift i and falling on shift 8 + i. A bit that toggles also switches the scan input of the next
    flop, whose master takes it at the following CLK fall, so that fall is read into the bit's figure and the
    reference fall is read too. The falls take the short side ramp, and each SCD edge has a span of its own with
    CLK low.

    The reference keeps GATE high, as the CLK group's own trial does. A CLK rise with SCE high and no bit changing
    drew within 0.2 fJ of it (53 ps, tt_027C_1v80)."""
    if not 0 < shifts <= 2 * BITS:
        raise CharacterisationError(f"a scan trial takes 1 to {2 * BITS} shifts, not {shifts}")
    ramp = characteriser.ramp(slew)
    stimulus = Stimulus(characteriser, CLOCK_SIDES[CLOCKED_WHEN], [0] * BITS, load)
    stimulus.move({"clk": 1}, {"clk": ramp}, ("CLK", "reference", "rise"))
    stimulus.move({"clk": 0}, {"clk": SIDE_EDGE}, ("CLK", "reference", "fall"))
    stimulus.move({"gate": 0, "sce": 1, "scd": 1}, {"gate": SIDE_EDGE, "sce": SIDE_EDGE, "scd": SIDE_EDGE})
    if not holds(SCAN_WHEN, stimulus.ports()):
        raise CharacterisationError(f"Q when {SCAN_WHEN} does not hold in the scan trial")
    for shift in range(shifts):
        i, value = shift % BITS, int(shift < BITS)
        figure = ("fall", "rise")[value]
        if stimulus.levels["scd"] != value:
            stimulus.move({"scd": value}, {"scd": SIDE_EDGE})
        moved_alone(stimulus.move({"clk": 1}, {"clk": ramp}, (f"Q[{i}]", SCAN_WHEN, figure)), i)
        stimulus.move({"clk": 0}, {"clk": SIDE_EDGE}, (f"Q[{i}]", SCAN_WHEN, f"{figure} {NEXT_FALL}"))
    return stimulus.trial(f"Q scan slew {slew:.4g} load {load:.4g}")


def pin_groups(entries=PIN_TABLES):
    found = {}
    for entry in entries:
        found.setdefault(entry.group, []).append(entry)
    return found


def pin_sequence(stimulus, entries, slew):
    """Each table of one side group in turn, its pin rising then falling with CLK held."""
    groups = {entry.group for entry in entries}
    if len(groups) != 1:
        raise CharacterisationError(f"one pin sequence holds one side group, not {len(groups)}")
    levels = dict(groups.pop())
    if stimulus.levels["clk"]:
        raise CharacterisationError("a pin sequence starts with CLK low, so the clock gate latch takes its enable")
    moved = {pin: value for pin, value in levels.items() if pin != "clk" and stimulus.levels[pin] != value}
    if moved:
        stimulus.move(moved, {pin: SIDE_EDGE for pin in moved})
    if levels["clk"]:
        stimulus.move({"clk": 1}, {"clk": SIDE_EDGE})
    ramp = stimulus.characteriser.ramp(slew)
    for entry in entries:
        check_sides(entry, stimulus)
        pin = entry.bench_pin
        stimulus.move({pin: 1}, {pin: ramp}, (entry.pin, entry.when, "rise"))
        stimulus.move({pin: 0}, {pin: ramp}, (entry.pin, entry.when, "fall"))


def pin_trial(characteriser, entries, slew):
    groups = {entry.group for entry in entries}
    levels = dict(next(iter(groups))) if len(groups) == 1 else {}
    stimulus = Stimulus(characteriser, {pin: value for pin, value in levels.items() if pin != "clk"},
                        stored_word(levels))
    pin_sequence(stimulus, entries, slew)
    return stimulus.trial(f"inputs {' '.join(f'{pin}={value}' for pin, value in sorted(levels.items()))} "
                          f"slew {slew:.4g}")


def check_sides(entry, stimulus):
    """The when must hold at the trial's levels with the pin at either level, and with CLK high the clock gate
    must hold the enable that GATE and SCE give with the pin low, as they stood through the rising edge."""
    for value in (0, 1):
        levels = {**stimulus.ports(), entry.pin: value}
        if not holds(entry.when, levels):
            raise CharacterisationError(f"{entry.pin} when {entry.when} does not hold with "
                                        f"{bank_leakage.condition(levels, stimulus.word)}")
    if stimulus.levels["clk"]:
        sides = {**stimulus.levels, entry.bench_pin: 0}
        if stimulus.enabled != bool(sides["gate"] or sides["sce"]):
            raise CharacterisationError(f"{entry.pin} when {entry.when}: CLK is high with the clock gate holding "
                                        f"{int(stimulus.enabled)}, not the enable of the trial's levels")
