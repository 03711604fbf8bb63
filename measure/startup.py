from . import wrdata
from .figures import emit, main, record_path

NEVER = 9999


def valid(level, x1, x2, swing):
    """A cycle is valid when bs is a clean logic level and neither integrator is saturated."""
    clean = level < 0.1 or level > 0.9
    return clean and abs(x1) <= swing and abs(x2) <= swing


def valid_cycles(levels, x1, x2, swing, hold):
    """Cycles before the one from which every cycle stays valid, or NEVER."""
    if not (len(levels) == len(x1) == len(x2)):
        raise ValueError("record columns differ in length")
    flags = [valid(*sample, swing) for sample in zip(levels, x1, x2)]
    first = len(flags)
    while first > 0 and flags[first - 1]:
        first -= 1
    if len(flags) - first < hold:
        return NEVER
    return first


def compute(args):
    columns = wrdata.read(record_path(args.record))
    levels = wrdata.column(columns, "bsn")
    x1 = wrdata.column(columns, "x1")
    x2 = wrdata.column(columns, "x2")
    emit("valid_cycles", valid_cycles(levels, x1, x2, args.swing, args.hold))


def parse(parser):
    parser.add_argument("--record", default="cycles.txt")
    parser.add_argument("--swing", type=float, default=0.6)
    parser.add_argument("--hold", type=int, default=40)


if __name__ == "__main__":
    main(parse, compute)
