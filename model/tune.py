import argparse
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from model import params as block_params

ROOT = Path(__file__).resolve().parent.parent
MODEL = ["mekrctune_model.sv", "integrator.sv", "banks.sv", "quantizer.sv", "detector.sv"]
STARTS = [0.80, 0.90, 1.10, 1.20]
TAU1 = 4 * 162.76e-9        # Ts / tau1 = 1/4


def compile_model(bench, out, rtl=None):
    """The model under one of its testbenches, with the tuning logic of rtl if given."""
    sources = []
    if rtl is not None:
        sources = sorted(Path(rtl).glob("*.sv"))
        if not any(path.name == "rctune.sv" for path in sources):
            raise RuntimeError(f"no rctune.sv in {rtl}")
    command = ["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(out),
               str(ROOT / "model" / bench)] + [str(path) for path in sources] + [str(ROOT / "model" / name) for name in MODEL]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed: {result.stdout}{result.stderr}")


def compile_bench(bench, rtl, out):
    compile_model(bench, out, rtl)


def rc_error_pct(rc, tau=TAU1):
    return 100.0 * (rc / tau - 1.0)


def worst(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs)


def parse_run(text):
    codes = [tuple(map(int, m)) for m in re.findall(r"^codes (\d+) (\d+)$", text, re.M)]
    final = re.search(r"^final (\d+) (\d+)$", text, re.M)
    if not final or "timeout" in text:
        raise RuntimeError("search did not finish:\n" + text[-2000:])
    return codes, (int(final.group(1)), int(final.group(2)))


def start_codes(vvp, params_path):
    """The codes the search holds after reset, where each start's RC is set."""
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path}", "+limit=1", "+noise=0"],
                         capture_output=True, text=True)
    found = re.search(r"^codes (\d+) (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or not found:
        raise RuntimeError(f"no codes after reset: {run.stdout[-1000:]}{run.stderr}")
    return int(found.group(1)), int(found.group(2))


def start_rc(table, vvp, params_path):
    rcode, ccode = start_codes(vvp, params_path)
    return table[f"r1_{rcode}"] * table[f"c1_{ccode}"]


def tune(params_path, rtl, folder):
    table = block_params.read(params_path)
    sigma = table["dcomp_sigma_mv"] * 1e-3
    vvp = Path(folder) / "tune.vvp"
    compile_bench("tb_tune.sv", rtl, vvp)
    rc_start = start_rc(table, vvp, params_path)

    errors = []
    trace = ["start run step rcode ccode rc"]
    for number, (start, sign_fast, sign_slow) in enumerate(itertools.product(STARTS, (1, -1), (1, -1))):
        # The die's spread is shared by R and C, so that RC at the reset codes is start times nominal.
        scale = math.sqrt(start * TAU1 / rc_start)
        run = subprocess.run(
            ["vvp", "-n", str(vvp), f"+params={params_path}", f"+r_scale={scale:.9f}", f"+c_scale={scale:.9f}",
             f"+offset_fast={3 * sign_fast * sigma:.6g}", f"+offset_slow={3 * sign_slow * sigma:.6g}", "+seed=7"],
            capture_output=True, text=True)
        if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
            raise RuntimeError(f"vvp failed: {run.stdout[-2000:]}{run.stderr}")
        codes, (rcode, ccode) = parse_run(run.stdout)
        rc = table[f"r1_{rcode}"] * table[f"c1_{ccode}"] * scale * scale
        error = rc_error_pct(rc)
        errors.append(error)
        visited = codes if codes and codes[-1] == (rcode, ccode) else codes + [(rcode, ccode)]
        for step, (r, c) in enumerate(visited):
            trace.append(f"{start:.2f} {number} {step} {r} {c} {table[f'r1_{r}'] * table[f'c1_{c}'] * scale * scale / TAU1:.5f}")
        path = " ".join(f"{r},{c}" for r, c in codes)
        print(f"start {start:.2f} offsets {3 * sign_fast:+d} {3 * sign_slow:+d} sigma: codes {path} -> "
              f"final {rcode},{ccode} RC {rc / TAU1:.4f} of nominal ({error:+.2f} %)")
    # RC after each measurement, for the datasheet
    (Path(folder) / "trace.txt").write_text("\n".join(trace) + "\n")
    return worst(errors)


def bench_main(name, measure, figure):
    """Command-bench entry: block simulations at the corner (or --params), then measure(params, rtl, folder)."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", help="parameter file; by default the block simulations write one")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder with rctune.sv and what it instantiates")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        params_path = args.params
        if params_path is None:
            params_path = folder / "model.params"
            if block_params.main_simulate(params_path) != 0:
                return 1
        value = measure(params_path, args.rtl, folder)
    except (RuntimeError, KeyError, ValueError, OSError, ImportError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        return 1
    print(f"{figure} = {value:.3f}")
    return 0


def main():
    return bench_main("tune", lambda params_path, rtl, folder: abs(tune(params_path, rtl, folder)), "rc_error_pct")


if __name__ == "__main__":
    sys.exit(main())
