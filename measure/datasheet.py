import argparse
import math
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .wrdata import RecordError, column, read  # noqa: E402

CORNERS = ("typ", "slow", "fast")


# SIGN-OFF TABLES

def read_table(path):
    """Rows of a sign-off table.md as lists of cells, header first."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no sign-off table")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line:
                continue
            if not (line.startswith("|") and line.endswith("|")):
                raise RecordError(f"{path}:{number}: not a table line")
            cells = [cell.strip() for cell in line[1:-1].split(" | ")]
            if set(line) <= set("|- "):
                continue
            rows.append(cells)
    if len(rows) < 2:
        raise RecordError(f"{path}: table has no rows")
    width = len(rows[0])
    for cells in rows:
        if len(cells) != width:
            raise RecordError(f"{path}: row '{cells[0]}' has {len(cells)} cells, {width} expected")
    return rows


# What each bench simulates, with the configurations as they stand: int1 from
# its layout, every other block from its schematic.
SIMULATED = {
    "loop_dc": "transistors, int1 extracted, other blocks schematic",
    "detect": "transistors, int1 extracted, other blocks schematic",
    "startup": "transistors, int1 extracted, other blocks schematic",
    "power": "transistors, int1 extracted, other blocks schematic",
    "ota1_loop": "transistors, int1 extracted",
    "int1_loop": "transistors, int1 extracted",
    "int1_adm": "transistors, int1 extracted",
    "ota2_loop": "transistors, int2 schematic",
    "bias_start": "transistors, bias schematic",
    "quant": "transistors, comparator, latch and DAC driver schematic",
    "rbank_ac": "transistors, bank schematics",
    "tune": "model, parameters from int1 extracted and the other blocks' schematics",
    "sndr": "model, parameters from int1 extracted and the other blocks' schematics",
    "agree": "model against transistors (int1 extracted, other blocks schematic)",
    "det_window": "transistors, detector, bias, cmref and clkbuf schematic, detseq in Icarus",
    "logic_tb": "logic around the model, Icarus",
    "logic_reset": "logic, Icarus",
    "logic_flow": "logic, stock OpenROAD flow",
}


def spec_benches(config):
    """The bench behind each row's about text, from a configuration and its includes."""
    if not os.path.isfile(config):
        raise RecordError(f"{config}: no configuration")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    benches = {}
    for included in data.get("include", []):
        benches.update(spec_benches(included))
    for spec in data.get("spec", []):
        benches[spec["about"]] = spec["figure"].split(".")[0]
    return benches


def with_simulated(rows, benches):
    """The table with a column that says what each row simulated."""
    out = [rows[0] + ["Simulated"]]
    for cells in rows[1:]:
        if cells[0] not in benches:
            raise RecordError(f"row '{cells[0]}' is in no configuration")
        bench = benches[cells[0]]
        if bench not in SIMULATED:
            raise RecordError(f"bench {bench} of row '{cells[0]}' has no description")
        out.append(cells + [SIMULATED[bench]])
    return out


def markdown_table(rows):
    lines = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    lines += ["| " + " | ".join(cells) + " |" for cells in rows[1:]]
    return "\n".join(lines)


# PLOTS

def run_folder(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        raise RecordError(f"{path}: no run folder")
    return path


def plot_spectrum(run, corner, out):
    record = read(os.path.join(run_folder(run, "sndr", corner), "spectrum.txt"))
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.semilogx(column(record, "frequency_hz"), column(record, "power_dbfs"), linewidth=0.6)
    axes.axvline(24e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, out)


def plot_levels(run, out):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner in CORNERS:
        record = read(os.path.join(run_folder(run, "sndr", corner), "levels.txt"))
        axes.plot(column(record, "amplitude_dbfs"), column(record, "sndr_db"), marker="o", label=corner)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 24 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    save(figure, out)


def plot_tuning(run, out):
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(9, 3.2), sharey=True)
    for axes, corner in zip(panels, CORNERS):
        record = read(os.path.join(run_folder(run, "tune", corner), "trace.txt"))
        searches = column(record, "run")
        steps = column(record, "step")
        rcs = column(record, "rc")
        for search in sorted(set(searches)):
            points = [(step, rc) for step, rc, number in zip(steps, rcs, searches) if number == search]
            axes.plot(*zip(*points), linewidth=0.6, marker=".")
        axes.axhspan(0.97, 1.03, color="grey", alpha=0.2)
        axes.set_title(corner)
        axes.set_xlabel("measurement")
        axes.grid(True, linewidth=0.3)
    panels[0].set_ylabel("RC / nominal")
    save(figure, out)


def plot_loop_gain(run, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        folder = run_folder(run, "ota1_loop", corner)
        for code in (0, 15):
            record = read(os.path.join(folder, f"loop_gain_rcode{code}.txt"))
            frequency = column(record, "frequency")
            label = f"{corner}, rcode {code}"
            magnitude.semilogx(frequency, column(record, "tdb"), linewidth=0.8, label=label)
            phase.semilogx(frequency, column(record, "tph"), linewidth=0.8, label=label)
    magnitude.axhline(0, color="grey", linewidth=0.6)
    magnitude.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    magnitude.legend(fontsize=6, ncol=2)
    save(figure, out)


# INPUT NOISE OF INT1
# The white floor is the lowest density of the record, which must lie above the
# band; the flicker part is what the density has above that floor.
BAND = (20.0, 24e3)


def noise_fit(frequency, density):
    """White floor (V/rtHz), flicker corner (Hz), in-band rms and its flicker part (V)."""
    points = [(f, d * d) for f, d in zip(frequency, density) if f >= BAND[0]]
    if len(points) < 3 or points[0][0] > BAND[0] * 1.001:
        raise RecordError("noise record does not start at 20 Hz")
    if points[-1][0] < BAND[1]:
        raise RecordError("noise record ends below 24 kHz")
    floor_frequency, floor = min(points, key=lambda point: point[1])
    if floor_frequency <= BAND[1]:
        raise RecordError("noise record shows no white floor above the band")
    if points[0][1] <= 2 * floor:
        raise RecordError("noise record shows no flicker part")
    corner = next(f0 * (f1 / f0) ** (math.log(p0 / (2 * floor)) / math.log(p0 / p1))
                  for (f0, p0), (f1, p1) in zip(points, points[1:]) if p1 <= 2 * floor)
    inband = 0.0
    for (f0, p0), (f1, p1) in zip(points, points[1:]):
        if f0 >= BAND[1]:
            break
        inband += power_law_integral(f0, p0, f1, p1, min(f1, BAND[1]))
    flicker = inband - floor * (BAND[1] - BAND[0])
    return math.sqrt(floor), corner, math.sqrt(inband), math.sqrt(flicker)


def power_law_integral(f0, p0, f1, p1, top):
    """Integral from f0 to top of the power law through (f0, p0) and (f1, p1)."""
    k = math.log(p1 / p0) / math.log(f1 / f0)
    if abs(k + 1) < 1e-9:
        return p0 * f0 * math.log(top / f0)
    return p0 * f0 / (k + 1) * ((top / f0) ** (k + 1) - 1)


def noise_summary(run):
    summary = {}
    for corner in CORNERS:
        record = read(os.path.join(run_folder(run, "sndr", corner), "int1_noise.txt"))
        frequency = column(record, "frequency")
        density = column(record, "density")
        summary[corner] = (frequency, density) + noise_fit(frequency, density)
    return summary


def plot_noise(summary, out):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, (frequency, density, white, *_) in summary.items():
        line, = axes.loglog(frequency, [d * 1e9 for d in density], linewidth=0.9, label=corner)
        floor_at = frequency[density.index(white)]
        flicker = [(f, math.sqrt(d * d - white * white) * 1e9) for f, d in zip(frequency, density)
                   if f < floor_at and d > 1.05 * white]
        axes.loglog(*zip(*flicker), color=line.get_color(), linestyle=":", linewidth=0.8)
        axes.axhline(white * 1e9, color=line.get_color(), linestyle="--", linewidth=0.5)
    axes.axvspan(*BAND, color="grey", alpha=0.1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    save(figure, out)


def noise_table(summary):
    rows = [["corner", "at 20 Hz (nV/rtHz)", "at 1 kHz (nV/rtHz)", "white floor (nV/rtHz)",
             "flicker corner (kHz)", "in-band rms (uV)", "of which flicker (uV)"]]
    for corner, (frequency, density, white, knee, inband, flicker) in summary.items():
        at_1k = min(zip(frequency, density), key=lambda point: abs(math.log(point[0] / 1e3)))[1]
        rows.append([corner, f"{density[0] * 1e9:.0f}", f"{at_1k * 1e9:.0f}", f"{white * 1e9:.0f}",
                     f"{knee / 1e3:.1f}", f"{inband * 1e6:.1f}", f"{flicker * 1e6:.1f}"])
    return markdown_table(rows)


def save(figure, out):
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


# DATASHEET

def worst_corner(rows):
    """Corner of the lowest peak SNDR, from the sndr row's Where cell."""
    for cells in rows[1:]:
        if cells[0].startswith("model after tuning: peak SNDR"):
            where = cells[4]
            for corner in CORNERS:
                if where.startswith(corner):
                    return corner
            raise RecordError(f"sndr row names no corner: '{where}'")
    raise RecordError("no sndr row in the sign-off table")


def write(args):
    os.makedirs(args.out, exist_ok=True)
    model = read_table(os.path.join(args.run, "spec", "table.md"))
    core = read_table(os.path.join(args.core, "spec", "table.md"))
    corner = worst_corner(model)
    noise = noise_summary(args.run)

    plots = {
        "spectrum.png": lambda out: plot_spectrum(args.run, corner, out),
        "sndr_levels.png": lambda out: plot_levels(args.run, out),
        "tuning.png": lambda out: plot_tuning(args.run, out),
        "ota1_loop_gain.png": lambda out: plot_loop_gain(args.run, out),
        "int1_noise.png": lambda out: plot_noise(noise, out),
    }
    for name, draw in plots.items():
        draw(os.path.join(args.out, name))

    text = TEMPLATE.format(
        run=args.label,
        model_table=markdown_table(with_simulated(model, spec_benches(args.config))),
        core_table=markdown_table(with_simulated(core, spec_benches(args.core_config))),
        noise_table=noise_table(noise),
        corner=corner,
    )
    with open(os.path.join(args.out, "datasheet.md"), "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.join(args.out, 'datasheet.md')}")


TEMPLATE = """# mekrctune datasheet

This file is generated by `make datasheet` (measure/datasheet.py) from the
sign-off tables and run folders of {run}. Edit the generator, not this file.

mekrctune is a second-order, single-bit, continuous-time delta-sigma modulator
on IHP SG13G2 with in-situ RC time-constant tuning. It samples at 6.144 MHz,
converts a 24 kHz band at OSR 128 and has a full scale of ±1.0 V differential
from a 1.0 V reference. It runs from 1.08 to 1.32 V between -20 and 100 C.

## Sign-off rows

Typical is tt, 1.2 V, 27 C; slow is ss, 1.08 V, -20 C; fast is ff, 1.32 V,
100 C. The Status column is the sign-off's own word, which says "on the
schematic" for every row of a configuration in which some block has no
layout. The Simulated column says what the row's bench simulated. Model rows
come from the real-number model, whose parameters are block simulations at the
same corner, with the same extracted first integrator; their thermal term is an
estimate from .noise. Every figure below comes from the same run.

{model_table}

The drawn first integrator, simulated from its extracted layout:

{core_table}

## Curves

Model output spectrum at peak SNDR, at the corner with the lowest peak SNDR
({corner}), after tuning from the worst start (model):

![spectrum](spectrum.png)

SNDR in 24 kHz against input amplitude after tuning (model):

![SNDR against level](sndr_levels.png)

RC of the first integrator after each tuning measurement, for every start and
detector offset combination (model, banks read from the schematics); the band
is the specification's 3 %:

![tuning](tuning.png)

Input-referred noise of the first integrator with its input resistors and its
loads (extracted int1, .noise at rcode 7 and ccode 7, an estimate). Dashed lines
are the white floor, the lowest density of each record, and dotted lines the
flicker part above it. The shaded band is 20 Hz to 24 kHz, over which the
in-band rms is integrated; the flicker corner is where the density is the
floor's times the square root of two:

![int1 input noise](int1_noise.png)

{noise_table}

OTA1 differential loop gain with its integrator load at both extreme codes,
read by double injection at the OTA gates (extracted int1):

![OTA1 loop gain](ota1_loop_gain.png)

First integrator layout (drawn in Magic, layout/int1.tcl):

![int1 layout](int1.png)
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/mekrctune")
    parser.add_argument("--core", default="build/signoff/int1")
    parser.add_argument("--config", default="signoff/mekrctune.toml")
    parser.add_argument("--core-config", default="signoff/int1.toml")
    parser.add_argument("--label", required=True)
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    try:
        write(args)
    except (RecordError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
