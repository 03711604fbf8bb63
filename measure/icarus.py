import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", name) for name in ("rctune.sv", "detseq.sv", "rcsearch.sv")]


class SimulationError(Exception):
    pass


def compile_bench(sources, output, include=()):
    """Compile a bench with iverilog -g2012; any error or missing file raises."""
    for source in sources:
        if not os.path.isfile(source):
            raise SimulationError(f"{source}: no such file")
    folders = [f"-I{folder}" for folder in include]
    result = subprocess.run(["iverilog", "-g2012", *folders, "-o", output, *sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(output):
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return output


def run_bench(vvp, plusargs=(), timeout=120):
    """Run a compiled bench; a non-zero exit, a $fatal or a time-out raises."""
    try:
        result = subprocess.run(["vvp", "-n", vvp, *plusargs],
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"vvp {' '.join(plusargs)}: no end in {timeout} s") from None
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)\b", text, re.MULTILINE):
        raise SimulationError(f"vvp {' '.join(plusargs)} failed (exit {result.returncode}):\n{text}")
    return result.stdout


def result_line(text, pattern):
    """The one line that matches pattern (a compiled regex with named groups), as floats."""
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise SimulationError(f"{len(found)} result lines where one was expected")
    values = {}
    for name, field in found[0].groupdict().items():
        try:
            values[name] = float(field)
        except ValueError:
            raise SimulationError(f"result {name}: {field!r} is not a number") from None
    return values
