import math
import os
import subprocess
import sys
from pathlib import Path

from . import bitstream, wrdata
from .detect import gated_increments, rms
from .figures import emit

ROOT = Path(__file__).resolve().parent.parent
MODEL = ["tb_sndr.sv", "mekrctune_model.sv", "integrator.sv", "banks.sv", "quantizer.sv", "detector.sv"]
SAMPLES_PER_CYCLE = 4
SETTLE = 16                 # cycles after the ramp before the start state is taken
WINDOW = 96                 # cycles compared
RCODE, CCODE = 6, 10        # as in benches/agree.sp


def falling_edges(columns, per=SAMPLES_PER_CYCLE):
    """x1 and x2 at each falling edge, and the bit read a quarter period later (+1 high)."""
    x1 = wrdata.column(columns, "x1")[::per]
    x2 = wrdata.column(columns, "x2")[::per]
    bits = bitstream.to_bits(wrdata.column(columns, "bsn")[1::per], 0.5)
    count = min(len(x1), len(x2), len(bits))
    return x1[:count], x2[:count], bits[:count]


def plain_sigma(values):
    """Standard deviation of x1 about its own mean."""
    if len(values) < 2:
        raise ValueError("at least two samples are needed for a sigma")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def sigma_error_pct(model, transistor):
    if not transistor > 0:
        raise ValueError(f"transistor sigma {transistor} is not positive")
    return 100.0 * abs(model - transistor) / transistor


def start_index(bits, settle, level):
    """First cycle from settle on whose bit equals the model's bit at its start."""
    for k in range(settle, len(bits)):
        if bits[k] == level:
            return k
    raise ValueError(f"no cycle after {settle} holds the bit {level}")


def read_model_record(path):
    """x1, x2 and bits (+1 high) from the model's record, one line a falling edge."""
    if not os.path.isfile(path):
        raise wrdata.RecordError(f"{path}: no such record")
    x1, x2, bits = [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3 or fields[2] not in ("0", "1"):
                raise wrdata.RecordError(f"{path}:{number}: expected 'x1 x2 bs', got {line.strip()!r}")
            try:
                values = [float(fields[0]), float(fields[1])]
            except ValueError:
                raise wrdata.RecordError(f"{path}:{number}: '{line.strip()}' is not numeric") from None
            if not all(math.isfinite(v) for v in values):
                raise wrdata.RecordError(f"{path}:{number}: '{line.strip()}' is not finite")
            x1.append(values[0])
            x2.append(values[1])
            bits.append(1 if fields[2] == "1" else -1)
    if not x1:
        raise wrdata.RecordError(f"{path}: empty record")
    return x1, x2, bits


def compare(transistor, model, window=WINDOW):
    """Figures of one transistor window against the model's run from its first cycle.

    The model's first record line is the falling edge after the one whose state
    it started from, so the transistor window starts one cycle after the start.
    """
    x1_t, bits_t = transistor
    x1_m, bits_m = model
    if len(x1_t) < window or len(x1_m) < window:
        raise ValueError(f"window of {window} cycles, records of {len(x1_t)} and {len(x1_m)}")
    x1_t, bits_t, x1_m, bits_m = x1_t[:window], bits_t[:window], x1_m[:window], bits_m[:window]
    sigma_t = plain_sigma(x1_t)
    sigma_m = plain_sigma(x1_m)
    half = window // 2
    return {
        "sigma_error_pct": sigma_error_pct(sigma_m, sigma_t),
        "sigma_transistor_v": sigma_t,
        "sigma_model_v": sigma_m,
        "sigma_halves_pct": sigma_error_pct(plain_sigma(x1_t[half:]), plain_sigma(x1_t[:half])),
        "inc_rms_transistor_v": rms(gated_increments(x1_t, bits_t)),
        "inc_rms_model_v": rms(gated_increments(x1_m, bits_m)),
    }


# SIMULATIONS

def transistor_run(folder, header, netlist):
    from model import params
    params.spiceinit(folder)
    source = (ROOT / "benches" / "agree.sp").read_text().splitlines()
    body = [line for line in source[1:] if not line.lower().startswith(".include spice/")]
    includes = params.cell_includes(netlist) + [f".include {ROOT / 'spice' / 'mekrctune.spice'}"]
    deck = folder / "agree.sp"
    deck.write_text("\n".join([source[0], f".include {Path(header).resolve()}"] + includes + body) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "agree.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line]
    if result.returncode != 0 or failed:
        raise RuntimeError(f"transistor run failed (see {folder / 'agree.log'}): {failed[:3]}")
    return falling_edges(wrdata.read(folder / "cycles.txt"))


def model_run(folder, header, netlist, corner, x1_init, x2_init, cycles):
    from model import params
    table = params.simulate(folder / "params", header, netlist, corner, jobs=1)
    params_path = folder / "agree.params"
    params.write(table, params_path, f"block simulations at corner {corner} (measure.agree)")

    vvp = folder / "agree.vvp"
    sources = [str(ROOT / "model" / name) for name in MODEL]
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(vvp)] + sources,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise RuntimeError(f"iverilog failed: {build.stdout}{build.stderr}")

    record = folder / "model_cycles.txt"
    # The model's x1 and x2 count up where the transistors' x1p - x1n and x2p - x2n count down.
    run = subprocess.run(
        ["vvp", "-n", str(vvp), f"+params={params_path}", "+amplitude=0", f"+cycles={cycles}",
         f"+rcode={RCODE}", f"+ccode={CCODE}", "+noise=0", f"+x1_init={-x1_init:.9g}",
         f"+x2_init={-x2_init:.9g}", "+settled_start", f"+record={record}"],
        capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise RuntimeError(f"model run failed: {run.stdout[-2000:]}{run.stderr}")
    x1, x2, bits = read_model_record(record)
    return [-v for v in x1], bits


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        x1_t, x2_t, bits_t = transistor_run(folder, header, netlist)
        # The model starts with its DAC low (bs 0), so the start is a cycle with bs low.
        start = start_index(bits_t, SETTLE, -1)
        if len(x1_t) < start + 1 + WINDOW:
            raise ValueError(f"{len(x1_t)} cycles recorded, {start + 1 + WINDOW} needed")
        x1_m, bits_m = model_run(folder, header, netlist, corner, x1_t[start], x2_t[start], WINDOW + 1)
        figures = compare((x1_t[start + 1:], bits_t[start + 1:]), (x1_m, bits_m))
    except (KeyError, ValueError, RuntimeError, wrdata.RecordError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    emit("start_cycle", start)
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
