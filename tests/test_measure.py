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

SETTLED = startup.Window(swing=0.6, cm_low=0.45, cm_high=0.65, split=0.8)


def settled_record(count):
    """A loop that works from the first cycle: clean bits, both outputs near 0.55 V."""
    return {
        "bsn": [1.0, 0.0] * (count // 2),
        "x1": [0.1] * count,
        "x2": [-0.05] * count,
        "x1cm": [0.55] * count,
        "x2cm": [0.55] * count,
        "split": [1.0] * count,
    }


def test_valid_cycles_counts_until_last_invalid():
    record = settled_record(68)
    record["bsn"][:7] = [0.5] * 7
    assert startup.valid_cycles(record, SETTLED, 40) == 7


def test_valid_cycles_sees_late_saturation_in_either_integrator():
    record = settled_record(80)
    record["x1"][12] = 0.9
    record["x2"][5] = -0.9
    assert startup.valid_cycles(record, SETTLED, 40) == 13
    record["x1"][12], record["x2"][20] = 0.1, -0.9
    assert startup.valid_cycles(record, SETTLED, 40) == 21


def test_valid_cycles_never_when_not_held():
    record = settled_record(60)
    record["bsn"][:50] = [0.5] * 50
    assert startup.valid_cycles(record, SETTLED, 40) == startup.NEVER


def test_outputs_on_the_rail_are_invalid():
    # both outputs at 0.01 V read as zero differential
    record = settled_record(80)
    record["x1"][:9] = [0.0] * 9
    record["x1cm"][:9] = [0.01] * 9
    cycle = {name: record[name][0] for name in startup.COLUMNS}
    assert not startup.valid(cycle, SETTLED)
    assert startup.valid_cycles(record, SETTLED, 40) == 9


def test_cm_window_edges():
    cycle = {name: values[0] for name, values in settled_record(2).items()}
    for level, expected in [(0.45, True), (0.65, True), (0.449, False), (0.651, False)]:
        assert startup.valid(dict(cycle, x2cm=level), SETTLED) is expected


def test_comparator_that_does_not_split_is_invalid():
    record = settled_record(80)
    record["split"][:4] = [0.05, 0.3, 0.6, 0.8]
    cycle = {name: record[name][0] for name in startup.COLUMNS}
    assert not startup.valid(cycle, SETTLED)
    assert startup.valid_cycles(record, SETTLED, 40) == 4
    record["split"][3] = 0.81
    assert startup.valid_cycles(record, SETTLED, 40) == 3


@pytest.mark.parametrize("early, late, cm, decision", [
    (("x1cm", 0.2), ("split", 0.1), 5, 17),
    (("split", 0.1), ("x1cm", 0.2), 17, 5),
    (("x1cm", 0.7), ("x2cm", 0.3), 17, 0),
    (("x2cm", 0.3), ("x1cm", 0.7), 17, 0),
])
def test_worst_of_unequal_starts_is_taken(early, late, cm, decision):
    record = settled_record(80)
    record[early[0]][:5] = [early[1]] * 5
    record[late[0]][:17] = [late[1]] * 17
    assert startup.valid_cycles(record, SETTLED, 40) == 17
    by_check = startup.settle_by_check(record, SETTLED, 40)
    assert by_check == {"level": 0, "swing": 0, "cm": cm, "decision": decision}


def test_columns_of_unequal_length_fail():
    record = settled_record(80)
    record["split"] = record["split"][:-1]
    with pytest.raises(ValueError):
        startup.valid_cycles(record, SETTLED, 40)


def test_startup_script_known_answer():
    result = run_figure("measure.startup", "startup_slow_cm.txt")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["valid_cycles"]) == 6
    assert float(figures["cm_cycles"]) == 6
    assert float(figures["decision_cycles"]) == 5
    assert float(figures["level_cycles"]) == 0
    assert float(figures["x1cm_min_v"]) == pytest.approx(0.551)


@pytest.mark.parametrize("record", ["startup_no_split.txt", "startup_garbled.txt",
                                    "no_such_record.txt"])
def test_startup_script_fails_on_bad_record(record):
    result = run_figure("measure.startup", record)
    assert result.returncode != 0
    assert "valid_cycles" not in result.stdout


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
