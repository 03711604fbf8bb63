import os
import subprocess
import sys

import pytest

from measure import bitstream, detect, startup, wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def first_order_bits(level, count):
    """Bitstream of an ideal first-order modulator, mean equal to level."""
    state, bits = 0.0, []
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        bits.append(bit)
        state += level - bit
    return bits


# SINC2 MEAN

def test_sinc2_weights_are_triangular():
    assert bitstream.sinc2_weights(8) == [1, 2, 3, 4, 4, 3, 2, 1]


def test_sinc2_mean_of_known_level():
    bits = first_order_bits(0.4, 32 + 256)
    assert bitstream.sinc2_mean(bits, 32, 256) == pytest.approx(0.4, abs=0.002)


def test_sinc2_mean_catches_unipolar_bits_and_swapped_sign():
    bits = first_order_bits(0.4, 288)
    unipolar = [(b + 1) // 2 for b in bits]
    assert bitstream.error_pct_fs(bitstream.sinc2_mean(unipolar, 32, 256), 0.4) > 20
    inverted = [-b for b in bits]
    assert bitstream.error_pct_fs(bitstream.sinc2_mean(inverted, 32, 256), 0.4) > 70


def test_sinc2_mean_skips_settling_cycles():
    bits = [-1] * 32 + [1] * 256
    assert bitstream.sinc2_mean(bits, 32, 256) == 1.0
    assert bitstream.sinc2_mean(bits, 0, 256) < 0.99


def test_sinc2_mean_needs_whole_window():
    with pytest.raises(ValueError):
        bitstream.sinc2_mean([1] * 200, 32, 256)


def test_error_is_symmetric_in_percent():
    assert bitstream.error_pct_fs(0.41, 0.4) == pytest.approx(1.0)
    assert bitstream.error_pct_fs(0.39, 0.4) == pytest.approx(1.0)


# RECORDS

def test_record_reads_columns():
    columns = wrdata.read(os.path.join(CASES, "bits_level_0p4.txt"))
    assert len(wrdata.column(columns, "bsn")) == 288


def test_missing_record_fails():
    with pytest.raises(wrdata.RecordError):
        wrdata.read(os.path.join(CASES, "no_such_record.txt"))


def test_garbled_record_fails():
    with pytest.raises(wrdata.RecordError):
        wrdata.read(os.path.join(CASES, "bits_garbled.txt"))


def test_record_without_header_fails():
    with pytest.raises(wrdata.RecordError):
        wrdata.read(os.path.join(CASES, "bits_no_header.txt"))


def run_figure(module, record, *extra):
    env = dict(os.environ, SIGNOFF_DIR=CASES, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", module, "--record", record, *extra],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_loop_dc_script_prints_figure():
    result = run_figure("measure.loop_dc", "bits_level_0p4.txt")
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["error_pct_fs"]) < 0.2


def test_loop_dc_script_fails_on_garbled_record():
    result = run_figure("measure.loop_dc", "bits_garbled.txt")
    assert result.returncode != 0
    assert "error_pct_fs" not in result.stdout


# START-UP

def test_valid_cycles_counts_until_last_invalid():
    levels = [0.5] * 7 + [1.0, 0.0] * 30
    x1 = [0.1] * len(levels)
    assert startup.valid_cycles(levels, x1, x1, 0.6, 40) == 7


def test_valid_cycles_sees_late_saturation_in_either_integrator():
    levels = [1.0, 0.0] * 40
    x1 = [0.1] * 80
    x2 = list(x1)
    x1[12] = 0.9
    x2[5] = -0.9
    assert startup.valid_cycles(levels, x1, x2, 0.6, 40) == 13
    x1[12], x2[20] = 0.1, -0.9
    assert startup.valid_cycles(levels, x1, x2, 0.6, 40) == 21


def test_valid_cycles_never_when_not_held():
    levels = [0.5] * 50 + [1.0] * 10
    x1 = [0.0] * 60
    assert startup.valid_cycles(levels, x1, x1, 0.6, 40) == startup.NEVER


# DETECTOR FLAG

def test_flag_cycles_right_direction():
    fast = [0] * 150 + [1] * 10
    slow = [0] * 160
    assert detect.flag_cycles(fast, slow, True) == 150
    assert detect.flag_cycles(slow, fast, False) == 150


def test_flag_cycles_wrong_first_decision():
    fast = [0] * 150 + [1] * 10
    slow = [0] * 100 + [1] * 60
    assert detect.flag_cycles(fast, slow, True) == detect.NEVER
    assert detect.flag_cycles(fast, slow, False) == 100


def test_flag_cycles_none():
    assert detect.flag_cycles([0] * 50, [0] * 50, True) == detect.NEVER


# GATED INCREMENT

def test_gated_increments_follow_equal_bits():
    x1 = [0.0, 0.25, 0.5, 0.25, 0.0, -0.25]
    bits = [1, 1, 1, -1, -1, -1]
    assert detect.gated_increments(x1, bits) == [0.25, 0.25, -0.25, -0.25]


def test_gated_increments_none_in_alternation():
    assert detect.gated_increments([0.0, 0.1, 0.0, 0.1], [1, -1, 1, -1]) == []
    with pytest.raises(ValueError):
        detect.rms(detect.gated_increments([0.0, 0.1, 0.0], [1, -1, 1]))


def test_increment_ratio_of_known_pattern():
    # ++-- idle with 0.25 V steps and a swing that the changing periods add
    x1, bits, level = [], [], 0.0
    for k in range(40):
        bit = 1 if (k // 2) % 2 == 0 else -1
        bits.append(bit)
        x1.append(level)
        level += 0.25 * bit
    increments = detect.gated_increments(x1, bits)
    assert detect.rms(increments) / 0.25 == pytest.approx(1.0)
    assert detect.rms(increments) / 0.125 == pytest.approx(2.0)
