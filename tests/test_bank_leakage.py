import pytest

from drubank import bank_leakage
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner, kit_header
from drubank.plans import CharacterisationError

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
