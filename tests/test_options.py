import os
import shutil

from drubank import assemble, decks
from drubank.cells import clock_gate
from drubank.characterise import Characteriser
from drubank.cli import kit_header, thresholds
from drubank.corners import corner
from drubank.liberty.header import unit_scale
from drubank.runner import Runner

CORNER = "tt_027C_1v80"
CELL = "sdlclkp_1"
SLEW = 53e-12
LOAD = 8.435e-15
ENABLED = {"GATE": 1, "SCE": 0}

DELAYS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = ("rise_energy", "fall_energy")
DELAY_SLACK = 0.5e-12
SHARE = 0.005


def characteriser(build):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    chosen = corner(CORNER)
    header = kit_header(chosen)
    netlists = {path.stem: path.resolve() for path in assemble.assemble([CELL], build / "assembled")}
    max_transition = header["default_max_transition"] * unit_scale(header["time_unit"], "s")
    return Characteriser(chosen, Runner(build), netlists, thresholds(header), max_transition)


def test_tighter_tolerances_move_no_figure(tmp_path, monkeypatch):
    bench = characteriser(tmp_path)
    cell = clock_gate(CELL)
    chosen = bench.switching(cell, cell.clock, cell.output, ENABLED, [(SLEW, LOAD)])[0]

    # SCALE 4 THROUGH THE SAME DECK CONTEXT
    render = decks.render
    rendered = []

    def tighter(*args, **context):
        deck = render(*args, scale=4, **context)
        rendered.append(deck)
        return deck

    monkeypatch.setattr(decks, "render", tighter)
    tight = bench.switching(cell, cell.clock, cell.output, ENABLED, [(SLEW, LOAD)])[0]
    monkeypatch.undo()

    settings = decks.settings()
    assert len(rendered) == 1
    assert f"reltol={settings['reltol'] / 4} trtol={settings['trtol'] / 4}" in rendered[0]
    assert f"tran {settings['tstep'] / 4} " in rendered[0]
    assert f" 0 {settings['tmax'] / 4}\n" in rendered[0]
    assert bench.runner.started == 2

    # FIGURES
    misses = []
    for name in DELAYS + ENERGIES:
        unit = "s" if name in DELAYS else "J"
        slack = SHARE * abs(tight[name])
        if name in DELAYS:
            slack = max(DELAY_SLACK, slack)
        line = f"{name} {chosen[name]:.6e} {unit} at scale 1 against {tight[name]:.6e} {unit} at scale 4"
        print(line)
        if abs(chosen[name] - tight[name]) > slack:
            misses.append(line)
    assert not misses, "tighter tolerances move " + "; ".join(misses)
