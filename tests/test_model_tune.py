from pathlib import Path

import pytest

from model import params, tune

CASES = Path(__file__).parent / "cases"


def test_rc_error_on_known_code_table():
    table = params.read(Path(__file__).parent.parent / "model" / "nominal.params")
    errors = []
    for line in (CASES / "model_codes.txt").read_text().splitlines():
        if line.startswith("#"):
            continue
        rcode, ccode, scale = line.split()
        rc = table[f"r1_{rcode}"] * table[f"c1_{ccode}"] * float(scale) ** 2
        errors.append(tune.rc_error_pct(rc))
    # design banks: R 0.75 + 0.58 k/15, C 0.945 + 0.11 k/15 of 200 kOhm and 3.26 pF, tau1 4 Ts
    base = 200e3 * 3.26e-12 / (4 * 162.76e-9)
    r = lambda k: 0.75 + 0.58 * k / 15
    c = lambda k: 0.945 + 0.11 * k / 15
    expected = [100 * (base * r(7) * c(8) - 1), 100 * (base * r(3) * c(12) * 1.0540925 ** 2 - 1),
                100 * (base * r(12) * c(2) * 0.9486833 ** 2 - 1), 100 * (base * r(15) * c(15) * 0.81 - 1)]
    assert errors == pytest.approx(expected, abs=1e-6)
    assert tune.worst(errors) == pytest.approx(expected[3], abs=1e-6)


def test_worst_keeps_sign_in_both_orders():
    assert tune.worst([1.0, -2.5, 2.0]) == -2.5
    assert tune.worst([-2.5, 1.0, 2.0]) == -2.5
    assert tune.worst([2.6, -2.5]) == 2.6
    assert tune.worst([-2.5, 2.6]) == 2.6


def test_unfinished_search_fails():
    with pytest.raises(RuntimeError):
        tune.parse_run("codes 8 8\ntimeout at codes 8 8\n")
    codes, final = tune.parse_run("codes 8 8\ncodes 12 8\nfinal 12 8\n")
    assert codes == [(8, 8), (12, 8)] and final == (12, 8)
