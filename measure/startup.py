from collections import namedtuple

from . import wrdata
from .figures import emit, main, record_path

NEVER = 9999
COLUMNS = ("bsn", "x1", "x2", "x1cm", "x2cm", "split")

Window = namedtuple("Window", "swing cm_low cm_high split")


def checks(cycle, window):
    """Each condition of a valid cycle, by name, for one sample of the record."""
    return {
        "level": cycle["bsn"] < 0.1 or cycle["bsn"] > 0.9,
        "swing": abs(cycle["x1"]) <= window.swing and abs(cycle["x2"]) <= window.swing,
        "cm": all(window.cm_low <= cycle[name] <= window.cm_high for name in ("x1cm", "x2cm")),
        "decision": cycle["split"] > window.split,
    }


def valid(cycle, window):
    return all(checks(cycle, window).values())


def settle(flags, hold):
    """Cycles before the one from which every flag stays true, or NEVER."""
    first = len(flags)
    while first > 0 and flags[first - 1]:
        first -= 1
    if len(flags) - first < hold:
        return NEVER
    return first


def settle_by_check(record, window, hold):
    lengths = {len(record[name]) for name in COLUMNS}
    if len(lengths) != 1:
        raise ValueError("record columns differ in length")
    count = lengths.pop()
    cycles = [checks({name: record[name][k] for name in COLUMNS}, window) for k in range(count)]
    return {name: settle([cycle[name] for cycle in cycles], hold) for name in cycles[0]}


def valid_cycles(record, window, hold):
    """Cycles before the one from which every cycle stays valid: the worst check."""
    return max(settle_by_check(record, window, hold).values())


def compute(args):
    columns = wrdata.read(record_path(args.record))
    record = {name: wrdata.column(columns, name) for name in COLUMNS}
    window = Window(args.swing, args.cm_low, args.cm_high, args.split)
    by_check = settle_by_check(record, window, args.hold)
    emit("valid_cycles", max(by_check.values()))
    for name, cycles in by_check.items():
        emit(f"{name}_cycles", cycles)

    # CM range over the held cycles
    for name in ("x1cm", "x2cm"):
        held = record[name][-args.hold:]
        emit(f"{name}_min_v", min(held))
        emit(f"{name}_max_v", max(held))


def parse(parser):
    parser.add_argument("--record", default="cycles.txt")
    parser.add_argument("--swing", type=float, default=0.6)
    parser.add_argument("--cm-low", type=float, default=0.45)
    parser.add_argument("--cm-high", type=float, default=0.65)
    parser.add_argument("--split", type=float, default=0.8)
    parser.add_argument("--hold", type=int, default=40)


if __name__ == "__main__":
    main(parse, compute)
