import pytest

from drubank import banks
from drubank.characterise import Characteriser
from drubank.corners import corner as find_corner
from drubank.plans import CharacterisationError

CORNER = find_corner("tt_027C_1v80")
THRESHOLDS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
              "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2, "slew_upper_fall": 0.8,
              "slew_derate": 1.0}


@pytest.fixture
def characteriser():
    return Characteriser(CORNER, None, {}, THRESHOLDS, 1.5e-9)


def bank(macro="drubank_flop8", outputs=False):
    ports = banks.bench_ports(macro)
    inputs = ("clk", "gate", "sce", "scd", *[f"d{i}" for i in range(7, -1, -1)], "te_b")
    return banks.Bank(macro, ports, inputs + ((*[f"q{i}" for i in range(7, -1, -1)],) if outputs else ()))


def levels(pwl):
    values = [float(v) for v in pwl.split()[1::2]]
    return values


# WORST OF THE STORED STATES

def test_largest_takes_each_edge_from_either_state():
    low = {"CLK": {"rise_capacitance": 2e-15, "fall_capacitance": 3e-15}}
    high = {"CLK": {"rise_capacitance": 4e-15, "fall_capacitance": 1e-15}}
    expected = {"CLK": {"rise_capacitance": 4e-15, "fall_capacitance": 3e-15}}
    assert banks.largest([low, high]) == expected
    assert banks.largest([high, low]) == expected


def test_largest_needs_the_same_pins():
    with pytest.raises(CharacterisationError, match="cover different pins"):
        banks.largest([{"CLK": {"rise_capacitance": 1, "fall_capacitance": 1}}, {}])


# TRIALS

def test_bench_ports_have_plain_names():
    assert banks.bench_ports("drubank_latch8") == (
        "clk", "gate", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "te_b",
        "q7", "q6", "q5", "q4", "q3", "q2", "q1", "q0", "VPWR", "VGND", "VPB", "VNB")


@pytest.mark.parametrize("stored", [0, 1])
def test_write_stores_the_word_then_gates_the_bank(characteriser, stored):
    trial = banks.trial(characteriser, bank(), "d3", {}, stored)
    vdd = CORNER.vdd
    assert levels(trial["pwl"]["gate"]) == [0, 0, vdd, vdd, 0, 0]
    assert levels(trial["pwl"]["clk"]) == [0, 0, vdd, vdd, 0, 0]
    assert levels(trial["pwl"]["d5"])[0] == stored * vdd and levels(trial["pwl"]["d5"])[-1] == 0
    assert levels(trial["pwl"]["te_b"]) == [0, 0]
    ramp = trial["pwl"]["d3"].split()
    assert float(ramp[-10]) == pytest.approx(banks.WINDOW_START) and float(ramp[-7]) == pytest.approx(vdd)
    assert trial["rise_from"] > banks.DATA_RELEASE > max(t for t, _ in banks.WRITE["gate"])


def test_output_trial_holds_the_driver_off(characteriser):
    trial = banks.trial(characteriser, bank(outputs=True), "q2", {"te_b": 1}, 1)
    assert levels(trial["pwl"]["te_b"]) == [CORNER.vdd, CORNER.vdd]
    assert levels(trial["pwl"]["q5"]) == [0, 0]
    assert max(levels(trial["pwl"]["q2"])) == CORNER.vdd


def test_side_state_against_the_write_fails(characteriser):
    with pytest.raises(CharacterisationError, match="the write leaves gate at 0, not 1"):
        banks.trial(characteriser, bank(), "d3", {"gate": 1}, 0)
