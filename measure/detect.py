import math

from . import bitstream, wrdata
from .figures import emit, main, record_path

NEVER = 9999


def flag_cycles(fast, slow, expect_fast):
    """Cycles until the first registered decision, or NEVER if it is wrong or absent."""
    if len(fast) != len(slow):
        raise ValueError("record columns differ in length")
    for cycle, (is_fast, is_slow) in enumerate(zip(fast, slow)):
        if is_fast > 0.5 or is_slow > 0.5:
            right = is_fast > 0.5 if expect_fast else is_slow > 0.5
            wrong = is_slow > 0.5 if expect_fast else is_fast > 0.5
            return cycle if right and not wrong else NEVER
    return NEVER


def gated_increments(x1, bits):
    """One-period increments of x1 over periods whose DAC level is the same on both sides."""
    if len(x1) != len(bits):
        raise ValueError("record columns differ in length")
    return [x1[k + 1] - x1[k] for k in range(len(x1) - 1) if bits[k] == bits[k + 1]]


def rms(values):
    if not values:
        raise ValueError("no values to take the rms of")
    return math.sqrt(sum(v * v for v in values) / len(values))


def compute(args):
    columns = wrdata.read(record_path(args.record))
    per = args.samples_per_cycle
    x1 = wrdata.column(columns, "x1")[::per]
    after = slice(1, None, per)
    bits = bitstream.to_bits(wrdata.column(columns, "bsn")[after], 0.5)
    fast = wrdata.column(columns, "fastn")[after]
    slow = wrdata.column(columns, "slown")[after]
    target = wrdata.column(columns, "rcs")[0]
    step = wrdata.column(columns, "inc_ref")[0]
    if target == 1.0:
        raise ValueError("rc_scale of 1 has no right direction")
    cycles = min(len(x1), len(bits))
    x1, bits = x1[:cycles], bits[:cycles]

    emit("flag_cycles", flag_cycles(fast[args.start:], slow[args.start:], target < 1.0))
    increments = gated_increments(x1[args.settle:], bits[args.settle:])
    emit("gated_periods", len(increments))
    emit("inc_ratio", rms(increments) / step)
    emit("x1_rms_v", rms(x1[args.settle:]))


def parse(parser):
    parser.add_argument("--record", default="periods.txt")
    parser.add_argument("--samples-per-cycle", type=int, default=4)
    parser.add_argument("--start", type=int, default=10)
    parser.add_argument("--settle", type=int, default=42)


if __name__ == "__main__":
    main(parse, compute)
