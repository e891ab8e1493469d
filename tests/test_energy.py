import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from conftest import kit_file

from drubank import assemble, decks, delay
from drubank.cells import clock_gate
from drubank.characterise import Characteriser
from drubank.corners import corner, kit_header
from drubank.runner import Runner

CORNER = "tt_027C_1v80"
CELL = "sdlclkp_1"
DECK = Path(__file__).parent / "cases" / "crosscheck" / "supply_waveform.sp"
VDD = 1.8
SLEW = 122e-12
LOAD = 21.63e-15
ENABLED = {"GATE": 1, "SCE": 0}

SHARE = 0.01
SPREAD = 0.1  # rise and fall must differ by more, so a swap shows
SAMPLES = 20  # fewest waveform points inside a window
WAVEFORM_SCALE = 4  # the options test's tighter run, so the trapezoid sum adds little error


def characteriser(build):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    chosen = corner(CORNER)
    assert chosen.vdd == VDD, f"corner {CORNER} is at {chosen.vdd} V, the deck at {VDD} V"
    header = kit_header(chosen)
    netlists = {path.stem: path.resolve() for path in assemble.assemble([CELL], build / "assembled")}
    return Characteriser.from_header(chosen, Runner(build), netlists, header)


def waveform(trial, folder):
    settings = decks.settings()
    output = folder / "supply.txt"
    deck = DECK.read_text().format(
        models=kit_file("libs.tech", "combined", "sky130.lib.spice"),
        cells=kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"),
        reltol=settings["reltol"] / WAVEFORM_SCALE, trtol=settings["trtol"] / WAVEFORM_SCALE,
        tstep=settings["tstep"] / WAVEFORM_SCALE, tmax=settings["tmax"] / WAVEFORM_SCALE,
        start=trial["start"], ramp=trial["ramp"], width=trial["width"], period=trial["period"],
        stop=trial["stop"], load=trial["load"], waveform=output.name)
    (folder / "supply.sp").write_text(deck)
    process = subprocess.run(["ngspice", "-b", "supply.sp"], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    log = process.stdout + process.stderr
    assert process.returncode == 0, f"ngspice exited with {process.returncode}:\n{log}"
    for phrase in ("error", "failed", "timestep too small"):
        assert phrase not in log.lower(), f"ngspice reported {phrase}:\n{log}"
    assert output.is_file(), f"ngspice wrote no {output.name}:\n{log}"

    lines = output.read_text().splitlines()
    assert lines[0].split() == ["time", "i(vpwr)"], f"{output.name} starts with {lines[0]!r}"
    time, current = np.loadtxt(lines[1:], unpack=True)
    assert np.all(np.diff(time) > 0), f"{output.name} has time points out of order"
    return time, current


def charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    assert inside.sum() >= SAMPLES, f"{inside.sum()} points between {start} s and {stop} s"
    covered = time[0] <= start and time[-1] >= stop * (1 - 1e-9)  # time is printed to 13 digits
    assert covered, f"waveform from {time[0]} s to {time[-1]} s does not cover {start} s to {stop} s"
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, current), points)


def test_energy_against_waveform(tmp_path):
    bench = characteriser(tmp_path / "build")
    bench.leakage_power = {}
    cell = clock_gate(CELL)
    measured = delay.switching(bench, cell, cell.clock, cell.output, ENABLED, [(SLEW, LOAD)])[0]

    # WAVEFORM INTEGRATION
    trial = delay.delay_trial(bench, SLEW, LOAD)
    time, current = waveform(trial, tmp_path)
    rise = -charge(time, current, trial["rise_from"], trial["rise_to"]) * VDD - LOAD * VDD * VDD
    fall = -charge(time, current, trial["fall_from"], trial["fall_to"]) * VDD
    integrated = {"rise_energy": rise, "fall_energy": fall}

    # COMPARISON
    for name in ("rise_energy", "fall_energy"):
        print(f"{name}: bench {measured[name]:.6e} J, waveform {integrated[name]:.6e} J")
    for figures in (measured, integrated):
        spread = abs(figures["rise_energy"] - figures["fall_energy"])
        assert spread > SPREAD * max(figures["rise_energy"], figures["fall_energy"]), (
            f"rise {figures['rise_energy']:.6e} J and fall {figures['fall_energy']:.6e} J are too close "
            "to catch a swap")
    for name in ("rise_energy", "fall_energy"):
        assert integrated[name] > 0, f"{name} from the waveform is {integrated[name]:.6e} J"
        assert abs(measured[name] - integrated[name]) <= SHARE * integrated[name], (
            f"{name} {measured[name]:.6e} J from the bench against {integrated[name]:.6e} J from the waveform")
