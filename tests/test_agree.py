import math
import os

import pytest

from measure import agree, detect, wrdata

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def idle_loop(cycles, step=0.25, offset=0.0):
    """x1 and bits (+1 high) of a loop idling in ++--, x1 rising while bs is high."""
    pattern = [1, 1, -1, -1]
    bits = [pattern[k % 4] for k in range(cycles)]
    x1 = [offset]
    for k in range(1, cycles):
        x1.append(x1[-1] + step * bits[k] if bits[k] == bits[k - 1] else x1[-1])
    return x1, bits


# TRANSISTOR RECORD

def test_falling_edge_samples_of_the_record():
    x1, x2, bits = agree.falling_edges(wrdata.read(os.path.join(CASES, "agree_cycles.txt")))
    assert x1 == [0.0, 0.25, 0.25, 0.0, 0.0, 0.25, 0.25, 0.0]
    assert x2 == pytest.approx([0.01 * k for k in range(8)])
    assert bits == [1, 1, -1, -1, 1, 1, -1, -1]
    assert detect.rms(detect.gated_increments(x1, bits)) == pytest.approx(0.25)


def test_garbled_transistor_record_fails(tmp_path):
    path = tmp_path / "cycles.txt"
    path.write_text("time x1 x2 bsn\n1e-6 0.1 0.0 zero\n")
    with pytest.raises(wrdata.RecordError):
        agree.falling_edges(wrdata.read(str(path)))


# SIGMA

def test_plain_sigma_known_answer():
    assert agree.plain_sigma([0.125, -0.125] * 10) == pytest.approx(0.125)
    assert agree.plain_sigma([0.5 + 0.125, 0.5 - 0.125] * 10) == pytest.approx(0.125)
    x1, _ = idle_loop(96)
    # ++-- holds x1 at two levels 0.25 apart for equal times
    assert agree.plain_sigma(x1) == pytest.approx(0.125)


def test_plain_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        agree.plain_sigma([0.1])


def test_sigma_error_in_both_orders():
    assert agree.sigma_error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert agree.sigma_error_pct(1.0, 1.1) == pytest.approx(100 / 11)
    assert agree.sigma_error_pct(0.5, 1.0) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        agree.sigma_error_pct(1.0, 0.0)
    with pytest.raises(ValueError):
        agree.sigma_error_pct(1.0, float("nan"))


# START STATE

def test_start_index_takes_the_first_low_bit_after_settling():
    bits = [-1, -1, 1, 1, 1, -1, 1]
    assert agree.start_index(bits, 2, -1) == 5
    assert agree.start_index(bits, 2, 1) == 2
    with pytest.raises(ValueError):
        agree.start_index(bits, 6, -1)


# MODEL RECORD

def test_model_record_reads():
    x1, x2, bits = agree.read_model_record(os.path.join(CASES, "agree_model.txt"))
    assert x1 == [0.1, 0.35, 0.1, -0.15]
    assert x2 == [-0.02, -0.01, 0.0, 0.01]
    assert bits == [-1, -1, 1, 1]


@pytest.mark.parametrize("name", ["agree_model_garbled.txt", "agree_model_short.txt",
                                  "agree_model_bad_bit.txt", "agree_absent.txt"])
def test_bad_model_record_fails(name):
    with pytest.raises(wrdata.RecordError):
        agree.read_model_record(os.path.join(CASES, name))


def test_empty_model_record_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(wrdata.RecordError):
        agree.read_model_record(str(path))


# COMPARISON

def test_compare_equal_runs():
    x1, bits = idle_loop(100)
    figures = agree.compare((x1, bits), (x1, bits))
    assert figures["sigma_error_pct"] == 0
    assert figures["sigma_halves_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["inc_rms_transistor_v"] == pytest.approx(0.25)
    assert figures["inc_rms_model_v"] == pytest.approx(0.25)


def test_compare_catches_a_model_off_by_five_percent_either_way():
    x1, bits = idle_loop(100)
    high, _ = idle_loop(100, step=0.25 * 1.05, offset=0.3)
    low, _ = idle_loop(100, step=0.25 / 1.05)
    assert agree.compare((x1, bits), (high, bits))["sigma_error_pct"] == pytest.approx(5.0)
    assert agree.compare((x1, bits), (low, bits))["sigma_error_pct"] == pytest.approx(100 * (1 - 1 / 1.05))
    assert agree.compare((high, bits), (x1, bits))["inc_rms_model_v"] == pytest.approx(0.25)
    assert agree.compare((high, bits), (x1, bits))["inc_rms_transistor_v"] == pytest.approx(0.2625)


def test_compare_needs_the_whole_window():
    x1, bits = idle_loop(50)
    with pytest.raises(ValueError):
        agree.compare((x1, bits), (x1, bits))


def test_sigma_halves_shows_a_pattern_change():
    first, bits_first = idle_loop(48)
    alternating = [0.0625 * (-1) ** k for k in range(48)]
    record = first + alternating
    bits = bits_first + [1 if k % 2 else -1 for k in range(48)]
    figures = agree.compare((record, bits), (record, bits))
    assert figures["sigma_halves_pct"] == pytest.approx(50.0)
    assert math.isfinite(figures["inc_rms_transistor_v"])
