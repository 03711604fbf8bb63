import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "return_ratio.sp"

# The deck's loop: inverting gain a0 with a pole at fp, series source rs into a
# forward node loaded by cl and rl (the .param line of the deck).
A0, FP, RS, CL, RL = 1000.0, 100e3, 5e3, 1e-12, 100e3


def closed_form(frequency):
    load = 1 / (1 / RL + 2j * math.pi * frequency * CL)
    return A0 / (1 + 1j * frequency / FP) * load / (RS + load)


def phase_margin(frequency, gain):
    magnitude = numpy.abs(gain)
    k = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0][0]
    share = (0 - math.log(magnitude[k])) / (math.log(magnitude[k + 1]) - math.log(magnitude[k]))
    phase = numpy.unwrap(numpy.angle(gain[k:k + 2]))
    return 180 + math.degrees(phase[0] + share * (phase[1] - phase[0]))


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    folder = tmp_path_factory.mktemp("return_ratio")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = numpy.loadtxt(folder / "return_ratio.txt", skiprows=1)
    frequency = data[:, 0]
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def test_double_injection_recovers_the_closed_form(record):
    frequency, double, _ = record
    expected = numpy.array([closed_form(f) for f in frequency])
    assert numpy.max(numpy.abs(double / expected - 1)) < 1e-6


def test_voltage_injection_alone_misreads_this_loop(record):
    frequency, _, voltage = record
    expected = numpy.array([closed_form(f) for f in frequency])
    assert numpy.max(numpy.abs(voltage / expected - 1)) > 0.5
    assert abs(phase_margin(frequency, voltage) - phase_margin(frequency, expected)) > 20


def test_phase_margin_of_the_double_injection(record):
    frequency, double, _ = record
    expected = numpy.array([closed_form(f) for f in frequency])
    assert phase_margin(frequency, double) == pytest.approx(phase_margin(frequency, expected), abs=0.01)
