import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
TS = 162.76e-9
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")

# DESIGN VALUES of the plan
DESIGN = {
    "ts": TS,
    "vref": 1.0,
    "r1": 200e3,
    "c1": 3.26e-12,
    "r2": 400e3,
    "c2": 2.44e-12,
    "noise_gain1": 1.0 + 1.0 + 6.0 / 7.0,    # 1 + R/Rdac + R/Rvg, Rvg = 7/6 R
    "noise_gain2": 1.0 + 1.0 / 1.75,         # 1 + R2/Rvg2, Rvg2 = 1.75 R2
}


class BenchError(RuntimeError):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = osdi / f"{name}.osdi"
        if not path.exists():
            raise BenchError(f"missing {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cell_includes(netlist):
    """Every leaf cell and int1 from the sign-off netlist, the SPICE levels above them and the kit's logic cells."""
    text = Path(netlist).read_text()
    own = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    needed = {path.stem.lower() for path in (ROOT / "xschem").glob("*.sch")} | {"int1"}
    missing = sorted(needed - own)
    if missing:
        raise BenchError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}: list every leaf and int1 in the bench's cell")
    lines = [f".include {Path(netlist).resolve()}"]
    for level in ("int2", "detector"):
        lines.append(f".include {ROOT / 'spice' / (level + '.spice')}")
    lines.append(f".include {Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'ihp-sg13g2' / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}")
    return lines


def include_path(line):
    """A deck's own include, by its path in model/decks or else in the project."""
    match = re.match(r"\.include\s+(\S+)\s*$", line, re.I)
    if not match:
        return line
    for base in (DECKS, ROOT):
        if (base / match.group(1)).is_file():
            return f".include {base / match.group(1)}"
    return line


def run_deck(name, deck, folder, header, netlist):
    source = deck.read_text().splitlines()
    body = [line for line in source[1:] if not line.lower().startswith(".include spice/")]
    body = [include_path(line) for line in body]
    text = [source[0], f".include {Path(header).resolve()}"] + cell_includes(netlist) + body
    path = folder / f"{name}.sp"
    path.write_text("\n".join(text) + "\n")
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed (see {log}): {errors[:3]}")
    return result.stdout


def need(found, name, bench):
    if name not in found or not math.isfinite(found[name]):
        raise BenchError(f"{bench}: no figure {name}")
    return found[name]


# BENCHES

def banks(folder, header, netlist):
    text = run_deck("banks", DECKS / "banks.sp", folder, header, netlist)
    out = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "code":
            code = int(float(words[1]))
            for key, value in zip(words[2::2], words[3::2]):
                out[f"{key}_{code}" if key not in ("cav", "chold") else key] = float(value)
    for code in range(16):
        for key in ("r1", "r2", "c1", "c2"):
            if f"{key}_{code}" not in out:
                raise BenchError(f"banks: no {key} at code {code}")
        # int1's own R and C come from the core (int1_rc); the lone banks are kept for reference
        out[f"r1bank_{code}"] = out.pop(f"r1_{code}")
        out[f"c1bank_{code}"] = out.pop(f"c1_{code}")
    if "cav" not in out or "chold" not in out:
        raise BenchError("banks: no averager capacitances")
    cav = out.pop("cav")
    out["avg_share"] = cav / (cav + out.pop("chold"))
    return out


def detector(folder, header, netlist):
    text = run_deck("detector", DECKS / "detector.sp", folder, header, netlist)
    found = figures(text)
    out = {"alpha_hi": need(found, "alpha_hi", "detector"), "alpha_lo": need(found, "alpha_lo", "detector")}
    law = [tuple(map(float, line.split()[1:3])) for line in text.splitlines() if line.startswith("squarer ")]
    if len(law) < 3:
        raise BenchError("detector: no squarer law")
    out["squarer_points"] = len(law)
    for k, (vin, vout) in enumerate(law):
        out[f"squarer_in_{k}"] = vin
        out[f"squarer_out_{k}"] = vout
    return out


def core_rc(text):
    """R and C of int1 at every code from the lines "core CODE r1 R c1 C" of int1_rc."""
    out = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "core":
            if len(words) != 6 or words[2] != "r1" or words[4] != "c1":
                raise BenchError(f"int1_rc: garbled line: {line}")
            code = int(float(words[1]))
            out[f"r1_{code}"] = float(words[3])
            out[f"c1_{code}"] = float(words[5])
    for code in range(16):
        for key in ("r1", "c1"):
            value = out.get(f"{key}_{code}")
            if value is None or not math.isfinite(value) or value <= 0:
                raise BenchError(f"int1_rc: no {key} at code {code}")
    return out


def int1(folder, header, netlist):
    found = figures(run_deck("int1", DECKS / "int1.sp", folder, header, netlist))
    found.update(figures(run_deck("int1_noise", DECKS / "int1_noise.sp", folder, header, netlist)))
    rms = need(found, "noise_in_rms", "int1")
    return core_rc(run_deck("int1_rc", DECKS / "int1_rc.sp", folder, header, netlist)) | {
        "increment": abs(need(found, "increment", "int1")),
        "ota1_lag_code0_ns": need(found, "lag_rcode0_ns", "int1"),
        "ota1_lag_code15_ns": need(found, "lag_rcode15_ns", "int1"),
        "x2_range": abs(need(found, "x2_range", "int1")),
        # density over 20 Hz to 24 kHz, an estimate from .noise
        "noise_nv_rthz": rms / math.sqrt(24e3 - 20) * 1e9,
    }


def ota1(folder, header, netlist):
    found = figures(run_deck("ota1_loop", ROOT / "benches" / "ota1_loop.sp", folder, header, netlist))
    return {
        "ota1_a0_db": need(found, "a0_db", "ota1_loop"),
        "ota1_gbw_mhz": need(found, "gbw_mhz", "ota1_loop"),
    }


def ota2(folder, header, netlist):
    found = figures(run_deck("ota2_loop", ROOT / "benches" / "ota2_loop.sp", folder, header, netlist))
    return {"ota2_a0_db": need(found, "a0_db", "ota2_loop"), "ota2_gbw_mhz": need(found, "gbw_mhz", "ota2_loop")}


def quant(folder, header, netlist):
    found = figures(run_deck("quant", ROOT / "benches" / "quant.sp", folder, header, netlist))
    return {"quant_delay_ns": need(found, "delay_ns", "quant"), "quant_offset_mv": need(found, "offset_mv", "quant")}


def dcomp(folder, header, netlist):
    """Offset sigma of dcomp from its threshold sensitivity to each pair and the kit's mismatch.

    The threshold shift for a 1 mV gate shift on one device of each pair is
    simulated, and each device's threshold sigma is the kit's delvto mismatch
    over sqrt(W L m). Both devices of a pair count, with opposite signs. The
    current-factor mismatch and the clocked devices are left out.
    """
    source = Path(netlist).read_text()
    body = re.search(r"^\.subckt\s+dcomp\b(.*?)^\.ends", source, re.M | re.S | re.I)
    if not body:
        raise BenchError("dcomp: no subcircuit")
    lines = body.group(1).splitlines()
    probe = [".subckt dcomp_probe" + lines[0]]
    sizes = {}
    for line in lines[1:]:
        words = line.split()
        if words and words[0].upper() in ("XM1", "XM3", "XM5"):
            index = words[0][-1]
            sizes[index] = {k: v for k, v in (w.split("=") for w in words[6:] if "=" in w)}
            sizes[index]["model"] = words[5]
            probe.append(f"Vsh{index} g{index} {words[2]} {{sh{index}}}")
            words[2] = f"g{index}"
            line = " ".join(words)
        probe.append(line)
    probe.append(".ends dcomp_probe")
    if set(sizes) != {"1", "3", "5"}:
        raise BenchError("dcomp: devices M1, M3 and M5 not found")
    (folder / "dcomp_probe.spice").write_text("\n".join(probe) + "\n")

    deck = (DECKS / "dcomp.sp").read_text().splitlines()
    deck.insert(1, f".include {folder / 'dcomp_probe.spice'}")
    (folder / "dcomp_deck.sp").write_text("\n".join(deck) + "\n")
    text = run_deck("dcomp", folder / "dcomp_deck.sp", folder, header, netlist)
    threshold = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "threshold":
            threshold[int(float(words[1]))] = float(words[2])
    if set(threshold) != {0, 1, 2, 3}:
        raise BenchError("dcomp: thresholds missing")

    mismatch = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
                / "sg13g2_moslv_mismatch.lib").read_text()
    return {"dcomp_sigma_mv": offset_sigma_mv(threshold, sizes, mismatch)}


def offset_sigma_mv(threshold, sizes, mismatch):
    """Root sum of squares over the three pairs of sensitivity times device sigma, both devices."""
    variance = 0.0
    for index, condition in (("1", 1), ("3", 2), ("5", 3)):
        size = sizes[index]
        kind = "nmos" if "nmos" in size["model"] else "pmos"
        found = re.search(rf"sg13g2_lv_{kind}_delvto_mm\s*=\s*([0-9.eE+-]+)", mismatch)
        if not found:
            raise BenchError(f"dcomp: no delvto mismatch for {kind}")
        area = float(size["w"].rstrip("u")) * float(size["l"].rstrip("u")) * float(size.get("m", "1"))
        sigma_device = float(found.group(1)) / math.sqrt(area)
        sensitivity = threshold[condition] - threshold[0]      # mV per 1 mV of gate shift
        variance += 2 * (sensitivity * sigma_device * 1e3) ** 2
    return math.sqrt(variance)


def det_ref(folder, header, netlist):
    from model import detref

    # The increment is the middle of the taps at this corner. refdiv's operating
    # point is taken in a folder of its own, so that it shares no files with
    # detector() when the benches run at once.
    taps_folder = folder / "det_taps"
    taps_folder.mkdir(exist_ok=True)
    spiceinit(taps_folder)
    taps = detector(taps_folder, header, netlist)
    try:
        vref = float(os.environ["SIGNOFF_VREF"])
    except (KeyError, ValueError):
        raise BenchError("det_ref: no vref of the corner in SIGNOFF_VREF")
    found = detref.run(folder, "det_ref", header, netlist, detref.centre(taps["alpha_hi"], taps["alpha_lo"], vref))
    return {"det_error_pct": found["avg_diff_pct"], "det_window_mv": found["window_mv"]}


BENCHES = [det_ref, ota1, int1, quant, ota2, banks, detector, dcomp]



def simulate(folder, header, netlist, corner, jobs=1):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    params = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(lambda bench: bench(folder, header, netlist), BENCHES):
            params.update(result)

    # The gated increment against vref Ts / (R C) of the core itself (int1.sp runs codes 7 and 7).
    ideal = DESIGN["vref"] * TS / (params["r1_7"] * params["c1_7"])
    params["int1_gain"] = params.pop("increment") / ideal
    for key in ("ts", "vref", "noise_gain1", "noise_gain2"):
        params[key] = DESIGN[key]
    return params


def nominal():
    """Design values of the plan, with an ideal square law of the budgeted 300 mV step."""
    params = {key: DESIGN[key] for key in ("ts", "vref", "noise_gain1", "noise_gain2")}
    for code in range(16):
        r = 0.75 + (1.33 - 0.75) * code / 15
        c = 0.945 + (1.055 - 0.945) * code / 15
        params[f"r1_{code}"] = DESIGN["r1"] * r
        params[f"r2_{code}"] = DESIGN["r2"] * r
        params[f"c1_{code}"] = DESIGN["c1"] * c
        params[f"c2_{code}"] = DESIGN["c2"] * c
    params.update({
        "int1_gain": 1.0, "ota1_a0_db": 60.0, "ota1_gbw_mhz": 30.0, "ota2_a0_db": 60.0,
        "ota2_gbw_mhz": 30.0, "ota1_lag_code0_ns": 5.0, "ota1_lag_code15_ns": 9.0,
        "quant_delay_ns": 1.4, "quant_offset_mv": 0.0, "x2_range": 1.0,
        "noise_nv_rthz": 22e-6 / math.sqrt(24e3) * 1e9,
        "alpha_hi": 0.25 * 1.005, "alpha_lo": 0.25 * 0.995, "avg_share": 0.2,
        "det_error_pct": 0.0, "det_window_mv": 6.0, "dcomp_sigma_mv": 1.0,
    })
    points = [k * 0.02 - 0.4 for k in range(41)]
    params["squarer_points"] = len(points)
    for k, vin in enumerate(points):
        params[f"squarer_in_{k}"] = vin
        params[f"squarer_out_{k}"] = 0.8 - 0.3 * (vin / 0.25) ** 2
    return params


def write(params, path, title):
    lines = [f"# {title}"] + [f"{key} = {value:.9g}" for key, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read(path):
    """Reads a parameter file; a line that is not "name = number" raises ValueError."""
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        match = FIGURE.match(text)
        if not match:
            raise ValueError(f"{path} line {number} is garbled: {line}")
        params[match.group(1)] = float(match.group(2))
    return params


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="parameter file to write")
    parser.add_argument("--nominal", action="store_true", help="write the design values, no simulation")
    args = parser.parse_args()
    if args.nominal:
        write(nominal(), args.out, "design values of the plan, not a simulation (python3 -m model.params --nominal)")
        return 0
    return main_simulate(args.out)


def main_simulate(out):
    """Block simulations in $SIGNOFF_DIR at $SIGNOFF_CORNER, written to out; 0 on success."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        params = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], corner)
    except (BenchError, KeyError) as error:
        print(f"params: {error}", file=sys.stderr)
        return 1
    write(params, out, f"block simulations at corner {corner} (python3 -m model.params)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
