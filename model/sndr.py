import concurrent.futures
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import params as block_params
from model import spectrum
from model import tune

FS = 1.0 / 162.76e-9
BAND = 24e3
COUNT = 32768               # record, 187.5 Hz bins, 131 bins in the band
SETTLE = 512                # cycles dropped at the start
AMPLITUDES = [0.6, 0.75, 0.9]       # of the 1.0 V differential full scale
TONE = 3e3


def run_tone(vvp, params_path, scale, codes, amplitude, folder):
    bin_ = spectrum.coherent_bin(TONE, FS, COUNT)
    record = Path(folder) / f"record_{amplitude:.2f}.txt"
    run = subprocess.run(
        ["vvp", "-n", str(vvp), f"+params={params_path}", f"+r_scale={scale:.9f}", f"+c_scale={scale:.9f}",
         f"+rcode={codes[0]}", f"+ccode={codes[1]}", f"+amplitude={amplitude}",
         f"+frequency={bin_ * FS / COUNT:.9f}", f"+cycles={COUNT + SETTLE + 4}", f"+record={record}", "+seed=11"],
        capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise RuntimeError(f"vvp failed: {run.stdout[-2000:]}{run.stderr}")
    data = np.loadtxt(record)
    if data.ndim != 2 or data.shape[0] < COUNT + SETTLE:
        raise RuntimeError(f"{record} is short")
    bits = 2.0 * data[SETTLE:SETTLE + COUNT, 2] - 1.0
    swing = np.abs(data[SETTLE:, :2]).max(axis=0)
    return spectrum.sndr_db(bits, FS, BAND, bin_), swing, bits


def worst_start(table, vvp, params_path):
    """The start of the 16 tunings whose final RC is furthest from nominal, with its codes."""
    sigma = table["dcomp_sigma_mv"] * 1e-3
    rc_start = tune.start_rc(table, vvp, params_path)
    found = []
    for start in tune.STARTS:
        for sign_fast in (1, -1):
            for sign_slow in (1, -1):
                scale = math.sqrt(start * tune.TAU1 / rc_start)
                run = subprocess.run(
                    ["vvp", "-n", str(vvp), f"+params={params_path}", f"+r_scale={scale:.9f}", f"+c_scale={scale:.9f}",
                     f"+offset_fast={3 * sign_fast * sigma:.6g}", f"+offset_slow={3 * sign_slow * sigma:.6g}", "+seed=7"],
                    capture_output=True, text=True)
                if run.returncode != 0:
                    raise RuntimeError(f"vvp failed: {run.stderr}")
                _, codes = tune.parse_run(run.stdout)
                rc = table[f"r1_{codes[0]}"] * table[f"c1_{codes[1]}"] * scale * scale
                found.append((abs(tune.rc_error_pct(rc)), start, scale, codes))
    return max(found)


def map_error_pct(table, params_path, codes, folder, samples=8):
    """Open-loop pulse response of the model against the impulse-invariant mapping of the same loop."""
    from model import mapping

    rcode, ccode = codes
    lag = table["ota1_lag_code0_ns"] + rcode / 15 * (table["ota1_lag_code15_ns"] - table["ota1_lag_code0_ns"])
    coefficients = {
        "ts_tau1": table["int1_gain"] * table["ts"] / (table[f"r1_{rcode}"] * table[f"c1_{ccode}"]),
        "ts_tau2": table["ts"] / (table[f"r2_{rcode}"] * table[f"c2_{ccode}"]),
        "k1": 0.2,
        "k2": 0.8,
        "delay": (table["quant_delay_ns"] + lag) * 1e-9 / table["ts"],
    }
    path = Path(folder) / "coefficients.txt"
    path.write_text("".join(f"{name} = {value:.9g}\n" for name, value in coefficients.items()))
    ideal = mapping.pulse_response(mapping.read_coefficients(path), samples)

    vvp = Path(folder) / "pulse.vvp"
    tune.compile_model("tb_pulse.sv", vvp)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={params_path}", f"+rcode={rcode}", f"+ccode={ccode}",
                          f"+samples={samples}", f"+vref={table['vref']}", "+noise=0"], capture_output=True, text=True)
    found = [line.split() for line in run.stdout.splitlines() if line.startswith("sample ")]
    if run.returncode != 0 or len(found) != samples:
        raise RuntimeError(f"pulse run failed: {run.stdout[-1000:]}{run.stderr}")
    # The DAC steps by 2 vref for one period, and the integrators invert.
    model = [-float(words[2]) / (2 * table["vref"]) for words in found]
    print("pulse response, model:   " + " ".join(f"{value:.5f}" for value in model))
    print("pulse response, mapping: " + " ".join(f"{value:.5f}" for value in ideal))
    return 100 * max(abs(a - b) for a, b in zip(model, ideal)) / max(abs(value) for value in ideal)


def measure(params_path, rtl, folder):
    table = block_params.read(params_path)
    tune_vvp = Path(folder) / "tune.vvp"
    tune.compile_bench("tb_tune.sv", rtl, tune_vvp)
    error, start, scale, codes = worst_start(table, tune_vvp, params_path)
    print(f"worst start {start:.2f}: codes {codes[0]},{codes[1]}, RC error {error:.2f} %")

    sndr_vvp = Path(folder) / "sndr.vvp"
    tune.compile_model("tb_sndr.sv", sndr_vvp)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda a: run_tone(sndr_vvp, params_path, scale, codes, a, folder), AMPLITUDES))
    for amplitude, (sndr, swing, _) in zip(AMPLITUDES, results):
        print(f"amplitude {amplitude:.2f} FS: SNDR {sndr:.2f} dB, x1 peak {swing[0]:.3f} V, x2 peak {swing[1]:.3f} V")
    print(f"map_error_pct = {map_error_pct(table, params_path, codes, folder):.3f}")
    write_curves(folder, results)
    return max(sndr for sndr, _, _ in results)


def write_curves(folder, results):
    """SNDR against level, and the spectrum at peak SNDR, for the datasheet."""
    with open(Path(folder) / "levels.txt", "w") as handle:
        handle.write("amplitude_dbfs sndr_db\n")
        for amplitude, (sndr, _, _) in zip(AMPLITUDES, results):
            handle.write(f"{20 * math.log10(amplitude):.3f} {sndr:.3f}\n")
    _, _, bits = max(results, key=lambda result: result[0])
    frequency, power = spectrum.power_dbfs(bits, FS)
    keep = frequency <= 4 * BAND
    with open(Path(folder) / "spectrum.txt", "w") as handle:
        handle.write("frequency_hz power_dbfs\n")
        for f, p in zip(frequency[keep], power[keep]):
            handle.write(f"{f:.3f} {p:.3f}\n")


def main():
    return tune.bench_main("sndr", measure, "peak_sndr_db")


if __name__ == "__main__":
    sys.exit(main())
