import os
import shutil

import pytest

from drubank import assemble, capacitance, decks, delay, energy, leakage
from drubank.cells import clock_gate
from drubank.characterise import Characteriser
from drubank.corners import corner, kit_header
from drubank.plans import together
from drubank.runner import Runner

CORNER = "tt_027C_1v80"
SLEW = 53e-12
LOAD = 8.435e-15
ENABLED = {"GATE": 1, "SCE": 0}
GATED = {"GATE": 0, "SCE": 0}
PIN_SIDE = {"CLK": 0, "SCE": 0}
TIGHTER = 4

DELAY_SLACK = 0.5e-12
SHARE = 0.005


def characteriser(build, cell, scale):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    chosen = corner(CORNER)
    header = kit_header(chosen)
    netlists = {path.stem: path.resolve() for path in assemble.assemble([cell], build / "assembled")}
    return Characteriser.from_header(chosen, Runner(build, jobs=1), netlists, header, scale)


def compare(chosen, tight, unit, delays=()):
    misses = []
    for name in chosen:
        slack = SHARE * abs(tight[name])
        if name in delays:
            slack = max(DELAY_SLACK, slack)
        figure_unit = "s" if name in delays else unit
        line = (f"{name} {chosen[name]:.6e} {figure_unit} at scale 1 against {tight[name]:.6e} {figure_unit} "
                f"at scale {TIGHTER}")
        print(line)
        if abs(chosen[name] - tight[name]) > slack:
            misses.append(line)
    return misses


@pytest.fixture
def scales(tmp_path):
    def build(cell):
        return [characteriser(tmp_path / f"scale-{scale}", cell, scale) for scale in (1, TIGHTER)]
    return build


def test_tighter_run_renders_scaled_header(tmp_path):
    settings = decks.settings()
    bench = characteriser(tmp_path, "sdlclkp_1", TIGHTER)
    cell = clock_gate("sdlclkp_1")
    trial = {**delay.delay_trial(bench, SLEW, LOAD), "side": {"GATE": 1.8, "SCE": 0.0}, "when": "GATE&!SCE"}
    deck = bench.deck("delay", cell, "scaled", trials=[trial], related="CLK", output="GCLK", sides=["GATE", "SCE"],
                      thresholds=bench.bench_thresholds(), edge_on_rise="RISE", edge_on_fall="FALL")
    assert f"reltol={settings['reltol'] / TIGHTER} trtol={settings['trtol'] / TIGHTER}" in deck
    assert f"tran {settings['tstep'] / TIGHTER} " in deck
    assert f" 0 {settings['tmax'] / TIGHTER}\n" in deck


def test_delay_bench(scales):
    runs = []
    for bench in scales("sdlclkp_1"):
        cell = clock_gate("sdlclkp_1")
        runs.append(delay.switching(bench, cell, cell.clock, cell.output, ENABLED, [(SLEW, LOAD)])[0])
        assert bench.runner.started == 1
    misses = compare(*runs, "J", delays=("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    assert not misses, "tighter tolerances move " + "; ".join(misses)


def test_capacitance_bench(scales):
    """Failed while the bench read the charge by INTEG over its time points:
    rise_capacitance 2.717222e-15 F at scale 1 against 2.513683e-15 F at scale 4 (8.1 percent),
    fall_capacitance 2.495328e-15 F against 2.496222e-15 F."""
    runs = []
    for bench in scales("sdlclkp_1"):
        figures = capacitance.capacitance(bench, clock_gate("sdlclkp_1"), "CLK", GATED)
        runs.append({name: figures[name] for name in ("rise_capacitance", "fall_capacitance")})
    misses = compare(*runs, "F")
    assert not misses, "tighter tolerances move " + "; ".join(misses)


def test_pin_energy_bench(scales):
    runs = []
    for bench in scales("sdlclkp_1"):
        bench.settings = {**bench.settings, "slews": [SLEW]}
        cell = clock_gate("sdlclkp_1")
        _, figures = bench.drive(together(leakage.leakage_plan(bench, cell),
                                          energy.pin_energy_plan(bench, cell, "GATE", PIN_SIDE, None)))
        assert figures["index_1"] == [SLEW]
        runs.append({"rise_energy": figures["rise_energy"][0], "fall_energy": figures["fall_energy"][0]})
    misses = compare(*runs, "J")
    assert not misses, "tighter tolerances move " + "; ".join(misses)


def test_leakage_bench(scales):
    runs = []
    for bench in scales("dlclkp_4"):
        runs.append({state["when"]: state["value"] for state in leakage.leakage(bench, clock_gate("dlclkp_4"))})
    assert runs[0].keys() == runs[1].keys()
    misses = compare(*runs, "W")
    assert not misses, "tighter tolerances move " + "; ".join(misses)


# CONSTRAINT AND PULSE-WIDTH BENCHES
# One trial each, 2 ps on the safe side of the committed entry, where the
# outcome figures decide the search.

def committed_group(name):
    import json
    from pathlib import Path
    values = Path(__file__).resolve().parent.parent / "lib" / CORNER / f"drubank_cells_{CORNER}.json"
    return json.loads(values.read_text())["entries"][name]["group"]


def test_constraint_bench(scales):
    from drubank import constraint, search
    group = committed_group("sky130_fd_sc_hd__sdlclkp_1.GATE.setup_rising")
    i, j = group["index_1"].index(60e-12), group["index_2"].index(60e-12)
    point = search.lattice(group["rise_constraint"][i][j]) + 2
    runs = []
    for bench in scales("sdlclkp_1"):
        arc = constraint.Arc(clock_gate("sdlclkp_1"), "GATE", "setup", "rise")
        trials = [constraint.trial(bench, arc, 60e-12, 60e-12, point)]
        [values] = bench.run("constraint", arc.cell, "options", trials, constraint.REQUIRED, constraint.OPTIONAL,
                             constraint.context(bench, arc.cell))
        runs.append(values)
    misses = compare(*runs, "V", delays=("delay",))
    assert not misses, "tighter tolerances move " + "; ".join(misses)


def test_pulse_width_bench(scales):
    """The bench renders at the study's scale 4 on its own, so this holds it against scale 16."""
    from drubank import pulse_width, search
    group = committed_group("sky130_fd_sc_hd__dlclkp_4.CLK.min_pulse_width")
    slew = 900e-12
    point = search.lattice(group["fall_constraint"][group["fall_constraint_index_1"].index(slew)]) + 2
    cell = clock_gate("dlclkp_4")
    runs = []
    for bench in scales("dlclkp_4"):
        reference = bench.drive(pulse_width.reference_plan(bench, cell, "low_taking_low", slew))
        window = pulse_width.still_window(bench, "low_taking_low", slew, reference)
        trials = [pulse_width.trial(bench, cell, "low_taking_low", slew, point, window)]
        [values] = bench.run("pulse_width", cell, "options", trials, pulse_width.REQUIRED, pulse_width.OPTIONAL,
                             pulse_width.context(cell))
        runs.append({"reference_delay": reference, **values})
    misses = compare(*runs, "V", delays=("reference_delay", "delay"))
    assert not misses, "tighter tolerances move " + "; ".join(misses)


def test_bank_delay_bench(tmp_path):
    from drubank import bank_delay
    runs = []
    for scale in (1, TIGHTER):
        build = tmp_path / f"scale-{scale}"
        chosen = corner(CORNER)
        netlists = {path.stem: path.resolve() for path in assemble.assemble_macros(["drubank_flop8"], build / "assembled")}
        bench = Characteriser.from_header(chosen, Runner(build, jobs=1), netlists, kit_header(chosen), scale)
        bank = bank_delay.flop_bank()
        [[point]] = bench.drive(bank_delay.switching_plan(bench, bank, bank_delay.CLOCKED[:1], [(SLEW, LOAD)]))
        runs.append({f"{pin} {name}": value for pin in ("q0", "q7", "so") for name, value in point[pin].items()})
    misses = compare(*runs, "s", delays=tuple(runs[0]))
    assert not misses, "tighter tolerances move " + "; ".join(misses)


def test_bank_pulse_width_bench(tmp_path):
    """The bank bench renders at scale 1, so this holds one still-rule trial at scale 1 against scale 4."""
    from drubank import bank_pulse_width
    slew = 60e-12
    runs = []
    for scale in (1, TIGHTER):
        build = tmp_path / f"scale-{scale}"
        chosen = corner(CORNER)
        netlists = {path.stem: path.resolve()
                    for path in assemble.assemble_macros([bank_pulse_width.MACRO], build / "assembled")}
        bench = Characteriser.from_header(chosen, Runner(build, jobs=1), netlists, kit_header(chosen), scale)
        reference = bench.drive(bank_pulse_width.reference_plan(bench, "low_taking_low", slew))
        request = bank_pulse_width.request(bench, "low_taking_low", slew, [141], reference)
        [[values]] = bench.drive(iter_request(request))
        runs.append({**{f"reference_{name}": value for name, value in reference.items()}, **values})
    # levels are judged against shares of VDD, so they are held to a share of VDD
    delays = [name for name in runs[0] if "delay" in name or name.startswith("reference_")]
    misses = compare(*[{name: run[name] for name in delays} for run in runs], "s", delays=tuple(delays))
    vdd = corner(CORNER).vdd
    for name in sorted(set(runs[0]) - set(delays)):
        print(f"{name} {runs[0][name]:.6e} V at scale 1 against {runs[1][name]:.6e} V at scale {TIGHTER}")
        if abs(runs[0][name] - runs[1][name]) > SHARE * vdd:
            misses.append(f"{name} {runs[0][name]:.4g} V against {runs[1][name]:.4g} V")
    assert not misses, "tighter tolerances move " + "; ".join(misses)


def iter_request(request):
    measured = yield [request]
    return measured


def test_energy_verification_bench(tmp_path):
    """The own energy check's clock-to-output deck on the kit's cell file, at the second unseen point of the
    committed sdlclkp_1 table."""
    from pathlib import Path
    from drubank.plans import together
    from drubank.verify import energy as energy_check
    library = Path(__file__).resolve().parent.parent / "lib" / CORNER / f"drubank_cells_{CORNER}.lib"
    groups = energy_check.chosen_groups(["sdlclkp_1/GCLK"])
    _, found, _ = energy_check.written_tables(library, groups)
    place = energy_check.unseen_places(found[0], decks.settings()["energy_unseen"])[1]
    [(group, rerun)] = groups.items()
    runs = []
    for scale in (1, TIGHTER):
        bench = energy_check.kit_characteriser(corner(CORNER), Runner(tmp_path / f"scale-{scale}", jobs=1), scale)
        leakage = energy_check.RERUNS[group.cell].leakage(bench)
        _, [figures] = bench.drive(together(leakage, rerun.plan(bench, [place])))
        assert bench.runner.started == 2
        runs.append(figures)
    misses = compare(*runs, "J")
    assert not misses, "tighter tolerances move " + "; ".join(misses)
