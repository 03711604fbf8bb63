import concurrent.futures
import math
import os
import sys
from pathlib import Path

from model import detref, params

SIGMAS = 3
LOW = 0.98          # increment of the large-RC run, of the tap centre
HIGH = 1.02


def decision(found, name):
    """A registered decision printed by the deck, 0 or 1."""
    if name not in found:
        raise ValueError(f"no decision {name}")
    value = found[name]
    if value not in (0.0, 1.0):
        raise ValueError(f"decision {name} = {value} is neither 0 nor 1")
    return int(value)


def fit_line(points):
    """Least-squares slope and intercept of hold against increment."""
    if len({x for x, _ in points}) < 2:
        raise ValueError("a fit needs two distinct increments")
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in points)
             / sum((x - mean_x) ** 2 for x, _ in points))
    return slope, mean_y - slope * mean_x


def crossing(points, level):
    """Increment at which the fitted signal hold reaches level.

    The squarer output falls as the increment grows, so a slope that is not
    negative means the holds were read wrongly and is refused.
    """
    slope, intercept = fit_line(points)
    if not slope < 0:
        raise ValueError(f"signal hold rises with the increment (slope {slope:.4g} V/V)")
    return (level - intercept) / slope


def fast_edge(points_sf, hold_hi, offset_fast):
    """Increment above which hold_hi - hold_sf + offset_fast > 0 (fast registers)."""
    return crossing(points_sf, hold_hi + offset_fast)


def slow_edge(points_ss, hold_lo, offset_slow):
    """Increment below which hold_ss - hold_lo + offset_slow > 0 (slow registers)."""
    return crossing(points_ss, hold_lo - offset_slow)


def rc_pct(centre, increment):
    """RC against the one that gives the tap centre, for a given increment, %."""
    if not increment > 0:
        raise ValueError(f"edge at a non-positive increment {increment:.4g} V")
    return (centre / increment - 1) * 100


def cases(centre, sigma):
    """Label, increment and offsets (fast, slow) of each run, V."""
    return [
        ("centre", centre, 0.0, 0.0),
        ("low", LOW * centre, SIGMAS * sigma, -SIGMAS * sigma),
        ("high", HIGH * centre, -SIGMAS * sigma, SIGMAS * sigma),
    ]


def window(runs, centre, sigma):
    """Figures from the three runs, each (increment, figures as the deck printed them)."""
    for label in ("centre", "low", "high"):
        if label not in runs:
            raise ValueError(f"no run {label}")
    for label, (_, found) in runs.items():
        for key in detref.FIGURES:
            if key not in found or not math.isfinite(found[key]):
                raise ValueError(f"run {label}: no figure {key}")
    hold_hi = sum(found["hold_hi"] for _, found in runs.values()) / len(runs)
    hold_lo = sum(found["hold_lo"] for _, found in runs.values()) / len(runs)
    points_sf = [(increment, found["hold_sf"]) for increment, found in runs.values()]
    points_ss = [(increment, found["hold_ss"]) for increment, found in runs.values()]
    offset = SIGMAS * sigma

    fast_centre = decision(runs["centre"][1], "fast")
    slow_centre = decision(runs["centre"][1], "slow")
    return {
        "slow_at_low": decision(runs["low"][1], "slow"),
        "fast_at_high": decision(runs["high"][1], "fast"),
        "neither_at_centre": int(not fast_centre and not slow_centre),
        "window_mv": runs["centre"][1]["window_mv"],
        "avg_diff_pct": runs["centre"][1]["avg_diff_pct"],
        "rc_high_pct": rc_pct(centre, slow_edge(points_ss, hold_lo, -offset)),
        "rc_low_pct": rc_pct(centre, fast_edge(points_sf, hold_hi, -offset)),
    }


def measure(folder, header, netlist, vref):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params.spiceinit(folder)
    sigma_mv = params.dcomp(folder, header, netlist)["dcomp_sigma_mv"]
    taps = params.detector(folder, header, netlist)
    centre = detref.centre(taps["alpha_hi"], taps["alpha_lo"], vref)
    print(f"dcomp_sigma_mv = {sigma_mv:.4f}")
    print(f"centre_v = {centre:.6f}")

    # The three runs share no files, so they run at once, one ngspice thread each.
    def simulate(case):
        label, increment, offset_fast, offset_slow = case
        return detref.run(folder, f"det_window_{label}", header, netlist, increment, offset_fast, offset_slow)

    chosen = cases(centre, sigma_mv * 1e-3)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(chosen)) as pool:
        results = list(pool.map(simulate, chosen))
    runs = {}
    for (label, increment, offset_fast, offset_slow), found in zip(chosen, results):
        print(f"run {label}: increment {increment:.6f} V, offsets fast {offset_fast * 1e3:+.3f} slow "
              f"{offset_slow * 1e3:+.3f} mV: fast {found['fast']:.0f} slow {found['slow']:.0f}, holds hi "
              f"{found['hold_hi']:.6f} lo {found['hold_lo']:.6f} sf {found['hold_sf']:.6f} ss {found['hold_ss']:.6f} V")
        runs[label] = (increment, found)
    return window(runs, centre, sigma_mv * 1e-3)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VREF"])
        figures = measure(folder, header, netlist, vref)
    except (params.BenchError, KeyError, ValueError, OSError) as problem:
        print(f"det_window: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
