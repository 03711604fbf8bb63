import random

import pytest

from measure import bitstream


def second_order_bits(level, first, second, count):
    """Bitstream of an ideal second-order loop, NTF (1 - z^-1)^2, from a given start state."""
    bits = []
    for _ in range(count):
        bit = 1 if second >= 0 else -1
        bits.append(bit)
        second += first - 2 * bit
        first += level - bit
    return bits


# ESTIMATOR FLOOR OF LOOP_DC
# loop_dc reads 32 settling cycles and a 256-cycle sinc2 window, whose integer
# weights sum to 16,512. Where the start state places the bit pattern under the
# window moves an ideal loop's reading by up to 0.0315 % FS at +-0.4 FS. A
# transistor run that reads inside this band is as close to its input as the
# estimator can tell.

@pytest.mark.parametrize("level", [0.4, -0.4, 0.0])
def test_ideal_loop_reads_within_the_window_floor(level):
    rng = random.Random(1)
    errors = []
    for _ in range(200):
        bits = second_order_bits(level, rng.uniform(-1, 1), rng.uniform(-1, 1), 32 + 256)
        mean = bitstream.sinc2_mean(bits, 32, 256)
        errors.append(bitstream.error_pct_fs(mean, level))
    assert max(errors) <= 0.0315


def test_ideal_loop_floor_is_reached_at_04_fs():
    rng = random.Random(1)
    readings = set()
    for _ in range(200):
        bits = second_order_bits(0.4, rng.uniform(-1, 1), rng.uniform(-1, 1), 32 + 256)
        readings.add(round(bitstream.sinc2_mean(bits, 32, 256), 6))
    assert readings == {0.399709, 0.39983, 0.399952, 0.400073, 0.400194, 0.400315}
