import shutil
from pathlib import Path

import pytest

from drubank import assemble, functional
from drubank.corners import corner as find_corner
from drubank.runner import Job, Runner
from drubank.verify import function
from drubank.verify.function import FunctionError

CORNER = find_corner("tt_027C_1v80")
SWAPPED = "drubank_flop8 with D[1] and D[2] swapped"


def swapped_templates(folder):
    # test copy of the flop bank with two data pins crossed
    shutil.copytree(assemble.BANKS, folder)
    path = folder / "drubank_flop8.sp"
    text = path.read_text()
    original = 'D="D[%d]" % i'
    assert text.count(original) == 1
    path.write_text(text.replace(original, 'D="D[%d]" % {1: 2, 2: 1}.get(i, i)'))
    return folder


def prepare(macro, build, templates=assemble.BANKS):
    [path] = assemble.assemble_macros([macro], build, templates)
    ports = assemble.ports(assemble.read_subcircuits(path)[macro])
    steps = function.program(macro)
    expected = functional.expected(macro, steps.steps)
    context = function.trial(macro, steps, expected, CORNER.vdd)
    deck = function.deck(macro, ports, path.resolve(), CORNER, context)
    names = [f"{c['node']}_{c['step']}_0" for c in context["checks"]]
    return Job(deck, names, [], f"function-{macro}"), context, steps


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """Every macro and the swapped copy in one batch of ngspice runs at tt_027C_1v80."""
    root = tmp_path_factory.mktemp("function")
    plans = {macro: prepare(macro, root / macro) for macro in assemble.MACROS}
    plans[SWAPPED] = prepare("drubank_flop8", root / "swapped", swapped_templates(root / "templates"))
    runner = Runner(root / "run", jobs=2)
    results = runner.run([job for job, _, _ in plans.values()])
    return {name: (context, steps, measured)
            for (name, (_, context, steps)), measured in zip(plans.items(), results)}


# TRANSISTORS AGAINST THE VERILOG MODEL

@pytest.mark.parametrize("macro", assemble.MACROS)
def test_every_bit_follows_the_model(outcomes, macro):
    context, steps, measured = outcomes[macro]
    found = function.mismatches(context, measured, steps.pulls, CORNER.vdd)
    assert found == []
    judged = {check["node"] for check in context["checks"]}
    assert {f"q{i}" for i in range(8)} <= judged
    assert any(check["expect"] == "z" for check in context["checks"])


def test_flop_banks_check_scan_out(outcomes):
    for macro in ("drubank_flop8", "drubank_flop8_ungated"):
        context, _, _ = outcomes[macro]
        assert any(check["node"] == "so" for check in context["checks"])


def test_swapped_data_pins_fail(outcomes):
    context, steps, measured = outcomes[SWAPPED]
    found = function.mismatches(context, measured, steps.pulls, CORNER.vdd)
    scan = next(k for k, step in enumerate(steps.steps) if step["SCE"])
    before_scan = {line.split()[2].rstrip(":") for line in found if int(line.split()[1]) < scan}
    assert before_scan == {"q1", "q2"}


# PROGRAMS

@pytest.mark.parametrize("macro", assemble.MACROS)
def test_programs_move_one_edge_at_a_time(macro):
    steps = function.program(macro)
    functional.check_steps(macro, steps.steps)
    assert len(steps.pulls) == len(steps.steps)
    assert {1, 0} <= set(steps.pulls)


def test_words_have_unequal_bits():
    assert function.WORD == 0b10110010
    assert function.COMPLEMENT == 0b01001101
    assert len(set(function.SCAN_BITS)) == 2


def test_unknown_macro_fails():
    with pytest.raises(FunctionError, match="no functional program for nokit_bank"):
        function.program("nokit_bank")


def test_pwl_ramps_only_where_the_level_moves():
    assert function.pwl([0, 0, 1, 1, 0], 1.8) == "0 0.0 4e-09 0.0 4.05e-09 1.8 8e-09 1.8 8.05e-09 0.0 1e-08 0.0"


def test_bench_nodes_carry_no_brackets():
    assert function.bench_nodes(["D[7]", "Q[0]", "TE_B", "VPWR", "VGND", "VPB", "VNB"]) == [
        "d7", "q0", "te_b", "VPWR", "VGND", "VPWR", "VGND"]


# JUDGEMENT

def context_of(*checks):
    return {"checks": [{"node": node, "step": step, "time": "1e-09", "expect": expect}
                       for node, step, expect in checks]}


def test_level_within_a_tenth_of_the_rail():
    context = context_of(("q0", 0, "1"), ("q1", 0, "0"))
    assert function.mismatches(context, {"q0_0_0": 1.63, "q1_0_0": 0.17}, [0], 1.8) == []
    found = function.mismatches(context, {"q0_0_0": 1.61, "q1_0_0": 0.19}, [0], 1.8)
    assert found == ["step 0 q0: 1.610 V, expected 1", "step 0 q1: 0.190 V, expected 0"]


def test_high_impedance_follows_the_pull():
    context = context_of(("q0", 0, "z"), ("q0", 1, "z"))
    assert function.mismatches(context, {"q0_0_0": 1.75, "q0_1_0": 0.05}, [1, 0], 1.8) == []
    found = function.mismatches(context, {"q0_0_0": 0.05, "q0_1_0": 1.75}, [1, 0], 1.8)
    assert found == ["step 0 q0: 0.050 V, expected z pulled to 1", "step 1 q0: 1.750 V, expected z pulled to 0"]


def test_missing_measure_fails():
    with pytest.raises(FunctionError, match="measure q0_3_0 is missing"):
        function.mismatches(context_of(("q0", 3, "1")), {}, [0, 0, 0, 0], 1.8)


def test_unknown_expectation_fails():
    with pytest.raises(FunctionError, match="cannot judge"):
        function.mismatches(context_of(("q0", 0, "?")), {"q0_0_0": 0.0}, [0], 1.8)
