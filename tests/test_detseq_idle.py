"""detseq against a muted loop that idles in +-+- (design review case R1).

Compiles tests/tb_detseq_idle.sv with rtl/detseq.sv in Icarus and runs it once
for each start state in tests/cases/detseq_idle.txt.
"""
import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BENCH = os.path.join(ROOT, "tests", "tb_detseq_idle.sv")
RTL = os.path.join(ROOT, "rtl", "detseq.sv")

MIN_GATED = 16
MAX_SIG_CYCLES = 96 + 32
MAX_ALTERNATING = 4
CHECKS = 9          # PASS lines the testbench prints when every check passes

FIGURES = (
    "u_pct_fs", "x1_start", "x2_start",
    "gated_periods_without_hold", "equal_bit_periods_without_hold", "sig_cycles_without_hold",
    "gated_periods", "gate_pulses", "hold_pulses", "equal_bit_periods", "loop_repeats",
    "longest_alternating_run", "sig_cycles", "gated_increment_error",
)

FIGURE_LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")


class OutputError(Exception):
    pass


def read_figures(text):
    """Figures printed as "name = number"; a missing, repeated or garbled one raises."""
    figures = {}
    for line in text.splitlines():
        if " = " not in line:
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise OutputError(f"garbled figure line: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise OutputError(f"figure {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise OutputError(f"figure {name}: {value!r} is not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise OutputError(f"figures missing: {', '.join(missing)}")
    return figures


def read_cases(path):
    """Start states: a header line "case u x1 x2", then one case a line; # starts a comment."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0] != ["case", "u", "x1", "x2"]:
        raise ValueError(f"{path}: no header line 'case u x1 x2'")
    cases = []
    for fields in lines[1:]:
        if len(fields) != 4:
            raise ValueError(f"{path}: {' '.join(fields)!r} has {len(fields)} fields, 4 expected")
        name, u, x1, x2 = fields
        cases.append((name, float(u), float(x1), float(x2)))
    return cases


IDLE_CASES = read_cases(os.path.join(CASES, "detseq_idle.txt"))


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    vvp = str(tmp_path_factory.mktemp("detseq_idle") / "tb_detseq_idle.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-o", vvp, BENCH, RTL],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return vvp


def run_case(vvp, u, x1, x2):
    return subprocess.run(["vvp", "-n", vvp, f"+u={u!r}", f"+x1={x1!r}", f"+x2={x2!r}"],
                          capture_output=True, text=True, timeout=120)


def test_cases_hold_zero_input_and_a_residual():
    assert len(IDLE_CASES) >= 2
    assert any(u == 0 for _, u, _, _ in IDLE_CASES)
    assert any(u != 0 for _, u, _, _ in IDLE_CASES)


@pytest.mark.parametrize("name,u,x1,x2", IDLE_CASES, ids=[case[0] for case in IDLE_CASES])
def test_hold_breaks_alternating_idle(testbench, name, u, x1, x2):
    result = run_case(testbench, u, x1, x2)
    output = result.stdout + result.stderr
    figures = read_figures(result.stdout)

    # the testbench read the start state it was given
    assert figures["u_pct_fs"] == pytest.approx(100 * u, abs=1e-9)
    assert figures["x1_start"] == pytest.approx(x1, abs=1e-9)
    assert figures["x2_start"] == pytest.approx(x2, abs=1e-9)

    # without dac_hold the loop idles in +-+- and detseq gates nothing
    assert figures["sig_cycles_without_hold"] > 0
    assert figures["equal_bit_periods_without_hold"] == 0
    assert figures["gated_periods_without_hold"] == 0

    # with dac_hold the bits leave +-+- and enough periods are averaged in time
    assert figures["gated_periods"] >= MIN_GATED
    assert figures["gate_pulses"] == figures["gated_periods"]
    assert figures["hold_pulses"] >= 1
    assert figures["longest_alternating_run"] <= MAX_ALTERNATING
    assert 0 < figures["sig_cycles"] <= MAX_SIG_CYCLES
    assert figures["gated_increment_error"] < 1e-9

    # the testbench's own verdict
    lines = result.stdout.splitlines()
    failed = [line for line in lines if line.startswith("FAIL")]
    passed = [line for line in lines if line.startswith("PASS: ")]
    assert not failed, output
    assert len(passed) == CHECKS, output
    assert result.returncode == 0, output


def read_case_output(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_figures_of_a_whole_output():
    text = read_case_output("detseq_idle_garbled.txt").replace("= 4l", "= 41")
    assert read_figures(text)["gated_periods"] == 41


def test_garbled_figure_fails():
    with pytest.raises(OutputError):
        read_figures(read_case_output("detseq_idle_garbled.txt"))


def test_missing_figure_fails():
    with pytest.raises(OutputError):
        read_figures(read_case_output("detseq_idle_missing.txt"))


def test_repeated_or_malformed_figure_line_fails():
    text = read_case_output("detseq_idle_garbled.txt").replace("= 4l", "= 41")
    with pytest.raises(OutputError):
        read_figures(text + "gated_periods = 16\n")
    with pytest.raises(OutputError):
        read_figures(text.replace("hold_pulses = 11", "hold pulses = 11"))
    with pytest.raises(OutputError):
        read_figures("")
