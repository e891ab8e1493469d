import json
import shutil
from pathlib import Path

import jinja2
import pytest

from drubank import assemble, bank_leakage, decks
from drubank.bank_delay import SETTLED_SHARE, SLAVE
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.macros import MACROS
from drubank.plans import CharacterisationError, level
from drubank.runner import Job, RunError, parse_log, simulate
from drubank.verify.function import node

CORNER = find_corner("tt_027C_1v80")
VDD = CORNER.vdd


@pytest.fixture(scope="module")
def bench():
    return Characteriser.from_header(CORNER, None, {"drubank_flop8": "/nowhere/drubank_flop8.sp"}, kit_header(CORNER))


def test_word_is_read_from_bit_7_down():
    assert bank_leakage.bits("10110010") == [0, 1, 0, 0, 1, 1, 0, 1]


@pytest.mark.parametrize("word", ["1011001", "101100100", "1011001x", ""])
def test_garbled_word_fails(word):
    with pytest.raises(CharacterisationError, match="is not eight bits"):
        bank_leakage.bits(word)


def test_states_of_one_gate_level_alone():
    found = bank_leakage.states(("10110010",), gates=(0,))
    assert [(word, levels["GATE"]) for word, levels, _ in found] == [("10110010", 0)]


def test_states_cover_every_word_gated_and_enabled():
    found = bank_leakage.states()
    assert [(word, levels["GATE"]) for word, levels, _ in found] == [
        ("00000000", 0), ("00000000", 1), ("11111111", 0), ("11111111", 1), ("10110010", 0), ("10110010", 1)]
    conditions = [bank_leakage.condition(levels, stored) for _, levels, stored in found]
    assert len(set(conditions)) == 6
    assert conditions[5] == ("!CLK&GATE&!SCE&!SCD&D[7]&!D[6]&D[5]&D[4]&!D[3]&!D[2]&D[1]&!D[0]&!TE_B"
                             "&Q[7]&!Q[6]&Q[5]&Q[4]&!Q[3]&!Q[2]&Q[1]&!Q[0]")


def test_trial_writes_the_word_then_takes_the_state(bench):
    bank = bank_leakage.flop_bank()
    word, levels, stored = bank_leakage.states()[4]  # 10110010, gated
    trial = bank_leakage.trial(bench, bank, levels, stored)
    stop = bench.settings["leakage_stop"]
    gate = trial["pwl"]["gate"].split()
    assert gate[-2:] == [f"{stop:.6g}", "0.0"] and "1.8" in gate
    assert trial["pwl"]["d1"].split()[1] == "1.8" and trial["pwl"]["d1"].split()[-1] == "1.8"
    assert trial["pwl"]["d0"].split()[-1] == "0.0"
    clock = trial["pwl"]["clk"].split()
    assert clock[-1] == "0.0" and max(map(float, clock[1::2])) == VDD
    assert trial["held_from"] > bank_leakage.SETTLE_AT


def measured(current=-1.1e-10, earlier=None, override=None):
    out = []
    for _, levels, stored in bank_leakage.states():
        values = {"current": current, "earlier": current if earlier is None else earlier}
        for i in range(8):
            values[f"high_q{i}"] = values[f"low_q{i}"] = VDD * stored[i]
        values["high_so"] = values["low_so"] = VDD * stored[7]
        out.append(values)
    if override:
        out[override[0]].update(override[1])
    return [out]


def run(bench, answer):
    plan = bank_leakage.leakage_plan(bench)
    [request] = next(plan)
    assert len(request.trials) == 6
    try:
        plan.send(answer)
    except StopIteration as stop:
        return stop.value
    raise AssertionError("the leakage plan asked for a second round")


def test_state_powers_and_their_mean(bench):
    answer = measured()
    answer[0][2]["current"] = answer[0][2]["earlier"] = -2.3e-10
    result = run(bench, answer)
    assert result["leakage"][0]["value"] == pytest.approx(1.1e-10 * VDD)
    assert result["leakage"][2]["value"] == pytest.approx(2.3e-10 * VDD)
    assert result["cell_leakage_power"] == pytest.approx((5 * 1.1e-10 + 2.3e-10) * VDD / 6)


def test_output_that_leaves_its_rail_fails_just_past_the_share(bench):
    run(bench, measured(override=(4, {"low_q1": VDD * 0.901})))
    with pytest.raises(CharacterisationError, match="q1 leaves"):
        run(bench, measured(override=(4, {"low_q1": VDD * 0.899})))
    with pytest.raises(CharacterisationError, match="so leaves"):
        run(bench, measured(override=(0, {"high_so": VDD * 0.101})))


def test_current_still_moving_fails_just_past_its_share(bench):
    run(bench, measured(current=-1e-10, earlier=-1.0099e-10))
    with pytest.raises(CharacterisationError, match="still moves"):
        run(bench, measured(current=-1e-10, earlier=-1.0101e-10))


def test_supply_that_delivers_no_power_fails(bench):
    with pytest.raises(CharacterisationError, match="supply power"):
        run(bench, measured(current=1e-10))


# SECOND SIMULATION BY OPERATING POINT

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "leakage"
COMMITTED = ROOT / "lib" / CORNER.name / f"drubank_macros_{CORNER.name}.json"
GATED_WORD = 4  # 10110010 with GATE low, in the order of states()
AGREEMENT = 0.02
OUTPUTS = bank_leakage.flop_bank().outputs
OP_MEASURES = ["current", *[f"level_{pin}" for pin in OUTPUTS]]


def committed_states():
    assert COMMITTED.is_file(), f"committed values {COMMITTED} are missing"
    entry = json.loads(COMMITTED.read_text())["entries"]["drubank_flop8"]["leakage"]
    return {state["when"]: state["value"] for state in entry["leakage"]}


def operating_point_deck(netlist, word, levels, stored):
    header, settings = decks.header(CORNER, [netlist])
    ports = MACROS["drubank_flop8"].ports
    inputs = [(node(port), level(levels[port], VDD)) for port in ports if port in levels]
    slaves = []
    for i, bit in enumerate(stored):
        slaves += [(f"xdut.xflop{i}.{SLAVE[0]}", level(bit, VDD)), (f"xdut.xflop{i}.{SLAVE[1]}", level(1 - bit, VDD))]
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = environment.from_string((CASES / "flop8_operating_point.sp").read_text())
    return template.render(word=word, when=bank_leakage.condition(levels, stored), header=header,
                           gmin=settings["leakage_gmin"], inputs=inputs,
                           ports=Characteriser.connections(bank_leakage.flop_bank()), stored=slaves, outputs=OUTPUTS)


def held_power(measured, stored):
    """Power drawn from VPWR, which feeds VPB as in the bench. An output off its stored bit fails."""
    for pin in OUTPUTS:
        bit = stored[7] if pin == "so" else stored[int(pin[1:])]
        value = measured[f"level_{pin}"]
        if abs(value - level(bit, VDD)) > SETTLED_SHARE * VDD:
            raise CharacterisationError(f"{pin} sits at {value:.4g} V with bit {bit} stored")
    power = -measured["current"] * VDD
    if not power > 0:
        raise CharacterisationError(f"supply power {power} W")
    return power


def agrees(power, committed):
    return abs(power - committed) <= AGREEMENT * committed


def nearest_state(power, states):
    return min(states, key=lambda when: abs(states[when] - power))


def test_gated_state_against_operating_point(tmp_path):
    """The gated and enabled states of this word lie 2.0 percent apart in the committed values, so the
    2 percent rule alone cannot catch a swap of the two. The committed state nearest the operating
    point must therefore be this one.
    Without the .nodeset lines a run of this deck settled on the word 11010100 at 0.23 percent above the
    committed figure, so only the output levels tell a wrong word apart."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    word, levels, stored = bank_leakage.states()[GATED_WORD]
    assert (word, levels["GATE"]) == ("10110010", 0)
    when = bank_leakage.condition(levels, stored)
    states = committed_states()
    assert when in states, f"no committed leakage state {when}"

    [netlist] = assemble.assemble_macros(["drubank_flop8"], tmp_path / "build")
    deck = operating_point_deck(netlist.resolve(), word, levels, stored)
    measured, _ = simulate(Job(deck, OP_MEASURES, [], "flop8_operating_point"), tmp_path / "op")
    power = held_power(measured, stored)

    print(f"{when}: operating point {power:.6e} W, committed {states[when]:.6e} W")
    assert agrees(power, states[when]), (
        f"operating point {power:.6e} W against {states[when]:.6e} W committed")
    assert nearest_state(power, states) == when, (
        f"operating point {power:.6e} W lies nearer the committed state {nearest_state(power, states)}")


# OPERATING POINT CHECKS

def operating_point_log():
    return (CASES / "operating_point.log").read_text()


def test_operating_point_log_gives_the_gated_power():
    _, _, stored = bank_leakage.states()[GATED_WORD]
    measured = parse_log(operating_point_log(), Job("", OP_MEASURES), "operating_point.log")
    assert held_power(measured, stored) == pytest.approx(1.105649088e-10 * VDD)


@pytest.mark.parametrize("old, new", [
    ("current = -1.105649088e-10\n", ""),
    ("level_so = 1.7999999988e+00\n", ""),
    ("current = -1.105649088e-10", "current = -1.105649088e-10A"),
    ("level_q3 = 4.2753357939e-09", "level_q3 = nan"),
    ("No. of Data Rows : 1\n", "op simulation(s) aborted\n"),
    ("level_q7 = 1.7999999988e+00\n", "Error: no such vector level_q7\n"),
])
def test_garbled_or_missing_operating_point_fails(old, new):
    text = operating_point_log()
    assert old in text
    with pytest.raises(RunError):
        parse_log(text.replace(old, new), Job("", OP_MEASURES), "operating_point.log")


def test_empty_operating_point_log_fails():
    with pytest.raises(RunError, match="current is missing"):
        parse_log("", Job("", OP_MEASURES), "operating_point.log")


def stored_levels(stored, override=None):
    measured = {"current": -1.1e-10}
    for i in range(8):
        measured[f"level_q{i}"] = VDD * stored[i]
    measured["level_so"] = VDD * stored[7]
    measured.update(override or {})
    return measured


def test_output_off_its_bit_fails_just_past_the_share():
    _, _, stored = bank_leakage.states()[GATED_WORD]  # q1 and so high, q0 low
    held_power(stored_levels(stored, {"level_q1": VDD * 0.901, "level_q0": VDD * 0.099}), stored)
    with pytest.raises(CharacterisationError, match="q1 sits"):
        held_power(stored_levels(stored, {"level_q1": VDD * 0.899}), stored)
    with pytest.raises(CharacterisationError, match="q0 sits"):
        held_power(stored_levels(stored, {"level_q0": VDD * 0.101}), stored)
    with pytest.raises(CharacterisationError, match="so sits"):
        held_power(stored_levels(stored, {"level_so": VDD * 0.899}), stored)


def test_operating_point_that_delivers_no_power_fails():
    _, _, stored = bank_leakage.states()[GATED_WORD]
    with pytest.raises(CharacterisationError, match="supply power"):
        held_power(stored_levels(stored, {"current": 1e-12}), stored)
    with pytest.raises(CharacterisationError, match="supply power"):
        held_power(stored_levels(stored, {"current": 0.0}), stored)


def test_agreement_just_past_two_percent_on_either_side():
    assert agrees(1.0199e-10, 1e-10) and agrees(0.9801e-10, 1e-10)
    assert not agrees(1.0201e-10, 1e-10)
    assert not agrees(0.9799e-10, 1e-10)


def test_nearest_state_in_either_order():
    assert nearest_state(1.04, {"a": 1.0, "b": 1.1}) == "a"
    assert nearest_state(1.04, {"b": 1.1, "a": 1.0}) == "a"
    assert nearest_state(1.06, {"a": 1.0, "b": 1.1}) == "b"
    assert nearest_state(1.06, {"b": 1.1, "a": 1.0}) == "b"
