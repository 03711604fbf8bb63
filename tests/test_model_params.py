import subprocess
from pathlib import Path

import pytest

from model import params

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
MODEL = ["mekrctune_model.sv", "integrator.sv", "banks.sv", "quantizer.sv", "detector.sv"]


@pytest.fixture(scope="module")
def model_vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("model") / "sndr.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(out), str(ROOT / "model" / "tb_sndr.sv")]
                   + [str(ROOT / "model" / name) for name in MODEL], check=True)
    return out


def run(vvp, path):
    return subprocess.run(["vvp", "-n", str(vvp), f"+params={path}", "+cycles=20"], capture_output=True, text=True)


def test_nominal_runs(model_vvp):
    result = run(model_vvp, ROOT / "model" / "nominal.params")
    assert result.returncode == 0 and "FATAL" not in result.stdout + result.stderr


@pytest.mark.parametrize("name", ["model_missing.params", "model_garbled.params", "model_garbled_number.params",
                                  "no_such_file.params"])
def test_bad_parameter_file_stops_the_model(model_vvp, name):
    result = run(model_vvp, CASES / name)
    assert result.returncode != 0 or "FATAL" in result.stdout + result.stderr


def test_reader_rejects_garbled_lines():
    with pytest.raises(ValueError):
        params.read(CASES / "model_garbled.params")
    with pytest.raises(ValueError):
        params.read(CASES / "model_garbled_number.params")
    assert "alpha_lo" not in params.read(CASES / "model_missing.params")


MISMATCH = """.param sg13g2_lv_nmos_delvto_mm  = 0.004
.param sg13g2_lv_pmos_delvto_mm  = 0.002
"""


def test_offset_sigma_known_answer():
    # pair 1 at 4 mV um over 4 um2 (2 mV) with sensitivity 1, latch at 0.5 over 1 um2
    # (4 mV x 0.5), pmos at 2 mV um over 4 um2 (1 mV) with sensitivity -1
    sizes = {"1": {"model": "sg13_lv_nmos", "w": "2u", "l": "2u"},
             "3": {"model": "sg13_lv_nmos", "w": "1u", "l": "1u"},
             "5": {"model": "sg13_lv_pmos", "w": "1u", "l": "2u", "m": "2"}}
    threshold = {0: 0.1, 1: 1.1, 2: 0.6, 3: -0.9}
    expected = (2 * (2.0 ** 2 + 2.0 ** 2 + 1.0 ** 2)) ** 0.5
    assert params.offset_sigma_mv(threshold, sizes, MISMATCH) == pytest.approx(expected, rel=1e-9)
    swapped = {0: 0.1, 1: 0.6, 2: 1.1, 3: -0.9}
    assert params.offset_sigma_mv(swapped, sizes, MISMATCH) != pytest.approx(expected, rel=1e-3)


def test_offset_sigma_needs_the_kit_figure():
    sizes = {k: {"model": "sg13_lv_nmos", "w": "1u", "l": "1u"} for k in "135"}
    with pytest.raises(params.BenchError):
        params.offset_sigma_mv({0: 0, 1: 1, 2: 1, 3: 1}, sizes, "nothing here")


def core_lines(codes=range(16), r=200e3, c=3.26e-12):
    return "\n".join(f"core {code} r1 {r * (1 + code / 30):.6g} c1 {c * (1 + code / 100):.6g}" for code in codes)


def test_core_rc_reads_every_code():
    table = params.core_rc("Doing analysis\n" + core_lines())
    assert table["r1_0"] == pytest.approx(200e3)
    assert table["r1_15"] == pytest.approx(300e3, rel=1e-5)
    assert table["c1_15"] == pytest.approx(3.26e-12 * 1.15, rel=1e-5)
    assert len(table) == 32


def test_core_rc_keeps_r_and_c_apart():
    line = "core 3 c1 3.3e-12 r1 210000"
    with pytest.raises(params.BenchError):
        params.core_rc(core_lines(range(3)) + "\n" + line + "\n" + core_lines(range(4, 16)))


@pytest.mark.parametrize("text", [core_lines(range(15)),
                                  core_lines().replace("core 9 r1 260000", "core 9 r1 nan"),
                                  core_lines().replace("core 4 r1", "core 4 r1 x"),
                                  ""])
def test_core_rc_rejects_missing_or_garbled(text):
    with pytest.raises(params.BenchError):
        params.core_rc(text)
