import math
import os


class RecordError(Exception):
    pass


def read(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such record")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise RecordError(f"{path}: no header line of vector names")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, {len(names)} expected")
        for name, field in zip(names, fields):
            if not _is_number(field):
                raise RecordError(f"{path}:{number}: '{field}' is not a number")
            columns[name].append(float(field))
    if len(lines) < 2:
        raise RecordError(f"{path}: header but no samples")
    return columns


def column(columns, name):
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise RecordError(f"no vector '{name}' in record (has {', '.join(columns)})")


def _is_number(text):
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False
