from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import kit_file

from drubank import assemble
from drubank.corners import corner, kit_header
from drubank.liberty.header import capacitance_scale
from drubank.macros import MACROS
from drubank.runner import Job, simulate

ROOT = Path(__file__).resolve().parent.parent
AC_DECK = Path(__file__).parent / "cases" / "crosscheck" / "q_capacitance_ac.sp"
TRAN_DECK = Path(__file__).parent / "cases" / "crosscheck" / "q_capacitance_tran.sp"
CORNER = "tt_027C_1v80"
LIBRARY = ROOT / "lib" / CORNER / f"drubank_macros_{CORNER}.lib"
MACRO = "drubank_latch8"
EDGES = ("rise_capacitance", "fall_capacitance")
VDD = 1.8
TEMPERATURE = 27
HELD = 0.01  # stored bit and gated clock against VDD, volts
FREQUENCY = 1e3
LEVEL_STEP = 0.02  # 0.07 percent below the figure at 5 mV steps, a quarter of the run time

RAMP = 100e-12 / 0.6  # the bench's 100 ps table slew
WINDOW = 3e-9  # after each ramp, as in the bench
SHARE = 0.01  # small signal against either edge
FALL_SHARE = 0.015  # transient fall against the library


def library_figures():
    chosen = corner(CORNER)
    assert (chosen.vdd, chosen.temp) == (VDD, TEMPERATURE), f"corner {CORNER} is not at {VDD} V, {TEMPERATURE} C"
    assert LIBRARY.is_file(), f"library {LIBRARY} is missing"
    library = parse_liberty(LIBRARY.read_text())
    header = kit_header(chosen)
    value, unit = library.get_attributes("capacitive_load_unit")[0]
    assert (float(value), str(unit)) == tuple(header["capacitive_load_unit"])
    pin = library.get_group("cell", MACRO).get_group("bus", "Q").get_group("pin", "Q[0]")
    return {edge: float(pin[edge]) * capacitance_scale(header["capacitive_load_unit"]) for edge in EDGES}


def bank_file(folder):
    netlist = assemble.macro_netlist(MACRO, copies=False)
    bank = assemble.read_subcircuits_text(netlist, MACRO)[MACRO]
    assert assemble.ports(bank) == list(MACROS[MACRO].ports), f"{MACRO} ports differ from the deck's instance line"
    path = folder / f"{MACRO}.sp"
    path.write_text(netlist)
    return path


def kit_paths():
    return {"models": kit_file("libs.tech", "combined", "sky130.lib.spice"),
            "cells": kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")}


@pytest.mark.xfail(strict=True, reason="listed miss design:crosscheck:offstate_capacitance: the bench reads "
                                       "4.7 and 4.8 percent below the small signal")
def test_q_capacitance_against_small_signal(tmp_path):
    """Q[0] of drubank_latch8 with TE_B high and every bit stored 1, library against small signal.

    A run of this test at tt_027C_1v80 with 5 mV steps printed a small-signal figure of 3.1839 fF, and
    with 20 mV steps 3.1818 fF, against 3.03428 fF rise and 3.0297 fF fall in the library (run
    d96ccc71b4dc), 4.7 and 4.8 percent below it.
    The node a_320_309# of the ebufn_2 driver sits at 0.474 V in the operating point with Q[0] low, but a
    probe of the bench deck found it at 0.750 V when the rising ramp starts and 0.725 V after the falling
    ramp, so the bench never counts the charge that takes it from 0.47 to 0.75 V. Rise and fall differ by
    0.15 percent, so a swap of the two cannot be caught by this comparison.
    """
    expected = library_figures()
    bank_path = bank_file(tmp_path)

    # SMALL SIGNAL OVER THE Q[0] LEVEL
    levels = np.linspace(0.0, VDD, round(VDD / LEVEL_STEP) + 1)
    sweep, names = [], []
    for k, level in enumerate(levels):
        sweep += [f"alter vq0 dc = {level:.6f}", "op", f"let stored_{k} = v(x1.stored0)",
                  f"let clock_{k} = v(x1.gclk)", f"print stored_{k} clock_{k}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let current_{k} = imag(vq0#branch)",
                  f"print current_{k}"]
        names += [f"stored_{k}", f"clock_{k}", f"current_{k}"]
    deck = AC_DECK.read_text().format(bank=bank_path, sweep="\n".join(sweep), **kit_paths())
    measured, _ = simulate(Job(deck, names, [], "q_capacitance_ac"), tmp_path / "ac")
    stored = np.array([measured[f"stored_{k}"] for k in range(len(levels))])
    clock = np.array([measured[f"clock_{k}"] for k in range(len(levels))])
    assert np.abs(stored - VDD).max() <= HELD, f"x1.stored0 reached {stored.min()} V, so bit 0 is not stored 1"
    assert np.abs(clock - VDD).max() <= HELD, f"x1.gclk reached {clock.min()} V, so the clock gate is not open"
    capacitance = -np.array([measured[f"current_{k}"] for k in range(len(levels))]) / (2 * np.pi * FREQUENCY)
    assert capacitance.min() > 0, f"small-signal capacitance {capacitance.min():.3e} F at some Q[0] level"
    small_signal = np.trapezoid(capacitance, levels) / VDD

    # COMPARISON
    for edge in EDGES:
        print(f"Q[0] {edge}: library {expected[edge]:.6e} F, small signal {small_signal:.6e} F")
    for edge in EDGES:
        assert abs(expected[edge] - small_signal) <= SHARE * small_signal, (
            f"Q[0] {edge} {expected[edge]:.6e} F in the library against {small_signal:.6e} F by small signal")


def test_q_fall_capacitance_against_second_transient(tmp_path):
    """Q[0] of drubank_latch8 fall_capacitance against a transient of the kit netlist with the full models.

    The rise that comes first carries a_320_309# of the ebufn_2 driver up with Q[0], and the fall leaves it
    near 0.73 V whatever its level before, so the falling charge does not depend on how the bank was
    written. A factor of 2 and the stored-0 figure (2.5733 fF, 15 percent below) fail, a swap of rise and
    fall (0.15 percent apart) does not.
    """
    expected = library_figures()
    bank_path = bank_file(tmp_path)
    rise_start = 1e-9
    fall_start = rise_start + RAMP + WINDOW
    fall_to = fall_start + RAMP + WINDOW
    times = {"rise_start": rise_start, "rise_end": rise_start + RAMP, "rise_from": rise_start - 0.05e-9,
             "fall_start": fall_start, "fall_end": fall_start + RAMP, "fall_to": fall_to, "stop": fall_to + 0.1e-9}
    deck = TRAN_DECK.read_text().format(bank=bank_path, **kit_paths(),
                                        **{key: f"{value:.6g}" for key, value in times.items()})
    names = ["charge_rise_from", "charge_rise_to", "charge_fall_from", "charge_fall_to", "stored_low"]
    measured, _ = simulate(Job(deck, names, [], "q_capacitance_tran"), tmp_path / "tran")
    assert abs(measured["stored_low"] - VDD) <= HELD, f"x1.stored0 fell to {measured['stored_low']} V"
    rise = -(measured["charge_rise_to"] - measured["charge_rise_from"]) / VDD
    fall = (measured["charge_fall_to"] - measured["charge_fall_from"]) / VDD
    print(f"Q[0] transient: rise {rise:.6e} F, fall {fall:.6e} F; library {expected}")
    assert rise > 0 and fall > 0
    assert abs(expected["fall_capacitance"] - fall) <= FALL_SHARE * fall, (
        f"Q[0] fall_capacitance {expected['fall_capacitance']:.6e} F in the library against {fall:.6e} F")
