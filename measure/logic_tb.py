import itertools
import os
import re
import sys

from . import icarus
from .figures import emit, record_path

BENCH = os.path.join(icarus.ROOT, "benches", "logic_tb.sv")
MODEL = os.path.join(icarus.ROOT, "model", "mekrctune_model.sv")
PARAMS = os.path.join(icarus.ROOT, "model", "nominal.params")

# GRID
RC_VALUES = [round(0.80 + 0.025 * step, 3) for step in range(17)]
OFFSET_V = 0.003                    # 3 sigma of the detector comparator offset
OFFSETS = [(0.0, 0.0)] + list(itertools.product((OFFSET_V, -OFFSET_V), repeat=2))
START_STATES = [(0.01, 0.0), (-0.12, 0.05), (0.2, -0.1)]

RESULT = re.compile(
    r"^result: rc (?P<rc>\S+) rcode (?P<rcode>\S+) ccode (?P<ccode>\S+) "
    r"measurements (?P<measurements>\S+) tuned_rc (?P<tuned_rc>\S+) failures (?P<failures>\S+)$")


def grid():
    """Every starting RC with every offset pair, start states taken in turn."""
    points = itertools.product(RC_VALUES, OFFSETS)
    return [(rc, fast, slow, *START_STATES[k % len(START_STATES)])
            for k, (rc, (fast, slow)) in enumerate(points)]


def plusargs(rc, offset_fast, offset_slow, x1, x2):
    return [f"+params={PARAMS}", f"+rc={rc!r}", f"+offset_fast={offset_fast!r}",
            f"+offset_slow={offset_slow!r}", f"+x1_init={x1!r}", f"+x2_init={x2!r}"]


def read_run(text, rc):
    """Failure lines and the result of one run; a missing or garbled result raises."""
    result = icarus.result_line(text, RESULT)
    if abs(result["rc"] - rc) > 1e-4:
        raise icarus.SimulationError(f"run for RC {rc} reports RC {result['rc']}")
    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    if result["failures"] > 0 and not failures:
        raise icarus.SimulationError(f"run for RC {rc} counts failures but prints none")
    return result, failures


def summarize(runs):
    """Figures of the whole grid from (point, result) pairs."""
    if not runs:
        raise icarus.SimulationError("no runs")
    figures = {
        "failures": sum(int(result["failures"]) for _, result in runs),
        "runs": len(runs),
        "max_measurements": max(result["measurements"] for _, result in runs),
    }
    tuned = [result["tuned_rc"] for _, result in runs if result["tuned_rc"] > 0]
    if tuned:
        figures["worst_rc_error_pct"] = 100 * max(abs(rc - 1) for rc in tuned)
    return figures


def main():
    vvp = os.path.join(record_path(""), "logic_tb.vvp")
    runs = []
    try:
        icarus.compile_bench([BENCH, *icarus.RTL, MODEL], vvp)
        for point in grid():
            text = icarus.run_bench(vvp, plusargs(*point))
            result, failures = read_run(text, point[0])
            for line in failures:
                print(f"rc {point[0]:.3f} offsets {1e3 * point[1]:+.1f} {1e3 * point[2]:+.1f} mV: {line}")
            runs.append((point, result))
        figures = summarize(runs)
    except icarus.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
