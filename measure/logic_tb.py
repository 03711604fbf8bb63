import itertools
import math
import os
import re
import sys

from . import icarus
from .figures import emit, record_path

BENCH = os.path.join(icarus.ROOT, "benches", "logic_tb.sv")
MODEL_DIR = os.path.join(icarus.ROOT, "model")
PARAMS = os.path.join(MODEL_DIR, "nominal.params")

RC_TOLERANCE = 0.03
TS_OVER_TAU1 = 0.25

# GRID
# A model run takes about 1.5 to 2.4 CPU-seconds, so the grid holds 22 runs.
# The last two cross the window with offsets far beyond 3 sigma, so that both
# comparators flag at once near the target.
RC_VALUES = [0.80, 0.90, 1.00, 1.10, 1.20]
OFFSET_SIGNS = list(itertools.product((1, -1), repeat=2))
CROSSED = [(0.81, 8, 8), (1.00, 8, 8)]
START_STATES = [(0.01, 0.0), (-0.12, 0.05), (0.2, -0.1)]

RESULT = re.compile(
    r"^result: done (?P<done>\S+) rcode (?P<rcode>\S+) ccode (?P<ccode>\S+) "
    r"measurements (?P<measurements>\S+) failures (?P<failures>\S+)$")
PARAM_LINE = re.compile(r"^(\w+) = (\S+)$")


def model_sources(folder):
    """The model's modules: every .sv file in its folder but its own benches (tb_*)."""
    names = sorted(name for name in os.listdir(folder) if name.endswith(".sv") and not name.startswith("tb_"))
    if "mekrctune_model.sv" not in names:
        raise icarus.SimulationError(f"{folder}: no mekrctune_model.sv")
    return [os.path.join(folder, name) for name in names]


def read_params(text):
    """A parameter file of "name = value" lines; # starts a comment."""
    table = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise icarus.SimulationError(f"parameter line {number} is garbled: {line!r}")
        try:
            table[match[1]] = float(match[2])
        except ValueError:
            raise icarus.SimulationError(f"parameter line {number}: {match[2]!r} is not a number") from None
    return table


def parameter(table, name):
    if name not in table:
        raise icarus.SimulationError(f"parameter {name} is missing")
    return table[name]


def tuned_rc(table, rcode, ccode, rc_spread):
    """R1 C1 of the final codes on a die spread by rc_spread, over Ts/(Ts/tau1)."""
    tau1 = parameter(table, "ts") / TS_OVER_TAU1
    rc = parameter(table, f"r1_{rcode}") * parameter(table, f"c1_{ccode}") * rc_spread
    return rc / tau1


def grid(sigma_v):
    """Every die spread with 3 sigma offsets of every sign, then the crossed windows; start states in turn."""
    points = [(rc, 3 * fast, 3 * slow) for rc, (fast, slow) in itertools.product(RC_VALUES, OFFSET_SIGNS)]
    return [(rc, sigma_v * fast, sigma_v * slow, *START_STATES[k % len(START_STATES)])
            for k, (rc, fast, slow) in enumerate(points + CROSSED)]


def plusargs(params, seed, rc, offset_fast, offset_slow, x1, x2):
    """The die spread is shared by R and C; every other run holds start high."""
    scale = math.sqrt(rc)
    args = [f"+params={params}", f"+r_scale={scale!r}", f"+c_scale={scale!r}",
            f"+offset_fast={offset_fast!r}", f"+offset_slow={offset_slow!r}",
            f"+x1_init={x1!r}", f"+x2_init={x2!r}", f"+seed={seed}"]
    if seed % 2 == 0:
        args.append("+hold_start")
    return args


def read_run(text):
    """Failure lines and the result of one run; a missing or garbled result raises."""
    result = icarus.result_line(text, RESULT)
    if result["done"] not in (0, 1):
        raise icarus.SimulationError(f"done reads {result['done']}")
    failures = [line for line in text.splitlines() if line.startswith("FAIL")]
    if result["failures"] > 0 and not failures:
        raise icarus.SimulationError("the run counts failures but prints none")
    return result, failures


def judge(table, result, rc_spread):
    """The run's result with its tuned RC, and the failure of an RC outside tolerance."""
    result = dict(result)
    failures = []
    if result["done"]:
        result["tuned_rc"] = tuned_rc(table, int(result["rcode"]), int(result["ccode"]), rc_spread)
        if abs(result["tuned_rc"] - 1) > RC_TOLERANCE:
            failures.append(f"FAIL tuned RC {result['tuned_rc']:.4f} outside 1 +- {RC_TOLERANCE}")
            result["failures"] += 1
    return result, failures


def summarize(results):
    """Figures of the whole grid."""
    if not results:
        raise icarus.SimulationError("no runs")
    figures = {
        "failures": sum(int(result["failures"]) for result in results),
        "runs": len(results),
        "max_measurements": max(result["measurements"] for result in results),
    }
    tuned = [result["tuned_rc"] for result in results if "tuned_rc" in result]
    if tuned:
        figures["worst_rc_error_pct"] = 100 * max(abs(rc - 1) for rc in tuned)
    return figures


def main():
    vvp = os.path.join(record_path(""), "logic_tb.vvp")
    results = []
    try:
        with open(PARAMS) as handle:
            table = read_params(handle.read())
        sigma_v = parameter(table, "dcomp_sigma_mv") * 1e-3
        model = model_sources(MODEL_DIR)
        icarus.compile_bench([BENCH, *icarus.RTL, *model], vvp, include=[MODEL_DIR])
        for seed, point in enumerate(grid(sigma_v), start=1):
            text = icarus.run_bench(vvp, plusargs(PARAMS, seed, *point))
            result, failures = read_run(text)
            result, rc_failures = judge(table, result, point[0])
            label = f"rc {point[0]:.3f} offsets {1e3 * point[1]:+.1f} {1e3 * point[2]:+.1f} mV"
            tuned = f"tuned RC {result['tuned_rc']:.4f}" if "tuned_rc" in result else "not done"
            print(f"{label}: rcode {result['rcode']:.0f} ccode {result['ccode']:.0f} after "
                  f"{result['measurements']:.0f} measurements, {tuned}")
            for line in failures + rc_failures:
                print(f"{label}: {line}")
            results.append(result)
        figures = summarize(results)
    except (OSError, icarus.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    main()
