import json
import math
import os
import re
import shutil
import subprocess
import sys

FLOW_DIR = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(r"^slack (\S+) (setup|hold) (\S+)$")
DRC_METRIC = "detailedroute__route__drc_errors"
LIBRARIES = {
    "SLOW_LIB": "lib/sg13g2_stdcell_slow_1p08V_125C.lib",
    "FAST_LIB": "lib/sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


# REPORTS

def read_route_violations(metrics_text, drc_report_text):
    """Violations left by the detailed router: its metric and its report must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics: {error}") from None
    if DRC_METRIC not in metrics:
        raise FlowError(f"route metrics: no {DRC_METRIC}")
    counted = metrics[DRC_METRIC]
    if not isinstance(counted, int) or counted < 0:
        raise FlowError(f"route metrics: {DRC_METRIC} = {counted!r}")
    listed = sum(1 for line in drc_report_text.splitlines() if line.startswith("violation type:"))
    if listed != counted:
        raise FlowError(f"route report lists {listed} violations, its metric {counted}")
    return counted


def read_check_setup(sta_text):
    """Findings of check_setup, printed between its two marks; missing marks raise."""
    lines = sta_text.splitlines()
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise FlowError("no check_setup marks in the timing run") from None
    return [line for line in lines[begin + 1:end] if line.strip()]


def read_slacks(sta_text):
    """Setup and hold slack of each corner, in ns, from 'slack CORNER KIND VALUE' lines."""
    slacks = {}
    for line in sta_text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"garbled slack line: {line!r}")
        corner, kind, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"slack line {line!r}: not a number") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"slack line {line!r}: no timed path")
        if (corner, kind) in slacks:
            raise FlowError(f"{corner} {kind} slack printed twice")
        slacks[(corner, kind)] = slack
    missing = [f"{corner} {kind}" for corner in CORNERS for kind in ("setup", "hold")
               if (corner, kind) not in slacks]
    if missing:
        raise FlowError(f"slack missing: {', '.join(missing)}")
    return slacks


def worst(slacks, kind):
    return min(slacks[(corner, kind)] for corner in CORNERS)


# FLOW

def require(path, may_be_empty=False):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file")
    if not may_be_empty and os.path.getsize(path) == 0:
        raise FlowError(f"{path}: empty")
    return path


def read_text(path, may_be_empty=False):
    with open(require(path, may_be_empty)) as handle:
        return handle.read()


def run(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.readlines()[-20:]
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), log {log}:\n{''.join(tail)}")


def main():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"FLOW_HOME ({flow_home!r}) holds no stock flow")
    out = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join("build", "logic_flow")))
    work = os.path.join(out, "orfs")
    os.makedirs(out, exist_ok=True)

    # The flow rebuilds only what is older than its inputs, so a stale run could
    # stand in for this one.
    shutil.rmtree(work, ignore_errors=True)

    # The stock flow up to its final report. Its own 'make lvs' fails as
    # installed, so LVS is left out here.
    # Under 'make test' the outer make's jobserver and -O reach this one through
    # MAKEFLAGS, and the stock flow's floorplan rules then race, so they are cleared.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["NUM_CORES"] = "2"
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW_DIR}/config.mk", f"WORK_HOME={work}",
         "finish"], os.path.join(out, "flow.log"), environment)

    design = os.path.join("ihp-sg13g2", "rctune", "base")
    results = os.path.join(work, "results", design)
    # The router leaves its report empty when no violation is left.
    violations = read_route_violations(
        read_text(os.path.join(work, "logs", design, "5_2_route.json")),
        read_text(os.path.join(work, "reports", design, "5_route_drc.rpt"), may_be_empty=True))

    platform = os.path.join(flow_home, "platforms", "ihp-sg13g2")
    environment = dict(os.environ,
                       FINAL_ODB=os.path.join(results, "6_final.odb"),
                       FINAL_SPEF=os.path.join(results, "6_final.spef"),
                       RCTUNE_SDC=os.path.join(FLOW_DIR, "rctune.sdc"),
                       **{name: os.path.join(platform, path) for name, path in LIBRARIES.items()})
    for name in ("FINAL_ODB", "FINAL_SPEF", "SLOW_LIB", "FAST_LIB"):
        require(environment[name])
    sta_log = os.path.join(out, "sta.log")
    run(["openroad", "-exit", "-no_init", os.path.join(FLOW_DIR, "sta.tcl")], sta_log, environment)
    sta_text = read_text(sta_log)
    findings = read_check_setup(sta_text)
    if findings:
        raise FlowError("check_setup:\n" + "\n".join(findings))
    slacks = read_slacks(sta_text)

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for kind in ("setup", "hold"):
            print(f"{kind}_slack_{corner}_ns = {slacks[(corner, kind)]:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
