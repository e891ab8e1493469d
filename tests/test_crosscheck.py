import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from conftest import kit_file

from drubank.corners import corner, kit_header, thresholds
from drubank.liberty.header import capacitance_scale, unit_scale

ROOT = Path(__file__).resolve().parent.parent
CORNER = "tt_027C_1v80"
LIBRARY = ROOT / "lib" / CORNER / f"drubank_cells_{CORNER}.lib"
DECK = Path(__file__).parent / "cases" / "crosscheck" / "clk_to_gclk.sp"
AC_DECK = Path(__file__).parent / "cases" / "crosscheck" / "clk_capacitance_ac.sp"
CELL = "sky130_fd_sc_hd__sdlclkp_1"
VDD = 1.8
START = 0.1e-9
SETTLE = 6e-9  # after each clock edge, past the slowest output edge

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SHARE = 0.02
SLACK = 2e-12
SPREAD = 0.1  # rise and fall must differ by more, so a swap shows

# CAPACITANCE
FREQUENCY = 1e3  # every node driven through a channel follows
LEVEL_STEP = 0.005
RISE_SHARE = 0.002
FALL_SHARE = 0.015  # the falling edge leaves x1.a_1094_47# below its held level
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(?:\s|$)", re.I)


def measures(log, names):
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            assert name not in found, f"measure {name} printed twice"
            found[name] = float(match.group(2))
    missing = [name for name in names if name not in found]
    assert not missing, f"ngspice printed no value for {', '.join(missing)}:\n{log}"
    return found


def simulate(deck, folder, may_fail=()):
    """ngspice's log of the deck; only a measure named in may_fail may report a failure."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = folder / "crosscheck.sp"
    path.write_text(deck)
    process = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    log = process.stdout + process.stderr
    assert process.returncode == 0, f"ngspice exited with {process.returncode}:\n{log}"
    assert "timestep too small" not in log.lower(), f"ngspice reported timestep too small:\n{log}"
    for line in log.lower().splitlines():
        if "error" in line or "failed" in line:
            assert any(name in line.split() for name in may_fail), f"ngspice reported {line!r}:\n{log}"
    return log


def library_arc():
    assert LIBRARY.is_file(), f"committed library {LIBRARY} is missing"
    library = parse_liberty(LIBRARY.read_text())
    cell = library.get_group("cell", CELL)
    timing = [group for group in cell.get_group("pin", "GCLK").get_groups("timing") if group["related_pin"] == "CLK"]
    assert len(timing) == 1, f"{CELL} has {len(timing)} CLK to GCLK timing groups"
    tables = {name: timing[0].get_group(name) for name in FIGURES}
    index_1 = tables["cell_rise"].get_array("index_1")[0]
    index_2 = tables["cell_rise"].get_array("index_2")[0]
    for name, table in tables.items():
        assert list(table.get_array("index_1")[0]) == list(index_1), f"{name} has its own index_1"
        assert list(table.get_array("index_2")[0]) == list(index_2), f"{name} has its own index_2"
    return library, index_1, index_2, {name: table.get_array("values") for name, table in tables.items()}


def test_delay_against_second_simulation(tmp_path):
    chosen = corner(CORNER)
    assert chosen.vdd == VDD, f"corner {CORNER} is at {chosen.vdd} V, the deck at {VDD} V"
    header = kit_header(chosen)
    levels = thresholds(header)
    library, index_1, index_2, values = library_arc()
    assert library["time_unit"] == header["time_unit"]
    value, unit = library.get_attributes("capacitive_load_unit")[0]
    assert (float(value), str(unit)) == tuple(header["capacitive_load_unit"])
    second = unit_scale(header["time_unit"], "s")
    farad = capacitance_scale(header["capacitive_load_unit"])

    # GRID POINT
    i, j = len(index_1) // 2, len(index_2) - 1
    slew, load = index_1[i] * second, index_2[j] * farad
    expected = {name: values[name][i, j] * second for name in FIGURES}
    for rise, fall in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert abs(expected[rise] - expected[fall]) > SPREAD * max(expected[rise], expected[fall]), (
            f"{rise} and {fall} at slew {slew:.3e} s, load {load:.3e} F are too close to catch a swap")

    # SECOND SIMULATION
    ramp = slew * levels["slew_derate"] / (levels["slew_upper_rise"] - levels["slew_lower_rise"])
    fall_start = START + ramp + SETTLE
    deck = DECK.read_text().format(
        models=kit_file("libs.tech", "combined", "sky130.lib.spice"),
        cells=kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"),
        rise_start=START, rise_end=START + ramp, fall_start=fall_start, fall_end=fall_start + ramp,
        stop=fall_start + ramp + SETTLE, load=load,
        input_rise=VDD * levels["input_rise"], input_fall=VDD * levels["input_fall"],
        output_rise=VDD * levels["output_rise"], output_fall=VDD * levels["output_fall"],
        lower_rise=VDD * levels["slew_lower_rise"], upper_rise=VDD * levels["slew_upper_rise"],
        lower_fall=VDD * levels["slew_lower_fall"], upper_fall=VDD * levels["slew_upper_fall"])
    measured = measures(simulate(deck, tmp_path), FIGURES)

    # COMPARISON
    for name in FIGURES:
        print(f"{name} at slew {slew:.3e} s, load {load:.3e} F: library {expected[name]:.6e} s, "
              f"second simulation {measured[name]:.6e} s")
    for name in FIGURES:
        slack = max(SLACK, SHARE * abs(measured[name]))
        assert abs(expected[name] - measured[name]) <= slack, (
            f"{name} {expected[name]:.6e} s in the library against {measured[name]:.6e} s simulated")


def test_capacitance_against_small_signal(tmp_path):
    assert LIBRARY.is_file(), f"committed library {LIBRARY} is missing"
    library = parse_liberty(LIBRARY.read_text())
    farad = capacitance_scale(kit_header(corner(CORNER))["capacitive_load_unit"])
    pin = library.get_group("cell", CELL).get_group("pin", "CLK")
    expected = {edge: float(pin[edge]) * farad for edge in ("rise_capacitance", "fall_capacitance")}
    assert expected["rise_capacitance"] - expected["fall_capacitance"] > 2 * RISE_SHARE * expected["rise_capacitance"], (
        f"CLK rise {expected['rise_capacitance']:.6e} F and fall {expected['fall_capacitance']:.6e} F are too close "
        "to catch a swap")

    # SMALL SIGNAL OVER THE CLK LEVEL
    levels = np.linspace(0.0, VDD, round(VDD / LEVEL_STEP) + 1)
    sweep = []
    for k, level in enumerate(levels):
        sweep += [f"alter vclk dc = {level:.6f}", "op", f"let output_{k} = v(gclk)", f"print output_{k}",
                  f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let current_{k} = imag(vclk#branch)",
                  f"print current_{k}"]
    deck = AC_DECK.read_text().format(
        models=kit_file("libs.tech", "combined", "sky130.lib.spice"),
        cells=kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"),
        sweep="\n".join(sweep))
    names = [f"{name}_{k}" for k in range(len(levels)) for name in ("output", "current")]
    measured = measures(simulate(deck, tmp_path), names)
    outputs = np.array([measured[f"output_{k}"] for k in range(len(levels))])
    assert outputs.max() < 0.1 * VDD, f"GCLK reached {outputs.max()} V, so the latch did not hold its zero"
    capacitance = -np.array([measured[f"current_{k}"] for k in range(len(levels))]) / (2 * np.pi * FREQUENCY)
    assert capacitance.min() > 0, f"small-signal capacitance {capacitance.min():.3e} F at some CLK level"
    charge = np.trapezoid(capacitance, levels)

    # COMPARISON
    small_signal = charge / VDD
    for edge, share in (("rise_capacitance", RISE_SHARE), ("fall_capacitance", FALL_SHARE)):
        print(f"CLK {edge}: library {expected[edge]:.6e} F, small signal {small_signal:.6e} F")
        assert abs(expected[edge] - small_signal) <= share * small_signal, (
            f"CLK {edge} {expected[edge]:.6e} F in the library against {small_signal:.6e} F by small signal")


# SETUP AND HOLD
# Transients 2 ps either side of one setup and one hold value of the committed library.
# A GATE edge is placed by its 50 percent point against the CLK 50 percent point.

CONSTRAINT_DECK = Path(__file__).parent / "cases" / "crosscheck" / "setup_hold.sp"
MARGIN = 2e-12
CLOCK_START = 3e-9
CLOCK_HIGH = 2e-9  # CLK at the rail before the decision


def constraint_table(library, timing_type, table):
    pin = library.get_group("cell", CELL).get_group("pin", "GATE")
    [group] = [g for g in pin.get_groups("timing") if g["timing_type"] == timing_type]
    found = group.get_group(table)
    return found.get_array("index_1")[0], found.get_array("index_2")[0], found.get_array("values")


def gate_transient(folder, slews, shift, edge):
    """GCLK peak, level at the decision and delay with the GATE edge shift seconds after CLK's 50 percent point."""
    related, constrained = (slew / 0.6 for slew in slews)  # 20 to 80 percent slews, full ramps
    clock_middle = CLOCK_START + related / 2
    gate_start = clock_middle + shift - constrained / 2
    decision = CLOCK_START + related + CLOCK_HIGH
    first, last = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    deck = CONSTRAINT_DECK.read_text().format(
        models=kit_file("libs.tech", "combined", "sky130.lib.spice"),
        cells=kit_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice"),
        clock_start=CLOCK_START, clock_end=CLOCK_START + related, stop=decision + 0.1e-9, decision=decision,
        gate_first=first, gate_last=last, gate_start=gate_start, gate_end=gate_start + constrained,
        gate_stop=max(decision, gate_start + constrained) + 0.2e-9, load=2e-15)
    # a GCLK that never rises leaves the delay measure failed
    log = simulate(deck, folder, may_fail=("delay",))
    failed = re.search(r"^\s*delay\s*=", log, re.M | re.I) is None
    found = measures(log, ("peak", "level") if failed else ("peak", "level", "delay"))
    return {"delay": float("inf"), **found}


def test_setup_and_hold_against_second_simulation(tmp_path):
    assert LIBRARY.is_file(), f"committed library {LIBRARY} is missing"
    library = parse_liberty(LIBRARY.read_text())
    second = unit_scale(str(library["time_unit"]).strip('"'), "s")
    index_1, index_2, setup_rise = constraint_table(library, "setup_rising", "rise_constraint")
    _, _, setup_fall = constraint_table(library, "setup_rising", "fall_constraint")
    hold_1, hold_2, hold_rise = constraint_table(library, "hold_rising", "rise_constraint")
    _, _, hold_fall = constraint_table(library, "hold_rising", "fall_constraint")

    # GRID POINT
    i, j = len(index_1) // 2, len(index_2) // 2
    slews = (index_1[i] * second, index_2[j] * second)
    setup = setup_rise[i, j] * second
    k, m = list(hold_1).index(index_1[i]), list(hold_2).index(index_2[j])
    hold = hold_rise[k, m] * second
    assert abs(setup - setup_fall[i, j] * second) > 2 * MARGIN, "setup rise and fall too close to catch a swap"
    assert abs(hold - hold_fall[k, m] * second) > 2 * MARGIN, "hold rise and fall too close to catch a swap"

    # SETUP OF A RISING GATE: A FULL PULSE WITHIN 10 PERCENT OF THE FAR DELAY
    reference = gate_transient(tmp_path, slews, -(sum(slews) / 0.6 + 1e-9), "rise")
    safe = gate_transient(tmp_path, slews, -(setup + MARGIN), "rise")
    late = gate_transient(tmp_path, slews, -(setup - MARGIN), "rise")
    print(f"setup {setup:.4e} s at {slews}: reference {reference}, safe {safe}, late {late}")
    assert reference["level"] >= 0.9 * VDD and math.isfinite(reference["delay"]), reference
    assert safe["level"] >= 0.9 * VDD and safe["delay"] <= 1.1 * reference["delay"]
    assert late["level"] < 0.9 * VDD or late["delay"] > 1.1 * reference["delay"]

    # HOLD OF A RISING GATE: NO GCLK PULSE IN THIS CYCLE
    safe = gate_transient(tmp_path, slews, hold + MARGIN, "rise")
    early = gate_transient(tmp_path, slews, hold - MARGIN, "rise")
    print(f"hold {hold:.4e} s at {slews}: safe {safe}, early {early}")
    assert safe["peak"] < 0.1 * VDD
    assert early["peak"] >= 0.1 * VDD
