import itertools
import json
import math

from drubank import bank_constraint, bank_delay, bank_energy, bank_leakage, bank_pulse_width, banks, capacitance, constraint, decks, delay, energy, leakage, pulse_width
from drubank.cells import clock_gate
from drubank.corners import thresholds
from drubank.liberty.header import unit_scale
from drubank.liberty.writer import DELAY_TABLES
from drubank.plans import CharacterisationError, Request, together
from drubank.runner import Batch


class Characteriser:
    def __init__(self, corner, runner, netlists, thresholds, max_transition, scale=1):
        self.corner = corner
        self.scale = scale
        self.runner = runner
        self.netlists = netlists
        self.thresholds = thresholds
        self.max_transition = max_transition
        self.settings = decks.settings()
        self.leakage_power = {}  # state powers of each cell, by short cell name
        swing = (thresholds["slew_upper_rise"] - thresholds["slew_lower_rise"])
        self.ramp_factor = thresholds["slew_derate"] / swing

    @classmethod
    def from_header(cls, corner, runner, netlists, header, scale=1):
        """A characteriser with the thresholds and slew limit of a kit header."""
        max_transition = header["default_max_transition"] * unit_scale(header["time_unit"], "s")
        return cls(corner, runner, netlists, thresholds(header), max_transition, scale)

    # DECK HELPERS

    def ramp(self, slew):
        return slew * self.ramp_factor

    def deck(self, bench, cell, title, **context):
        includes = [self.netlists[cell.full_name]]
        return decks.render(bench, self.corner, includes, scale=self.scale, title=f"* {title}",
                            cell=cell.full_name, ports=self.connections(cell), **context)

    @staticmethod
    def connections(cell):
        return [{"VNB": "VGND", "VPB": "VPWR"}.get(port, port) for port in cell.ports]

    def run(self, bench, cell, title, trials, required, optional=(), context=None):
        return self.run_groups([Request(bench, cell, title, trials, context or {}, required, optional)])[0]

    def run_groups(self, requests):
        # requests with one netlist go to the runner as one batch, whatever their titles
        batches, shares = {}, []
        for request in requests:
            bench, cell, title, trials, context, required, optional = request
            shape = (bench, cell.name, json.dumps(context, sort_keys=True), tuple(required), tuple(optional))
            if shape not in batches:
                def render(chosen, bench=bench, cell=cell, context=context):
                    return self.deck(bench, cell, f"{bench} {cell.full_name}", trials=chosen, **context)
                batches[shape] = Batch(render, [], list(required), list(optional), f"{bench}-{cell.name}")
            batch = batches[shape]
            shares.append((shape, len(batch.trials), len(trials)))
            batch.trials.extend(trials)
        measured = dict(zip(batches, self.runner.run_batches(list(batches.values()))))
        return [measured[shape][start:start + count] for shape, start, count in shares]

    def drive(self, plan):
        try:
            requests = next(plan)
        except StopIteration as stop:
            return stop.value
        while True:
            measured = self.run_groups(requests)
            try:
                requests = plan.send(measured)
            except StopIteration as stop:
                return stop.value

    def bench_thresholds(self):
        t = self.thresholds
        return {"input_rise": t["input_rise"], "input_fall": t["input_fall"],
                "output_on_rise": t["output_rise"], "output_on_fall": t["output_fall"],
                "slew_lower_rise": t["slew_lower_rise"], "slew_upper_rise": t["slew_upper_rise"],
                "slew_lower_fall": t["slew_lower_fall"], "slew_upper_fall": t["slew_upper_fall"]}

    # WHOLE CELL

    def clock_gate(self, name, area):
        return self.clock_gates([(name, area)])[0]

    def clock_gates(self, cells):
        """Models of several cells of one corner, whose rounds run together."""
        return self.drive(together(*[self.clock_gate_plan(name, area) for name, area in cells]))

    def clock_gate_plan(self, name, area):
        cell = clock_gate(name)
        enabled = [{cell.enable: 1, **({cell.test: 0} if cell.test else {})}]
        if cell.test:
            enabled += [{cell.enable: 0, cell.test: 1}, {cell.enable: 1, cell.test: 1}]
        gated = {cell.enable: 0, **({cell.test: 0} if cell.test else {})}

        capacitance_sides = {cell.clock: gated}
        requests = {cell.clock: [(cell.clock, gated, None)]}
        for pin in cell.inputs:
            if pin == cell.clock:
                continue
            capacitance_sides[pin] = {p: 0 for p in cell.inputs if p != pin}
            others = [p for p in cell.inputs if p not in (pin, cell.clock)]
            requests[pin] = []
            for values in itertools.product([0, 1], repeat=len(others)):
                side = dict(zip(others, values))
                requests[pin].append((pin, {cell.clock: 0, **side}, None))
                for stored in (0, 1):
                    requests[pin].append((pin, {cell.clock: 1, **side}, stored))

        # leakage comes first, so its table is in place when the energies of its round are worked out
        states, (load_max, arc), capacitances, everything = yield from together(
            leakage.leakage_plan(self, cell),
            delay.load_plan(self, cell, cell.clock, cell.output, enabled[0],
                            alongside=lambda load: delay.arc_plan(self, cell, cell.clock, cell.output, enabled, load)),
            capacitance.capacitance_plan(self, cell, [(pin, capacitance_sides[pin]) for pin in cell.inputs]),
            together(*[energy.pin_energy_plan(self, cell, *request)
                       for pin in cell.inputs for request in requests[pin]]),
        )

        pins = {}
        for pin, figures in zip(cell.inputs, capacitances):
            powers, everything = everything[:len(requests[pin])], everything[len(requests[pin]):]
            entry = {"direction": "input", "rise_capacitance": figures["rise_capacitance"],
                     "fall_capacitance": figures["fall_capacitance"],
                     "attributes": {cell.attributes[pin]: True}}
            if pin == cell.clock:
                entry["clock"] = True
            entry["internal_power"] = [{"when": p["when"], "index_1": p["index_1"], "rise_power": p["rise_energy"],
                                        "fall_power": p["fall_energy"]} for p in powers]
            entry["refinement"] = [p["refinement"] for p in powers]
            pins[pin] = entry

        pins[cell.output] = {
            "direction": "output", "attributes": {cell.attributes[cell.output]: True},
            "state_function": f"({cell.clock}*M0)", "max_transition": self.max_transition,
            "max_capacitance": load_max,
            "timing": [{"related_pin": cell.clock, "timing_type": "combinational", "timing_sense": "positive_unate",
                        "index_1": arc["index_1"], "index_2": arc["index_2"],
                        **{name: arc["tables"][name] for name in DELAY_TABLES}}],
            "internal_power": [{"related_pin": cell.clock, "index_1": arc["index_1"], "index_2": arc["index_2"],
                                "rise_power": arc["tables"]["rise_energy"],
                                "fall_power": arc["tables"]["fall_energy"]}],
            "refinement": arc["refinement"],
        }
        pins["M0"] = {"direction": "internal", "internal_node": "M0"}
        return {
            "cell": cell.full_name, "area": area, "clock_gating_integrated_cell": cell.kind,
            "pg_pins": {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"},
            "pins": pins,
            "statetable": {"inputs": cell.statetable_inputs, "outputs": "M0", "table": cell.statetable},
            "leakage": states,
            "cell_leakage_power": math.fsum(s["value"] for s in states) / len(states),
        }


# CONSTRAINT GROUPS

def group_plan(characteriser, name, entry):
    cell_name, pin, timing_type = name.rsplit(".", 2)
    cell = clock_gate(cell_name)
    if timing_type == "min_pulse_width":
        return pulse_width.group_plan(characteriser, cell, pulse_width.committed_values(entry))
    return constraint.group_plan(characteriser, cell, pin, timing_type.removesuffix("_rising"),
                                 constraint.committed_values(entry))


# MACROS

LEAKAGE_STATES = {"drubank_flop8": bank_leakage.leakage_plan}


def macro_plan(characteriser, macro):
    """Pin capacitances of a macro and, where its states are written, its leakage."""
    if macro not in LEAKAGE_STATES:
        return (yield from banks.capacitance_plan(characteriser, macro)), None
    capacitances, states = yield from together(banks.capacitance_plan(characteriser, macro),
                                               LEAKAGE_STATES[macro](characteriser, macro))
    return capacitances, states


def macro_group_plan(characteriser, name, sample=None, committed=None, macro_entries=None):
    """The entry of one measured group of a macro: whole, or, given its committed entry as sample, one point.
    A whole constraint group confirms the committed values it is given before it searches; the whole energy
    group starts its bit tables on the index of the committed clock arcs among macro_entries."""
    if name == bank_energy.ENTRY:
        if sample is None:
            clock_arcs = (macro_entries or {}).get(bank_energy.CLOCK_ENTRY)
            groups, refinement = yield from bank_energy.bank_energy_plan(characteriser, clock_arcs)
        else:
            groups, refinement = yield from bank_energy.sample_plan(characteriser, sample)
        return {"groups": groups, "refinement": refinement}
    macro, pin, timing_type = name.split(".")[:3]
    if (pin, timing_type) == ("CLK", "rising_edge"):
        if sample is None:
            arcs, refinement = yield from bank_delay.bank_arcs_plan(characteriser, macro)
        else:
            arcs, refinement = yield from bank_delay.sample_plan(characteriser, sample, macro)
        return {"arcs": arcs, "refinement": refinement}
    if name == bank_pulse_width.ENTRY:
        if sample is None:
            group, refinement = yield from bank_pulse_width.group_plan(
                characteriser, bank_pulse_width.committed_values(committed))
        else:
            group, refinement = yield from bank_pulse_width.sample_plan(characteriser, sample)
        return {"group": group, "refinement": refinement}
    known = bank_constraint.entries()
    if name not in known:
        raise CharacterisationError(f"no plan for the macro group {name}")
    group, kind = known[name]
    if sample is None:
        timing, refinement = yield from bank_constraint.group_plan(characteriser, group, kind,
                                                                   bank_constraint.committed_values(committed))
    else:
        timing, refinement = yield from bank_constraint.sample_plan(characteriser, group, kind, sample)
    return {"group": timing, "refinement": refinement}
