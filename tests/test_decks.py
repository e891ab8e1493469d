import re

import jinja2
import pytest

from drubank import decks, kit
from drubank.corners import Corner
from drubank.models import kept

CORNER = Corner("ss_087C_1v60", "ss", 1.6, 87.0)
THRESHOLDS = {"input_rise": 0.5, "input_fall": 0.5, "output_on_rise": 0.5, "output_on_fall": 0.5,
              "slew_lower_rise": 0.2, "slew_upper_rise": 0.8, "slew_lower_fall": 0.2, "slew_upper_fall": 0.8}
ENABLED = {"side": {"GATE": 1.6, "SCE": 0.0}, "when": "GATE&!SCE"}
SCAN = {"side": {"GATE": 0.0, "SCE": 1.6}, "when": "!GATE&SCE"}
TRIALS = [
    {"slew": 10e-12, "load": 1e-15, "start": 1e-10, "ramp": 2e-11, "width": 1e-08, "period": 4e-08,
     "stop": 2.02e-08, "rise_from": 5e-11, "rise_to": 1.012e-08, "fall_from": 1.012e-08, "fall_to": 2.02e-08,
     **ENABLED},
    {"slew": 300e-12, "load": 40e-15, "start": 1e-10, "ramp": 5e-10, "width": 1e-08, "period": 4.2e-08,
     "stop": 2.11e-08, "rise_from": 5e-11, "rise_to": 1.06e-08, "fall_from": 1.06e-08, "fall_to": 2.11e-08,
     **SCAN},
    {"slew": 1.5e-09, "load": 90e-15, "start": 1e-10, "ramp": 2.5e-09, "width": 1e-08, "period": 5.02e-08,
     "stop": 2.51e-08, "rise_from": 5e-11, "rise_to": 1.26e-08, "fall_from": 1.26e-08, "fall_to": 2.51e-08,
     **ENABLED},
]
SETTINGS = decks.settings()
WINDOW_CHARGES = ["charge_rise_from", "charge_rise_to", "charge_fall_from", "charge_fall_to"]
DELAY_MEASURES = ["delay_inrise", "delay_infall", "slew_rise", "slew_fall"] + WINDOW_CHARGES
PIN_MEASURES = WINDOW_CHARGES + ["output_low", "output_high"]
PIN_TRIALS = [
    {"pin": "GATE", "state": "CLK&GCLK&!SCE", "slew": 10e-12, "stop": 2.304e-08, "rise_from": 2.95e-09, "rise_to": 1.302e-08, "fall_from": 1.302e-08,
     "fall_to": 2.304e-08,
     "pwl": {"CLK": "0 0 1e-09 0 1.05e-09 1.6 2.304e-08 1.6",
             "GATE": "0 1.6 2e-09 1.6 2.05e-09 0 3e-09 0 3.02e-09 1.6 1.302e-08 1.6 1.304e-08 0 2.304e-08 0",
             "SCE": "0 0.0 2e-09 0.0 2.05e-09 0.0 2.304e-08 0.0"}},
    {"pin": "GATE", "state": "CLK&GCLK&!SCE", "slew": 300e-12, "stop": 2.4e-08, "rise_from": 2.95e-09, "rise_to": 1.35e-08, "fall_from": 1.35e-08,
     "fall_to": 2.4e-08,
     "pwl": {"CLK": "0 0 1e-09 0 1.05e-09 1.6 2.4e-08 1.6",
             "GATE": "0 1.6 2e-09 1.6 2.05e-09 0 3e-09 0 3.5e-09 1.6 1.35e-08 1.6 1.4e-08 0 2.4e-08 0",
             "SCE": "0 0.0 2e-09 0.0 2.05e-09 0.0 2.4e-08 0.0"}},
]


@pytest.fixture
def models():
    # the header reads its model cards from the kit under PDK_ROOT, so a stand-in kit cannot serve
    return kit.models()


def delay_deck(netlist="/cells/sky130_fd_sc_hd__sdlclkp_1.sp", scale=1, **changes):
    context = {
        "title": "* delay sdlclkp_1 CLK to GCLK", "cell": "sky130_fd_sc_hd__sdlclkp_1",
        "ports": ["CLK", "GATE", "SCE", "VGND", "VGND", "VPWR", "VPWR", "GCLK"],
        "related": "CLK", "output": "GCLK", "sides": ["GATE", "SCE"], "thresholds": THRESHOLDS,
        "edge_on_rise": "RISE", "edge_on_fall": "FALL", "trials": TRIALS,
    }
    context.update(changes)
    return decks.render("delay", CORNER, [netlist], scale=scale, **context)


def pin_energy_deck(**changes):
    context = {
        "title": "* pin energy sdlclkp_1 GATE with CLK&GCLK&!SCE", "cell": "sky130_fd_sc_hd__sdlclkp_1",
        "ports": ["CLK", "GATE", "SCE", "VGND", "VGND", "VPWR", "VPWR", "GCLK"], "inputs": ("CLK", "GATE", "SCE"),
        "output": "GCLK", "trials": PIN_TRIALS,
    }
    context.update(changes)
    return decks.render("pin_energy", CORNER, ["/cells/sky130_fd_sc_hd__sdlclkp_1.sp"], **context)


def leakage_deck(**changes):
    context = {
        "title": "* leakage dlclkp_4", "cell": "sky130_fd_sc_hd__dlclkp_4",
        "ports": ["CLK", "GATE", "VGND", "VGND", "VPWR", "VPWR", "GCLK"], "inputs": ("CLK", "GATE"),
        "output": "GCLK",
        "trials": [{"when": "!CLK&GATE&!GCLK", "pwl": {"CLK": "0 0 1e-4 0", "GATE": "0 1.6 1e-4 1.6"}}],
    }
    context.update(changes)
    return decks.render("leakage", CORNER, ["/cells/sky130_fd_sc_hd__dlclkp_4.sp"], **context)


CAPACITANCE_TRIAL = {"pin": "GATE", "side": "!CLK", "stop": 7.43e-09, "rise_from": 9.5e-10, "rise_to": 4.17e-09,
                     "fall_from": 4.17e-09, "fall_to": 7.33e-09,
                     "pwl": {"CLK": "0 0 7.43e-09 0", "GATE": "0 0 1e-09 0 1.17e-09 1.6 4.17e-09 1.6 4.33e-09 0"}}


def capacitance_deck(drop=(), **changes):
    context = {
        "title": "* capacitance dlclkp_4 GATE with !CLK", "cell": "sky130_fd_sc_hd__dlclkp_4",
        "ports": ["CLK", "GATE", "VGND", "VGND", "VPWR", "VPWR", "GCLK"], "inputs": ("CLK", "GATE"),
        "output": "GCLK", "trials": [CAPACITANCE_TRIAL],
    }
    context.update(changes)
    for name in drop:
        del context[name]
    return decks.render("capacitance", CORNER, ["/cells/sky130_fd_sc_hd__dlclkp_4.sp"], **context)


def option(deck, name):
    for line in deck.splitlines():
        match = re.search(rf"^\.option\b.*\b{name}=(\S+)", line)
        if match:
            return float(match.group(1))
    raise AssertionError(f".option {name} is missing")


def tran_lines(deck):
    return [line.split() for line in deck.splitlines() if line.startswith("tran ")]


def measure_names(deck):
    return [line.split()[2] for line in deck.splitlines() if line.startswith("meas tran ")]


# DELAY BENCH

def test_delay_deck_opens_with_title_and_header(models):
    lines = delay_deck().splitlines()
    cards = list(kept("ss").cards)
    assert lines[0] == "* delay sdlclkp_1 CLK to GCLK"
    assert lines[1:len(cards) + 1] == cards
    assert lines[len(cards) + 1:len(cards) + 6] == [
        ".include /cells/sky130_fd_sc_hd__sdlclkp_1.sp",
        ".temp 87.0",
        ".param vdd=1.6",
        f".option method=gear reltol={SETTINGS['reltol']} trtol={SETTINGS['trtol']}",
        ".option seed=1",
    ]


def test_delay_deck_has_one_run_per_trial(models):
    deck = delay_deck()
    steps = [line for line in deck.splitlines() if re.match(r"(alter|tran) ", line)]
    expected = []
    for trial in TRIALS:
        pulse = [0, 1.6, trial["start"], trial["ramp"], trial["ramp"], trial["width"], trial["period"]]
        expected += [f"alter vgate dc = {trial['side']['GATE']}", f"alter vsce dc = {trial['side']['SCE']}",
                     f"alter @vin[pulse] = [ {' '.join(str(value) for value in pulse)} ]",
                     f"alter cload = {trial['load']}",
                     f"tran {SETTINGS['tstep']} {trial['stop']} 0 {SETTINGS['tmax']}"]
    assert steps == expected


def test_delay_measures_indexed_by_trial(models):
    deck = delay_deck()
    assert measure_names(deck) == [f"{name}_{k}" for k in range(len(TRIALS)) for name in DELAY_MEASURES]
    charge = [line for line in deck.splitlines() if line.startswith("meas tran charge_fall_")
              and line.split()[2].endswith("_1")]
    assert charge == ["meas tran charge_fall_from_1 FIND v(charge) AT=1.06e-08",
                      "meas tran charge_fall_to_1 FIND v(charge) AT=2.11e-08"]


@pytest.mark.parametrize("deck, source", [("delay", "vpwr"), ("pin_energy", "vpwr")])
def test_supply_charge_integrated_with_the_circuit(models, deck, source):
    lines = {"delay": delay_deck, "pin_energy": pin_energy_deck}[deck]().splitlines()
    assert [line for line in lines if re.match(r"(fcharge|ccharge|\.ic) ", line)] == [
        f"fcharge 0 charge {source} 1", "ccharge charge 0 1", ".ic v(charge)=0"]
    assert not [line for line in lines if line.startswith("meas ") and " INTEG " in line]


def test_delay_netlist_holds_no_trial_value(models):
    netlist = delay_deck().split("\n.control\n")[0].splitlines()[1:]
    assert netlist == delay_deck(trials=TRIALS[::-1], title="* another").split("\n.control\n")[0].splitlines()[1:]
    assert [line for line in netlist if line.startswith(("v", "c"))] == [
        "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0", "vgate GATE 0 0", "vsce SCE 0 0", "vin CLK 0 PULSE(0 {vdd})",
        f"cload GCLK 0 {SETTINGS['load_min']}", "ccharge charge 0 1"]
    assert "xdut CLK GATE SCE VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__sdlclkp_1" in netlist


def test_delay_trial_sets_every_side_input(models):
    lines = delay_deck().splitlines()
    assert [line for line in lines if line.startswith("* TRIAL ")] == [
        "* TRIAL 0: slew 1e-11 load 1e-15 with GATE&!SCE", "* TRIAL 1: slew 3e-10 load 4e-14 with !GATE&SCE",
        "* TRIAL 2: slew 1.5e-09 load 9e-14 with GATE&!SCE"]
    trials = [{**TRIALS[0], "side": {"GATE": 1.6}}]
    with pytest.raises(jinja2.UndefinedError, match="SCE"):
        delay_deck(trials=trials)


def test_scale_tightens_transient_control(models):
    plain, tight = delay_deck(), delay_deck(scale=4)
    for name in ("reltol", "trtol"):
        assert option(tight, name) == pytest.approx(option(plain, name) / 4, rel=1e-12)
    assert option(tight, "reltol") == pytest.approx(SETTINGS["reltol"] / 4, rel=1e-12)
    assert option(tight, "trtol") == pytest.approx(SETTINGS["trtol"] / 4, rel=1e-12)

    assert len(tran_lines(tight)) == len(TRIALS)
    for fine, coarse in zip(tran_lines(tight), tran_lines(plain)):
        assert float(fine[1]) == pytest.approx(float(coarse[1]) / 4, rel=1e-12)
        assert float(fine[1]) == pytest.approx(SETTINGS["tstep"] / 4, rel=1e-12)
        assert float(fine[4]) == pytest.approx(float(coarse[4]) / 4, rel=1e-12)
        assert float(fine[4]) == pytest.approx(SETTINGS["tmax"] / 4, rel=1e-12)
        assert fine[2] == coarse[2]


def test_header_settings_follow_scale(models):
    _, plain = decks.header(CORNER, [], scale=1)
    _, tight = decks.header(CORNER, [], scale=4)
    for name in ("reltol", "trtol", "tstep", "tmax"):
        assert tight[name] == pytest.approx(plain[name] / 4, rel=1e-12)
    assert tight["slews"] == plain["slews"]
    assert decks.settings()["tstep"] == plain["tstep"]


@pytest.mark.parametrize("scale", [1, 4])
def test_pulse_width_bench_alone_runs_four_times_tighter(models, scale):
    _, plain = decks.header(CORNER, [], scale=scale)
    for bench in ("constraint", "delay", "capacitance", "pin_energy", "leakage"):
        assert decks.header(CORNER, [], scale=scale, bench=bench)[1] == plain
    _, pulse = decks.header(CORNER, [], scale=scale, bench="pulse_width")
    assert pulse["scale"] == 4 * scale
    for name in ("reltol", "trtol", "tstep", "tmax"):
        assert pulse[name] == pytest.approx(plain[name] / 4, rel=1e-12)


def test_missing_context_fails(models):
    context = {"title": "* delay", "cell": "sky130_fd_sc_hd__sdlclkp_1", "ports": ["CLK"], "related": "CLK",
               "output": "GCLK", "thresholds": THRESHOLDS, "edge_on_rise": "RISE", "edge_on_fall": "FALL",
               "trials": TRIALS}
    with pytest.raises(jinja2.UndefinedError, match="sides"):
        decks.render("delay", CORNER, [], **context)


def test_missing_threshold_fails(models):
    thresholds = {name: value for name, value in THRESHOLDS.items() if name != "slew_upper_fall"}
    with pytest.raises(jinja2.UndefinedError, match="slew_upper_fall"):
        delay_deck(thresholds=thresholds)


def test_blank_title_fails(models):
    with pytest.raises(ValueError, match="without a title line"):
        delay_deck(title="")


def test_missing_kit_models_fail(tmp_path, monkeypatch):
    (tmp_path / "pdk" / "sky130A").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(kit.KitError, match="sky130.lib.spice is missing"):
        delay_deck()


# PIN ENERGY BENCH

def test_pin_energy_deck_sources_every_input(models):
    lines = pin_energy_deck().splitlines()
    assert lines[0] == "* pin energy sdlclkp_1 GATE with CLK&GCLK&!SCE"
    assert [line for line in lines if line.startswith("v")] == [
        "vpwr VPWR 0 {vdd}", "vgnd VGND 0 0",
        "vclk CLK 0 PWL(0 0 1n 0)", "vgate GATE 0 PWL(0 0 1n 0)", "vsce SCE 0 PWL(0 0 1n 0)"]
    assert "xdut CLK GATE SCE VGND VGND VPWR VPWR GCLK sky130_fd_sc_hd__sdlclkp_1" in lines
    assert not any(line.startswith("cload") for line in lines)


def test_pin_energy_deck_has_one_run_per_trial(models):
    lines = pin_energy_deck().splitlines()
    steps = [line for line in lines if re.match(r"(alter|tran) ", line)]
    expected = []
    for trial in PIN_TRIALS:
        expected += [f"alter @v{pin.lower()}[pwl] = [ {trial['pwl'][pin]} ]" for pin in ("CLK", "GATE", "SCE")]
        expected.append(f"tran {SETTINGS['tstep']} {trial['stop']} 0 {SETTINGS['tmax']}")
    assert steps == expected
    assert [line for line in lines if line.startswith("* TRIAL ")] == [
        "* TRIAL 0: GATE slew 1e-11 with CLK&GCLK&!SCE", "* TRIAL 1: GATE slew 3e-10 with CLK&GCLK&!SCE"]


def test_pin_energy_measures_indexed_by_trial(models):
    deck = pin_energy_deck()
    assert measure_names(deck) == [f"{name}_{k}" for k in range(len(PIN_TRIALS)) for name in PIN_MEASURES]
    lines = [line for line in deck.splitlines() if line.startswith("meas tran ") and line.split()[2].endswith("_1")]
    assert lines == [
        "meas tran charge_rise_from_1 FIND v(charge) AT=2.95e-09",
        "meas tran charge_rise_to_1 FIND v(charge) AT=1.35e-08",
        "meas tran charge_fall_from_1 FIND v(charge) AT=1.35e-08",
        "meas tran charge_fall_to_1 FIND v(charge) AT=2.4e-08",
        "meas tran output_low_1 MIN v(GCLK) FROM=2.95e-09 TO=2.4e-08",
        "meas tran output_high_1 MAX v(GCLK) FROM=2.95e-09 TO=2.4e-08",
    ]


def test_pin_energy_deck_without_a_source_fails(models):
    trials = [{**PIN_TRIALS[0], "pwl": {pin: PIN_TRIALS[0]["pwl"][pin] for pin in ("CLK", "GATE")}}]
    with pytest.raises(jinja2.UndefinedError, match="SCE"):
        pin_energy_deck(trials=trials)


# CAPACITANCE BENCH

def test_capacitance_deck_integrates_the_pin_current(models):
    lines = capacitance_deck().splitlines()
    assert [line for line in lines if re.match(r"(fcharge\w*|ccharge|\.ic) ", line)] == [
        "fcharge_clk 0 charge vclk 0", "fcharge_gate 0 charge vgate 0", "ccharge charge 0 1", ".ic v(charge)=0"]
    steps = [line for line in lines if re.match(r"(alter|tran) ", line)]
    assert steps[2:] == ["alter fcharge_clk gain = 0", "alter fcharge_gate gain = 1", "tran 1e-11 7.43e-09 0 1e-10"]
    assert [line for line in lines if line.startswith("meas tran ")] == [
        "meas tran charge_rise_from_0 FIND v(charge) AT=9.5e-10",
        "meas tran charge_rise_to_0 FIND v(charge) AT=4.17e-09",
        "meas tran charge_fall_from_0 FIND v(charge) AT=4.17e-09",
        "meas tran charge_fall_to_0 FIND v(charge) AT=7.33e-09",
        "meas tran output_0 MAX v(GCLK) FROM=9.5e-10 TO=7.33e-09",
    ]
    assert [line.split()[2] for line in lines if line.startswith("tran ")] == ["7.43e-09"]


def test_capacitance_trials_of_two_pins_share_the_netlist(models):
    trial = capacitance_deck().split("* TRIAL 0")[1]
    clock = {"pin": "CLK", "side": "!GATE", "stop": 7.43e-09, "rise_from": 9.5e-10, "rise_to": 4.17e-09,
             "fall_from": 4.17e-09, "fall_to": 7.33e-09,
             "pwl": {"GATE": "0 0 7.43e-09 0", "CLK": "0 0 1e-09 0 1.17e-09 1.6 4.17e-09 1.6 4.33e-09 0"}}
    deck = capacitance_deck(trials=[clock, CAPACITANCE_TRIAL])
    assert deck.split("\n.control\n")[0].splitlines()[1:] == capacitance_deck().split("\n.control\n")[0].splitlines()[1:]
    first, second = deck.split("* TRIAL 1")
    assert "alter fcharge_clk gain = 1" in first and "alter fcharge_gate gain = 0" in first
    assert second.replace("_1 ", "_0 ") == trial


def test_capacitance_deck_without_a_pin_fails(models):
    trial = {name: value for name, value in CAPACITANCE_TRIAL.items() if name != "pin"}
    with pytest.raises(jinja2.UndefinedError, match="pin"):
        capacitance_deck(trials=[trial])


# LEAKAGE BENCH

def test_leakage_deck_lowers_gmin(models):
    deck = leakage_deck()
    lines = deck.splitlines()
    assert lines[0] == "* leakage dlclkp_4"
    assert option(deck, "gmin") == SETTINGS["leakage_gmin"] < 1e-12
    assert lines.index(f".option gmin={SETTINGS['leakage_gmin']}") > lines.index(".option seed=1")


def test_leakage_deck_holds_each_state(models):
    deck = leakage_deck()
    assert "alter @vgate[pwl] = [ 0 1.6 1e-4 1.6 ]" in deck.splitlines()
    [tran] = tran_lines(deck)
    assert [float(value) for value in tran[1:]] == [SETTINGS["tstep"], SETTINGS["leakage_stop"], 0,
                                                    SETTINGS["leakage_tmax"]]
    assert measure_names(deck) == ["current_0", "earlier_0", "output_0"]
    assert f"meas tran earlier_0 FIND i(vpwr) AT={SETTINGS['leakage_stop'] / 2}" in deck.splitlines()
