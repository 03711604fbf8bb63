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
