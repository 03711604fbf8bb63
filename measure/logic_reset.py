import os
import re
import sys

from . import icarus
from .figures import emit, record_path

BENCH = os.path.join(icarus.ROOT, "benches", "logic_reset.sv")
FIGURE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>\S+)$")
FIGURES = ("reset_checks", "unknown_outputs")


def read_figures(text):
    """reset_checks and unknown_outputs, each printed once; a missing or garbled one raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match["name"] not in FIGURES:
            continue
        if match["name"] in figures:
            raise icarus.SimulationError(f"{match['name']} printed twice")
        try:
            figures[match["name"]] = int(match["value"])
        except ValueError:
            raise icarus.SimulationError(f"{line!r}: not a count") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise icarus.SimulationError(f"figures missing: {', '.join(missing)}")
    if figures["reset_checks"] <= 0:
        raise icarus.SimulationError("the bench checked nothing")
    return figures


def main():
    vvp = os.path.join(record_path(""), "logic_reset.vvp")
    try:
        icarus.compile_bench([BENCH, *icarus.RTL], vvp)
        text = icarus.run_bench(vvp)
        figures = read_figures(text)
    except icarus.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
