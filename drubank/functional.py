import shutil
import subprocess
import tempfile
from pathlib import Path

VERILOG = Path(__file__).resolve().parent.parent / "verilog"
BUS = {"D": 8, "Q": 8}

# inputs and outputs in port order
MACROS = {
    "drubank_flop8": (["CLK", "GATE", "SCE", "SCD", "D", "TE_B"], ["Q", "SO"]),
    "drubank_latch8": (["CLK", "GATE", "D", "TE_B"], ["Q"]),
    "drubank_flop8_ungated": (["CLK", "SCE", "SCD", "D", "TE_B"], ["Q", "SO"]),
    "drubank_latch8_ungated": (["CLK", "D", "TE_B"], ["Q"]),
}


class SimulationError(RuntimeError):
    pass


def width(port):
    return BUS.get(port, 1)


def check_steps(macro, steps):
    if macro not in MACROS:
        raise ValueError(f"unknown macro {macro!r}, expected one of {', '.join(MACROS)}")
    inputs = MACROS[macro][0]
    if not steps:
        raise ValueError(f"{macro}: no steps given")

    previous = None
    for k, step in enumerate(steps):
        if not isinstance(step, dict):
            raise ValueError(f"{macro} step {k}: {step!r} is not a dict of input values")
        missing = [port for port in inputs if port not in step]
        unknown = sorted(set(step) - set(inputs))
        if missing or unknown:
            raise ValueError(f"{macro} step {k}: missing ports {missing}, unknown ports {unknown}")
        for port in inputs:
            value = step[port]
            top = (1 << width(port)) - 1
            if type(value) is not int or not 0 <= value <= top:
                raise ValueError(f"{macro} step {k}: {port} = {value!r} is not an integer from 0 to {top}")
        if previous is not None and step["CLK"] != previous["CLK"]:
            changed = [port for port in inputs if port != "CLK" and step[port] != previous[port]]
            if changed:
                raise ValueError(f"{macro} step {k}: {', '.join(changed)} change with the CLK edge")
        previous = step


def declaration(kind, port):
    return f"    {kind} [{width(port) - 1}:0] {port};" if port in BUS else f"    {kind} {port};"


def testbench(macro, steps):
    inputs, outputs = MACROS[macro]
    lines = ["module testbench;"]
    lines += [declaration("reg", port) for port in inputs]
    lines += [declaration("wire", port) for port in outputs]
    connections = ", ".join(f".{port}({port})" for port in inputs + outputs)
    lines += [f"    {macro} dut ({connections});", "", "    initial begin"]

    # Every change waits 1 time unit, so the model's processes are already at their event controls when the first step is applied.
    formats = " ".join("%b" for _ in outputs)
    for k, step in enumerate(steps):
        changes = " ".join(f"{port} = {width(port)}'b{step[port]:0{width(port)}b};" for port in inputs)
        lines.append(f"        #1 {changes}")
        lines.append(f'        #1 $display("step {k} {formats}", {", ".join(outputs)});')
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


def run(command, folder, label):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"{label}: {command[0]} is not on PATH") from error
    if result.returncode != 0:
        raise SimulationError(f"{label}: {command[0]} failed with code {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def parse(text, macro, count):
    outputs = MACROS[macro][1]
    results = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "step":
            continue
        if fields[1:2] != [str(len(results))] or len(fields) != 2 + len(outputs):
            raise SimulationError(f"{macro}: unexpected line from vvp: {line!r}")
        sample = {}
        for port, value in zip(outputs, fields[2:]):
            value = value.lower()
            if len(value) != width(port) or set(value) - set("01xz"):
                raise SimulationError(f"{macro}: unexpected value of {port} from vvp: {line!r}")
            sample[port] = list(reversed(value)) if port in BUS else value
        results.append(sample)
    if len(results) != count:
        raise SimulationError(f"{macro}: vvp printed {len(results)} of {count} steps\n{text}")
    return results


def expected(macro, steps, verilog_folder=None):
    check_steps(macro, steps)
    model = Path(verilog_folder or VERILOG) / f"{macro}.v"
    if not model.is_file():
        raise SimulationError(f"{macro}: model {model} is missing")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{macro}: {tool} is not on PATH")

    with tempfile.TemporaryDirectory(prefix="drubank_functional_") as folder:
        Path(folder, "testbench.v").write_text(testbench(macro, steps))
        run(["iverilog", "-g2005", "-o", "testbench.vvp", "testbench.v", str(model.resolve())], folder, macro)
        text = run(["vvp", "-n", "testbench.vvp"], folder, macro)
    return parse(text, macro, len(steps))
