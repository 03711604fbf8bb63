import itertools
import re
import subprocess
from pathlib import Path

import pytest

from model import params, tune

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "model" / "nominal.params"

# Start states of the muted loop (x1, x2 differential, V), which set its idle pattern
X1_STARTS = [-0.4, -0.2, 0.0, 0.2, 0.4]
X2_STARTS = [-0.3, -0.1, 0.1, 0.3]
CASES = [(rc, x1, x2) for rc in (0.9, 1.1) for x1, x2 in itertools.product(X1_STARTS, X2_STARTS)]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("start_states") / "tune.vvp"
    tune.compile_bench("tb_tune.sv", ROOT / "rtl", vvp)
    return vvp


def first_decision(vvp, r_scale, x1, x2):
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={NOMINAL}", f"+r_scale={r_scale:.9f}",
                          f"+x1_init={x1}", f"+x2_init={x2}", "+seed=7", "+limit=400"],
                         capture_output=True, text=True)
    found = re.search(r"^decision fast (\d) slow (\d) at codes (\d+) (\d+)$", run.stdout, re.M)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or not found:
        raise RuntimeError(f"no decision: {run.stdout[-1000:]}{run.stderr}")
    return int(found.group(1)), int(found.group(2)), int(found.group(3)), int(found.group(4))


# The first measurement runs at the codes the search tries first, so the die's R
# is scaled to put RC at 0.9 or 1.1 of nominal there. The detector must flag the
# same direction from every start state (design review, finding 1).
@pytest.mark.parametrize("rc, x1, x2", CASES)
def test_first_decision_from_start_state(bench, rc, x1, x2):
    table = params.read(NOMINAL)
    _, _, rcode, ccode = first_decision(bench, 1.0, 0.0, 0.0)
    r_scale = rc * tune.TAU1 / (table[f"r1_{rcode}"] * table[f"c1_{ccode}"])
    fast, slow, rcode_run, ccode_run = first_decision(bench, r_scale, x1, x2)
    assert (rcode_run, ccode_run) == (rcode, ccode)
    assert (fast, slow) == ((1, 0) if rc < 1 else (0, 1))
