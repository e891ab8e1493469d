import re

from drubank import decks, functional
from drubank.runner import Job

STEP = 2e-9  # one input change per step
RAMP = 50e-12
CHECK_BEFORE = 0.1e-9  # outputs read this long before the next step
PULL_RESISTANCE = 100e3  # about 20 uA at most against an enabled ebufn_2
WORD = 0b10110010
COMPLEMENT = WORD ^ 0xFF
SCAN_BITS = [1, 1, 0, 1, 0, 0, 1, 0]


class FunctionError(RuntimeError):
    pass


def node(port):
    match = re.fullmatch(r"([A-Za-z_]+)\[(\d+)\]", port)
    return f"{match.group(1)}{match.group(2)}".lower() if match else port.lower()


# STIMULUS

class Program:
    def __init__(self, macro, start):
        self.inputs = functional.MACROS[macro][0]
        self.steps = [{port: value for port, value in start.items() if port in self.inputs}]
        self.pulls = [0]

    def step(self, pull=None, **changes):
        changes = {port: value for port, value in changes.items() if port in self.inputs}
        self.steps.append({**self.steps[-1], **changes})
        self.pulls.append(self.pulls[-1] if pull is None else pull)

    def cycle(self, **changes):
        self.step(**changes)
        self.step(CLK=1)
        self.step(CLK=0)


def flop_program(macro):
    program = Program(macro, {"CLK": 0, "GATE": 1, "SCE": 0, "SCD": 0, "D": WORD, "TE_B": 0})

    # write, then hold with GATE low while D toggles
    program.step(CLK=1)
    program.step(CLK=0)
    program.step(GATE=0)
    for data in (COMPLEMENT, WORD, COMPLEMENT):
        program.cycle(D=data)

    # write the complement
    program.cycle(GATE=1)

    # scan eight bits from SCD with GATE low and D held opposite
    program.step(GATE=0)
    program.step(SCE=1, D=WORD)
    for bit in SCAN_BITS:
        program.cycle(SCD=bit)
    program.step(SCE=0)

    # high impedance, pulled to each rail in turn
    program.step(TE_B=1)
    program.step(pull=1)
    program.step(pull=0)
    program.step(TE_B=0)
    return program


def latch_program(macro):
    program = Program(macro, {"CLK": 0, "GATE": 1, "D": WORD, "TE_B": 0})

    # transparent while the gated clock is high, hold after the closing edge
    program.step(CLK=1)
    program.step(D=COMPLEMENT)
    program.step(D=WORD)
    program.step(CLK=0)
    program.step(D=COMPLEMENT)

    # gated: D toggles through whole cycles
    program.step(GATE=0)
    for data in (WORD, COMPLEMENT, WORD):
        program.step(CLK=1)
        program.step(D=data ^ 0xFF)
        program.step(D=data)
        program.step(CLK=0)

    # write the complement and hold it
    program.step(GATE=1)
    program.step(D=COMPLEMENT)
    program.step(CLK=1)
    program.step(CLK=0)
    program.step(D=WORD)

    # high impedance, pulled to each rail in turn
    program.step(TE_B=1)
    program.step(pull=1)
    program.step(pull=0)
    program.step(TE_B=0)
    return program


PROGRAMS = {
    "drubank_flop8": flop_program,
    "drubank_flop8_ungated": flop_program,
    "drubank_latch8": latch_program,
    "drubank_latch8_ungated": latch_program,
}


def program(macro):
    if macro not in PROGRAMS:
        raise FunctionError(f"no functional program for {macro}; known macros are {', '.join(PROGRAMS)}")
    return PROGRAMS[macro](macro)


# BENCH

def bit_values(step, port):
    if port == "D":
        return {f"D[{i}]": (step["D"] >> i) & 1 for i in range(8)}
    return {port: step[port]}


def pwl(levels, vdd):
    points = [f"0 {levels[0] * vdd}"]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            start = k * STEP
            points.append(f"{start:.6g} {levels[k - 1] * vdd}")
            points.append(f"{start + RAMP:.6g} {levels[k] * vdd}")
    points.append(f"{len(levels) * STEP:.6g} {levels[-1] * vdd}")
    return " ".join(points)


def trial(macro, program, expected, vdd):
    ports = [port for port in functional.MACROS[macro][0]]
    rows = [{bit: value for port in ports for bit, value in bit_values(step, port).items()} for step in program.steps]
    pwls = {node(bit): pwl([row[bit] for row in rows], vdd) for bit in rows[0]}
    checks = []
    for k, outputs in enumerate(expected):
        time = (k + 1) * STEP - CHECK_BEFORE
        for name, values in outputs.items():
            bits = values if isinstance(values, list) else [values]
            for i, value in enumerate(bits):
                bench_node = f"{name.lower()}{i}" if isinstance(values, list) else name.lower()
                if value != "x":
                    checks.append({"node": bench_node, "step": k, "time": f"{time:.6g}", "expect": value})
    return {"name": macro, "pwl": pwls, "pull": pwl(program.pulls, vdd), "stop": f"{len(program.steps) * STEP:.6g}",
            "checks": checks}


def bench_nodes(ports):
    supplies = {"VPB": "VPWR", "VNB": "VGND"}
    return [supplies.get(port, port if port in ("VPWR", "VGND") else node(port)) for port in ports]


def deck(macro, ports, netlist, corner, trial_context):
    outputs = sorted({check["node"] for check in trial_context["checks"]})
    return decks.render("function", corner, [netlist], title=f"* function {macro}", cell=macro,
                        ports=bench_nodes(ports), inputs=sorted(trial_context["pwl"]), outputs=outputs,
                        pull_resistance=PULL_RESISTANCE, trials=[trial_context])


# JUDGEMENT

def mismatches(trial_context, measured, pulls, vdd):
    found = []
    for check in trial_context["checks"]:
        name = f"{check['node']}_{check['step']}_0"
        if name not in measured:
            raise FunctionError(f"measure {name} is missing")
        value = measured[name]
        want = check["expect"]
        if want == "z":
            want = str(pulls[check["step"]])
        if want not in ("0", "1"):
            raise FunctionError(f"step {check['step']} {check['node']}: cannot judge an expected {check['expect']!r}")
        if abs(value - int(want) * vdd) > 0.1 * vdd:
            found.append(f"step {check['step']} {check['node']}: {value:.3f} V, expected {check['expect']}"
                         + (f" pulled to {want}" if check["expect"] == "z" else ""))
    return found


def check(macro, ports, netlist, corner, runner):
    steps = program(macro)
    expected = functional.expected(macro, steps.steps)
    context = trial(macro, steps, expected, corner.vdd)
    text = deck(macro, ports, netlist, corner, context)
    names = [f"{c['node']}_{c['step']}_0" for c in context["checks"]]
    [measured] = runner.run([Job(text, names, [], f"function-{macro}")])
    return mismatches(context, measured, steps.pulls, corner.vdd), len(context["checks"])
